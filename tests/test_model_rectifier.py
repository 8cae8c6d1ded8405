"""Tests of the rectifier table"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import rectifier  # noqa: E402
from model.rectifier import RectifierTable, TableError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def small_grid(offset=0.0):
    """Two VRECT by three current points, every figure a plane with a twist so cells differ."""
    vrect = numpy.array([1.0, 2.0])
    current = numpy.array([0.0, 1e-3, 3e-3])
    v, i = numpy.meshgrid(vrect, current, indexing="ij")
    values = {
        "v1_v": 1.0 * v + 1000.0 * i + 500.0 * v * i + offset,
        "vquad_v": -0.5 * v,
        "idc_a": 0.6 * i - 1e-4 * v * (i > 0),
        "power_w": 2.0 * v * i,
        "ready": numpy.ones_like(v),
        "v1_drift_v": numpy.zeros_like(v),
        "idc_drift_a": numpy.zeros_like(v),
    }
    return vrect, current, values


def small_table():
    return RectifierTable("tt", {"passive": small_grid(), "active": small_grid(offset=0.25)})


def ideal_table():
    """V1 = 4/pi VRECT and Idc = 2/pi I, with the power that a sine current puts into V1."""
    vrect = numpy.array([0.0, 1.0, 2.0, 3.0])
    current = numpy.array([0.0, 5e-3, 10e-3, 20e-3])
    v, i = numpy.meshgrid(vrect, current, indexing="ij")
    v1 = 4 / math.pi * v
    values = {"v1_v": v1, "vquad_v": numpy.zeros_like(v), "idc_a": 2 / math.pi * i, "power_w": v1 * i / 2,
              "ready": numpy.ones_like(v), "v1_drift_v": numpy.zeros_like(v), "idc_drift_a": numpy.zeros_like(v)}
    grid = (vrect, current, values)
    return RectifierTable("ideal", {"passive": grid, "active": grid})


def test_lookup_at_a_node():
    print("lookup at a node")
    table = small_table()
    # 2 + 1 + 1 at VRECT 2 V and 1 mA
    assert table.v1("passive", 2.0, 1e-3) == pytest.approx(4.0)
    assert table.v1("active", 2.0, 1e-3) == pytest.approx(4.25)
    assert table.dc_current("passive", 1.0, 3e-3) == pytest.approx(0.6 * 3e-3 - 1e-4)


def test_lookup_inside_a_cell():
    print("lookup inside a cell")
    table = small_table()
    # Corners 1.0/1.5 at 1 V and 2.0/4.0 at 2 V, 1 mA and 3 mA: mean of the four at the centre
    assert table.v1("passive", 1.5, 2e-3) == pytest.approx((2.5 + 5.5 + 4.0 + 8.0) / 4)
    # Off centre, weights 0.75/0.25 in VRECT and 0.5/0.5 in current
    expected = 0.75 * (2.5 + 5.5) / 2 + 0.25 * (4.0 + 8.0) / 2
    assert table.v1("passive", 1.25, 2e-3) == pytest.approx(expected)
    # Between I = 0 and the first level the output rises linearly from zero
    assert table.dc_current("passive", 1.0, 0.5e-3) == pytest.approx((0.6e-3 - 1e-4) / 2)


def test_lookup_clamped_outside_the_grid():
    print("lookup clamped outside the grid")
    table = small_table()
    assert table.v1("passive", 5.0, 1e-3) == pytest.approx(table.v1("passive", 2.0, 1e-3))
    assert table.v1("passive", 0.0, 1e-3) == pytest.approx(table.v1("passive", 1.0, 1e-3))
    assert table.v1("passive", 2.0, 9e-3) == pytest.approx(table.v1("passive", 2.0, 3e-3))
    assert table.v1("passive", 2.0, -1e-3) == pytest.approx(table.v1("passive", 2.0, 0.0))


def test_lookup_takes_arrays():
    print("lookup takes arrays")
    table = small_table()
    found = table.v1("passive", numpy.array([1.0, 2.0]), numpy.array([1e-3, 1e-3]))
    assert found == pytest.approx([2.5, 4.0])


def test_start_from_rest_gives_zero_output_and_efficiency():
    print("start from rest")
    table = ideal_table()
    assert table.v1("passive", 0.0, 0.0) == 0.0
    assert table.dc_current("passive", 0.0, 0.0) == 0.0
    assert table.efficiency("passive", 0.0, 0.0) == 0.0
    assert table.efficiency("passive", 1.5, 0.0) == 0.0


def test_unknown_mode_fails():
    with pytest.raises(TableError, match="mode"):
        small_table().v1("boost", 1.0, 1e-3)


def test_ideal_efficiency_is_one():
    print("ideal efficiency")
    table = ideal_table()
    for vrect, current in ((1.0, 5e-3), (2.4, 2e-3), (2.7, 15e-3)):
        assert table.efficiency("active", vrect, current) == pytest.approx(1.0, rel=1e-9)


def test_efficiency_of_a_lossy_point():
    print("efficiency of a lossy point")
    table = small_table()
    # 2 V * (0.6 mA - 0.2 mA) / (2 * 2 V * 1 mA) = 0.2
    assert table.efficiency("passive", 2.0, 1e-3) == pytest.approx(0.2)


def test_ideal_source_resistance():
    print("ideal source resistance")
    table = ideal_table()
    expected = math.pi ** 2 / 8 * rectifier.RCOIL
    for vrect, current in ((1.5, 7e-3), (2.4, 2e-3), (3.0, 20e-3)):
        assert table.source_resistance("passive", vrect, current) == pytest.approx(expected, rel=1e-9)
    assert table.source_resistance("passive", 2.4, 2e-3, rcoil=40.0) == pytest.approx(2 * expected, rel=1e-9)


def test_source_resistance_adds_the_output_slope():
    print("source resistance with an output slope")
    # Idc = 2/pi I - g VRECT adds g in parallel with the ideal conductance
    vrect = numpy.array([1.0, 3.0])
    current = numpy.array([0.0, 20e-3])
    v, i = numpy.meshgrid(vrect, current, indexing="ij")
    g = 1e-3
    values = {"v1_v": 4 / math.pi * v, "vquad_v": 0 * v, "idc_a": 2 / math.pi * i - g * v, "power_w": v * i,
              "ready": 0 * v, "v1_drift_v": 0 * v, "idc_drift_a": 0 * v}
    table = RectifierTable("tt", {"passive": (vrect, current, values), "active": (vrect, current, values)})
    ideal = math.pi ** 2 / 8 * rectifier.RCOIL
    assert table.source_resistance("passive", 2.0, 10e-3) == pytest.approx(1 / (1 / ideal + g))


def test_save_and_load_round_trip(tmp_path):
    print("save and load")
    path = tmp_path / "table.csv"
    small_table().save(path)
    text = path.read_text().splitlines()
    assert text[0] == "# rectifier table, corner = tt"
    assert text[1].split(",") == list(rectifier.COLUMNS)
    table = RectifierTable.load(path)
    assert table.corner == "tt"
    assert table.v1("active", 1.5, 2e-3) == pytest.approx(small_table().v1("active", 1.5, 2e-3))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no rectifier table"):
        RectifierTable.load(tmp_path / "absent.csv")


def test_garbled_table_fails():
    print("garbled table")
    with pytest.raises(TableError, match="not a number"):
        RectifierTable.load(CASES / "rectifier_table_garbled.csv")


def test_missing_column_fails():
    with pytest.raises(TableError, match="no column idc_a"):
        RectifierTable.load(CASES / "rectifier_table_no_idc.csv")


def test_ragged_grid_fails():
    with pytest.raises(TableError, match="not a 2 by 3 grid"):
        RectifierTable.load(CASES / "rectifier_table_ragged.csv")


def test_non_monotonic_grid_fails():
    with pytest.raises(TableError, match="not monotonic"):
        RectifierTable.load(CASES / "rectifier_table_unordered.csv")


def test_row_with_extra_field_fails(tmp_path):
    path = tmp_path / "table.csv"
    small_table().save(path)
    lines = path.read_text().splitlines()
    lines[4] += ",1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="fields"):
        RectifierTable.load(path)


def test_table_without_corner_line_fails(tmp_path):
    path = tmp_path / "table.csv"
    small_table().save(path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(TableError, match="corner"):
        RectifierTable.load(path)


def test_harmonics_of_a_known_wave():
    print("harmonics of a known wave")
    period = rectifier.PERIOD
    time = numpy.linspace(0, 3 * period, 6001)
    omega = 2 * math.pi * rectifier.FREQUENCY
    current = 2e-3 * numpy.sin(omega * time)
    # 3 V in phase, -1.2 V in quadrature, plus a third harmonic and an offset that carry no power
    voltage = 3.0 * numpy.sin(omega * time) - 1.2 * numpy.cos(omega * time) + 0.7 * numpy.sin(3 * omega * time) + 0.4
    in_phase, quadrature, power = rectifier.harmonics(time, voltage, current, period, 3 * period)
    assert in_phase == pytest.approx(3.0, abs=1e-4)
    assert quadrature == pytest.approx(-1.2, abs=1e-4)
    assert power == pytest.approx(3.0 * 2e-3 / 2, rel=1e-4)


def test_measure_levels_and_sign():
    print("measure a synthetic staircase")
    levels = (1e-3, 4e-3)
    stop = rectifier.level_windows(levels)[-1]
    time = numpy.linspace(0, stop, 20001)
    omega = 2 * math.pi * rectifier.FREQUENCY
    amplitude = numpy.interp(time, *zip(*rectifier.staircase(levels)))
    drive = amplitude * numpy.sin(omega * time)
    # An ideal full-wave rectifier at 2 V: square input, rectified current into VRECT
    square = 2.0 * numpy.sign(numpy.sin(omega * time))
    supply = numpy.abs(drive)
    points = rectifier.measure(time, square / 2, -square / 2, drive, supply, numpy.zeros_like(time), 2.0, levels)
    assert [point["current_a"] for point in points] == pytest.approx(list(levels), rel=1e-6)
    for point, current in zip(points, levels):
        assert point["v1_v"] == pytest.approx(4 / math.pi * 2.0, rel=1e-3)
        assert point["idc_a"] == pytest.approx(2 / math.pi * current, rel=1e-3)
        assert point["power_w"] == pytest.approx(4 / math.pi * 2.0 * current / 2, rel=1e-3)
        assert point["ready"] == 0.0
        assert abs(point["idc_drift_a"]) < 1e-3 * current


def test_measure_rejects_a_short_run():
    levels = (1e-3, 4e-3)
    time = numpy.linspace(0, rectifier.level_windows(levels)[0], 1001)
    zero = numpy.zeros_like(time)
    with pytest.raises(rectifier.spice.SpiceError, match="stops before"):
        rectifier.measure(time, zero, zero, zero, zero, zero, 2.0, levels)


def test_run_away_point_is_rejected():
    points = [{"current_a": 4e-3, "idc_a": 0.2, "v1_v": 40.0}]
    with pytest.raises(rectifier.spice.SpiceError, match="ran away"):
        rectifier.check_physical("active", 2.4, points)
    rectifier.check_physical("active", 2.4, [{"current_a": 4e-3, "idc_a": 2.4e-3, "v1_v": 3.3}])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(rectifier.spice.SpiceError, match="no data file"):
        rectifier.read_run(tmp_path, 2.4, (1e-3, 2e-3))


def test_garbled_data_file_fails(tmp_path):
    (tmp_path / "staircase_0.dat").write_text("0 1 2 3 4 5 6\n1e-9 1 2 x 4 5 6\n")
    with pytest.raises(rectifier.spice.SpiceError, match="unreadable"):
        rectifier.read_run(tmp_path, 2.4, (1e-3, 2e-3))


def test_staircase_is_flat_over_every_window():
    print("staircase windows")
    points = rectifier.staircase()
    times, amplitudes = zip(*points)
    assert numpy.all(numpy.diff(times) > 0)
    # A B-source pwl extrapolates its last segment, so the last segment must be flat
    assert amplitudes[-1] == amplitudes[-2] == rectifier.CURRENT_LEVELS[-1]
    for current, end in zip(rectifier.CURRENT_LEVELS, rectifier.level_windows()):
        window = numpy.linspace(end - rectifier.HOLD_CYCLES * rectifier.PERIOD, end, 50)
        assert numpy.interp(window, times, amplitudes) == pytest.approx(current)


def test_resample_along_the_measured_currents():
    print("resample measured drive levels onto the table's currents")
    points = [
        {"current_a": 2e-3, "v1_v": 3.0, "vquad_v": -0.2, "idc_a": 1.2e-3, "power_w": 3e-3, "ready": 1.0,
         "v1_drift_v": 0.0, "idc_drift_a": 0.0},
        {"current_a": 0.1e-3, "v1_v": 1.0, "vquad_v": -1.0, "idc_a": -3e-6, "power_w": 1e-5, "ready": 1.0,
         "v1_drift_v": 0.0, "idc_drift_a": 0.0},
    ]
    rows = rectifier.resample(points, (0.05e-3, 1.05e-3, 5e-3))
    # Halfway to the weakest drive from rest, which draws 3 uA
    assert rows[0]["v1_v"] == pytest.approx(0.5)
    assert rows[0]["idc_a"] == pytest.approx(-3e-6)
    # Halfway between the two measured levels, whichever order they came in
    assert rows[1]["v1_v"] == pytest.approx(2.0)
    assert rows[1]["idc_a"] == pytest.approx((1.2e-3 - 3e-6) / 2)
    # Above the largest measured current, the largest
    assert rows[2]["v1_v"] == pytest.approx(3.0)
    with pytest.raises(rectifier.spice.SpiceError, match="same loop current"):
        rectifier.resample(points + [dict(points[0])], (1e-3,))


def test_drive_levels_rise_through_the_onset():
    levels = rectifier.drive_levels("passive", 1.8)
    assert list(levels) == sorted(levels)
    assert min(levels) < 1.8 + rectifier.ONSET_DROP["passive"] < max(levels)


def test_table_decks_use_the_sparse_solver():
    # KLU gave a nan operating point for a held-VRECT run at slow_cold
    from model import rectifier as table_module
    for mode in table_module.MODES:
        body = table_module.deck_body(mode, 2.8, table_module.drive_levels(mode, 2.8))
        assert ".option sparse" in body.splitlines()


def lagged_table():
    """The small table with one lagged grid at 0.4 V, on the upper VRECT row only, whose output is 1 mA lower."""
    vrect, current, values = small_grid()
    lagged = {name: array[1:].copy() for name, array in values.items()}
    lagged["idc_a"] = lagged["idc_a"] - 1e-3
    return RectifierTable("tt", {"passive": (vrect, current, values)}, {"passive": {0.4: (vrect[1:], current, lagged)}})


def test_lookup_at_a_hold_offset():
    print("lookup at a hold offset")
    table = lagged_table()
    settled = table.dc_current("passive", 1.5, 2e-3)
    assert table.dc_current("passive", 1.5, 2e-3, offset=0.0) == pytest.approx(settled)
    # Halfway to the lagged grid, whose change is read at its one VRECT level, then clamped at 0.4 V
    assert table.dc_current("passive", 1.5, 2e-3, offset=0.2) == pytest.approx(settled - 0.5e-3)
    assert table.dc_current("passive", 1.5, 2e-3, offset=0.9) == pytest.approx(settled - 1e-3)
    assert table.offsets("passive") == [0.0, 0.4]


def test_lagged_table_round_trip(tmp_path):
    print("save and load with hold offsets")
    path = tmp_path / "table.csv"
    lagged_table().save(path)
    table = RectifierTable.load(path)
    assert table.offsets("passive") == [0.0, 0.4]
    assert table.dc_current("passive", 1.2, 1e-3, offset=0.3) == pytest.approx(
        lagged_table().dc_current("passive", 1.2, 1e-3, offset=0.3))


def test_table_without_offsets_reads_as_settled(tmp_path):
    path = tmp_path / "table.csv"
    small_table().save(path)
    lines = path.read_text().splitlines()
    rows = [",".join(field for index, field in enumerate(line.split(",")) if index != 1) for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    table = RectifierTable.load(path)
    assert table.offsets("passive") == [0.0]
    assert table.v1("passive", 1.5, 2e-3) == pytest.approx(small_table().v1("passive", 1.5, 2e-3))


def test_table_decks_run_every_offset():
    body = rectifier.deck_body("passive", 1.6, rectifier.drive_levels("passive", 1.6), (0.0, 0.3, 0.6))
    assert body.count("\ntran ") == 3
    assert "alter vsmall1 dc = 0.6" in body
    active = rectifier.deck_body("active", 1.6, rectifier.drive_levels("active", 1.6), (0.0, 0.3))
    assert "alter vsmall1 dc = 0.3" not in active
