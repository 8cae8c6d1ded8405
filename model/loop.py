"""Averaged loop of the coil and the storage"""

import math
from dataclasses import dataclass

CARRIER_HZ = 13.56e6


@dataclass(frozen=True)
class Source:
    """The bench's series-tuned coil and the storage outside the IP."""
    rcoil: float = 20.0
    inductance: float = 4.7e-6
    tuning: float = 29.31e-12
    storage: float = 200e-12


class IdealRectifier:
    """Full-wave bridge with no drop: V1 = (4/pi) VRECT in phase with the current, Idc = (2/pi) I."""

    def v1(self, mode, vrect, current, offset=0.0):
        return 4 / math.pi * vrect if current > 0 else 0.0

    def quadrature(self, mode, vrect, current, offset=0.0):
        return 0.0

    def dc_current(self, mode, vrect, current, offset=0.0):
        return 2 / math.pi * current


def current_for_output(rectifier, mode, vrect, wanted, highest=0.2):
    """Loop current amplitude at which the rectifier delivers `wanted` into VRECT, by bisection;
    None if even `highest` does not."""
    if rectifier.dc_current(mode, vrect, highest) < wanted:
        return None
    low, high = 0.0, highest
    for _ in range(60):
        middle = (low + high) / 2
        if rectifier.dc_current(mode, vrect, middle) < wanted:
            low = middle
        else:
            high = middle
    return high


def derivatives(source, rectifier, mode, amplitude, current, vrect, load, offset=0.0, own=0.0):
    """2L dI/dt = A - Rcoil I - V1 and C dVRECT/dt = Idc - Iload, with the loop current I as a phasor
    against the source. The rectifier's fundamental has an in-phase part V1 and a quadrature part,
    which detunes the tank, both along the current's own phase. offset is how far the passive gates'
    holds lag below their settled level, and own is the IP's capacitance at VRECT beside the storage."""
    magnitude = abs(current)
    direction = current / magnitude if magnitude > 0 else 1.0
    fundamental = complex(rectifier.v1(mode, vrect, magnitude, offset), rectifier.quadrature(mode, vrect, magnitude, offset))
    current_rate = (amplitude - source.rcoil * current - fundamental * direction) / (2 * source.inductance)
    vrect_rate = (rectifier.dc_current(mode, vrect, magnitude, offset) - load(vrect)) / (source.storage + own)
    return current_rate, vrect_rate


def step(source, rectifier, mode, amplitude, current, vrect, load, dt, clamp=math.inf, offset=0.0, own=0.0):
    """One fourth-order Runge-Kutta step at a fixed hold offset and capacitance; VRECT stays between zero
    and clamp."""
    def rates(i, v):
        return derivatives(source, rectifier, mode, amplitude, i, max(v, 0.0), load, offset, own)

    k1 = rates(current, vrect)
    k2 = rates(current + dt / 2 * k1[0], vrect + dt / 2 * k1[1])
    k3 = rates(current + dt / 2 * k2[0], vrect + dt / 2 * k2[1])
    k4 = rates(current + dt * k3[0], vrect + dt * k3[1])
    current += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
    vrect += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return current, min(max(vrect, 0.0), clamp)


def integrate(source, rectifier, amplitude, stop, dt=2e-9, mode="passive", load=lambda vrect: 0.0,
              current=0j, vrect=0.0, clamp=math.inf):
    """Loop current amplitude and VRECT from the given state over [0, stop]."""
    times, currents, vrects = [0.0], [abs(current)], [vrect]
    for index in range(int(round(stop / dt))):
        current, vrect = step(source, rectifier, mode, amplitude, current, vrect, load, dt, clamp)
        times.append((index + 1) * dt)
        currents.append(abs(current))
        vrects.append(vrect)
    return times, currents, vrects
