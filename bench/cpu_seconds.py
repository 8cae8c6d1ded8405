"""CPU time of the ngspice run that calls this script"""

import os
import sys
from pathlib import Path

SIMULATOR = "ngspice"
PROC = Path("/proc")


def stat_fields(pid):
    """Command name and the fields after it of /proc/PID/stat."""
    text = (PROC / str(pid) / "stat").read_text()
    if "(" not in text or ")" not in text:
        raise ValueError(f"process {pid}: unreadable stat line")
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise ValueError(f"process {pid}: {len(fields)} fields after the name, where 13 are needed")
    return name, fields


def simulator_cpu_seconds(pid):
    """User and system CPU seconds of the nearest ngspice process among pid and its parents."""
    while pid > 1:
        name, fields = stat_fields(pid)
        if name == SIMULATOR:
            # utime and stime are fields 14 and 15 of the whole line, 12 and 13 after the name
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise LookupError(f"no {SIMULATOR} process among the callers")


def main():
    try:
        seconds = simulator_cpu_seconds(os.getppid())
    except (OSError, LookupError, ValueError, IndexError) as error:
        print(f"cpu_seconds.py: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
