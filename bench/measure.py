"""Figures of the whole-circuit benches, from the waveforms that each deck writes"""

import os
import sys
from pathlib import Path

import numpy

CARRIER_HZ = 13.56e6
PGOOD_LOW_V = 0.4
MIN_LOGIC_SUPPLY_V = 0.5
CLAMP_LEVEL_V = 3.3
CLAMP_ON_A = 1e-3


class MeasureError(Exception):
    pass


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    try:
        table = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {short_name(name): table[:, index] for index, name in enumerate(names)}


def short_name(name):
    """v(vrect) as vrect, and a device probe such as @n.xdut.xlim.xms.nsg13_hv_nmos[ids] as xlim.xms.ids."""
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("@") and name.endswith("]"):
        path, quantity = name[1:-1].split("[")
        parts = path.split(".")[1:]
        return ".".join([part for part in parts[1:-1]] + [quantity])
    return name


def crossings(time, signal, direction):
    """Times where signal crosses zero upwards (+1) or downwards (-1), linearly interpolated."""
    above = signal > 0
    if direction > 0:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def startup_time(time, pgood, vrect):
    """Time of the last PGOOD rise, or None unless PGOOD was low before it and high after it."""
    above = pgood - 0.5 * vrect
    rises = crossings(time, above, +1)
    if len(rises) == 0:
        return None
    rise = rises[-1]
    before = time < rise - 10e-9
    after = time > rise + 50e-9
    if numpy.any(pgood[before] >= PGOOD_LOW_V):
        return None
    if not numpy.any(after) or numpy.any(above[after] <= 0):
        return None
    return float(rise)


def logic_states(pgood, vrect):
    """PGOOD as 1, 0 or -1 (undecided) against VRECT, with a band between 30% and 70% of VRECT."""
    state = numpy.full(pgood.shape, -1)
    powered = vrect > MIN_LOGIC_SUPPLY_V
    state[powered & (pgood > 0.7 * vrect)] = 1
    state[powered & (pgood < 0.3 * vrect)] = 0
    return state


def edge_count(time, pgood, vrect):
    """Rising and falling PGOOD edges, with hysteresis, counted only while VRECT can carry logic."""
    last = None
    edges = 0
    for state in logic_states(pgood, vrect):
        if state < 0:
            continue
        if last is not None and state != last:
            edges += 1
        last = state
    return edges


def first_release(vout, vrect, fraction):
    """Index of the first sample where VOUT reaches the fraction of a powered VRECT, or None."""
    released = numpy.nonzero((vout >= fraction * vrect) & (vrect > MIN_LOGIC_SUPPLY_V))[0]
    return int(released[0]) if len(released) else None


def release_minimum(time, vout, vrect):
    """Lowest VOUT after the load switch first brings VOUT to 90% of a powered VRECT, or None."""
    released = first_release(vout, vrect, 0.9)
    if released is None:
        return None
    return float(numpy.min(vout[released:]))


# Gate, source and drain of every sg13_hv device on rf1 or rf2, as nodes of patch_rectifier.
# A device that the rectifier or the active diode gains on an rf node must be added here too.
RF_DEVICES = [
    device
    for side, other in ((1, 2), (2, 1))
    for device in (
        (f"rf{other}", "vss", f"rf{side}"),
        (f"gs{side}", "vrect", f"rf{side}"),
        (f"gl{side}", "vrect", f"rf{side}"),
        (f"hold{side}", "vrect", f"rf{side}"),
        ("vrect", f"rf{side}", f"xrect.well{side}"),
        (f"rf{side}", "vrect", f"xrect.well{side}"),
        (f"xad{side}.n1", f"rf{side}", f"xad{side}.n2"),
        (f"rf{side}", f"xad{side}.xd", f"xad{side}.rflow"),
        (f"rf{side}", "vss", f"xad{side}.rflow"),
    )
]
PORTS = ("rf1", "rf2", "vrect")


