"""Start-up from RF onset: the averaged loop, the bias and the detector"""

import math
from dataclasses import dataclass, field

import numpy

from model import loop
from model.timing import BIAS_LEVEL

ONSET = 10e-9


class Detector:
    """Detector state of one die or of many at once: the lagged divider, the progress of the
    comparator's decision, and PGOOD. shift moves each die's thresholds."""

    def __init__(self, timing, range_name, count=1, shift=0.0):
        self.timing = timing
        self.range_name = range_name
        self.lag = timing.divider_lags[range_name]
        self.rise = timing.thresholds[f"rise_{range_name}"] + numpy.broadcast_to(shift, (count,))
        self.fall = timing.thresholds[f"fall_{range_name}"] + numpy.broadcast_to(shift, (count,))
        self.sense = numpy.zeros(count)
        self.progress = numpy.zeros(count)
        self.pgood = numpy.zeros(count, bool)
        self.bias_ready_at = numpy.full(count, math.inf)

    def advance(self, time, vrect, dt, noise=0.0, running=True, brownout_level=None):
        """One step; returns the dies whose PGOOD rose and those whose PGOOD fell."""
        # Bias
        powered = vrect >= BIAS_LEVEL
        self.bias_ready_at = numpy.where(powered, numpy.minimum(self.bias_ready_at, time + self.timing.bias_settle), math.inf)

        # Divider
        self.sense = numpy.where(running, self.sense + (vrect - self.sense) * (1 - math.exp(-dt / self.lag)), self.sense)

        # Comparator: each step adds dt over the delay at the present overdrive
        overdrive = numpy.where(self.pgood, self.fall - self.sense - noise, self.sense + noise - self.rise)
        delay = self.timing.delays(self.pgood, self.range_name, overdrive)
        biased = running & (time >= self.bias_ready_at)
        self.progress = numpy.where(biased & numpy.isfinite(delay), self.progress + dt / delay, 0.0)

        # Brown-out path drops PGOOD at once
        flips = self.progress >= 1
        if brownout_level is not None:
            flips = flips | (self.pgood & (vrect < brownout_level))
        self.progress = numpy.where(flips, 0.0, self.progress)
        rising = flips & ~self.pgood
        falling = flips & self.pgood
        self.pgood = self.pgood ^ flips
        return rising, falling


@dataclass
class Trace:
    times: list = field(default_factory=list)
    currents: list = field(default_factory=list)
    vrects: list = field(default_factory=list)
    pgoods: list = field(default_factory=list)
    holds: list = field(default_factory=list)


def startup(rectifier, timing, range_name, amplitude, load=0.0, source=loop.Source(), stop=12e-6, dt=2e-9, sequence=None,
            hold=None, supply=None):
    """Time of the PGOOD rise after rest, RF on from ONSET; None if it never rises. The switches are
    passive until a sequence hands them over: once VRECT passes the hand-over level, the active
    switches take over after the drivers' ready delay, and the limiter's shunt holds VRECT down.
    With a hold chain the passive gates' hold is a state that starts at vss, and the rectifier is
    read at its present lag below the settled level; without one the holds are taken as settled. With
    a supply the IP's own capacitance at VRECT fills beside the storage."""
    detector = Detector(timing, range_name)
    current, vrect = 0j, 0.0
    held = None if hold is None else hold.start()
    enabled, active_at = False, math.inf
    trace = Trace()

    def drain(level):
        return load + timing.supply_current * min(1.0, level / BIAS_LEVEL)

    for index in range(int(round(stop / dt))):
        time = index * dt
        drive = amplitude if time + dt / 2 >= ONSET else 0.0
        mode = "active" if time >= active_at else "passive"
        offset = 0.0 if hold is None else max(hold.settled(vrect) - held[0], 0.0)
        own = 0.0 if supply is None else supply.capacitance(vrect)
        before = vrect
        current, vrect = loop.step(source, rectifier, mode, drive, current, vrect, drain, dt, offset=offset, own=own)
        if sequence is not None:
            vrect = float(sequence.settle_shunt(vrect, dt / (source.storage + own)))
            enabled, active_at = (float(value) for value in sequence.hand_over(
                vrect, detector.pgood[0], enabled, active_at, time + dt, sequence.ready_delays[range_name]))
            enabled = bool(enabled)
        if hold is not None:
            held = hold.step(held, vrect, (vrect - before) / dt, dt)
        rising, _ = detector.advance(time + dt, vrect, dt)
        trace.times.append(time + dt)
        trace.currents.append(abs(current))
        trace.vrects.append(vrect)
        trace.pgoods.append(bool(rising[0]))
        trace.holds.append(0.0 if held is None else held[0])
        if rising[0]:
            return time + dt, trace
    return None, trace
