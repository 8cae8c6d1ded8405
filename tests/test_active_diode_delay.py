"""Tests of the active diode's turn-off delay measurement"""

import numpy
import pytest

from sizing import active_diode_delay

PERIOD = 1 / 13.56e6
TIME = numpy.linspace(0, 4 * PERIOD, 40001)


def waves(gate_shift):
    """rf above VRECT in the first half of each cycle, the gate rising through VRECT - 0.5 V at the fall plus gate_shift."""
    vrect = numpy.full_like(TIME, 2.4)
    rf = vrect + numpy.sin(2 * numpy.pi * TIME / PERIOD)
    phase = numpy.mod(TIME - gate_shift, PERIOD)
    # The gate sits at vss while on and at VRECT while off, with its rise at the half cycle
    gate = numpy.where((phase >= PERIOD / 2) | (phase < 1e-12), 2.4, 0.0)
    return rf, vrect, gate


@pytest.mark.parametrize("shift", [2e-9, -3e-9])
def test_turnoff_delay_late_and_early(shift):
    rf, vrect, gate = waves(shift)
    delays = active_diode_delay.turnoff_delays(TIME, rf, vrect, gate)
    assert len(delays) == 4
    assert numpy.allclose(delays, shift, atol=2e-11)


def test_turnoff_delay_without_a_gate_edge():
    rf, vrect, _ = waves(0.0)
    assert len(active_diode_delay.turnoff_delays(TIME, rf, vrect, numpy.zeros_like(TIME))) == 0
