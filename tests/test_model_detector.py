"""Tests of the detector record and its noise band"""

import math
from pathlib import Path

import numpy
import pytest

from model import detector
from model.detector import Detector, DetectorError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = numpy.logspace(0, 9, 181)


def single_pole(pole, gain, white):
    """Gain and output noise of an amplifier with one pole and white input noise."""
    response = gain / numpy.sqrt(1 + (FREQUENCY / pole) ** 2)
    return response, white * response


def test_record_survives_json(tmp_path):
    record = Detector.from_json(CASES / "detector_tt.json")
    record.to_json(tmp_path / "detector.json")
    again = Detector.from_json(tmp_path / "detector.json")
    assert again == record
    assert again.rise_high == pytest.approx(2.41659)
    assert again.offset_sigma_high == pytest.approx(0.00386)


def test_record_without_mismatch_keeps_no_sigma(tmp_path):
    record = Detector("tt", 1.6, 1.516, 2.4, 2.304, None, None, None, None, 1e-4, 1e-4)
    record.to_json(tmp_path / "detector.json")
    again = Detector.from_json(tmp_path / "detector.json")
    assert again.offset_sigma_low is None
    with pytest.raises(DetectorError, match="no offset sigma"):
        again.sigma("offset", "low")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DetectorError, match="no detector file"):
        Detector.from_json(tmp_path / "nothing.json")


def test_garbled_file_fails():
    with pytest.raises(DetectorError, match="not a detector record"):
        Detector.from_json(CASES / "detector_garbled.json")


def test_missing_field_fails():
    with pytest.raises(DetectorError, match="no field rise_high"):
        Detector.from_json(CASES / "detector_missing_field.json")


def test_text_in_a_figure_fails():
    with pytest.raises(DetectorError, match="rise_low is not a figure"):
        Detector.from_json(CASES / "detector_text_figure.json")


def test_bandwidth_of_a_single_pole():
    gain, _ = single_pole(180e3, 100.0, 1e-7)
    assert detector.bandwidth(FREQUENCY, gain) == pytest.approx(180e3, rel=0.01)


def test_bandwidth_needs_a_roll_off():
    with pytest.raises(DetectorError, match="never falls"):
        detector.bandwidth(FREQUENCY, numpy.full_like(FREQUENCY, 50.0))


def test_input_noise_of_a_single_pole():
    # White input noise through one pole, integrated to 100 poles: e^2 fp atan(100)
    pole, white = 180e3, 1.7e-7
    gain, output = single_pole(pole, 100.0, white)
    expected = white * math.sqrt(pole * (math.atan(100) - math.atan(1 / pole)))
    assert detector.input_noise(FREQUENCY, output, gain) == pytest.approx(expected, rel=0.02)


def test_input_noise_is_divided_by_the_gain():
    first_gain, first_output = single_pole(10e3, 100.0, 1e-7)
    second_gain, second_output = single_pole(10e3, 200.0, 1e-7)
    assert detector.input_noise(FREQUENCY, second_output, second_gain) == pytest.approx(
        detector.input_noise(FREQUENCY, first_output, first_gain), rel=1e-6)
    assert detector.input_noise(FREQUENCY, first_output, second_gain) == pytest.approx(
        detector.input_noise(FREQUENCY, first_output, first_gain) / 2, rel=1e-6)


def test_input_noise_counts_flicker_per_decade():
    # 1/f noise of 1 uV/rtHz at 1 Hz gives 1e-12 ln(10) V^2 in each decade
    gain = 100.0 / numpy.sqrt(1 + (FREQUENCY / 1e4) ** 2)
    output = gain * 1e-6 / numpy.sqrt(FREQUENCY)
    high = 100 * 1e4
    expected = 1e-6 * math.sqrt(math.log(high) - 0.5 * math.log(1 + 100 ** 2))
    assert detector.input_noise(FREQUENCY, output, gain) == pytest.approx(expected, rel=0.02)


