"""Start-up from RF onset: the averaged loop, the bias and the detector"""

import math
from dataclasses import dataclass, field

from model import loop
from model.timing import BIAS_LEVEL

ONSET = 10e-9


@dataclass
class Detector:
    """Detector state: the lagged divider, the progress of the comparator's decision, and PGOOD."""
    timing: object
    range_name: str
    sense: float = 0.0
    progress: float = 0.0
    pgood: bool = False
    bias_ready_at: float = math.inf

    def advance(self, time, vrect, dt):
        # Bias
        if vrect >= BIAS_LEVEL and math.isinf(self.bias_ready_at):
            self.bias_ready_at = time + self.timing.bias_settle
        if vrect < BIAS_LEVEL:
            self.bias_ready_at = math.inf

        # Divider
        lag = self.timing.divider_lags[self.range_name]
        self.sense += (vrect - self.sense) * (1 - math.exp(-dt / lag))

        # Comparator: each step adds dt over the delay at the present overdrive
        if time < self.bias_ready_at:
            self.progress = 0.0
            return self.pgood
        edge = "fall" if self.pgood else "rise"
        threshold = self.timing.thresholds[f"{edge}_{self.range_name}"]
        overdrive = (threshold - self.sense) if self.pgood else (self.sense - threshold)
        delay = self.timing.delay(edge, self.range_name, overdrive)
        if math.isinf(delay):
            self.progress = 0.0
            return self.pgood
        self.progress += dt / delay
        if self.progress >= 1:
            self.pgood = not self.pgood
            self.progress = 0.0
        return self.pgood


@dataclass
class Trace:
    times: list = field(default_factory=list)
    currents: list = field(default_factory=list)
    vrects: list = field(default_factory=list)
    pgoods: list = field(default_factory=list)


def startup(rectifier, timing, range_name, amplitude, load=0.0, source=loop.Source(), stop=12e-6, dt=2e-9, sequence=None):
    """Time of the PGOOD rise after rest, RF on from ONSET, passive switches; None if it never rises.
    With a sequence, the limiter's shunt holds VRECT down as well."""
    detector = Detector(timing, range_name)
    current, vrect = 0j, 0.0
    trace = Trace()

    def drain(level):
        return load + timing.supply_current * min(1.0, level / BIAS_LEVEL)

    for index in range(int(round(stop / dt))):
        time = index * dt
        drive = amplitude if time + dt / 2 >= ONSET else 0.0
        current, vrect = loop.step(source, rectifier, "passive", drive, current, vrect, drain, dt)
        if sequence is not None:
            vrect = float(sequence.settle_shunt(vrect, dt / source.storage))
        pgood = detector.advance(time + dt, vrect, dt)
        trace.times.append(time + dt)
        trace.currents.append(abs(current))
        trace.vrects.append(vrect)
        trace.pgoods.append(pgood)
        if pgood:
            return time + dt, trace
    return None, trace
