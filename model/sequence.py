"""Active diode hand-over, load release, brown-out and shunt from block runs"""

from dataclasses import dataclass
from pathlib import Path

import numpy

from model import spice

LEVELS = {"low": 1.8, "high": 2.6}
SHUNT_LEVELS = (2.4, 2.5, 2.55, 2.6, 2.65, 2.7, 2.75, 2.8, 2.9, 3.0, 3.2, 3.6)
ENABLE_AT = 0.5e-6
# VRECT rises from rest about as fast as in the start-up at the minimum inputs, because the drivers'
# bias follows VRECT through the comparator's hold capacitor and is ready later than on a held supply.
RAMP_FROM = 10e-9
RAMP_TO = 210e-9
RELEASE_STOP = 14e-6


class SequenceError(Exception):
    pass


@dataclass
class Sequence(spice.JsonRecord):
    """What happens after PGOOD rises, at one corner."""
    error = SequenceError
    kind = "sequence"

    corner: str
    ready_delays: dict
    release_delays: dict
    brownout_level: float
    shunt_levels: list
    shunt_currents: list
    handover_rise: float
    handover_fall: float

    def enabled(self, vrect, pgood, was_enabled):
        """The active diodes' enable: VRECT above the hand-over level, with its hysteresis, or PGOOD high."""
        vrect = numpy.asarray(vrect, dtype=float)
        above = numpy.where(was_enabled, vrect >= self.handover_fall, vrect >= self.handover_rise)
        return above | numpy.asarray(pgood, dtype=bool)

    def hand_over(self, vrect, pgood, was_enabled, active_at, now, ready_delay):
        """The enable after one step, and when the active switches run: from ready_delay after the
        enable rose, never while it is low."""
        enabled = self.enabled(vrect, pgood, was_enabled)
        active_at = numpy.where(enabled, numpy.where(numpy.isinf(active_at), now + ready_delay, active_at), numpy.inf)
        return enabled, active_at

    def shunt_current(self, vrect):
        """Current of the limiter's shunt at a cycle-mean VRECT, none below the table."""
        vrect = numpy.asarray(vrect, dtype=float)
        current = numpy.interp(vrect, self.shunt_levels, self.shunt_currents, left=0.0)
        above = vrect > self.shunt_levels[-1]
        slope = (self.shunt_currents[-1] - self.shunt_currents[-2]) / (self.shunt_levels[-1] - self.shunt_levels[-2])
        return numpy.where(above, self.shunt_currents[-1] + slope * (vrect - self.shunt_levels[-1]), current)

    def settle_shunt(self, vrect, dt_over_c):
        """VRECT after the shunt has drawn on the storage for one step, by implicit Euler:
        v + (dt/C) Ishunt(v) = vrect, solved on each straight piece of the shunt table. The shunt's
        conductance reaches about 0.5 S, which empties 200 pF within a nanosecond, so an explicit step
        of a few ns would ring."""
        vrect = numpy.asarray(vrect, dtype=float)
        levels = numpy.asarray(self.shunt_levels, dtype=float)
        currents = numpy.asarray(self.shunt_currents, dtype=float)
        result = numpy.array(vrect, dtype=float)
        for index in range(len(levels)):
            low = levels[index]
            high = levels[index + 1] if index + 1 < len(levels) else numpy.inf
            if index + 1 < len(levels):
                slope = (currents[index + 1] - currents[index]) / (levels[index + 1] - levels[index])
            else:
                slope = (currents[-1] - currents[-2]) / (levels[-1] - levels[-2])
            offset = currents[index] - slope * low
            solution = (vrect - dt_over_c * offset) / (1 + dt_over_c * slope)
            inside = (solution >= low - 1e-9) & (solution <= high + 1e-9) & (vrect > levels[0])
            result = numpy.where(inside, solution, result)
        return result

    def check(self):
        for table in (self.ready_delays, self.release_delays):
            if sorted(table) != sorted(LEVELS) or not all(value > 0 for value in table.values()):
                raise SequenceError("a delay is missing or not positive")
        if len(self.shunt_levels) != len(self.shunt_currents) or len(self.shunt_levels) < 2:
            raise SequenceError("shunt table is ragged")
        if list(self.shunt_levels) != sorted(self.shunt_levels):
            raise SequenceError("shunt levels must rise")
        if not 0.5 < self.brownout_level < 2.0:
            raise SequenceError(f"brown-out level {self.brownout_level} V is implausible")
        if not 1.3 < self.handover_fall < self.handover_rise < 2.3:
            raise SequenceError(f"hand-over levels {self.handover_rise} V and {self.handover_fall} V are implausible")


