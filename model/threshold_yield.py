"""Threshold yield of the power-good detector"""

import argparse
import os
import sys
from pathlib import Path

import numpy

from model import spice
from model.detector import NOMINAL, RANGES, THRESHOLDS, Detector, DetectorError, measure

WINDOW = 0.04


def scale(threshold):
    """A falling threshold's spread against its range's rising one: the tap ratio, e.g. 36/38."""
    range_name = threshold.split("_")[1]
    return NOMINAL[threshold] / NOMINAL[f"rise_{range_name}"]


def draw(detector, draws=100000, seed=1):
    """Thresholds of `draws` detectors, in volts, one row per threshold in the order of THRESHOLDS.

    The comparator's offset is one draw for all four thresholds, because one comparator serves
    both ranges. The divider's error is one draw per range, shared by its two taps. Noise is
    drawn for each crossing.
    """
    if draws < 2:
        raise DetectorError("at least two draws are needed")
    generator = numpy.random.default_rng(seed)
    offset = generator.standard_normal(draws)
    divider = {name: generator.standard_normal(draws) for name in RANGES}
    rows = []
    for threshold in THRESHOLDS:
        range_name = threshold.split("_")[1]
        noise = generator.standard_normal(draws)
        rows.append(getattr(detector, threshold) + scale(threshold) * (
            detector.sigma("offset", range_name) * offset
            + detector.sigma("divider", range_name) * divider[range_name]
            + getattr(detector, f"noise_rms_{range_name}") * noise))
    return numpy.array(rows)


def threshold_yield(detector, draws=100000, seed=1):
    """Yield of each threshold and of all four inside the 4% window around nominal, and their spreads."""
    values = draw(detector, draws, seed)
    figures = {}
    inside_all = numpy.ones(draws, bool)
    for threshold, row in zip(THRESHOLDS, values):
        nominal = NOMINAL[threshold]
        inside = numpy.abs(row - nominal) <= WINDOW * nominal
        inside_all &= inside
        sigma = float(numpy.std(row, ddof=1))
        figures[f"{threshold}_yield_pct"] = 100 * float(numpy.mean(inside))
        figures[f"{threshold}_sigma_mv"] = 1000 * sigma
        figures[f"{threshold}_spread_pct"] = 100 * 3 * sigma / nominal
    figures["yield_pct"] = 100 * float(numpy.mean(inside_all))
    figures["spread_max_pct"] = worst_spread(figures)
    return figures


def worst_spread(figures):
    """The largest 3-sigma spread of the four thresholds."""
    return max(figures[f"{threshold}_spread_pct"] for threshold in THRESHOLDS)


def report(detector, figures):
    """Figures as signoff reads them: thresholds and noise from the runs, then the yield."""
    lines = [f"{threshold}_v = {getattr(detector, threshold):.6f}" for threshold in THRESHOLDS]
    lines.append("noise: an estimate from .noise of the pgood block over the comparator's band")
    for name in RANGES:
        lines += [
            f"offset_sigma_{name}_mv = {1000 * detector.sigma('offset', name):.4f}",
            f"divider_sigma_{name}_mv = {1000 * detector.sigma('divider', name):.4f}",
            f"noise_rms_{name}_mv = {1000 * getattr(detector, f'noise_rms_{name}'):.5f}",
        ]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=100000)
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples for each device group")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--parallel", type=int, default=3)
    options = parser.parse_args(arguments)
    if options.samples < 2:
        parser.error("the yield needs the offset and divider sigmas: give at least two samples")

    try:
        header, netlist = spice.corner_files()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        corner = os.environ.get("SIGNOFF_CORNER")
        print(f"measuring the detector at {corner or header}, {options.samples} mismatch samples", flush=True)
        detector = measure(folder, header, netlist, options.samples, options.parallel, corner=corner)
        detector.to_json(folder / "detector.json")
        print(f"drawing {options.draws} detectors", flush=True)
        figures = threshold_yield(detector, options.draws, options.seed)
    except (spice.SpiceError, DetectorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(detector, figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
