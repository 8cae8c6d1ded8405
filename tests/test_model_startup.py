"""Detector timing, sequence, start-up and burst look-ups on typed-in cases"""

import json
import math

import numpy
import pytest

from model import agree, bursts, loop, sequence, startup, timing

THRESHOLDS = {"rise_low": 1.6, "fall_low": 1.5, "rise_high": 2.4, "fall_high": 2.3}


def typed_timing(lag=100e-9):
    overdrives = [0.01, 0.1, 1.0]
    return timing.Timing("tt", dict(THRESHOLDS), overdrives,
                         {"low": [1e-6, 0.4e-6, 0.1e-6], "high": [2e-6, 0.8e-6, 0.2e-6]},
                         {"low": [1.2e-6, 0.5e-6, 0.2e-6], "high": [2.2e-6, 0.9e-6, 0.3e-6]},
                         {"low": lag, "high": 2 * lag}, 20e-9, 5e-6)


def test_comparator_delay_is_the_step_delay_less_the_divider_crossing():
    timed = typed_timing()
    # 0.1 V step from 0.1 V below: the lagged divider crosses after lag * ln(0.2 / 0.1)
    assert timed.delay("rise", "low", 0.1) == pytest.approx(0.4e-6 - 100e-9 * math.log(2), rel=1e-6)
    # Falling from 2.4 + 0.1 to 2.3 - 0.1 crosses 2.3 after 2 lag * ln(0.3 / 0.1)
    assert timed.delay("fall", "high", 0.1) == pytest.approx(0.9e-6 - 200e-9 * math.log(3), rel=1e-6)


def test_delay_interpolates_in_logs_and_has_none_below_the_table():
    timed = typed_timing(lag=1e-15)
    assert timed.delay("rise", "low", math.sqrt(0.01 * 0.1)) == pytest.approx(math.sqrt(1e-6 * 0.4e-6), rel=1e-4)
    assert math.isinf(timed.delay("rise", "low", 0.005))
    assert timed.delay("rise", "low", 2.0) == pytest.approx(0.1e-6, rel=1e-4)


def test_array_delays_match_the_single_ones():
    timed = typed_timing()
    overdrives = numpy.array([0.02, 0.3, 0.001, 0.05])
    falling = numpy.array([False, True, False, True])
    values = timed.delays(falling, "high", overdrives)
    for edge, overdrive, value in zip(falling, overdrives, values):
        assert value == pytest.approx(timed.delay("fall" if edge else "rise", "high", overdrive)) or (
            math.isinf(value) and math.isinf(timed.delay("rise", "high", overdrive)))


def test_timing_file_round_trip_and_failures(tmp_path):
    path = tmp_path / "timing.json"
    typed_timing().to_json(path)
    assert timing.Timing.from_json(path).delay("rise", "low", 0.1) == pytest.approx(typed_timing().delay("rise", "low", 0.1))
    with pytest.raises(timing.TimingError):
        timing.Timing.from_json(tmp_path / "missing.json")
    path.write_text(path.read_text()[:-40])
    with pytest.raises(timing.TimingError):
        timing.Timing.from_json(path)
    fields = json.loads(json.dumps(typed_timing().__dict__))
    fields["rise_delays"]["low"] = [1e-6, -1.0, 1e-7]
    path.write_text(json.dumps(fields))
    with pytest.raises(timing.TimingError):
        timing.Timing.from_json(path)


def test_detector_flips_after_one_delay_at_a_fixed_overdrive():
    timed = typed_timing(lag=1e-15)
    state = startup.Detector(timed, "low")
    state.sense[:] = 1.7
    state.bias_ready_at[:] = 0.0
    dt = 1e-9
    flipped = None
    for index in range(2000):
        rising, falling = state.advance(index * dt, 1.7, dt)
        assert not falling[0]
        if rising[0]:
            flipped = (index + 1) * dt
            break
    assert flipped == pytest.approx(timed.delay("rise", "low", 0.1), abs=2e-9)


