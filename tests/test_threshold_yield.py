"""Tests of the threshold yield on typed-in detectors"""

import math
from pathlib import Path

import pytest

from model import spice, threshold_yield
from model.detector import NOMINAL, Detector, DetectorError

CASES = Path(__file__).resolve().parent / "cases"

# 4% of the 1.6 V threshold is exactly two sigmas of 32 mV
SIGMA = 0.02 * NOMINAL["rise_low"]
TWO_SIGMA_PCT = 100 * math.erf(2 / math.sqrt(2))


def typed(offset=0.0, divider=0.0, noise=0.0, **thresholds):
    """A detector at nominal, the high range's spreads scaled with its rising threshold."""
    ratio = NOMINAL["rise_high"] / NOMINAL["rise_low"]
    values = dict(NOMINAL, **thresholds)
    return Detector("tt", values["rise_low"], values["fall_low"], values["rise_high"], values["fall_high"],
                    offset, offset * ratio, divider, divider * ratio, noise, noise * ratio, samples=20)


def test_two_sigma_window_from_offset_alone():
    figures = threshold_yield.threshold_yield(typed(offset=SIGMA))
    for threshold in NOMINAL:
        assert figures[f"{threshold}_yield_pct"] == pytest.approx(TWO_SIGMA_PCT, abs=0.3)

    # One comparator serves all four thresholds, so they fail together
    assert figures["yield_pct"] == pytest.approx(TWO_SIGMA_PCT, abs=0.3)


def test_sources_add_in_quadrature():
    share = SIGMA / math.sqrt(3)
    figures = threshold_yield.threshold_yield(typed(offset=share, divider=share, noise=share))
    assert figures["rise_low_yield_pct"] == pytest.approx(TWO_SIGMA_PCT, abs=0.3)
    assert figures["rise_low_sigma_mv"] == pytest.approx(1000 * SIGMA, rel=0.01)


def test_half_and_double_sigma_move_the_yield():
    assert threshold_yield.threshold_yield(typed(offset=SIGMA / 2))["rise_low_yield_pct"] > 99.9
    assert threshold_yield.threshold_yield(typed(offset=2 * SIGMA))["rise_low_yield_pct"] == pytest.approx(68.27, abs=0.3)


def test_divider_errors_of_the_two_ranges_are_apart():
    figures = threshold_yield.threshold_yield(typed(divider=SIGMA))
    assert figures["rise_high_yield_pct"] == pytest.approx(TWO_SIGMA_PCT, abs=0.3)
    assert figures["yield_pct"] == pytest.approx(TWO_SIGMA_PCT ** 2 / 100, abs=0.4)


def test_falling_threshold_spreads_with_its_tap():
    figures = threshold_yield.threshold_yield(typed(offset=SIGMA))
    assert figures["fall_low_sigma_mv"] == pytest.approx(1000 * SIGMA * 1.516 / 1.600, rel=0.01)
    assert figures["fall_high_sigma_mv"] == pytest.approx(1000 * SIGMA * 1.5 * 2.304 / 2.400, rel=0.01)


def test_shifted_threshold_loses_one_side():
    # One sigma above nominal: the window spans -3 to +1 sigma
    figures = threshold_yield.threshold_yield(typed(offset=SIGMA, rise_low=NOMINAL["rise_low"] + SIGMA))
    expected = 50 * (math.erf(1 / math.sqrt(2)) + math.erf(3 / math.sqrt(2)))
    assert figures["rise_low_yield_pct"] == pytest.approx(expected, abs=0.3)
    assert figures["fall_low_yield_pct"] == pytest.approx(TWO_SIGMA_PCT, abs=0.3)


def test_spread_is_three_sigma_of_nominal():
    figures = threshold_yield.threshold_yield(typed(offset=SIGMA))
    assert figures["rise_low_spread_pct"] == pytest.approx(6.0, rel=0.01)


def test_worst_spread_in_both_orders():
    low_first = {"rise_low_spread_pct": 0.9, "fall_low_spread_pct": 0.5,
                 "rise_high_spread_pct": 0.4, "fall_high_spread_pct": 0.3}
    high_first = {"rise_low_spread_pct": 0.3, "fall_low_spread_pct": 0.4,
                  "rise_high_spread_pct": 0.5, "fall_high_spread_pct": 0.9}
    assert threshold_yield.worst_spread(low_first) == 0.9
    assert threshold_yield.worst_spread(high_first) == 0.9


def test_same_seed_same_figures():
    record = Detector.from_json(CASES / "detector_tt.json")
    assert threshold_yield.threshold_yield(record, 20000, seed=3) == threshold_yield.threshold_yield(record, 20000, seed=3)


def test_detector_without_sigmas_fails():
    record = typed()
    record.divider_sigma_high = None
    with pytest.raises(DetectorError, match="no divider sigma"):
        threshold_yield.threshold_yield(record)


def test_report_reads_back_as_figures():
    record = Detector.from_json(CASES / "detector_tt.json")
    figures = threshold_yield.threshold_yield(record, 20000)
    found = spice.figures(threshold_yield.report(record, figures))
    assert found["rise_low_v"] == pytest.approx(1.61648)
    assert found["offset_sigma_high_mv"] == pytest.approx(3.86)
    assert found["yield_pct"] == pytest.approx(figures["yield_pct"], abs=1e-4)


def test_command_fails_without_a_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert threshold_yield.main(["--samples", "2"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_needs_two_samples():
    with pytest.raises(SystemExit):
        threshold_yield.main(["--samples", "1"])
