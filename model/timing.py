"""Bias start and detector delays from block runs"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from model import spice

RANGES = {"low": {"strap": "0", "tap": "tap36"}, "high": {"strap": "vrect", "tap": "tap24"}}
OVERDRIVES = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8)
BIAS_LEVEL = 1.2
BELOW = 0.1
MIN_DELAY = 1e-9

# Held below the rising threshold long enough for the bias and the divider to settle
SETTLE = 2e-6
STEP = 20e-9
WAIT = 3e-6


class TimingError(Exception):
    pass


@dataclass
class Timing(spice.JsonRecord):
    """Detector timing at one corner: delays against overdrive for each range and edge."""
    error = TimingError
    kind = "timing"

    corner: str
    thresholds: dict
    overdrives: list
    rise_delays: dict
    fall_delays: dict
    divider_lags: dict
    bias_settle: float
    supply_current: float

    def step_distance(self, edge, range_name, overdrive):
        """How far each step run moved VRECT: from BELOW under the rising threshold, or from the
        overdrive above it down to the overdrive under the falling one."""
        if edge == "rise":
            return BELOW + overdrive
        return self.thresholds[f"rise_{range_name}"] - self.thresholds[f"fall_{range_name}"] + 2 * overdrive

    def comparator_delays(self, edge, range_name):
        """Step delays less the time the lagged divider takes to cross the threshold in the same step."""
        delays = (self.rise_delays if edge == "rise" else self.fall_delays)[range_name]
        lag = self.divider_lags[range_name]
        own = []
        for overdrive, delay in zip(self.overdrives, delays):
            crossing = lag * math.log(self.step_distance(edge, range_name, overdrive) / overdrive)
            own.append(max(delay - crossing, MIN_DELAY))
        return own

    def delay(self, edge, range_name, overdrive):
        """Comparator delay at an overdrive of the lagged divider, log-interpolated; none below the smallest."""
        return float(self.delays(edge == "fall", range_name, [overdrive])[0])

    def delays(self, falling, range_name, overdrives):
        """delay() for arrays: falling selects the edge of each element."""
        overdrives = numpy.asarray(overdrives, dtype=float)
        logs = numpy.log(numpy.maximum(overdrives, self.overdrives[0]))
        axis = numpy.log(self.overdrives)
        rise = numpy.exp(numpy.interp(logs, axis, numpy.log(self.comparator_delays("rise", range_name))))
        fall = numpy.exp(numpy.interp(logs, axis, numpy.log(self.comparator_delays("fall", range_name))))
        return numpy.where(overdrives < self.overdrives[0], numpy.inf, numpy.where(falling, fall, rise))

    def check(self):
        if len(self.overdrives) < 2 or list(self.overdrives) != sorted(self.overdrives) or self.overdrives[0] <= 0:
            raise TimingError("overdrives must be positive and rising")
        for table in (self.rise_delays, self.fall_delays):
            for range_name in RANGES:
                delays = table.get(range_name)
                if delays is None or len(delays) != len(self.overdrives) or not all(value > 0 for value in delays):
                    raise TimingError(f"{range_name}: delays missing or not positive")
        if not all(name in self.thresholds for name in ("rise_low", "fall_low", "rise_high", "fall_high")):
            raise TimingError("thresholds missing")
        if not all(self.divider_lags.get(name, 0) > 0 for name in RANGES) or self.bias_settle <= 0:
            raise TimingError("divider lag or bias settle missing")


def step_deck(header, netlist, range_name, rise, fall, overdrive):
    """Detector with its bias and the limiter's load on the bias, VRECT held, stepped up, then down."""
    strap = RANGES[range_name]["strap"]
    tap = RANGES[range_name]["tap"]
    up = SETTLE + STEP
    down = up + WAIT
    stop = down + STEP + WAIT
    body = f"""
* VRECT held below the rising threshold, stepped over it, then under the falling one
vsupply vrect 0 pwl(0 0 50n {rise - BELOW:.4f} {SETTLE:.3e} {rise - BELOW:.4f} {up:.3e} {rise + overdrive:.4f}
+ {down:.3e} {rise + overdrive:.4f} {down + STEP:.3e} {fall - overdrive:.4f})
vdetector vrect vrect_detector 0
xbias vrect ib_lim ib_pg 0 bias
xlim vrect_detector vrect_detector vref ib_lim clamp 0 limiter
cclamp clamp 0 40f
xpg vrect_detector vref {strap} ib_pg pgood 0 pgood
cpgood pgood 0 90f
vref_source vref_in 0 {{vref}}
rref vref_in vref 10k

* A copy of the detector's tail mirror, to see its bias arrive
xmbias_probe ib_pg_probe ib_pg 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbias_probe vrect ib_pg_probe 0

.control
set num_threads=1
save v(vrect) v(pgood) v(xpg.{tap}) i(vdetector) i(vbias_probe)
tran 2n {stop:.3e} 0 5n
let half = v(pgood) - 0.5 * v(vrect)
meas tran rise_at when half=0 rise=1 from={up - STEP:.3e}
meas tran fall_at when half=0 fall=1 from={down:.3e}
if rise_at > {up - STEP:.3e}
  let rise_delay = rise_at - {up - STEP / 2:.4e}
  echo "rise_delay = $&rise_delay"
end
if fall_at > {down:.3e}
  let fall_delay = fall_at - {down + STEP / 2:.4e}
  echo "fall_delay = $&fall_delay"
end
meas tran supply avg i(vdetector) from={SETTLE - 0.5e-6:.3e} to={SETTLE:.3e}
let supply_current = supply
echo "supply_current = $&supply_current"
let tap_start = 1
let tap_end = 1
meas tran tap_start find v(xpg.{tap}) at={up - STEP:.3e}
meas tran tap_end find v(xpg.{tap}) at={down:.3e}
let tap_mark = tap_start + (1 - exp(-1)) * (tap_end - tap_start)
meas tran lag_at when v(xpg.{tap})=tap_mark rise=1 from={up - STEP:.3e}
let divider_lag = lag_at - {up - STEP / 2:.4e}
echo "divider_lag = $&divider_lag"
let probe = i(vbias_probe)
meas tran probe_final avg probe from={SETTLE - 0.5e-6:.3e} to={SETTLE:.3e}
let probe_mark = 0.9 * probe_final
meas tran bias_at when probe=probe_mark rise=1
let bias_level_at = {BIAS_LEVEL / (rise - BELOW) * 50e-9:.4e}
let bias_settle = bias_at - bias_level_at
echo "bias_settle = $&bias_settle"
.endc
"""
    return spice.deck(f"Detector steps, {range_name} range, {overdrive * 1e3:g} mV", header, netlist, body)


