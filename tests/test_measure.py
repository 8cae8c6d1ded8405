"""Tests of the whole-circuit bench measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIME = numpy.linspace(0, 10e-6, 20001)


def step(at, low=0.0, high=2.0):
    return numpy.where(TIME >= at, high, low)


def test_crossings_of_a_sine_in_both_directions():
    wave = numpy.cos(2 * numpy.pi * 1e6 * TIME)
    rising = measure.crossings(TIME, wave, +1)
    falling = measure.crossings(TIME, wave, -1)
    assert rising[:2] == pytest.approx([0.75e-6, 1.75e-6], abs=1e-9)
    assert falling[:2] == pytest.approx([0.25e-6, 1.25e-6], abs=1e-9)


def test_startup_time_of_a_clean_rise():
    vrect = numpy.full_like(TIME, 1.8)
    pgood = step(3e-6, 0.0, 1.8)
    assert measure.startup_time(TIME, pgood, vrect) == pytest.approx(3e-6, abs=2e-9)


def test_startup_time_rejects_an_early_glitch():
    vrect = numpy.full_like(TIME, 1.8)
    pgood = step(3e-6, 0.0, 1.8)
    pgood[(TIME > 1e-6) & (TIME < 1.2e-6)] = 0.6
    assert measure.startup_time(TIME, pgood, vrect) is None


def test_startup_time_rejects_a_later_fall():
    vrect = numpy.full_like(TIME, 1.8)
    pgood = step(3e-6, 0.0, 1.8) - step(8e-6, 0.0, 1.8)
    assert measure.startup_time(TIME, pgood, vrect) is None


def test_startup_time_without_a_rise():
    vrect = numpy.full_like(TIME, 1.8)
    assert measure.startup_time(TIME, numpy.zeros_like(TIME), vrect) is None


def test_edge_count_of_three_pulses():
    vrect = numpy.full_like(TIME, 2.0)
    pgood = sum(step(start) - step(start + 1e-6) for start in (1e-6, 4e-6, 7e-6))
    assert measure.edge_count(TIME, pgood, vrect) == 6


def test_edge_count_ignores_noise_before_power():
    vrect = numpy.clip(TIME / 1e-6, 0, 1) * 2.0
    pgood = step(2e-6) + 1e-3 * numpy.sin(2 * numpy.pi * 50e6 * TIME) * (TIME < 0.1e-6)
    assert measure.edge_count(TIME, pgood, vrect) == 1


def test_release_minimum_after_a_dip():
    vrect = numpy.full_like(TIME, 2.4)
    vout = numpy.clip((TIME - 5e-6) / 1e-6, 0, 1) * 2.4
    vout[(TIME > 7e-6) & (TIME < 7.5e-6)] = 1.7
    assert measure.release_minimum(TIME, vout, vrect) == pytest.approx(1.7)


def test_release_minimum_ignores_the_unpowered_start():
    vrect = numpy.clip(TIME / 1e-6, 0, 1) * 2.4
    vout = numpy.clip((TIME - 5e-6) / 1e-6, 0, 1) * 2.3
    vout[TIME > 8e-6] = 2.2
    # release at 90% of VRECT on the ramp, 2.16 V
    assert measure.release_minimum(TIME, vout, vrect) == pytest.approx(2.16, abs=0.005)


def test_release_minimum_without_release():
    vrect = numpy.full_like(TIME, 2.4)
    assert measure.release_minimum(TIME, numpy.zeros_like(TIME), vrect) is None


def constant(value):
    return numpy.full_like(TIME, value)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_the_largest_device_in_either_order(order):
    # gate-drain 3.6 V on the second device, gate-source 3.4 V on the first
    devices = [(constant(3.4), constant(0.0), constant(1.0)), (constant(-0.2), constant(1.0), constant(3.4))][::order]
    assert measure.stress(devices) == pytest.approx(3.6)


def test_stress_counts_negative_gate_voltage():
    # a PMOS gate at 0 V with its source at 2.9 V and its drain at 3.3 V
    assert measure.stress([(constant(0.0), constant(2.9), constant(3.3))]) == pytest.approx(3.3)


def test_stress_needs_devices():
    with pytest.raises(measure.MeasureError):
        measure.stress([])


def rf_waves(instance="xdut"):
    phase = 2 * numpy.pi * measure.CARRIER_HZ * TIME
    waves = {"time": TIME, "vrect": constant(2.9),
             "rf1": 1.65 + 1.65 * numpy.sin(phase), "rf2": 1.65 - 1.65 * numpy.sin(phase)}
    for gate, source, drain in measure.RF_DEVICES:
        for name in (gate, source, drain):
            if name not in measure.PORTS and name != "vss":
                waves[f"{instance}.{name}"] = constant(1.0)
    return waves


def test_rf_devices_see_the_differential_swing():
    # the cross-coupled NMOS sees rf1 - rf2, up to 3.3 V, from gate to drain
    devices = measure.rf_device_waves(rf_waves(), "xdut")
    assert len(devices) == len(measure.RF_DEVICES)
    assert measure.stress(devices) == pytest.approx(3.3, abs=1e-3)


def test_rf_devices_include_the_active_diode():
    waves = rf_waves("xdut_low")
    waves["xdut_low.xad2.n1"] = constant(-1.0)
    # n1 at -1 V against rf2 at up to 3.3 V
    assert measure.stress(measure.rf_device_waves(waves, "xdut_low")) == pytest.approx(4.3, abs=1e-3)


def test_rf_devices_need_every_node():
    waves = rf_waves()
    del waves["xdut.hold2"]
    with pytest.raises(KeyError):
        measure.rf_device_waves(waves, "xdut")


def write_limit(path, shunt, vrect=None, pgood=None):
    waves = rf_waves()
    if vrect is not None:
        waves["vrect"] = vrect
    names = ["v(vrect)", "v(rf1)", "v(rf2)", "@n.xdut.xlim.xms.nsg13_hv_nmos[ids]", "v(pgood)"]
    columns = [waves["vrect"], waves["rf1"], waves["rf2"], shunt, step(0.5e-6, 0.0, 2.6) if pgood is None else pgood]
    for key in waves:
        if key.startswith("xdut."):
            names.append(f"v({key})")
            columns.append(waves[key])
    for run in measure.LIMIT_RUNS:
        rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(TIME, *columns))
        (path / f"limit_{run}").mkdir()
        (path / f"limit_{run}" / "limit.dat").write_text(" time " + " ".join(names) + "\n" + rows + "\n")


def figure(out, name):
    return float(out.split(f"{name} =")[1].split()[0])


def test_limit_bench_prints_the_stress(tmp_path, capsys):
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3)
    measure.bench_limit(tmp_path)
    out = capsys.readouterr().out
    assert figure(out, "stress_v") == pytest.approx(3.3, abs=1e-3)
    assert figure(out, "vrect_max_v") == pytest.approx(2.9)


def test_limit_bench_prints_the_high_range_start_up_from_onset(tmp_path, capsys):
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3)
    measure.bench_limit(tmp_path)
    assert figure(capsys.readouterr().out, "onset_startup_high_us") == pytest.approx(0.49, abs=2e-3)


def test_limit_bench_prints_no_start_up_when_pgood_falls_again(tmp_path, capsys):
    pgood = step(0.5e-6, 0.0, 2.6) - step(1.5e-6, 0.0, 2.6)
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3, pgood=pgood)
    measure.bench_limit(tmp_path)
    out = capsys.readouterr().out
    assert "onset_startup_high_us =" not in out
    assert "onset_startup_high_us not printed" in out


def test_clamp_levels_of_a_known_ripple():
    # 2.55 V mean with 0.15 V of full-wave ripple at twice the carrier
    vrect = 2.55 + 0.15 * numpy.cos(2 * numpy.pi * 2 * measure.CARRIER_HZ * TIME)
    mean, trough, peak = measure.clamp_levels(TIME, vrect)
    assert mean == pytest.approx(2.55, abs=2e-3)
    assert trough == pytest.approx(2.40, abs=2e-3)
    assert peak == pytest.approx(2.70, abs=2e-3)


def test_clamp_levels_take_the_lowest_cycle_mean_of_the_window_only():
    # a dip to 2.0 V before the window does not count, a sag to 2.45 V inside it does
    vrect = numpy.where(TIME < 1e-6, 2.0, numpy.where(TIME > 9e-6, 2.45, 2.6))
    mean, trough, peak = measure.clamp_levels(TIME, vrect)
    assert mean == pytest.approx(2.45, abs=1e-3)
    assert trough == pytest.approx(2.45)
    assert peak == pytest.approx(2.6)


def test_clamp_levels_need_a_long_enough_run():
    short = TIME[TIME < 1e-6]
    with pytest.raises(measure.MeasureError):
        measure.clamp_levels(short, numpy.full_like(short, 2.5))


def test_limit_bench_prints_the_clamp_levels(tmp_path, capsys):
    vrect = 2.55 + 0.15 * numpy.cos(2 * numpy.pi * 2 * measure.CARRIER_HZ * TIME)
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3, vrect=vrect)
    measure.bench_limit(tmp_path)
    out = capsys.readouterr().out
    assert figure(out, "vrect_clamp_mean_v") == pytest.approx(2.55, abs=2e-3)
    assert figure(out, "vrect_clamp_trough_v") == pytest.approx(2.40, abs=2e-3)


def test_limit_bench_prints_the_spread_of_a_relaxing_clamp(tmp_path, capsys):
    # cycle means swinging 0.2 V peak to peak at 4.5 MHz, as a clamp that lets go and arms again
    vrect = 2.65 + 0.1 * numpy.sin(2 * numpy.pi * 4.5e6 * TIME) + 0.15 * numpy.cos(4 * numpy.pi * measure.CARRIER_HZ * TIME)
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3, vrect=vrect)
    measure.bench_limit(tmp_path)
    spread = figure(capsys.readouterr().out, "vrect_clamp_spread_v")
    assert 0.15 < spread < 0.21


def test_limit_bench_prints_no_spread_for_a_settled_ripple(tmp_path, capsys):
    vrect = 2.65 + 0.15 * numpy.cos(4 * numpy.pi * measure.CARRIER_HZ * TIME)
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3, vrect=vrect)
    measure.bench_limit(tmp_path)
    assert figure(capsys.readouterr().out, "vrect_clamp_spread_v") == pytest.approx(0.0, abs=0.01)


def write_clamp_runs(path, bench, relaxing=None, falling=None):
    for run in measure.CLAMP_RUNS[bench]:
        vrect = 2.6 + 0.1 * numpy.cos(4 * numpy.pi * measure.CARRIER_HZ * TIME)
        if run == relaxing:
            vrect = vrect + 0.2 * numpy.sin(2 * numpy.pi * 4.5e6 * TIME)
        pgood = numpy.where(TIME > 0.3e-6, vrect, 0.0)
        if run == falling:
            pgood[(TIME > 5e-6) & (TIME < 5.1e-6)] = 0.0
        rows = "\n".join(f" {t:.6e} {v:.6f} {p:.6f}" for t, v, p in zip(TIME, vrect, pgood))
        (path / run).mkdir()
        (path / run / "limit.dat").write_text(" time v(vrect) v(pgood)\n" + rows + "\n")


@pytest.mark.parametrize("bench", sorted(measure.CLAMP_RUNS))
def test_clamp_bench_prints_the_worst_spread_in_any_run(tmp_path, capsys, bench):
    for relaxing in (measure.CLAMP_RUNS[bench][0], measure.CLAMP_RUNS[bench][-1]):
        folder = tmp_path / relaxing
        folder.mkdir()
        write_clamp_runs(folder, bench, relaxing)
        measure.BENCHES[bench](folder)
        out = capsys.readouterr().out
        assert 0.3 < figure(out, "spread_v") < 0.42
        assert figure(out, "vrect_max_v") == pytest.approx(2.9, abs=0.01)
        assert figure(out, "pgood_falls") == 0


def test_clamp_trip_of_settled_runs(tmp_path, capsys):
    write_clamp_runs(tmp_path, "clamp_trip")
    measure.BENCHES["clamp_trip"](tmp_path)
    out = capsys.readouterr().out
    assert figure(out, "spread_v") == pytest.approx(0.0, abs=0.01)
    assert figure(out, "vrect_max_v") == pytest.approx(2.7, abs=1e-3)
    assert figure(out, "pgood_falls") == 0


def test_clamp_trip_counts_a_pgood_fall_in_one_run(tmp_path, capsys):
    write_clamp_runs(tmp_path, "clamp_trip", falling=measure.CLAMP_RUNS["clamp_trip"][1])
    measure.BENCHES["clamp_trip"](tmp_path)
    assert figure(capsys.readouterr().out, "pgood_falls") == 1


def test_pgood_falls_ignore_the_rise_and_an_undecided_level():
    vrect = numpy.full_like(TIME, 2.7)
    pgood = step(1e-6, 0.0, 2.7)
    pgood[(TIME > 4e-6) & (TIME < 4.1e-6)] = 1.35
    assert measure.pgood_falls(TIME, pgood, vrect) == 0
    pgood[(TIME > 6e-6) & (TIME < 6.1e-6)] = 0.2
    assert measure.pgood_falls(TIME, pgood, vrect) == 1
    assert measure.pgood_falls(TIME, numpy.zeros_like(TIME), vrect) is None


def test_clamp_trip_fails_without_a_run(tmp_path):
    write_clamp_runs(tmp_path, "clamp_trip")
    (tmp_path / measure.CLAMP_RUNS["clamp_trip"][1] / "limit.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.BENCHES["clamp_trip"](tmp_path)


def test_clamp_trip_fails_when_pgood_never_rises(tmp_path):
    write_clamp_runs(tmp_path, "clamp_trip")
    path = tmp_path / measure.CLAMP_RUNS["clamp_trip"][0] / "limit.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:2] + ["0.0"]) for line in lines[1:]]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.BENCHES["clamp_trip"](tmp_path)


def test_limit_bench_rejects_a_stale_shunt_current(tmp_path):
    write_limit(tmp_path, constant(7.5e-3))
    with pytest.raises(measure.MeasureError):
        measure.bench_limit(tmp_path)


def test_limit_bench_needs_the_high_range_run(tmp_path):
    write_limit(tmp_path, numpy.clip(TIME / 1e-6, 0, 1) * 10e-3)
    (tmp_path / "limit_high" / "limit.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_limit(tmp_path)


def test_envelope_swing_of_a_slow_oscillation():
    # 3.1 MHz at 0.25 V amplitude on 2 V, plus a carrier ripple that the cycle means remove
    vrect = 2.0 + 0.25 * numpy.sin(2 * numpy.pi * 3.1e6 * TIME) + 0.2 * numpy.sin(4 * numpy.pi * measure.CARRIER_HZ * TIME)
    swing = measure.envelope_swing(TIME, vrect)
    assert 0.4 < swing < 0.5


def test_envelope_swing_of_a_settled_ripple():
    vrect = 2.0 + 0.3 * numpy.sin(4 * numpy.pi * measure.CARRIER_HZ * TIME)
    assert measure.envelope_swing(TIME, vrect) == pytest.approx(0.0, abs=0.01)


def test_envelope_swing_reads_only_the_last_window():
    vrect = numpy.where(TIME < 7e-6, 1.0 + 0.5 * numpy.sin(2 * numpy.pi * 3.1e6 * TIME), 2.0)
    assert measure.envelope_swing(TIME, vrect) == pytest.approx(0.0, abs=1e-6)
    assert measure.envelope_swing(TIME, vrect, 4e-6) > 0.5


def test_power_up_bench_prints_the_envelope_swing(tmp_path, capsys):
    vrect = 2.0 + 0.1 * numpy.sin(2 * numpy.pi * 3.1e6 * TIME)
    vout = numpy.where(TIME > 5e-6, vrect, 0.0)
    rows = "\n".join(f" {t:.6e} {a:.6f} {b:.6f} {a:.6f}" for t, a, b in zip(TIME, vrect, vout))
    (tmp_path / "power_up.dat").write_text(" time v(vrect) v(vout) v(pgood)\n" + rows + "\n")
    measure.bench_power_up(tmp_path)
    out = capsys.readouterr().out
    assert 0.16 < float(out.split("vrect_envelope_pp_v =")[1].split()[0]) < 0.2


def test_power_up_bench_reads_only_the_waves_before_the_removal(tmp_path, capsys):
    # The load is held up to the removal at 8 us, and the swing after it must not count
    vrect = numpy.where(TIME < 8e-6, 2.0, 0.5)
    vout = numpy.where(TIME > 3e-6, vrect, 0.0)
    carrier = numpy.where(TIME < 8e-6, 1.0, 0.0)
    rows = "\n".join(f" {t:.6e} {a:.6f} {b:.6f} {a:.6f} {c:.6f}" for t, a, b, c in zip(TIME, vrect, vout, carrier))
    (tmp_path / "power_up.dat").write_text(" time v(vrect) v(vout) v(pgood) v(carrier)\n" + rows + "\n")
    measure.bench_power_up(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("vout_min_v =")[1].split()[0]) == pytest.approx(2.0, abs=1e-3)
    assert float(out.split("vrect_envelope_pp_v =")[1].split()[0]) == pytest.approx(0.0, abs=1e-3)
    assert int(out.split("pgood_edges =")[1].split()[0]) == 0


def test_vout_ready_is_the_last_rise_through_1_6_v():
    # VOUT rises to 1.8 V at 2 us, dips to 1.5 V at 3 us and holds 1.9 V from 3.5 us
    vout = numpy.interp(TIME, [0, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 10e-6], [0, 1.8, 1.8, 1.5, 1.9, 1.9])
    assert measure.vout_ready_time(TIME, vout) == pytest.approx(3.125e-6, abs=2e-9)


def test_vout_ready_needs_vout_at_the_level_at_the_end():
    vout = numpy.interp(TIME, [0, 2e-6, 9e-6, 10e-6], [0, 1.8, 1.8, 1.5])
    assert measure.vout_ready_time(TIME, vout) is None
    assert measure.vout_ready_time(TIME, numpy.full_like(TIME, 1.8)) is None


def test_envelope_swing_needs_a_long_enough_run():
    with pytest.raises(measure.MeasureError):
        measure.envelope_swing(TIME[TIME < 1e-6], constant(2.0)[TIME < 1e-6])


def test_efficiency_of_known_powers():
    time = numpy.linspace(0, 2e-6, 200001)
    phase = 2 * numpy.pi * measure.CARRIER_HZ * time
    vin = 3.0 * numpy.sin(phase)
    iin = 4e-3 * numpy.sin(phase)
    vout = numpy.full_like(time, 2.4)
    iout = numpy.full_like(time, 2e-3)
    # 6 mW in at unity power factor, 4.8 mW out
    assert measure.efficiency(time, vin, iin, vout, iout, 20) == pytest.approx(80.0, rel=1e-3)


def test_efficiency_window_longer_than_the_run():
    time = numpy.linspace(0, 0.5e-6, 1001)
    ones = numpy.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(time, ones, ones, ones, ones, 20)


def test_fall_delay_after_removal():
    vrect = numpy.full_like(TIME, 2.0)
    pgood = step(1e-6) - step(6.5e-6)
    assert measure.fall_delay(TIME, pgood, vrect, 5e-6) == pytest.approx(1.5e-6, abs=2e-9)


def test_clamp_delay_after_the_level():
    vrect = numpy.clip(TIME / 4e-6, 0, 1) * 4.0
    shunt = numpy.where(TIME >= 3.3e-6 + 5e-9, 2e-3, 0.0)
    assert measure.clamp_delay(TIME, vrect, shunt) == pytest.approx(5e-9, abs=0.6e-9)


def test_clamp_delay_with_the_shunt_already_on():
    vrect = numpy.clip(TIME / 4e-6, 0, 1) * 4.0
    shunt = numpy.where(TIME >= 2e-6, -2e-3, 0.0)
    assert measure.clamp_delay(TIME, vrect, shunt) == pytest.approx(0.0, abs=0.6e-9)


def test_clamp_delay_below_the_level():
    vrect = numpy.full_like(TIME, 3.1)
    assert measure.clamp_delay(TIME, vrect, numpy.full_like(TIME, 5e-3)) is None


def test_device_probe_names_are_shortened():
    assert measure.short_name("@n.xdut.xlim.xms.nsg13_hv_nmos[ids]") == "xlim.xms.ids"
    assert measure.short_name("v(vrect)") == "vrect"


def test_fall_delay_when_vrect_collapses_with_pgood():
    vrect = 2.3 - numpy.clip((TIME - 5e-6) / 0.5e-6, 0, 1) * 2.3
    pgood = vrect + 0.03
    # PGOOD stays above half of VRECT and is low once it passes 0.4 V on the way down
    expected = 5e-6 + (2.3 + 0.03 - 0.4) / 2.3 * 0.5e-6
    assert measure.fall_delay(TIME, pgood, vrect, 5e-6) == pytest.approx(expected - 5e-6, abs=1e-9)


def test_fall_delay_needs_pgood_high_at_removal():
    vrect = numpy.full_like(TIME, 2.0)
    assert measure.fall_delay(TIME, numpy.zeros_like(TIME), vrect, 5e-6) is None


def test_load_reads_a_written_file(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(vrect) v(pgood)\n 0 0 0\n 1e-9 0.5 0.1\n 2e-9 1.0 0.2\n")
    waves = measure.load(path)
    assert list(waves) == ["time", "vrect", "pgood"]
    assert waves["vrect"][2] == pytest.approx(1.0)


def test_load_rejects_a_garbled_file():
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / "garbled_waveform.dat")


def test_load_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.dat")


def test_bench_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup"]) == 1
    assert "startup" in capsys.readouterr().err


def test_hold_minimum_follows_a_slow_fall_to_the_threshold():
    vrect = 1.8 - 0.05e6 * numpy.clip(TIME - 2e-6, 0, None)
    pgood = numpy.where(vrect > 1.52, vrect, 0.0)
    held = measure.hold_minimum(TIME, pgood, vrect, 1.6e-6)
    assert held == pytest.approx(1.52, abs=0.01)


def test_hold_minimum_of_a_collapse_is_the_level_before_it():
    # VRECT falls slowly to 1.65 V at 5 us, then collapses in 20 ns and PGOOD falls at 1.52 V
    slow = 1.8 - 0.05e6 * numpy.clip(TIME - 2e-6, 0, 3e-6)
    vrect = numpy.where(TIME < 5e-6, slow, 1.65 - 10e6 * (TIME - 5e-6))
    pgood = numpy.where(vrect > 1.52, vrect, 0.0)
    held = measure.hold_minimum(TIME, pgood, vrect, 1.6e-6)
    assert held == pytest.approx(1.65, abs=0.01)


def test_hold_minimum_needs_pgood_high_when_the_load_comes_on():
    vrect = numpy.full_like(TIME, 1.8)
    assert measure.hold_minimum(TIME, numpy.zeros_like(TIME), vrect, 1.6e-6) is None


def write_hold(path, vrect, vout, pgood):
    rows = "\n".join(f" {t:.6e} {a:.6f} {b:.6f} {c:.6f}" for t, a, b, c in zip(TIME, vrect, vout, pgood))
    (path / "hold_low.dat").write_text(" time v(vrect) v(vout) v(pgood)\n" + rows + "\n")


def test_hold_bench_prints_no_figure_without_a_release(tmp_path, capsys):
    vrect = numpy.full_like(TIME, 1.9)
    write_hold(tmp_path, vrect, numpy.zeros_like(TIME), vrect)
    measure.bench_hold_low(tmp_path)
    assert "vrect_hold_min_v =" not in capsys.readouterr().out


def test_hold_bench_starts_its_window_at_the_ramp(tmp_path, capsys):
    # Released at 2 us, before the ramp; VRECT is 1.5 V before the ramp start and falls slowly from 1.9 V after it
    vrect = numpy.where(TIME < measure.RAMP_START_S, 1.5, 1.9 - 0.05e6 * numpy.clip(TIME - measure.RAMP_START_S, 0, None))
    vout = numpy.where(TIME > 2e-6, vrect, 0.0)
    write_hold(tmp_path, vrect, vout, vrect)
    measure.bench_hold_low(tmp_path)
    out = capsys.readouterr().out
    held = float(out.split("vrect_hold_min_v =")[1].split()[0])
    assert held == pytest.approx(1.9 - 0.05e6 * (10e-6 - measure.RAMP_START_S), abs=0.01)


def test_removal_time_is_the_falling_half_of_the_gate():
    carrier = 1.0 - numpy.clip((TIME - 4e-6) / 20e-9, 0, 1)
    assert measure.removal_time(TIME, carrier) == pytest.approx(4e-6 + 10e-9, abs=1e-9)
    assert measure.removal_time(TIME, numpy.ones_like(TIME)) is None


def test_vrect_at_fall_when_pgood_falls_first():
    # VRECT falls at 10 V/us from 1.9 V at 5 us and PGOOD drops at 5.05 us, at 1.4 V
    vrect = 1.9 - 10e6 * numpy.clip(TIME - 5e-6, 0, 0.18e-6)
    pgood = numpy.where(TIME < 5.05e-6, vrect, 0.0)
    assert measure.vrect_at_fall(TIME, pgood, vrect, 5e-6) == pytest.approx(1.4, abs=0.02)


def test_vrect_at_fall_when_pgood_follows_vrect_down():
    vrect = 1.9 - 10e6 * numpy.clip(TIME - 5e-6, 0, 0.18e-6)
    # PGOOD is low only once it passes 0.4 V with VRECT
    assert measure.vrect_at_fall(TIME, vrect + 0.01, vrect, 5e-6) == pytest.approx(0.39, abs=0.02)
    assert measure.vrect_at_fall(TIME, numpy.full_like(TIME, 2.0), numpy.full_like(TIME, 2.0), 5e-6) is None


def write_removal(path, vrect, pgood, carrier):
    rows = "\n".join(f" {t:.6e} {a:.6f} {a:.6f} {b:.6f} {c:.6f}" for t, a, b, c in zip(TIME, vrect, pgood, carrier))
    (path / "power_up.dat").write_text(" time v(vrect) v(vout) v(pgood) v(carrier)\n" + rows + "\n")


def test_removal_bench_prints_both_figures(tmp_path, capsys):
    vrect = 1.9 - 10e6 * numpy.clip(TIME - 5e-6, 0, 0.18e-6)
    pgood = numpy.where(TIME < 5.05e-6, vrect, 0.0)
    carrier = numpy.where(TIME < 5e-6, 1.0, 0.0)
    write_removal(tmp_path, vrect, pgood, carrier)
    measure.bench_rf_removal(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("pgood_fall_us =")[1].split()[0]) == pytest.approx(0.05, abs=0.002)
    assert float(out.split("vrect_pgood_fall_v =")[1].split()[0]) == pytest.approx(1.4, abs=0.02)


def test_removal_bench_needs_the_carrier_column(tmp_path):
    (tmp_path / "power_up.dat").write_text(" time v(vrect) v(pgood)\n 0 1 1\n 1e-9 1 1\n 2e-9 1 1\n")
    with pytest.raises(KeyError):
        measure.bench_rf_removal(tmp_path)