def test_input_noise_refuses_an_empty_or_short_run():
    with pytest.raises(DetectorError, match="empty or broken"):
        detector.input_noise([], [], [])
    gain, output = single_pole(50e6, 100.0, 1e-7)
    with pytest.raises(DetectorError, match="not inside the noise run"):
        detector.input_noise(FREQUENCY, output, gain)


def write_run(folder, gain, output):
    run = folder / "noise_low"
    run.mkdir(parents=True)
    for name, values in (("gain.dat", gain), ("noise.dat", output)):
        numpy.savetxt(run / name, numpy.column_stack([FREQUENCY, values]))


def test_noise_figure_from_run_files(tmp_path):
    gain, output = single_pole(180e3, 100.0, 1.7e-7)
    write_run(tmp_path, gain, output)
    found = {"balance_v": 1.6, "pgood_at_balance_v": 0.0, "input_difference_v": 1e-6, "unit_ohm": 54856.0, "unit_noise": 3.0e-8}
    figure = detector.noise_figure(tmp_path, found, "low", "* tt\n.temp 27\n")
    assert figure == pytest.approx(detector.input_noise(FREQUENCY, output, gain))


def test_noise_figure_refuses_a_silent_rhigh(tmp_path):
    gain, output = single_pole(180e3, 100.0, 1.7e-7)
    write_run(tmp_path, gain, output)
    found = {"balance_v": 1.6, "pgood_at_balance_v": 0.0, "input_difference_v": 1e-6, "unit_ohm": 54856.0, "unit_noise": 1e-12}
    with pytest.raises(DetectorError, match="rhigh unit"):
        detector.noise_figure(tmp_path, found, "low", "* tt\n.temp 27\n")


def test_noise_figure_refuses_a_comparator_past_its_threshold(tmp_path):
    found = {"balance_v": 1.6, "pgood_at_balance_v": 1.6, "input_difference_v": 1e-6, "unit_ohm": 54856.0, "unit_noise": 3.0e-8}
    with pytest.raises(DetectorError, match="PGOOD is high"):
        detector.noise_figure(tmp_path, found, "low", "* tt\n.temp 27\n")


def test_noise_figure_refuses_a_comparator_off_balance(tmp_path):
    found = {"balance_v": 1.522, "pgood_at_balance_v": 0.0, "input_difference_v": -0.058, "unit_ohm": 54856.0,
             "unit_noise": 3.0e-8}
    with pytest.raises(DetectorError, match="-58.0 mV apart"):
        detector.noise_figure(tmp_path, found, "low", "* tt\n.temp 27\n")


def test_noise_figure_needs_the_run_files(tmp_path):
    found = {"balance_v": 1.6, "pgood_at_balance_v": 0.0, "input_difference_v": 1e-6, "unit_ohm": 54856.0, "unit_noise": 3.0e-8}
    with pytest.raises(Exception, match="no data file"):
        detector.noise_figure(tmp_path, found, "low", "* tt\n.temp 27\n")


def test_temperature_from_the_header():
    assert detector.temperature("* slow_cold\n.option seed=1\n.temp -20\n") == -20.0
    with pytest.raises(DetectorError, match="no .temp"):
        detector.temperature("* tt\n")


def test_ramp_measures_both_edges_of_both_ranges():
    body = detector.ramp_body()
    for threshold in detector.THRESHOLDS:
        edge = threshold.split("_")[0]
        assert f"meas tran {threshold} find v(vrect_{threshold.split('_')[1]})" in body
        assert f"{edge}=1" in body
    assert "xhigh vrect_high vref_high vrect_high" in body
    assert "xlow vrect_low vref_low 0" in body


def test_noise_decks_use_the_sparse_solver():
    # The configuration solves with KLU, on which ngspice's .noise does not run
    for range_name in ("low", "high"):
        body = detector.noise_body(range_name)
        assert ".option sparse" in body.splitlines()
        assert "noise v(xpg.compare)" in body
