"""Whole-circuit benches split into parallel ngspice runs"""

import fcntl
import hashlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Each run is one ngspice process on one thread, in a folder of its own below the bench's.
# A shared bench runs once for each content of its decks and netlists in one sign-off, and every bench
# that asks for it (startup, and the model's transistor start-up) reads the same runs.
JOBS = {
    "startup": {
        "deck": "bench/startup.sp",
        "shared": True,
        "runs": {
            "startup_low": {"amplitude": 2.2, "strap_high": 0},
            "startup_high": {"amplitude": 3.0, "strap_high": 1},
        },
    },
    "power_up": {
        "deck": "bench/power_up.sp",
        "shared": True,
        "runs": {
            "power_up": {},
        },
        # One run, whose figures are measured in its own folder
        "measured_in": "power_up",
    },
    "limit": {
        "deck": "bench/limit.sp",
        "runs": {
            "limit_onset0": {"phase": 0, "onset": "10n", "precharge_current": 0, "stop_time": "4.5u"},
            "limit_onset90": {"phase": 90, "onset": "10n", "precharge_current": 0, "stop_time": "0.75u"},
            "limit_restart": {"phase": 0, "onset": "150n", "precharge_current": "5m", "stop_time": "0.75u"},
            "limit_high": {"phase": 0, "onset": "10n", "precharge_current": 0, "stop_time": "3u",
                           "strap_high": 1, "held_rate": "1u"},
        },
    },
    # Steady clamp at the lightest clamp current in each range
    "clamp_light": {
        "deck": "bench/limit.sp",
        "runs": {
            "clamp_3v3": {"amplitude": 3.3, "stop_time": "3u"},
            "clamp_3v6_high": {"amplitude": 3.6, "stop_time": "3u", "strap_high": 1},
        },
    },
    # Steady clamp at the clamp flag's trip in each range
    "clamp_trip": {
        "deck": "bench/limit.sp",
        "runs": {
            "clamp_4v2": {"amplitude": 4.2, "stop_time": "3u"},
            "clamp_4v2_high": {"amplitude": 4.2, "stop_time": "3u", "strap_high": 1},
        },
    },
    # The clamp flag's trip in 0.1 V steps from 4.0 V to 4.6 V peak, 1.6 V range
    "clamp_sweep": {
        "deck": "bench/limit.sp",
        "runs": {f"clamp_4v{tenth}": {"amplitude": 4 + tenth / 10, "stop_time": "3u"} for tenth in range(7)},
    },
}


# Benches that read a job of another name: rf_removal reads the power_up run from the removal of the carrier on.
BENCH_JOBS = {"rf_removal": "power_up"}


CPU_FILE = "cpu_s"


class JobError(Exception):
    pass


def cpu_seconds(bench, folder):
    """CPU seconds summed over a bench's runs, from the file that each run leaves in its folder."""
    total = 0.0
    for name in JOBS[bench]["runs"]:
        path = Path(folder) / name / CPU_FILE
        if not path.is_file():
            raise JobError(f"{path}: no CPU time of the run")
        try:
            total += float(path.read_text())
        except ValueError:
            raise JobError(f"{path}: unreadable CPU time") from None
    return total


def job_deck(template, header, netlist, params, root=ROOT):
    """Deck text of one run: the template's title and body, the corner's header and cells, and the run's parameters."""
    lines = template.splitlines()
    if not lines:
        raise JobError("empty deck")
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {root / 'circuit' / 'patch_rectifier.sp'}"]
    left = dict(params)
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if "circuit/" in words[1]:
                continue
            body.append(f".include {root / 'bench' / Path(words[1]).name}")
            continue
        if words and words[0].lower() == ".param":
            for name in list(left):
                pattern = rf"\b{re.escape(name)}\s*=\s*[^\s]+"
                if re.search(pattern, line):
                    line = re.sub(pattern, f"{name}={left.pop(name)}", line)
        body.append(line)
    if left:
        raise JobError(f"the deck has no .param for {', '.join(sorted(left))}")
    return "\n".join(body) + "\n"


