"""Model start-up against the transistors"""

import argparse
import math
import os
import sys
import threading
from pathlib import Path

import numpy

from bench import jobs
from model import bursts, detector, hold, rectifier, sequence, spice, startup, supply, timing

# The waveform reader of the whole-circuit benches, the module object that jobs raises from
measure = jobs.measure

AMPLITUDES = {"low": 2.2, "high": 3.0}
HOLD_LOAD = 2e-3
# One block run at a time beside the two transistor runs, so the bench never runs more than three ngspice
BLOCK_PARALLEL = 1


def error_pct(model_us, transistor_us):
    """Start-up error of the model in percent of the transistor figure, signed."""
    if model_us is None or transistor_us is None or transistor_us <= 0:
        return math.inf
    return 100.0 * (model_us - transistor_us) / transistor_us


def worst_error(errors):
    """The error of the largest magnitude, keeping its sign."""
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=abs)


def transistor_startups(folder, header, netlist, outcome):
    """Both ranges of the whole circuit from rest, as the startup bench runs them."""
    try:
        jobs.bench_runs("startup", folder, str(header), str(netlist))
        for range_name in AMPLITUDES:
            waves = measure.load(folder / f"startup_{range_name}" / "startup.dat")
            rise = measure.startup_time(waves["time"], waves["pgood"], waves["vrect"])
            outcome[range_name] = None if rise is None else rise * 1e6
    except (jobs.JobError, measure.MeasureError, OSError) as error:
        outcome["error"] = str(error)


def write_trace(path, trace):
    numpy.savetxt(path, numpy.column_stack([trace.times, trace.currents, trace.vrects, trace.pgoods, trace.holds]),
                  header="time_s loop_current_a vrect_v pgood hold_v", fmt="%.6e")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.agree")
    parser.add_argument("--active", action="store_true",
                        help="also print the holding amplitudes, for the records")
    options = parser.parse_args(argv)
    header, netlist = spice.corner_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # Start the transistor runs, which take longest
    transistor = {}
    worker = threading.Thread(target=transistor_startups, args=(folder / "transistor", header, netlist, transistor))
    worker.start()

    # Block runs at this corner
    print(f"model: block runs at {corner}", flush=True)
    detected = detector.measure(folder / "detector", header, netlist, samples=0, parallel=BLOCK_PARALLEL)
    detected.to_json(folder / "detector.json")
    thresholds = {name: getattr(detected, name) for name in detector.THRESHOLDS}
    timed = timing.measure(folder / "timing", header, netlist, thresholds, corner, parallel=BLOCK_PARALLEL)
    timed.to_json(folder / "timing.json")
    sequenced = sequence.measure(folder / "sequence", header, netlist, corner, parallel=BLOCK_PARALLEL)
    sequenced.to_json(folder / "sequence.json")
    chain = hold.measure(folder / "hold", header, netlist, corner)
    chain.to_json(folder / "hold.json")
    own = supply.measure(folder / "supply", header, netlist, corner)
    own.to_json(folder / "supply.json")
    table = rectifier.build(folder / "rectifier", header, netlist, parallel=BLOCK_PARALLEL)
    table.save(folder / "rectifier_table.csv")

    # Model start-up of each range at its minimum amplitude
    model = {}
    for range_name, amplitude in AMPLITUDES.items():
        rise, trace = startup.startup(table, timed, range_name, amplitude, sequence=sequenced, hold=chain,
                                      supply=own)
        write_trace(folder / f"model_startup_{range_name}.txt", trace)
        model[range_name] = None if rise is None else rise * 1e6
        print(f"model: {range_name} range at {amplitude} V peak rises at {model[range_name]} us", flush=True)

    worker.join()
    if "error" in transistor:
        print(f"model: transistor start-up failed: {transistor['error']}", file=sys.stderr)
        return 1

    # Figures
    errors = []
    for range_name in AMPLITUDES:
        measure.report(f"model_startup_{range_name}_us", model[range_name])
        measure.report(f"transistor_startup_{range_name}_us", transistor[range_name])
        errors.append(error_pct(model[range_name], transistor[range_name]))
    worst = worst_error(errors)
    if math.isinf(worst):
        print("model: a start-up did not complete, so no error is printed", file=sys.stderr)
        return 1
    measure.report("startup_error_pct", abs(worst))
    for range_name, error in zip(AMPLITUDES, errors):
        measure.report(f"startup_error_{range_name}_pct", error)
    measure.report("block_cpu_s", spice.cpu_seconds)
    for name, value in thresholds.items():
        measure.report(f"{name}_v", value)
    for range_name in AMPLITUDES:
        measure.report(f"noise_{range_name}_uv", getattr(detected, f"noise_rms_{range_name}"), 1e6)
        if options.active:
            holding = bursts.holding_amplitude(table, thresholds[f"fall_{range_name}"], HOLD_LOAD, timed.supply_current)
            measure.report(f"holding_{range_name}_v", holding)
    return 0


if __name__ == "__main__":
    sys.exit(main())