def test_detector_waits_for_the_bias():
    timed = typed_timing(lag=1e-15)
    state = startup.Detector(timed, "low")
    rising, _ = state.advance(0.0, 1.0, 1e-9)
    assert not rising[0]
    assert math.isinf(state.bias_ready_at[0])
    state.advance(1e-9, 1.7, 1e-9)
    assert state.bias_ready_at[0] == pytest.approx(1e-9 + 20e-9)


def test_detector_shift_and_brown_out_act_on_each_die():
    timed = typed_timing(lag=1e-15)
    # A die shifted up by 0.2 V sees no overdrive at 1.7 V, the unshifted one does
    state = startup.Detector(timed, "low", 2, numpy.array([0.0, 0.2]))
    state.sense[:] = 1.7
    state.bias_ready_at[:] = 0.0
    for index in range(1000):
        state.advance(index * 1e-9, 1.7, 1e-9)
    assert list(state.pgood) == [True, False]
    # Below the brown-out level PGOOD falls at once, whatever the comparator says
    _, falling = state.advance(1e-6, 1.1, 1e-9, brownout_level=1.2)
    assert list(falling) == [True, False]
    assert not state.pgood.any()


def test_current_for_output_of_the_ideal_bridge():
    # Idc = (2/pi) I carries 1 mA at I = (pi/2) mA; a current beyond the top is not found
    assert loop.current_for_output(loop.IdealRectifier(), "active", 2.0, 1e-3) == pytest.approx(math.pi / 2 * 1e-3, rel=1e-9)
    assert loop.current_for_output(loop.IdealRectifier(), "active", 2.0, 1.0) is None


def typed_sequence():
    return sequence.Sequence("tt", {"low": 1e-6, "high": 1.2e-6}, {"low": 5e-6, "high": 4e-6}, 1.2,
                             [3.0, 3.1, 3.2], [0.0, 0.01, 0.05], 1.7, 1.62)


def test_enable_follows_the_hand_over_level_with_its_hysteresis():
    typed = typed_sequence()
    # Rising: off below 1.7 V. Falling: on down to 1.62 V. PGOOD enables at any level.
    assert list(typed.enabled([1.65, 1.72, 1.65, 1.6], [False] * 4, [False, False, True, True])) == [False, True, True, False]
    assert list(typed.enabled([1.6, 1.5], [True, False], [False, True])) == [True, False]


class SteppedBridge(loop.IdealRectifier):
    """An ideal bridge behind a 0.4 V drop while passive and none while active."""

    def v1(self, mode, vrect, current, offset=0.0):
        drop = 0.4 if mode == "passive" else 0.0
        return 4 / math.pi * (vrect + drop) if current > 0 else 0.0


def test_start_up_hands_over_at_the_level_after_the_ready_delay():
    timed = typed_timing(lag=1e-15)
    # At 3.3 V peak and 2 mA the passive bridge settles near 2.14 V, under the 2.4 V range's threshold,
    # so PGOOD rises only once the active bridge has taken over
    passive_only, _ = startup.startup(SteppedBridge(), timed, "high", 3.3, load=2e-3, stop=8e-6)
    assert passive_only is None
    rises = []
    for ready in (0.5e-6, 1.5e-6):
        typed = typed_sequence()
        typed.ready_delays = {"low": 2 * ready, "high": ready}
        rise, trace = startup.startup(SteppedBridge(), timed, "high", 3.3, load=2e-3, stop=8e-6, sequence=typed)
        crossing = next(time for time, level in zip(trace.times, trace.vrects) if level >= typed.handover_rise)
        assert rise is not None and rise > crossing + ready
        rises.append(rise)
    assert rises[1] > rises[0] + 0.5e-6


def test_shunt_current_look_up():
    typed = typed_sequence()
    assert typed.shunt_current(2.5) == 0.0
    assert typed.shunt_current(3.05) == pytest.approx(0.005)
    assert typed.shunt_current(3.3) == pytest.approx(0.09)


