"""ngspice runs of the model's block decks"""

import json
import os
import re
import subprocess
import time
from dataclasses import asdict
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
CORNER_LIBRARY = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES)\.lib\s+)(\w+?)(_mismatch)?\s*$")
SEED = re.compile(r"\bseed\s*=\s*\d+")


# CPU seconds of every block run of this process so far, the transistor runs of the benches excluded
cpu_seconds = 0.0


class SpiceError(Exception):
    pass


class JsonRecord:
    """Parameters of a dataclass kept as a JSON file. A subclass names its error and its file, and
    checks itself on loading."""
    error = SpiceError
    kind = "parameter"

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise cls.error(f"{path}: no {cls.kind} file")
        try:
            record = cls(**json.loads(path.read_text()))
        except (ValueError, TypeError) as error:
            raise cls.error(f"{path}: garbled ({error})") from None
        record.check()
        return record


def corner_files(environment=os.environ):
    """Header and cell netlist of the corner that signoff runs."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set: run this through signoff")
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path}: no such file")
    return header, netlist


def mismatch_header(text, seed, devices=("mos", "res")):
    """The corner's header with mismatch on the chosen device groups and a seed of its own."""
    lines = []
    for line in text.splitlines():
        match = CORNER_LIBRARY.match(line)
        if match:
            prefix, section = match.group(1), match.group(2)
            group = "res" if "cornerRES" in prefix else "mos"
            line = prefix + section + ("_mismatch" if group in devices else "")
        elif line.lower().startswith(".option") and SEED.search(line):
            line = SEED.sub(f"seed={seed}", line)
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines) and devices:
        raise SpiceError("the header names no corner library that has a mismatch section")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, body):
    """A deck: title line, the corner's header and cells, then the body."""
    return "\n".join([title, f".include {header}", f".include {netlist}", body.strip(), ".end"]) + "\n"


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run_decks(folder, decks, parallel=3, simulator=("ngspice", "-b")):
    """Run each deck in its own folder, at most `parallel` at once, and return each log's figures."""
    global cpu_seconds
    folder = Path(folder)
    waiting = list(decks.items())
    running = {}
    logs = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < parallel:
            name, text = waiting.pop(0)
            run_folder = folder / name
            run_folder.mkdir(parents=True, exist_ok=True)
            (run_folder / "run.sp").write_text(text)
            log = open(run_folder / "run.log", "w")
            process = subprocess.Popen([*simulator, "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
            running[name] = (process, log, time.monotonic())
        for name, (process, log, begin) in list(running.items()):
            # Reap with wait4, which gives each run's own CPU time
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            code = os.waitstatus_to_exitcode(status)
            process.returncode = code
            cpu = usage.ru_utime + usage.ru_stime
            cpu_seconds += cpu
            log.close()
            del running[name]
            text = (folder / name / "run.log").read_text()
            print(f"  {name}: ended with code {code} after {time.monotonic() - begin:.0f} s, {cpu:.0f} CPU s", flush=True)
            if code != 0 or re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
                failed.append(name)
            logs[name] = text
        time.sleep(0.2)
    if failed:
        raise SpiceError(f"runs failed: {', '.join(sorted(failed))} (see run.log in {folder})")
    return {name: figures(text) for name, text in logs.items()}


def require(found, names, run):
    """The named figures of one run, which must all be there."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{run}: no figure {', '.join(missing)} in its log")
    return [found[name] for name in names]


def load_columns(path, count):
    """A wrdata file without names: the time column and `count` signals, each written with its own time."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no data file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 * count or len(table) < 2:
        raise SpiceError(f"{path}: expected {2 * count} columns and some rows")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]