def stress(devices):
    """Largest |Vgs| or |Vgd| over the given devices (gate, source and drain waveforms)."""
    if not devices:
        raise MeasureError("no devices for the stress figure")
    peaks = []
    for gate, source, drain in devices:
        peaks.append(numpy.max(numpy.abs(gate - source)))
        peaks.append(numpy.max(numpy.abs(gate - drain)))
    return float(max(peaks))


def rf_device_waves(waves, instance):
    """Gate, source and drain waveforms of RF_DEVICES, for the instance of patch_rectifier in a bench."""
    def node(name):
        if name == "vss":
            return numpy.zeros_like(waves["time"])
        if name in PORTS:
            return waves[name]
        return waves[f"{instance}.{name}"]
    return [tuple(node(name) for name in device) for device in RF_DEVICES]


def cycle_window(time, cycles, carrier_hz=CARRIER_HZ):
    """Mask of the last whole number of carrier cycles of a run."""
    start = time[-1] - cycles / carrier_hz
    if start < time[0]:
        raise MeasureError("the run is shorter than the averaging window")
    return time >= start


def average(time, signal, mask):
    """Time average over a masked window (trapezoidal)."""
    window_time = time[mask]
    return float(numpy.trapezoid(signal[mask], window_time) / (window_time[-1] - window_time[0]))


def efficiency(time, vin, iin, vout, iout, cycles):
    """Output power over input power, in percent, over the last whole carrier cycles."""
    mask = cycle_window(time, cycles)
    power_in = average(time, vin * iin, mask)
    power_out = average(time, vout * iout, mask)
    if power_in <= 0:
        raise MeasureError("no input power")
    return 100.0 * power_out / power_in


def pgood_low(pgood, vrect):
    """PGOOD is low when it is below half of VRECT or below the logic-low level."""
    return (pgood < 0.5 * vrect) | (pgood < PGOOD_LOW_V)


def fall_delay(time, pgood, vrect, removal):
    """Time from RF removal until PGOOD is low, or None."""
    after = time > removal
    low = pgood_low(pgood, vrect)
    if numpy.any(low[time <= removal][-1:]):
        return None
    index = numpy.nonzero(after & low)[0]
    if len(index) == 0:
        return None
    return float(time[index[0]] - removal)


def report(name, value, scale=1.0):
    if value is None:
        print(f"note: {name} not printed, its condition was not met")
        return
    print(f"{name} = {value * scale:.6g}")


def bench_startup(folder):
    devices = []
    for range_name in ("low", "high"):
        waves = load(folder / f"startup_{range_name}" / "startup.dat")
        rise = startup_time(waves["time"], waves["pgood"], waves["vrect"])
        report(f"startup_{range_name}_us", rise, 1e6)
        devices += rf_device_waves(waves, "xdut")
    report("stress_v", stress(devices))


def before_removal(waves):
    """The waves up to the removal of the carrier, or whole where the run has no carrier gate or keeps it."""
    if "carrier" not in waves:
        return waves
    removal = removal_time(waves["time"], waves["carrier"])
    if removal is None:
        return waves
    kept = waves["time"] <= removal
    return {name: values[kept] for name, values in waves.items()}


# The power-up run's carrier starts 10 ns into the run, and VOUT carries the load once it holds 1.6 V.
POWER_UP_ONSET_S = 10e-9
VOUT_READY_V = 1.6


def vout_ready_time(time, vout, level=VOUT_READY_V):
    """Time of the last rise of VOUT through the level, or None unless VOUT is at or above it at the end."""
    if vout[-1] < level:
        return None
    rises = crossings(time, vout - level, +1)
    if len(rises) == 0:
        return None
    return float(rises[-1])


def bench_power_up(folder):
    waves = before_removal(load(folder / "power_up.dat"))
    time = waves["time"]
    report("vout_min_v", release_minimum(time, waves["vout"], waves["vrect"]))
    ready = vout_ready_time(time, waves["vout"])
    report("vout_ready_us", None if ready is None else ready - POWER_UP_ONSET_S, 1e6)
    report("pgood_edges", edge_count(time, waves["pgood"], waves["vrect"]))
    report("vrect_envelope_pp_v", envelope_swing(time, waves["vrect"]))


ENVELOPE_WINDOW_S = 2e-6


