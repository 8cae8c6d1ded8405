"""Tests of the records of the runs outside CI"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import crossings_record as record  # noqa: E402

COMMIT = "0123456789abcdef0123456789abcdef01234567"

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 2.4
temp = 27
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.4
temp = -20
res = "wcs"
cap = "wcs"
[[spec]]
name = "bias_start"
figure = "bias_startup.settle_us"
max = 1
unit = "us"
[[spec]]
name = "rise_low_mismatch"
figure = "pgood.rise_low_v"
min = 1.536
max = 1.664
samples = 20
"""

OWN = """
include = "patch.limits.toml"
[[bench]]
name = "bias_startup"
deck = "bias_startup.sp"
[[bench]]
name = "pgood"
deck = "pgood.sp"
[[spec]]
name = "rise_low"
figure = "pgood.rise_low_v"
min = 1.536
max = 1.664
unit = "V"
"""

CROSSINGS = """
include = "own.toml"
[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.6
temp = 85
res = "bcs"
cap = "bcs"
[[bench]]
name = "power_up_high"
deck = "power_up_high.sp"
[[spec]]
name = "power_up_high_release"
figure = "power_up_high.pgood_edges"
min = 1
max = 1
at = {amplitude = 3.3}
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "patch.limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(OWN)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    (tmp_path / "bias_startup.sp").write_text("* Bias\nvsupply supply 0 {vdd}\n")
    (tmp_path / "pgood.sp").write_text("* Detector\nvlow low 0 1.6\n")
    return tmp_path


def make_run(folder, values, log):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},V,schematic" for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    Path(f"{folder}.log").write_text("\n".join(log) + "\n")


def write_power_up(folder, vout_top, vrect_low):
    """PGOOD rises at 1 us, VOUT ramps to vout_top from 5 us to 6 us, VRECT dips to vrect_low from 5 us to 6 us."""
    time = numpy.linspace(0, 10e-6, 1001)
    vrect = numpy.minimum(2.6, time / 0.2e-6) - (2.6 - vrect_low) * (numpy.abs(time - 5.5e-6) < 0.5e-6)
    pgood = numpy.where(time >= 1e-6, vrect, 0.0)
    vout = vout_top * numpy.clip((time - 5e-6) / 1e-6, 0, 1)
    folder.mkdir(parents=True)
    rows = "\n".join(f" {a:.6e} {b:.6f} {c:.6f} {d:.6f}" for a, b, c, d in zip(time, vrect, vout, pgood))
    (folder / "power_up.dat").write_text(" time v(vrect) v(vout) v(pgood)\n" + rows + "\n")


def state(changed=()):
    return {"commit": COMMIT, "changed": list(changed), "digest": "d", "started": 1000}


def test_limit_text_of_each_kind():
    assert record.limit_text({"min": 1.7, "unit": "V"}) == "at least 1.7 V"
    assert record.limit_text({"max": 50, "unit": "mV"}) == "at most 50 mV"
    assert record.limit_text({"min": 1.536, "max": 1.664, "unit": "V"}) == "1.536 to 1.664 V"
    assert record.limit_text({"min": 1, "max": 1}) == "exactly 1"


def test_meets_on_both_sides():
    row = {"min": 1.536, "max": 1.664}
    assert record.meets(row, 1.6)
    assert not record.meets(row, 1.5)
    assert not record.meets(row, 1.7)
    assert record.meets({"max": 10}, 4.1)
    assert not record.meets({"max": 10}, 20.0)
    assert not record.meets({"min": 1.7}, 0.85)


def test_log_lines_give_figures_and_failures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join([
        "bias_startup tt vdd=1.6: ifinal=2.4e-07, t14=4.3e-08..4.3e-05, settle_us=0.24",
        "pgood fast_hot: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log",
        "row bias_start, met on the schematic: 0.24 us (at most 1) at tt vdd=1.6",
    ]))
    figures, failures = record.read_log(log, {"bias_startup", "pgood"})
    assert figures == {("bias_startup", "tt vdd=1.6"): {"ifinal": "2.4e-07", "t14": "4.3e-08..4.3e-05", "settle_us": "0.24"}}
    assert failures == {("pgood", "fast_hot"): "ngspice: ERROR: fatal error in ngspice, exit(1); see run.log"}


def test_crossings_record_judges_every_row(project, capsys):
    run = project / "run"
    make_run(run, [("bias_start", "slow_cold", 0.245), ("bias_start", "fast_hot_low", 1.8), ("rise_low", "slow_cold", 1.61)],
             ["bias_startup slow_cold: settle_us=0.245", "bias_startup fast_hot_low: settle_us=1.8",
              "pgood slow_cold: rise_low_v=1.61", "pgood fast_hot_low: ngspice: ERROR: timestep too small"])
    text, misses = record.crossings_record(project / "crossings.toml", [str(run)], state(), state(), project)
    assert "bias_start  bias_startup  at most 1 us      specification  0.245 met  1.8 missed" in text
    assert "rise_low    pgood         1.536 to 1.664 V  own            1.61 met   no value, missed" in text
    assert "rise_low_mismatch" not in text
    assert misses == ["bias_start on bias_startup, at most 1 us: 1.8 at fast_hot_low.",
                      "rise_low on pgood, 1.536 to 1.664 V: no value at fast_hot_low (ngspice: ERROR: timestep too small)."]
    assert "The testbench bias_startup takes VRECT" in text
    assert "The testbench pgood sets its own supply" in text
    assert "Generated by bench/crossings_record.py" in text
    assert f"commit ``{COMMIT[:12]}``" in text


def test_crossings_record_names_changed_circuit_files(project):
    run = project / "run"
    make_run(run, [("bias_start", "slow_cold", 0.245)], ["bias_startup slow_cold: settle_us=0.245"])
    before = state(["circuit/pgood.sp"])
    after = dict(before, digest="other")
    text, _ = record.crossings_record(project / "crossings.toml", [str(run)], before, after, project)
    assert "uncommitted changes in circuit/ when they started: ``circuit/pgood.sp``" in text
    assert "circuit/ changed after the runs started. Every run of a testbench simulated the same cell" in text


def test_crossings_record_names_runs_of_different_cells(project):
    run = project / "run"
    make_run(run, [("bias_start", "slow_cold", 0.245)], ["bias_startup slow_cold: settle_us=0.245"])
    for corner, text in (("slow_cold", "* bias one"), ("fast_hot_low", "* bias two")):
        (run / "spec" / "bias_startup" / corner).mkdir(parents=True)
        (run / "spec" / "bias_startup" / corner / "cells.spice").write_text(text)
    text, _ = record.crossings_record(project / "crossings.toml", [str(run)], state(), dict(state(), digest="other"), project)
    assert "The runs of bias_startup in" in text
    assert "simulated different cell netlists. circuit/ changed after the runs started." in text


def test_crossings_record_needs_its_values(project):
    run = project / "run"
    run.mkdir()
    Path(f"{run}.log").write_text("bias_startup slow_cold: settle_us=0.245\n")
    with pytest.raises(record.RecordError, match="no values file"):
        record.crossings_record(project / "crossings.toml", [str(run)], state(), state(), project)


def test_crossings_record_rejects_a_garbled_value(project):
    run = project / "run"
    make_run(run, [("bias_start", "slow_cold", "nan?x")], ["bias_startup slow_cold: settle_us=0.245"])
    with pytest.raises(record.RecordError, match="unreadable value"):
        record.crossings_record(project / "crossings.toml", [str(run)], state(), state(), project)


def test_crossings_record_rejects_a_log_without_runs(project):
    run = project / "run"
    make_run(run, [], ["SIGNOFF ERROR: the configuration cannot be read"])
    with pytest.raises(record.RecordError, match="no run of"):
        record.crossings_record(project / "crossings.toml", [str(run)], state(), state(), project)


def test_waveform_detail_of_a_known_run(tmp_path):
    write_power_up(tmp_path / "run", 2.45, 2.2)
    vout_top, vrect_low = record.waveform_detail(tmp_path / "run")
    assert vout_top == pytest.approx(2.45, abs=1e-3)
    assert vrect_low == pytest.approx(2.2, abs=1e-3)


def test_waveform_detail_needs_its_waveform(tmp_path):
    with pytest.raises(record.RecordError, match="no waveform file"):
        record.waveform_detail(tmp_path)


def test_power_up_record_judges_only_the_holding_amplitude(project):
    run = project / "run"
    folders = run / "spec" / "power_up_high"
    write_power_up(folders / "tt_amplitude_3.0", 0.5, 2.15)
    write_power_up(folders / "tt_amplitude_3.3", 2.45, 2.4)
    write_power_up(folders / "fast_hot_low_amplitude_3.3", 1.0, 2.1)
    make_run(run, [], [
        "power_up_high tt amplitude=3.0: vout_min_v=0.41, pgood_edges=7",
        "power_up_high tt amplitude=3.3: vout_min_v=2.452, pgood_edges=1",
        "power_up_high fast_hot_low amplitude=3.3: pgood_edges=3",
    ])
    text, misses = record.power_up_record(project / "crossings.toml", [str(run)], state(), state(), project)
    assert "tt            3.0 V      7            0.410 V      0.500 V       2.150 V       chatter  not judged" in text
    assert "tt            3.3 V      1            2.452 V      2.450 V       2.400 V       clean    met" in text
    assert "fast_hot_low  3.3 V      3            none         1.000 V       2.100 V       chatter  missed" in text
    assert misses == ["fast_hot_low at 3.3 V peak gave 3 PGOOD edges against exactly 1, VOUT reached 1.000 V and VRECT fell to 2.100 V."]


def test_power_up_record_counts_a_failed_run_as_a_miss(project):
    run = project / "run"
    make_run(run, [], ["power_up_high tt amplitude=3.3: ngspice: ERROR: timestep too small"])
    text, misses = record.power_up_record(project / "crossings.toml", [str(run)], state(), state(), project)
    assert "no value  missed" in text
    assert misses == ["tt at 3.3 V peak gave no figure (ngspice: ERROR: timestep too small)."]


def test_state_round_trip_and_garbled_state(tmp_path):
    path = tmp_path / "run.state"
    record.write_state(path, dict(state(["circuit/bias.sp"]), digest="abc"))
    assert record.read_state(path) == {"commit": COMMIT, "digest": "abc", "started": 1000, "changed": ["circuit/bias.sp"]}
    path.write_text("commit nokit\n")
    with pytest.raises(record.RecordError):
        record.read_state(path)
    with pytest.raises(record.RecordError, match="no state file"):
        record.read_state(tmp_path / "missing.state")


def test_waveform_detail_without_a_pgood_rise(tmp_path):
    write_power_up(tmp_path / "run", 0.0, 2.6)
    text = (tmp_path / "run" / "power_up.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    (tmp_path / "run" / "power_up.dat").write_text(text[0] + "\n" + "\n".join(" ".join(row[:3] + ["0.0"]) for row in rows) + "\n")
    assert record.waveform_detail(tmp_path / "run") is None


def test_block_figure_judged_against_a_whole_circuit_row(project):
    (project / "shared.toml").write_text('include = "crossings.toml"\n[[spec]]\nname = "vrect_max"\n'
                                         'figure = "limit.vrect_max_v"\nmax = 3.5\nunit = "V"\n'
                                         '[[spec]]\nname = "vrect_max_startup"\nfigure = "startup.vrect_max_v"\nmax = 3.0\n')
    run = project / "run"
    make_run(run, [("bias_start", "slow_cold", 0.245), ("bias_start", "fast_hot_low", 0.23)],
             ["bias_startup slow_cold: settle_us=0.245, vrect_max_v=3.2", "bias_startup fast_hot_low: settle_us=0.23, vrect_max_v=3.6"])
    text, misses = record.crossings_record(project / "shared.toml", [str(run)], state(), state(), project)
    assert "vrect_max  bias_startup.vrect_max_v  at most 3.5 V  own, on limit  3.2 met    3.6 missed" in text
    assert misses == ["bias_startup.vrect_max_v against vrect_max on limit, at most 3.5 V: 3.6 at fast_hot_low."]
    assert "vrect_max_startup" not in text


def test_shown_folder_inside_and_outside_the_checkout(tmp_path, monkeypatch):
    checkout = tmp_path / "checkout"
    (checkout / "build" / "records" / "yield").mkdir(parents=True)
    monkeypatch.chdir(checkout)
    assert record.shown_folder("build/records/yield", "yield") == "``build/records/yield``"
    outside = tmp_path / "elsewhere" / "records" / "model" / "spec" / "model_records" / "tt"
    shown = record.shown_folder(outside, "model-run", depth=4)
    assert shown == "``model/spec/model_records/tt`` in the records folder of ``make model-run``"
    assert str(tmp_path) not in shown


def write_removal_run(folder, end, removal, log):
    """A power-up run to end, whose carrier falls at removal (never if None), with the given log text."""
    time = numpy.linspace(0, end, 501)
    carrier = numpy.ones_like(time) if removal is None else (time < removal).astype(float)
    folder.mkdir(parents=True)
    rows = "\n".join(f" {a:.6e} 2.0 1.9 2.0 {c:.1f}" for a, c in zip(time, carrier))
    (folder / "power_up.dat").write_text(" time v(vrect) v(vout) v(pgood) v(carrier)\n" + rows + "\n")
    (folder / "run.log").write_text(log)


def test_power_up_ends_and_stops_are_told_apart(tmp_path):
    print("record: three power-up runs, one ended and two stopped")
    run = tmp_path / "run"
    write_removal_run(run / "spec" / "power_up" / "fast_cold" / "power_up", 7e-6, 5e-6, "No. of Data Rows : 501\n")
    write_removal_run(run / "spec" / "power_up" / "slow_hot" / "power_up", 2.418e-6, None,
                      "Error: Timestep too small; time = 2.418e-06\n")
    write_removal_run(run / "spec" / "power_up" / "slow_cold" / "power_up", 3e-6, None, "No. of Data Rows : 501\n")
    ended, misses = record.power_up_ends([str(run)], ["slow_cold", "fast_hot", "fast_cold", "slow_hot"])
    assert ended == ["The whole-circuit power-up into 2 mA ran to its end, through the removal of the carrier, at fast_cold."]
    assert misses == ["power_up at slow_cold stopped at 3.000 us before the carrier was removed.",
                      "power_up at slow_hot stopped at 2.418 us with 'Timestep too small'."]


def test_a_stop_after_the_removal_is_still_a_miss(tmp_path):
    run = tmp_path / "run"
    write_removal_run(run / "spec" / "power_up" / "fast_cold" / "power_up", 6e-6, 5e-6, "Timestep too small\n")
    ended, misses = record.power_up_ends([str(run)], ["fast_cold"])
    assert ended == [] and misses == ["power_up at fast_cold stopped at 6.000 us with 'Timestep too small'."]


def test_a_power_up_run_without_its_waveform_or_log_fails(tmp_path):
    run = tmp_path / "run" / "spec" / "power_up" / "fast_cold" / "power_up"
    run.mkdir(parents=True)
    with pytest.raises(record.RecordError):
        record.power_up_ends([str(tmp_path / "run")], ["fast_cold"])
    write_removal_run(tmp_path / "other" / "spec" / "power_up" / "fast_cold" / "power_up", 6e-6, 5e-6, "")
    (tmp_path / "other" / "spec" / "power_up" / "fast_cold" / "power_up" / "run.log").unlink()
    with pytest.raises(record.RecordError):
        record.power_up_ends([str(tmp_path / "other")], ["fast_cold"])


def test_a_later_commit_with_the_same_circuit_is_not_a_change():
    later = dict(state(), commit="f" * 40)
    text = record.provenance(state(), later, [])
    assert "circuit/ changed" not in text
    assert "circuit/ changed after the runs started." in record.provenance(state(), dict(later, digest="other"), [])


def test_grid_record_has_a_line_a_corner_and_lists_misses(project):
    run = project / "run"
    make_run(run, [("bias_start", "slow_cold", 0.245), ("bias_start", "fast_hot_low", 1.8), ("rise_low", "tt", 1.61)],
             ["bias_startup slow_cold: settle_us=0.245", "bias_startup fast_hot_low: settle_us=1.8",
              "pgood tt: rise_low_v=1.61", "pgood slow_cold: ngspice: ERROR: timestep too small"])
    text, misses = record.grid_record(project / "crossings.toml", [str(run)], state(), state(), project)
    assert "tt            tt       typical   27 C         not run     1.61 met" in text
    assert "slow_cold     ss       wcs       -20 C        0.245 met   no value, missed" in text
    assert "fast_hot_low  ff       bcs       85 C         1.8 missed  not run" in text
    assert misses == ["rise_low at slow_cold: no value (ngspice: ERROR: timestep too small).",
                      "bias_start at fast_hot_low: 1.8 against at most 1 us."]
    assert "rise_low_mismatch" not in text
    assert "make limiter-grid" in text


def test_grid_record_rejects_a_run_off_the_corners(project):
    run = project / "run"
    make_run(run, [("bias_start", "nokit_corner", 0.3)], ["bias_startup nokit_corner: settle_us=0.3"])
    with pytest.raises(record.RecordError):
        record.grid_record(project / "crossings.toml", [str(run)], state(), state(), project)
