"""Hold chain case for the model's unit test"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import hold, spice  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "hold_chain_tt.txt"
GENERATOR = "tests/hold_chain_case.py"

# VRECT as the 1.6 V range's start-up at 2.2 V peak raises it, cycle mean (startup bench, tt): it
# passes the hold's settled level within 0.1 us and then waits on the hold for about 0.4 us.
RAMP = ((0.0, 0.0), (10e-9, 0.0), (50e-9, 0.34), (100e-9, 0.89), (150e-9, 1.24), (200e-9, 1.63),
        (250e-9, 1.85), (300e-9, 1.95), (400e-9, 1.95), (500e-9, 1.91), (700e-9, 1.85), (1000e-9, 2.05))
STOP = 1e-6
SAMPLE = 5e-9


def ramp_deck(header, netlist):
    """The hold chain and its passive gate, as in the capacitance run, with VRECT ramped from rest."""
    points = " ".join(f"{time:.4e} {level:.4f}" for time, level in RAMP)
    body = f"""
{hold.DISABLED_RECTIFIER}

* VRECT ramped from rest, the rf nodes at their cycle mean
vsupply vrect 0 pwl({points})
erf1 rf1 0 vrect 0 0.5
erf2 rf2 0 vrect 0 0.5

.control
set num_threads=1
set wr_singlescale
save v(vrect) v(hold1)
tran 1n {STOP:.3e} 0 1n
linearize v(vrect) v(hold1)
wrdata ramp.dat v(vrect) v(hold1)
.endc
"""
    return spice.deck("Hold chain on a start-up ramp", header, netlist, body)


def write_case(path, chain, times, vrects, holds, corner):
    record = {"chain": chain.__dict__, "time_s": list(times), "vrect_v": list(vrects), "hold_v": list(holds)}
    first = (f"# written by {GENERATOR} from its ngspice runs of the hold chain at {corner} "
             f"(DC sweep, capacitance and start-up ramp, through signoff's corner files; make hold-case)")
    Path(path).write_text(first + "\n" + json.dumps(record) + "\n")


def read_case(path):
    """The hold chain's parameters and its transistor waveform; a missing or garbled case raises HoldError."""
    path = Path(path)
    if not path.is_file():
        raise hold.HoldError(f"{path}: no hold chain case")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# written by {GENERATOR}"):
        raise hold.HoldError(f"{path}: the first line must name {GENERATOR}")
    try:
        record = json.loads("\n".join(lines[1:]))
        chain = hold.HoldChain(**record["chain"])
        times, vrects, holds = (numpy.asarray(record[name], float) for name in ("time_s", "vrect_v", "hold_v"))
    except (ValueError, TypeError, KeyError) as error:
        raise hold.HoldError(f"{path}: garbled ({error})") from None
    chain.check()
    if not (len(times) == len(vrects) == len(holds) > 10) or numpy.any(numpy.diff(times) <= 0):
        raise hold.HoldError(f"{path}: the waveform is ragged or out of order")
    if not numpy.all(numpy.isfinite(vrects)) or not numpy.all(numpy.isfinite(holds)):
        raise hold.HoldError(f"{path}: the waveform holds a figure that is not finite")
    return chain, times, vrects, holds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hold_chain_case", description=(
        "Measure the hold chain at one corner and run it on a start-up ramp, through signoff's corner files "
        "(SIGNOFF_HEADER and SIGNOFF_NETLIST), and write the unit test's case."))
    parser.add_argument("folder", help="run folder for the ngspice runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--case", default=str(CASE))
    options = parser.parse_args(argv)
    header, netlist = spice.corner_files(os.environ)
    folder = Path(options.folder)

    # Measure the chain
    chain = hold.measure(folder / "hold", header, netlist, options.corner)

    # Ramp the chain alone
    print("hold chain case: ramp run", flush=True)
    spice.run_decks(folder, {"ramp": ramp_deck(header, netlist)}, parallel=1)
    data = numpy.loadtxt(folder / "ramp" / "ramp.dat", ndmin=2)
    times = numpy.arange(0.0, STOP + SAMPLE / 2, SAMPLE)
    vrects = numpy.interp(times, data[:, 0], data[:, 1])
    holds = numpy.interp(times, data[:, 0], data[:, 2])
    write_case(options.case, chain, times, vrects, holds, options.corner)
    print(f"hold chain case: written to {options.case}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, hold.HoldError) as error:
        print(f"hold chain case: {error}", file=sys.stderr)
        sys.exit(1)