def last_cycle_means(time, signal, window, name):
    """Start and cycle means of the last window of a run, which must hold at least two carrier cycles."""
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"the run is shorter than the {name} window")
    _, means = cycle_means(time, signal, start)
    if len(means) < 2:
        raise MeasureError(f"too few carrier cycles in the {name} window")
    return start, means


def envelope_swing(time, vrect, window=ENVELOPE_WINDOW_S):
    """Peak-to-peak of the cycle-mean VRECT over the last window of the run."""
    _, means = last_cycle_means(time, vrect, window, "envelope")
    return float(numpy.max(means) - numpy.min(means))


def removal_time(time, carrier):
    """Time at which the carrier's gate falls through one half, or None if it never does."""
    falls = crossings(time, carrier - 0.5, -1)
    return float(falls[0]) if len(falls) else None


def vrect_at_fall(time, pgood, vrect, removal):
    """VRECT at the first sample after removal where PGOOD is low, or None."""
    index = numpy.nonzero((time > removal) & pgood_low(pgood, vrect))[0]
    return float(vrect[index[0]]) if len(index) else None


def bench_rf_removal(folder):
    waves = load(folder / "power_up.dat")
    time, pgood, vrect = waves["time"], waves["pgood"], waves["vrect"]
    removal = removal_time(time, waves["carrier"])
    if removal is None:
        print("note: the carrier was never removed, so no fall figure is printed")
        return
    report("pgood_fall_us", fall_delay(time, pgood, vrect, removal), 1e6)
    report("vrect_pgood_fall_v", vrect_at_fall(time, pgood, vrect, removal))


# The window of the hold run starts when the input begins to fall, or once VOUT has followed VRECT
# after the release if that is later (3.2 us after onset at slow_cold)
RAMP_START_S = 3.5e-6
RELEASED_FRACTION = 0.95


def cycle_means(time, signal, start, carrier_hz=CARRIER_HZ):
    """End times and means of the whole carrier cycles from start to the end of the run."""
    period = 1.0 / carrier_hz
    ends, means = [], []
    begin = start
    while begin + period <= time[-1]:
        mask = (time >= begin) & (time <= begin + period)
        if numpy.count_nonzero(mask) >= 2:
            ends.append(begin + period)
            means.append(average(time, signal, mask))
        begin += period
    return numpy.array(ends), numpy.array(means)


def hold_minimum(time, pgood, vrect, start):
    """Lowest cycle mean of VRECT over the cycles from start that end while PGOOD is still high, or None."""
    falls = numpy.nonzero((time >= start) & pgood_low(pgood, vrect))[0]
    if len(falls) and time[falls[0]] == time[time >= start][0]:
        return None
    end = time[falls[0]] if len(falls) else time[-1]
    ends, means = cycle_means(time, vrect, start)
    held = ends <= end
    if not numpy.any(held):
        return None
    return float(numpy.min(means[held]))


def bench_hold_low(folder):
    waves = load(folder / "hold_low.dat")
    time, vout, vrect = waves["time"], waves["vout"], waves["vrect"]
    released = first_release(vout, vrect, RELEASED_FRACTION)
    if released is None:
        print("note: vrect_hold_min_v not printed, the load switch did not release")
        return
    start = max(RAMP_START_S, float(time[released]))
    report("vrect_hold_min_v", hold_minimum(time, waves["pgood"], vrect, start))


def clamp_delay(time, vrect, shunt_current, level=CLAMP_LEVEL_V, on_current=CLAMP_ON_A):
    """Time from VRECT first passing the level to the first sample at or after it with the shunt on, or None."""
    passes = crossings(time, vrect - level, +1)
    if len(passes) == 0:
        return None
    on = numpy.nonzero((time >= passes[0]) & (numpy.abs(shunt_current) >= on_current))[0]
    if len(on) == 0:
        return None
    return float(time[on[0]] - passes[0])


