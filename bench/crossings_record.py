"""Records of the runs outside CI"""

import argparse
import csv
import hashlib
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy

import measure

GENERATOR = "bench/crossings_record.py"
WATCHED = ("circuit/",)
STOPPED = re.compile(r"timestep too small|singular matrix", re.IGNORECASE)
LOG_LINE = re.compile(r"^(\S+) (\S+(?: \S+=\S+)*): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class RecordError(Exception):
    pass


def git(root, *arguments):
    # Read only, and without the optional index refresh, because other work shares the checkout
    result = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *arguments],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state(root):
    """Commit, changed files in circuit/, and a digest of their changes."""
    commit = git(root, "rev-parse", "HEAD").strip()
    changed = sorted(line[3:] for line in git(root, "status", "--porcelain", "--untracked-files=all", "--", *WATCHED).splitlines())
    # Digest the watched files as committed and as changed, so a later commit that leaves them alone keeps it
    digest = hashlib.sha256(git(root, "ls-tree", "-r", "HEAD", "--", *WATCHED).encode())
    digest.update(git(root, "diff", "HEAD", "--", *WATCHED).encode())
    for name in changed:
        path = Path(root) / name
        if path.is_file():
            digest.update(name.encode() + path.read_bytes())
    return {"commit": commit, "changed": changed, "digest": digest.hexdigest(), "started": int(time.time())}


