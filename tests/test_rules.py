# Tests of the latch-up and wide-metal rule check

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

METAL1, METAL3, METAL5, TOPMETAL2 = (8, 0), (30, 0), (67, 0), (134, 0)
ACTIV, PSD = (1, 0), (14, 0)


def write(path, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library.write_gds(path)
    return path


def tie_and_device(distance):
    """A substrate tie and an N+ area whose far corner is the given distance away."""
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, distance, 0, distance + 1, 1)]


CLEAN = tie_and_device(18.0) + [
    (METAL1, 0, 10, 5, 10.5), (METAL1, 0, 10.72, 5, 10.92),
    (METAL1, 0, 13, 5, 13.3), (METAL1, 0, 13.49, 5, 13.69),
    (METAL1, 0, 16, 5, 16.5), (METAL1, 2, 16.7, 3, 16.9),
    (METAL1, 0, 20, 12, 32), (METAL1, 0, 32.6, 12, 32.8),
    (METAL3, 0, 40, 5, 40.5), (METAL3, 0, 40.74, 5, 40.94),
    (METAL5, 0, 50, 12, 62), (METAL5, 0, 62.6, 12, 62.8),
    (TOPMETAL2, 0, 70, 60, 76), (TOPMETAL2, 0, 81, 60, 83),
]

VIOLATIONS = {
    "M1.e": (tie_and_device(5) + [(METAL1, 0, 10, 5, 10.5), (METAL1, 1, 10.7, 3, 10.9)],
             "space 0.200 um over a run of 2.000 um"),
    "M1.e_below": (tie_and_device(5) + [(METAL1, 0, 10, 5, 10.5), (METAL1, 1, 9.6, 3, 9.8)],
                   "space 0.200 um over a run of 2.000 um"),
    "M1.f": (tie_and_device(5) + [(METAL1, 0, 20, 12, 32), (METAL1, 0, 32.5, 12, 32.7)],
             "space 0.500 um over a run of 12.000 um"),
    "M3.e": (tie_and_device(5) + [(METAL3, 0, 40, 5, 40.5), (METAL3, 0, 40.72, 3, 40.92)],
             "space 0.220 um over a run of 3.000 um"),
    "M5.f": (tie_and_device(5) + [(METAL5, 0, 50, 12, 62), (METAL5, -0.5, 50, -0.3, 62)],
             "space 0.300 um over a run of 12.000 um"),
    "TM2.bR": (tie_and_device(5) + [(TOPMETAL2, 0, 70, 60, 76), (TOPMETAL2, 0, 80, 60, 82)],
               "space 4.000 um over a run of 60.000 um"),
    "LU.b": (tie_and_device(22.0), "more than 20 um from a substrate tie"),
}


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                          capture_output=True, text=True)


def test_clean_case_passes(tmp_path):
    result = run(write(tmp_path / "clean.gds", CLEAN))
    print(result.stdout)
    assert result.returncode == 0
    assert "PASS, 0 violations" in result.stdout


@pytest.mark.parametrize("case", sorted(VIOLATIONS))
def test_each_violation_fails(tmp_path, case):
    shapes, text = VIOLATIONS[case]
    path = write(tmp_path / f"{case}.gds", shapes)
    found = rules.check(path)
    print(found)
    assert len(found) == 1
    assert found[0][0] == case.split("_")[0]
    assert text in found[0][1]
    assert run(path).returncode == 1


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout" in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stdout