# Steady clamp is read over the last 2 us of the 0 degree onset run (its lowest cycle mean, trough, peak
# and the spread of its cycle means), and the 2.4 V range's start-up from the onset of its own run
CLAMP_WINDOW_S = 2e-6
LIMIT_ONSET_S = 10e-9
LIMIT_RUNS = ("onset0", "onset90", "restart", "high")
# Runs of the clamp benches, as in bench/jobs.py
CLAMP_RUNS = {
    "clamp_light": ("clamp_3v3", "clamp_3v6_high"),
    "clamp_trip": ("clamp_4v2", "clamp_4v2_high"),
    "clamp_sweep": tuple(f"clamp_4v{tenth}" for tenth in range(7)),
}


def clamp_levels(time, vrect, window=CLAMP_WINDOW_S):
    """Lowest cycle mean, trough and peak of VRECT over the last window of a run."""
    start, means = last_cycle_means(time, vrect, window, "clamp")
    mask = time >= start
    return float(numpy.min(means)), float(numpy.min(vrect[mask])), float(numpy.max(vrect[mask]))


def bench_limit(folder):
    peaks, devices, delays = [], [], []
    for run in LIMIT_RUNS:
        waves = load(folder / f"limit_{run}" / "limit.dat")
        time, vrect = waves["time"], waves["vrect"]
        peaks.append(float(numpy.max(vrect)))
        devices += rf_device_waves(waves, "xdut")
        if numpy.ptp(waves["xlim.xms.ids"]) == 0:
            raise MeasureError(f"limit_{run}.dat: the shunt current never changes, so it was not saved")
        delay = clamp_delay(time, vrect, waves["xlim.xms.ids"])
        if delay is not None:
            delays.append(delay)
        if run == "onset0":
            mean, trough, peak = clamp_levels(time, vrect)
            spread = envelope_swing(time, vrect, CLAMP_WINDOW_S)
        if run == "high":
            rise = startup_time(time, waves["pgood"], vrect)
            onset_startup = None if rise is None else rise - LIMIT_ONSET_S
    report("vrect_max_v", max(peaks))
    report("stress_v", stress(devices))
    report("vrect_clamp_mean_v", mean)
    report("vrect_clamp_trough_v", trough)
    report("vrect_clamp_peak_v", peak)
    report("vrect_clamp_spread_v", spread)
    report("onset_startup_high_us", onset_startup, 1e6)
    if delays:
        report("clamp_delay_ns", max(delays), 1e9)
    else:
        print("note: clamp_delay_ns not printed, VRECT stayed below 3.3 V in every run")


def pgood_falls(time, pgood, vrect):
    """PGOOD falls after its first rise, or None if PGOOD never rose."""
    states = logic_states(pgood, vrect)
    high = numpy.nonzero(states == 1)[0]
    if len(high) == 0:
        return None
    decided = states[high[0]:]
    decided = decided[decided >= 0]
    return int(numpy.count_nonzero((decided[:-1] == 1) & (decided[1:] == 0)))


def bench_clamp(folder, bench):
    spreads, peaks, falls = [], [], []
    for run in CLAMP_RUNS[bench]:
        waves = load(folder / run / "limit.dat")
        time, vrect = waves["time"], waves["vrect"]
        spread = envelope_swing(time, vrect, CLAMP_WINDOW_S)
        fell = pgood_falls(time, waves["pgood"], vrect)
        if fell is None:
            raise MeasureError(f"{run}: PGOOD never rose")
        print(f"{run}: cycle means of VRECT spread over {spread:.4f} V, peak {numpy.max(vrect):.4f} V, "
              f"{fell} PGOOD falls", flush=True)
        spreads.append(spread)
        peaks.append(float(numpy.max(vrect)))
        falls.append(fell)
    report("spread_v", max(spreads))
    report("vrect_max_v", max(peaks))
    report("pgood_falls", max(falls))


BENCHES = {
    "startup": bench_startup,
    "power_up": bench_power_up,
    "rf_removal": bench_rf_removal,
    "hold_low": bench_hold_low,
    "limit": bench_limit,
    "clamp_light": lambda folder: bench_clamp(folder, "clamp_light"),
    "clamp_trip": lambda folder: bench_clamp(folder, "clamp_trip"),
    "clamp_sweep": lambda folder: bench_clamp(folder, "clamp_sweep"),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"measure.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