def test_sequence_file_failures(tmp_path):
    path = tmp_path / "sequence.json"
    typed_sequence().to_json(path)
    assert sequence.Sequence.from_json(path).brownout_level == 1.2
    with pytest.raises(sequence.SequenceError):
        sequence.Sequence.from_json(tmp_path / "missing.json")
    path.write_text("{\"corner\": \"tt\"")
    with pytest.raises(sequence.SequenceError):
        sequence.Sequence.from_json(path)
    broken = typed_sequence()
    broken.shunt_levels = [3.2, 3.1, 3.0]
    broken.to_json(path)
    with pytest.raises(sequence.SequenceError):
        sequence.Sequence.from_json(path)


def test_holding_amplitude_of_the_ideal_bridge():
    # Idc = (2/pi) I carries 2 mA plus 5 uA at I = (pi/2) 2.005 mA, and A = Rcoil I + (4/pi) VRECT
    current = math.pi / 2 * 2.005e-3
    expected = 20.0 * current + 4 / math.pi * 1.5
    assert bursts.holding_amplitude(loop.IdealRectifier(), 1.5, 2e-3, 5e-6) == pytest.approx(expected, rel=1e-6)


def test_grid_table_matches_the_table():
    grid = bursts.GridTable(loop.IdealRectifier())
    v1, quadrature, dc = grid.lookup(numpy.array([False, True]), numpy.array([1.23, 2.5]), numpy.array([3.3e-3, 0.0]))
    assert not quadrature.any()
    assert v1[0] == pytest.approx(4 / math.pi * 1.23, rel=1e-6)
    assert dc[0] == pytest.approx(2 / math.pi * 3.3e-3, rel=1e-6)
    assert dc[1] == pytest.approx(0.0, abs=1e-12)


def test_worst_error_keeps_the_larger_magnitude_in_either_order():
    assert agree.worst_error([-12.0, 5.0]) == -12.0
    assert agree.worst_error([5.0, -12.0]) == -12.0
    assert agree.worst_error([3.0, 7.0]) == 7.0
    assert agree.worst_error([7.0, 3.0]) == 7.0
    with pytest.raises(ValueError):
        agree.worst_error([])


def test_error_of_a_start_up_that_never_came_is_infinite():
    assert agree.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert agree.error_pct(0.9, 1.0) == pytest.approx(-10.0)
    assert math.isinf(agree.error_pct(None, 1.0))
    assert math.isinf(agree.error_pct(1.0, None))


def test_shunt_settles_by_implicit_euler():
    typed = typed_sequence()
    dt_over_c = 1e-9 / 200e-12
    # Above the table's knee the settled level balances v + (dt/C) Ishunt(v) = start
    settled = float(typed.settle_shunt(3.3, dt_over_c))
    assert settled + dt_over_c * typed.shunt_current(settled) == pytest.approx(3.3, rel=1e-9)
    assert 3.0 < settled < 3.3
    # Below the shunt's first level nothing changes
    assert float(typed.settle_shunt(2.5, dt_over_c)) == 2.5
    levels = typed.settle_shunt(numpy.array([3.3, 2.9, 3.15]), dt_over_c)
    assert levels[1] == 2.9 and levels[0] > levels[2] > 3.0
    # A start on the corner between two pieces settles on the corner
    assert levels[2] == pytest.approx(3.1)


def test_hand_over_starts_the_ready_delay_once_and_stops_on_a_low_enable():
    typed = typed_sequence()
    enabled, active_at = typed.hand_over(numpy.array([1.75, 1.65, 1.5]), numpy.array([False, False, False]),
                                         numpy.array([False, True, True]), numpy.array([math.inf, 2e-6, 3e-6]),
                                         5e-6, 1e-7)
    # Rising above 1.7 V starts the delay now; held above 1.62 V keeps its start; below it stops
    assert list(enabled) == [True, True, False]
    assert active_at[0] == pytest.approx(5.1e-6) and active_at[1] == 2e-6 and math.isinf(active_at[2])