def measure(folder, header, netlist, thresholds, corner, parallel=3):
    """Step runs at every overdrive for both ranges; thresholds maps rise_low, fall_low, ... to volts."""
    decks = {}
    for range_name in RANGES:
        rise, fall = thresholds[f"rise_{range_name}"], thresholds[f"fall_{range_name}"]
        for overdrive in OVERDRIVES:
            decks[f"step_{range_name}_{overdrive * 1e3:g}mv"] = step_deck(header, netlist, range_name, rise, fall, overdrive)
    print(f"timing: {len(decks)} step runs", flush=True)
    found = spice.run_decks(Path(folder), decks, parallel)

    rise_delays, fall_delays, lags = {}, {}, {}
    settles, supplies = [], []
    for range_name in RANGES:
        rise_delays[range_name], fall_delays[range_name] = [], []
        for overdrive in OVERDRIVES:
            name = f"step_{range_name}_{overdrive * 1e3:g}mv"
            rise_delay, fall_delay, lag, settle, supply = spice.require(
                found[name], ["rise_delay", "fall_delay", "divider_lag", "bias_settle", "supply_current"], name)
            rise_delays[range_name].append(rise_delay)
            fall_delays[range_name].append(fall_delay)
            settles.append(settle)
            supplies.append(supply)
            if overdrive == 0.1:
                lags[range_name] = lag

    # Keep the slowest bias start and the largest supply current of all runs
    timing = Timing(corner, dict(thresholds), list(OVERDRIVES), rise_delays, fall_delays, lags, max(settles), max(supplies))
    timing.check()
    return timing