def run_jobs(bench, folder, header, netlist, simulator=("ngspice", "-b")):
    """Write and start every run of a bench at once, wait for all, and raise if any failed."""
    spec = JOBS[bench]
    deck_path = ROOT / spec["deck"]
    if not deck_path.is_file():
        raise JobError(f"{deck_path}: no deck")
    template = deck_path.read_text()
    started = {}
    for name, params in spec["runs"].items():
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "run.sp").write_text(job_deck(template, header, netlist, params))
        log = open(run_folder / "run.log", "w")
        process = subprocess.Popen([*simulator, "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
        started[name] = (process, log, time.monotonic())
        print(f"{bench}: started {name}", flush=True)

    # Reap each run with wait4 as it ends, which gives its time and its own CPU seconds
    failed = []
    while started:
        for name, (process, log, begin) in list(started.items()):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            code = os.waitstatus_to_exitcode(status)
            process.returncode = code
            cpu = usage.ru_utime + usage.ru_stime
            log.close()
            del started[name]
            (folder / name / CPU_FILE).write_text(f"{cpu:.1f}\n")
            print(f"{bench}: {name} ended with code {code} after {time.monotonic() - begin:.0f} s, {cpu:.0f} CPU s", flush=True)
            if code != 0:
                failed.append(name)
        time.sleep(0.5)
    if failed:
        raise JobError(f"runs failed: {', '.join(failed)} (see their run.log)")


def run_key(bench, header, netlist, root=ROOT):
    """Digest of everything that a bench's runs simulate: its deck, runs, included files, corner and cells."""
    spec = JOBS[bench]
    digest = hashlib.sha256()
    digest.update(repr(sorted(spec["runs"].items())).encode())
    for path in (root / spec["deck"], root / "bench" / "coil_source.sp", root / "circuit" / "patch_rectifier.sp",
                 Path(header), Path(netlist)):
        # Skip comment lines, because signoff heads each bench's netlist with the bench's name
        lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode() + b"\0")
    return digest.hexdigest()[:16]


def shared_jobs(bench, folder, header, netlist, shared_root, simulator=("ngspice", "-b")):
    """Run a bench's runs once in shared_root, or wait for the bench that runs them, and link them into folder."""
    shared = Path(shared_root) / f"{bench}_{run_key(bench, header, netlist)}"
    shared.mkdir(parents=True, exist_ok=True)

    # Take the lock, and run unless another bench has already run the same content
    with open(shared / "lock", "w") as lock:
        print(f"{bench}: waiting for the shared runs in {shared.name}", flush=True)
        fcntl.flock(lock, fcntl.LOCK_EX)
        state = shared / "state"
        if state.is_file():
            print(f"{bench}: reading the runs that another bench made", flush=True)
        else:
            try:
                run_jobs(bench, shared, header, netlist, simulator)
                state.write_text("passed\n")
            except JobError as error:
                state.write_text(f"failed: {error}\n")
        outcome = state.read_text().strip()

    # Link every run folder into the bench's own
    folder.mkdir(parents=True, exist_ok=True)
    for name in JOBS[bench]["runs"]:
        link = folder / name
        if link.is_symlink():
            link.unlink()
        link.symlink_to(shared / name, target_is_directory=True)
    if outcome != "passed":
        raise JobError(f"{outcome} (shared runs in {shared})")


def bench_runs(bench, folder, header, netlist):
    """Run a bench, once per sign-off where it is shared."""
    if JOBS[bench].get("shared"):
        shared_root = Path(os.environ.get("SIGNOFF_DIR", folder)).resolve().parent.parent / "shared_runs"
        shared_jobs(bench, folder, header, netlist, shared_root)
    else:
        run_jobs(bench, folder, header, netlist)


def main(argv):
    benches = sorted(set(JOBS) | set(BENCH_JOBS))
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: jobs.py {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    job = BENCH_JOBS.get(bench, bench)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"jobs.py: {bench}: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        bench_runs(job, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        measure.BENCHES[bench](folder / JOBS[job].get("measured_in", ""))
        measure.report("cpu_s", cpu_seconds(job, folder))
    except (JobError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"jobs.py: {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
