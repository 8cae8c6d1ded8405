"""Averaged loop against a cycle-by-cycle transient of the bench's source network"""

import math

import numpy
import pytest

from model import loop

SOURCE = loop.Source()
OMEGA = 2 * math.pi * loop.CARRIER_HZ


def transient(amplitude, load_resistance, clamp, stop, steps_per_cycle=400):
    """Series-tuned coil into a bridge of ideal diodes, storage, a resistive load and an ideal clamp."""
    # The bridge's sign is smoothed over 0.2 mA, so that fixed steps stay stable through each zero crossing
    smoothing = 0.2e-3
    dt = 1 / loop.CARRIER_HZ / steps_per_cycle

    def rates(time, state):
        current, tuning_voltage, vrect = state
        conduction = math.tanh(current / smoothing)
        drive = amplitude * math.sin(OMEGA * time)
        return numpy.array([
            (drive - SOURCE.rcoil * current - tuning_voltage - vrect * conduction) / SOURCE.inductance,
            current / SOURCE.tuning,
            (current * conduction - vrect / load_resistance) / SOURCE.storage,
        ])

    state = numpy.zeros(3)
    times, currents, vrects = [], [], []
    for index in range(int(stop / dt)):
        time = index * dt
        k1 = rates(time, state)
        k2 = rates(time + dt / 2, state + dt / 2 * k1)
        k3 = rates(time + dt / 2, state + dt / 2 * k2)
        k4 = rates(time + dt, state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        state[2] = min(max(state[2], 0.0), clamp)
        times.append(time + dt)
        currents.append(state[0])
        vrects.append(state[2])
    return numpy.array(times), numpy.array(currents), numpy.array(vrects)


def envelope(times, currents):
    """Fundamental amplitude of the loop current over each whole carrier cycle, at the cycle's end."""
    cycle = 1 / loop.CARRIER_HZ
    index = (times // cycle).astype(int)
    ends, amplitudes = [], []
    for number in range(index[-1]):
        inside = index == number
        phase = OMEGA * times[inside]
        in_phase = 2 * numpy.mean(currents[inside] * numpy.sin(phase))
        quadrature = 2 * numpy.mean(currents[inside] * numpy.cos(phase))
        ends.append(times[inside][-1])
        amplitudes.append(math.hypot(in_phase, quadrature))
    return numpy.array(ends), numpy.array(amplitudes)


def first_time(times, values, level):
    above = numpy.nonzero(numpy.asarray(values) >= level)[0]
    assert len(above), f"never reaches {level}"
    return times[above[0]]


def averaged(amplitude, load_resistance, clamp, stop):
    times, currents, vrects = loop.integrate(SOURCE, loop.IdealRectifier(), amplitude, stop, dt=1e-9,
                                             load=lambda vrect: vrect / load_resistance, clamp=clamp)
    return numpy.array(times), numpy.array(currents), numpy.array(vrects)


@pytest.mark.parametrize("amplitude, load_resistance, clamp", [(2.2, 1.2e3, math.inf), (5.0, 1.2e3, 3.0)])
def test_averaged_loop_follows_the_transient(amplitude, load_resistance, clamp):
    print(f"loop: {amplitude} V peak, {load_resistance:.0f} ohm, clamp {clamp} V", flush=True)
    stop = 3e-6
    times, currents, vrects = transient(amplitude, load_resistance, clamp, stop)
    model_times, model_currents, model_vrects = averaged(amplitude, load_resistance, clamp, stop)

    # Compare the settled VRECT and loop current
    settled = times > stop - 0.2e-6
    model_settled = model_times > stop - 0.2e-6
    vrect_final = vrects[settled].mean()
    model_vrect_final = model_vrects[model_settled].mean()
    assert model_vrect_final == pytest.approx(vrect_final, rel=0.10)
    cycle_ends, peaks = envelope(times, currents)
    assert model_currents[model_settled].mean() == pytest.approx(peaks[cycle_ends > stop - 0.2e-6].mean(), rel=0.10)

    # Compare the fill time to 90% of the settled level
    fill = first_time(times, vrects, 0.9 * vrect_final)
    model_fill = first_time(model_times, model_vrects, 0.9 * vrect_final)
    print(f"  VRECT {vrect_final:.3f} V against {model_vrect_final:.3f} V, fill {fill * 1e9:.0f} ns against {model_fill * 1e9:.0f} ns")
    assert model_fill == pytest.approx(fill, rel=0.10)


def test_loaded_level_of_the_ideal_bridge():
    # (pi/4) A - (pi^2/8) Rcoil Iload at 2.2 V peak into 1.2 kohm
    expected = math.pi / 4 * 2.2 / (1 + math.pi ** 2 / 8 * SOURCE.rcoil / 1.2e3)
    times, currents, vrects = averaged(2.2, 1.2e3, math.inf, 4e-6)
    assert vrects[-1] == pytest.approx(expected, rel=0.005)