def write_state(path, state):
    lines = [f"commit {state['commit']}", f"digest {state['digest']}", f"started {state['started']}"]
    lines += [f"changed {name}" for name in state["changed"]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_state(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no state file, so the commit of the runs is unknown")
    state = {"changed": []}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key == "changed":
            state["changed"].append(value)
        elif key in ("commit", "digest", "started"):
            state[key] = value
        else:
            raise RecordError(f"{path}: unreadable line {line!r}")
    if not re.fullmatch(r"[0-9a-f]{40}", state.get("commit", "")) or "digest" not in state:
        raise RecordError(f"{path}: no commit or digest")
    try:
        state["started"] = int(state.get("started", 0))
    except ValueError:
        raise RecordError(f"{path}: unreadable start time") from None
    return state


def load_config(path, root):
    """Rows, corners and benches of a configuration, those of its included files first."""
    try:
        config = tomllib.loads((Path(root) / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    rows, corners, benches = [], [], {}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(name, root)
        rows += included[0]
        corners += included[1]
        benches.update(included[2])

    # Rows of a locked limits file are the specification's
    origin = "specification" if Path(path).name.endswith(".limits.toml") else "own"
    rows += [dict(row, origin=origin) for row in config.get("spec", [])]
    corners += config.get("corner", [])
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    return rows, corners, benches


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def shown_folder(folder, target, depth=1):
    """A run folder as a record names it: relative to the checkout, or by its make target if it lies outside."""
    path = Path(folder).resolve()
    try:
        return f"``{path.relative_to(Path.cwd().resolve())}``"
    except ValueError:
        return f"``{Path(*path.parts[-depth:])}`` in the records folder of ``make {target}``"


def read_values(folder):
    """Row values of a run as {(row, where): value}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values file (header {reader.fieldnames})")
        values = {}
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: unreadable value in {line}") from None
    return values


def read_log(path, bench_names):
    """Printed figures of each run as {(bench, where): {name: text}}, and each failed run's message."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no log")
    figures, failures = {}, {}
    for line in path.read_text().splitlines():
        match = LOG_LINE.match(line)
        if not match or match[1] not in bench_names:
            continue
        key = (match[1], match[2])
        pairs = [FIGURE.match(part) for part in match[3].split(", ")]
        if all(pairs):
            figures[key] = {pair[1]: pair[2] for pair in pairs}
        else:
            failures[key] = match[3]
    if not figures and not failures:
        raise RecordError(f"{path}: no run of {', '.join(sorted(bench_names))} in the log")
    return figures, failures


def cells_differ(folder):
    """Benches whose runs simulated different cell netlists."""
    differ = []
    for bench in sorted(Path(folder, "spec").iterdir()):
        texts = {path.read_bytes() for path in bench.glob("*/cells.spice")}
        if len(texts) > 1:
            differ.append(bench.name)
    return differ


def power_up_end(folder):
    """Removal time of the carrier, end time and stop message of a whole-circuit power-up run. The
    removal is None where the carrier never fell, and the message None where ngspice gave none."""
    try:
        waves = measure.load(Path(folder) / "power_up.dat")
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    if "carrier" not in waves:
        raise RecordError(f"{folder}: the power-up run saved no carrier gate")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: no log")
    stopped = STOPPED.search(log.read_text())
    return measure.removal_time(waves["time"], waves["carrier"]), float(waves["time"][-1]), stopped and stopped[0]


def power_up_ends(runs, corners):
    """A sentence on the whole-circuit power-ups that ran to their end, and a miss for each that stopped.

    A run has ended when the carrier was removed within it and ngspice reported no stop."""
    ended, misses = [], []
    for folder in runs:
        for corner in corners:
            run = Path(folder) / "spec" / "power_up" / corner / "power_up"
            if not run.is_dir():
                continue
            removal, end, stopped = power_up_end(run)
            if removal is not None and stopped is None:
                ended.append(corner)
                continue
            cause = f"with '{stopped}'" if stopped else "before the carrier was removed"
            misses.append(f"power_up at {corner} stopped at {end * 1e6:.3f} us {cause}.")
    lines = []
    if ended:
        lines.append("The whole-circuit power-up into 2 mA ran to its end, through the removal of the carrier, "
                     f"at {listing(ended)}.")
    return lines, misses


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {number(row['min'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def meets(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def table(header, lines):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, text(header), rule, *map(text, lines), rule]


def provenance(state, now_state, runs):
    """Sentences on the commit and the work tree of the runs."""
    lines = [f"The runs were made from commit ``{state['commit'][:12]}``."]
    if state["changed"]:
        names = ", ".join(f"``{name}``" for name in state["changed"])
        lines.append(f"The work tree had uncommitted changes in circuit/ when they started: {names}.")
    else:
        lines.append("The work tree had no uncommitted change in circuit/ when they started.")
    differ = [(folder, cells_differ(folder)) for folder in runs]
    for folder, benches in differ:
        if benches:
            lines.append(f"The runs of {listing(benches)} in ``{Path(folder).name}`` simulated different cell netlists.")

    # Cells are read once when the runs start, so a later change reaches no run
    if now_state["digest"] != state["digest"]:
        lines.append("circuit/ changed after the runs started.")
        if not any(benches for _, benches in differ):
            lines.append("Every run of a testbench simulated the same cell netlists, which were read when the runs started.")
    written = [path.stat().st_mtime for folder in runs for path in [Path(f"{folder}.log"), *Path(folder).rglob("*")] if path.is_file()]
    if state["started"] and written:
        minutes = (max(written) - state["started"]) / 60
        lines.append(f"The runs took {minutes:.0f} minute{'' if round(minutes) == 1 else 's'}.")
    return " ".join(lines)


def header(title, target):
    return [f".. Generated by {GENERATOR} from the runs of ``make {target}``. Rerun the target to renew it.",
            "", title, "=" * len(title), ""]


def corner_text(corner):
    return (f"{corner['process']}, {corner['temp']} C, res and cap {corner.get('res', 'typical')}, "
            f"VRECT {corner['vdd']} V where the bench takes it")


def read_runs(config, runs, root):
    """Rows, corners and benches of a configuration, the values, figures and failures of its runs, and
    the corners at which each bench ran, every one a corner of the configuration."""
    rows, corners, benches = load_config(config, root)
    corner_names = [corner["name"] for corner in corners]
    values, figures, failures = {}, {}, {}
    for folder in runs:
        print(f"record: reading {folder}")
        values.update(read_values(folder))
        run_figures, run_failures = read_log(f"{folder}.log", set(benches))
        figures.update(run_figures)
        failures.update(run_failures)

    # Place each run under its corner
    ran = {}
    for bench, where in list(figures) + list(failures):
        if where not in corner_names:
            raise RecordError(f"run {bench} {where} is not at a corner of {config}")
        ran.setdefault(bench, set()).add(where)
    return rows, corners, benches, values, figures, failures, ran


def crossings_record(config, runs, state, now_state, root):
    rows, corners, benches, values, figures, failures, ran = read_runs(config, runs, root)
    corner_names = [corner["name"] for corner in corners]
    columns = [name for name in corner_names if any(name in places for places in ran.values())]

    # Judge every row of the benches that ran
    lines, misses, limited = [], [], False
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in ran or row.get("samples") or row.get("stretch"):
            continue
        origin = row["origin"] + (f" ({', '.join(row['corners'])})" if row.get("corners") else "")
        limited = limited or bool(row.get("corners"))
        cells = [row["name"], bench, limit_text(row), origin]
        missed = []
        for where in columns:
            if where not in ran[bench]:
                cells.append("not run")
                continue
            value = values.get((row["name"], where))
            if value is None:
                cells.append("no value, missed")
                reason = failures.get((bench, where), f"{figure} was not printed")
                missed.append(f"no value at {where} ({reason})")
            elif meets(row, value):
                cells.append(f"{number(value)} met")
            else:
                cells.append(f"{number(value)} missed")
                missed.append(f"{number(value)} at {where}")
        if missed:
            misses.append(f"{row['name']} on {bench}, {limit_text(row)}: {', '.join(missed)}.")
        lines.append(cells)
    if not lines:
        raise RecordError("no row of the specification or of the project is printed by these runs")

    # Judge block figures that share their name with a row's figure on a whole-circuit testbench
    shared = []
    for bench in sorted(ran):
        judged = set()
        own = {row["figure"].partition(".")[2] for row in rows if row["figure"].partition(".")[0] == bench}
        printed = {name for (run_bench, _), names in figures.items() if run_bench == bench for name in names}
        for row in rows:
            other, _, figure = row["figure"].partition(".")
            if other == bench or other in ran or figure not in printed - own - judged or row.get("samples") or row.get("stretch"):
                continue
            judged.add(figure)
            missed = []
            cells = [row["name"], f"{bench}.{figure}", limit_text(row), f"{row['origin']}, on {other}"]
            for where in columns:
                shown = figures.get((bench, where), {}).get(figure)
                try:
                    value = float(shown)
                except (TypeError, ValueError):
                    cells.append("not run" if where not in ran[bench] else "no value")
                    continue
                cells.append(f"{number(value)} {'met' if meets(row, value) else 'missed'}")
                if not meets(row, value):
                    missed.append(f"{number(value)} at {where}")
            if missed:
                misses.append(f"{bench}.{figure} against {row['name']} on {other}, {limit_text(row)}: {', '.join(missed)}.")
            shared.append(cells)

    # Name the benches that set their own supply
    # A command bench writes its own decks, so only a deck bench can take the corner's supply
    taking = sorted(bench for bench in ran if "deck" in benches[bench]
                    and "{vdd}" in (Path(root) / benches[bench]["deck"]).read_text())
    fixed = sorted(set(ran) - set(taking))

    text = header("Crossings", "crossings")
    text += ["Each block's shortest testbench is run once at the crossings that the specification's ranges allow, "
             "outside CI. These corners are not in the locked limits and are kept in a configuration of their own. "
             "A figure is judged against its row's limit, from the specification or from the project's own rows.", ""]
    text += ["Corners", "-------", ""]
    crossing_lines = [[corner["name"], corner_text(corner)] for corner in corners if corner["name"] in columns]
    text += table(["Corner", "Conditions"], crossing_lines) + [""]
    if taking:
        text += [f"{'The testbench' if len(taking) == 1 else 'The testbenches'} {listing(taking)} "
                 f"{'takes' if len(taking) == 1 else 'take'} VRECT from the corner's supply."]
    if fixed:
        text += [f"{'The testbench' if len(fixed) == 1 else 'The testbenches'} {listing(fixed)} "
                 f"{'sets its' if len(fixed) == 1 else 'set their'} own supply, so no corner can move it."]
    text += ["Each testbench runs fast and hot at fast_hot_low where it takes VRECT, and at fast_hot where it cannot. "
             "A crossing that a testbench did not run is marked as not run.", ""]
    text += ["Results", "-------", ""]
    text += table(["Row", "Testbench", "Limit", "Origin", *columns], lines) + [""]
    if limited:
        text += ["A row that holds at fewer corners, named in parentheses, is judged here against the same limit.", ""]
    if shared:
        text += ["Some block testbenches print a figure under the name that a row judges on a whole-circuit testbench. "
                 "Such a figure is judged below against that row's limit. The conditions of the block testbench "
                 "can differ from those of the row, so a miss here is a warning for the whole-circuit run.", ""]
        text += table(["Row", "Figure", "Limit", "Origin", *columns], shared) + [""]
    ended, stopped = power_up_ends(runs, columns)
    if ended:
        text += ended + [""]
    misses += stopped
    if misses:
        text += ["Every miss is listed below. The circuit was not changed for this record.", ""]
        text += [f"- {miss}" for miss in misses] + [""]
    else:
        text += ["Every row is met at every crossing that its testbench ran.", ""]
    text += ["Runs", "----", ""]
    text += [provenance(state, now_state, runs), ""]
    text += [f"The runs are in {listing(shown_folder(folder, 'crossings') for folder in runs)}. You renew this record with ``make crossings``.", ""]
    return "\n".join(text), misses


def grid_record(config, runs, state, now_state, root):
    rows, corners, benches, values, figures, failures, ran = read_runs(config, runs, root)
    judged = [row for row in rows if row["figure"].partition(".")[0] in ran
              and not row.get("samples") and not row.get("stretch")]
    if not judged:
        raise RecordError("no row of the specification or of the project is printed by these runs")

    # One line a corner, in the order of the configuration
    places = set().union(*ran.values())
    lines, misses = [], []
    for corner in corners:
        if corner["name"] not in places:
            continue
        cells = [corner["name"], corner["process"], corner.get("res", "typical"), f"{corner['temp']} C"]
        for row in judged:
            bench = row["figure"].partition(".")[0]
            value = values.get((row["name"], corner["name"]))
            if corner["name"] not in ran[bench]:
                cells.append("not run")
            elif value is None:
                cells.append("no value, missed")
                reason = failures.get((bench, corner["name"]), f"{row['figure']} was not printed")
                misses.append(f"{row['name']} at {corner['name']}: no value ({reason}).")
            else:
                verdict = "met" if meets(row, value) else "missed"
                cells.append(f"{number(value)} {verdict}")
                if verdict == "missed":
                    misses.append(f"{row['name']} at {corner['name']}: {number(value)} against {limit_text(row)}.")
        lines.append(cells)

    text = header("Limiter over process, passives and temperature", "limiter-grid")
    text += ["The limiter's loop-gain and stepped-clamp testbenches are run at every combination of process "
             "(tt, ss, ff), passives (bcs, typical, wcs) and temperature (-20, 27 and 85 C), outside CI. "
             "Both testbenches set their own supply and feed the limiter through the envelope equivalent of the "
             "rectifier and the coil.", ""]
    text += ["Rows", "----", ""]
    text += table(["Row", "Figure", "Limit", "Origin", "What it holds"],
                  [[row["name"], row["figure"], limit_text(row), row["origin"], row.get("about", "")] for row in judged]) + [""]
    text += ["Results", "-------", ""]
    text += table(["Corner", "Process", "Passives", "Temperature", *[row["name"] for row in judged]], lines) + [""]
    if misses:
        text += ["Every miss is listed below.", ""]
        text += [f"- {miss}" for miss in misses] + [""]
    else:
        text += ["Every row is met at every corner.", ""]
    text += ["Runs", "----", ""]
    text += [provenance(state, now_state, runs), ""]
    text += [f"The runs are in {listing(shown_folder(folder, 'limiter-grid') for folder in runs)}. You renew this record with ``make limiter-grid``.", ""]
    return "\n".join(text), misses


def waveform_detail(folder):
    """Highest VOUT, and lowest cycle-mean VRECT from the first PGOOD rise on, of a power-up run, or None."""
    try:
        waves = measure.load(Path(folder) / "power_up.dat")
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    time = waves["time"]
    risen = numpy.nonzero(measure.logic_states(waves["pgood"], waves["vrect"]) == 1)[0]
    if len(risen) == 0:
        return None
    _, means = measure.cycle_means(time, waves["vrect"], float(time[risen[0]]))
    if len(means) == 0:
        return None
    return float(numpy.max(waves["vout"])), float(numpy.min(means))


def power_up_record(config, runs, state, now_state, root, row_name="power_up_high_release"):
    rows, corners, benches = load_config(config, root)
    row = next((row for row in rows if row["name"] == row_name), None)
    if row is None:
        raise RecordError(f"{config} has no row {row_name}")
    bench = row["figure"].partition(".")[0]
    held = float(row["at"]["amplitude"])
    figures, failures, run_of = {}, {}, {}
    for folder in runs:
        print(f"record: reading {folder}")
        run_figures, run_failures = read_log(f"{folder}.log", {bench})
        figures.update(run_figures)
        failures.update(run_failures)
        run_of.update({key: folder for key in list(run_figures) + list(run_failures)})

    # One line a corner and amplitude
    lines, misses = [], []
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    def place(key):
        corner, _, at = key[1].partition(" ")
        return order.get(corner, len(order)), at
    for key in sorted(set(figures) | set(failures), key=place):
        corner, _, at = key[1].partition(" ")
        match = re.fullmatch(r"amplitude=(\S+)", at)
        if not match:
            raise RecordError(f"run {key[1]} has no amplitude")
        amplitude = float(match[1])
        printed = figures.get(key, {})
        edges = printed.get("pgood_edges")
        lowest = printed.get("vout_min_v")
        if key in failures or edges is None:
            release = "no value"
            reason = failures.get(key, "pgood_edges was not printed")
            misses.append(f"{corner} at {amplitude:.1f} V peak gave no figure ({reason}).")
        else:
            edges = int(float(edges))
            release = "clean" if edges == 1 and lowest is not None else ("chatter" if edges > 1 else "not released")
        folder = Path(run_of[key]) / "spec" / bench / key[1].replace(" ", "_").replace("=", "_")
        detail = None if key in failures else waveform_detail(folder)

        # Judge the holding amplitude alone
        if amplitude == held:
            judged = "met" if edges is not None and meets(row, edges) else "missed"
            if release != "clean" and edges is not None:
                highest = "" if detail is None else f", VOUT reached {detail[0]:.3f} V and VRECT fell to {detail[1]:.3f} V"
                misses.append(f"{corner} at {amplitude:.1f} V peak gave {edges} PGOOD edges against {limit_text(row)}{highest}.")
        else:
            judged = "not judged"
        lines.append([corner, f"{amplitude:.1f} V", "none" if edges is None else edges,
                      "none" if lowest is None else f"{float(lowest):.3f} V",
                      "none" if detail is None else f"{detail[0]:.3f} V",
                      "none" if detail is None else f"{detail[1]:.3f} V", release, judged])
    if not lines:
        raise RecordError("no power-up run in the logs")

    text = header("Power-up of the 2.4 V range", "power-up-high")
    text += ["With RANGE strapped to vrect, PGOOD rises at 2.4 V and falls at 2.304 V. To hold 2 mA this range "
             "needs about 3.3 V peak, its holding amplitude, because the loaded VRECT falls with the coil and switch drops. "
             "Below it the load pulls VRECT under the falling threshold after each release, PGOOD falls, "
             "the load switch opens, and the cycle repeats at the pace of the switch's release delay.", ""]
    text += ["Each run starts from rest and lasts 20 us, with 200 pF on VRECT and 1.2 kohm and 100 pF on VOUT. "
             "PGOOD edges are counted while VRECT can carry logic, and the lowest VOUT is taken after VOUT "
             "first reaches 90% of VRECT. The highest VOUT is taken over the whole run, and the lowest VRECT is the lowest "
             "mean over a carrier cycle from the first PGOOD rise on. A release is clean when PGOOD rises once and never falls, and VOUT reaches 90% of VRECT. "
             f"At {held:.1f} V peak the project's own row {row_name} requires {limit_text(row)} edge. "
             "Runs below the holding amplitude are expected to chatter and are recorded without a limit.", ""]
    text += ["Results", "-------", ""]
    text += table(["Corner", "Amplitude", "PGOOD edges", "Lowest VOUT", "Highest VOUT", "Lowest VRECT", "Release", "Row"], lines) + [""]
    if misses:
        text += ["Every miss is listed below. The circuit was not changed for this record.", ""]
        text += [f"- {miss}" for miss in misses] + [""]
    text += ["Runs", "----", ""]
    text += [provenance(state, now_state, runs), ""]
    text += [f"The runs are in {listing(shown_folder(folder, 'power-up-high') for folder in runs)}. You renew this record with ``make power-up-high``.", ""]
    return "\n".join(text), misses


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings_record.py")
    commands = parser.add_subparsers(dest="command", required=True)
    state_command = commands.add_parser("state", help="write the commit and work tree state before the runs")
    state_command.add_argument("state")
    for name in ("crossings", "power-up-high", "grid"):
        record_command = commands.add_parser(name, help=f"write the record of make {name}")
        record_command.add_argument("--config", required=True)
        record_command.add_argument("--state", required=True)
        record_command.add_argument("--run", action="append", required=True, help="a run folder, its log beside it as FOLDER.log")
        record_command.add_argument("--output", required=True)
    arguments = parser.parse_args(argv[1:])
    root = Path.cwd()
    try:
        if arguments.command == "state":
            state = tree_state(root)
            write_state(arguments.state, state)
            print(f"record: commit {state['commit'][:12]}, {len(state['changed'])} changed files in circuit/")
            return 0
        state = read_state(arguments.state)
        now_state = tree_state(root)
        write = {"crossings": crossings_record, "power-up-high": power_up_record, "grid": grid_record}[arguments.command]
        text, misses = write(arguments.config, arguments.run, state, now_state, root)
    except RecordError as error:
        print(f"crossings_record.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"record: wrote {arguments.output}, {len(misses)} misses")
    for miss in misses:
        print(f"record: miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
