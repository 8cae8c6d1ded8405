"""Whole-circuit benches split into parallel ngspice runs"""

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
JOBS = {
    "startup": {
        "deck": "bench/startup.sp",
        "runs": {
            "startup_low": {"amplitude": 2.2, "strap_high": 0},
            "startup_high": {"amplitude": 3.0, "strap_high": 1},
        },
    },
    "limit": {
        "deck": "bench/limit.sp",
        "runs": {
            "limit_onset0": {"phase": 0, "onset": "10n", "precharge_current": 0, "stop_time": "7u"},
            "limit_onset90": {"phase": 90, "onset": "10n", "precharge_current": 0, "stop_time": "3u"},
            "limit_restart": {"phase": 0, "onset": "150n", "precharge_current": "5m", "stop_time": "3u"},
            "limit_high": {"phase": 0, "onset": "10n", "precharge_current": 0, "stop_time": "3u",
                           "strap_high": 1, "held_rate": "1u"},
        },
    },
}


class JobError(Exception):
    pass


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

    # Poll so that each run's time is taken when it ends, not when its turn to be waited for comes
    failed = []
    while started:
        for name, (process, log, begin) in list(started.items()):
            code = process.poll()
            if code is None:
                continue
            log.close()
            del started[name]
            print(f"{bench}: {name} ended with code {code} after {time.monotonic() - begin:.0f} s", flush=True)
            if code != 0:
                failed.append(name)
        time.sleep(0.5)
    if failed:
        raise JobError(f"runs failed: {', '.join(failed)} (see their run.log)")


def main(argv):
    if len(argv) != 2 or argv[1] not in JOBS:
        print(f"usage: jobs.py {{{','.join(JOBS)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"jobs.py: {bench}: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        run_jobs(bench, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        measure.BENCHES[bench](folder)
    except (JobError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"jobs.py: {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