def release_deck(header, netlist, range_name):
    """Early bias, one active diode and the load switch with VRECT ramped from rest as a start-up
    ramps it, the diode enabled by the early bias itself, then PGOOD stepped high through 1 kohm."""
    level = LEVELS[range_name]
    body = f"""
vsupply vrect 0 pwl(0 0 {RAMP_FROM:.3e} 0 {RAMP_TO:.3e} {level})
vref_source vref_in 0 {{vref}}
rref vref_in vref 10k
xearly vrect vref pgood 0 ib_ad1 ib_ad2 enable 0 early_bias
xmload_ad2 ib_ad2 ib_ad2 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cenable enable 0 30f

* The rf node sits at vss through the NMOS it would drive, and the switch gates carry their loads
vpgood pgood_source 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 10e-9:.3e} {level})
rpgood pgood_source pgood 1k
xad rf vrect gsmall glarge hold enable 0 ib_ad1 0 active_diode
rrf rf 0 100
cgsmall gsmall 0 0.35p
cglarge glarge 0 5p
chold hold 0 0.7p
xsw vrect pgood vout 0 load_switch
rload vout 0 1.2k
cload vout 0 100p
.tran 5n {RELEASE_STOP:.3e} 0 10n

.control
set num_threads=1
save v(vrect) v(vout) v(xad.ready)
* End the run once VOUT is well past its half level, because nothing is measured after it
stop when v(vout) > {0.7 * level:.4f}
run
meas tran ready_at when v(xad.ready)={level / 2} rise=1
meas tran release_at when v(vout)={level / 2} rise=1
if ready_at > {RAMP_FROM:.3e}
  echo "ready_at = $&ready_at"
end
if release_at > {ENABLE_AT:.3e}
  let release_delay = release_at - {ENABLE_AT + 5e-9:.4e}
  echo "release_delay = $&release_delay"
end
.endc
"""
    return spice.deck(f"Hand-over and release, {range_name} range", header, netlist, body)


def crossing(level, top):
    """When the release deck's VRECT ramp passes a level."""
    return RAMP_FROM + (RAMP_TO - RAMP_FROM) * min(level / top, 1.0)


def handover_deck(header, netlist):
    """Early bias on a slow VRECT ramp up and down: where the active diodes' enable rises and falls."""
    body = """
vsupply vrect 0 pwl(0 0 50n 1.3 10u 2.1 20u 1.3)
vref_source vref_in 0 {vref}
rref vref_in vref 10k
xearly vrect vref 0 0 ib_ad1 ib_ad2 enable 0 early_bias
xmload1 ib_ad1 ib_ad1 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload2 ib_ad2 ib_ad2 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cenable enable 0 10f

.control
set num_threads=1
save v(vrect) v(enable)
tran 10n 20u 0 20n
let half = v(enable) - 0.5 * v(vrect)
meas tran rise_at when half=0 rise=1
meas tran fall_at when half=0 fall=1 from=10u
if rise_at < 10e-6
  meas tran handover_rise find v(vrect) at=rise_at
end
if fall_at > 10e-6
  meas tran handover_fall find v(vrect) at=fall_at
end
.endc
"""
    return spice.deck("Hand-over level of the active diodes", header, netlist, body)


def brownout_deck(header, netlist):
    """Detector of the 1.6 V range powered up, then VRECT collapsing at 10 V/us (2 mA from 200 pF)."""
    body = """
vsupply vrect 0 pwl(0 0 50n 1.9 3u 1.9 3.11u 0.8 4u 0.8)
xbias vrect ib_lim ib_pg 0 bias
xlim vrect vrect vref ib_lim clamp 0 limiter
cclamp clamp 0 40f
xpg vrect vref 0 ib_pg pgood 0 pgood
cpgood pgood 0 90f
vref_source vref_in 0 {vref}
rref vref_in vref 10k

.control
set num_threads=1
save v(vrect) v(pgood)
tran 1n 4u 0 2n
let half = v(pgood) - 0.5 * v(vrect)
meas tran rise_at when half=0 rise=1
meas tran fall_at when half=0 fall=1 from=3u
if rise_at < 3e-6
  meas tran brownout_level find v(vrect) at=fall_at
end
.endc
"""
    return spice.deck("Brown-out of the detector", header, netlist, body)


def shunt_deck(header, netlist):
    """Limiter with its bias on a slow VRECT ramp: shunt current above the quiescent level."""
    ramp = 20e-6
    body = f"""
vsupply vrect 0 pwl(0 0 50n {SHUNT_LEVELS[0] - 0.3} 3u {SHUNT_LEVELS[0] - 0.3} {3e-6 + ramp:.3e} {SHUNT_LEVELS[-1]})
vlimiter vrect vrect_limiter 0
xbias vrect ib_lim ib_pg 0 bias
xlim vrect_limiter vrect_limiter vref ib_lim clamp 0 limiter
cclamp clamp 0 40f
vref_source vref_in 0 {{vref}}
rref vref_in vref 10k
xmload_pg ib_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save v(vrect) i(vlimiter)
tran 10n {3e-6 + ramp:.3e} 0 20n
"""
    slope = (SHUNT_LEVELS[-1] - SHUNT_LEVELS[0] + 0.3) / ramp
    for index, level in enumerate(SHUNT_LEVELS):
        at = 3e-6 + (level - SHUNT_LEVELS[0] + 0.3) / slope
        body += f"meas tran shunt_{index} find i(vlimiter) at={at:.4e}\n"
    body += ".endc\n"
    return spice.deck("Shunt current against VRECT", header, netlist, body)


def measure(folder, header, netlist, corner, parallel=3):
    decks = {f"release_{name}": release_deck(header, netlist, name) for name in LEVELS}
    decks["brownout"] = brownout_deck(header, netlist)
    decks["shunt"] = shunt_deck(header, netlist)
    decks["handover"] = handover_deck(header, netlist)
    print(f"sequence: {len(decks)} block runs", flush=True)
    found = spice.run_decks(Path(folder), decks, parallel)

    (brownout,) = spice.require(found["brownout"], ["brownout_level"], "brownout")
    currents = spice.require(found["shunt"], [f"shunt_{index}" for index in range(len(SHUNT_LEVELS))], "shunt")
    handover_rise, handover_fall = spice.require(found["handover"], ["handover_rise", "handover_fall"], "handover")

    # Count the ready delay from where the ramp passes the hand-over level
    ready, release = {}, {}
    for name, level in LEVELS.items():
        ready_at, release[name] = spice.require(found[f"release_{name}"], ["ready_at", "release_delay"], f"release_{name}")
        ready[name] = ready_at - crossing(handover_rise, level)

    # Take the quiescent current at the lowest level as the limiter's own, so the table holds the shunt alone
    shunt = [max(current - currents[0], 0.0) for current in currents]
    sequence = Sequence(corner, ready, release, brownout, list(SHUNT_LEVELS), shunt, handover_rise, handover_fall)
    sequence.check()
    return sequence
