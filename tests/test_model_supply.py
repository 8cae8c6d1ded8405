"""Tests of the IP's capacitance at VRECT"""

import json
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, startup, supply  # noqa: E402
from model.supply import Supply, SupplyError  # noqa: E402
from test_model_startup import typed_timing  # noqa: E402


def test_capacitance_interpolates_and_clamps():
    print("capacitance look-up")
    own = Supply("typed", [0.5, 1.5], [20e-12, 40e-12])
    assert own.capacitance(1.0) == pytest.approx(30e-12)
    assert own.capacitance(3.0) == pytest.approx(40e-12)


def test_supply_file_round_trip_and_failures(tmp_path):
    print("supply file")
    path = tmp_path / "supply.json"
    Supply("typed", [0.5, 1.5], [20e-12, 40e-12]).to_json(path)
    assert Supply.from_json(path).capacitance(1.5) == pytest.approx(40e-12)
    with pytest.raises(SupplyError, match="no supply file"):
        Supply.from_json(tmp_path / "absent.json")
    path.write_text(path.read_text()[:-10])
    with pytest.raises(SupplyError, match="garbled"):
        Supply.from_json(path)
    path.write_text(json.dumps({"corner": "typed", "levels": [1.5, 0.5], "capacitances": [1e-12, 2e-12]}))
    with pytest.raises(SupplyError, match="rise"):
        Supply.from_json(path)


def test_own_capacitance_slows_the_fill():
    print("the IP's capacitance beside the storage")
    timed = typed_timing(lag=1e-15)
    alone, _ = startup.startup(loop.IdealRectifier(), timed, "low", 2.2, stop=4e-6)
    # 50 pF beside 200 pF: an ideal bridge fills a quarter slower
    heavier, _ = startup.startup(loop.IdealRectifier(), timed, "low", 2.2, stop=4e-6,
                                 supply=Supply("typed", [0.0, 3.0], [50e-12, 50e-12]))
    assert heavier > alone
    assert not math.isclose(heavier, alone)


def test_ramp_current_adds_to_the_capacitance():
    print("ramp capacitance beside the small-signal one")
    own = Supply("typed", [0.5, 1.5], [20e-12, 40e-12], [0.5, 1.0, 1.5], [10e-12, 100e-12, 50e-12])
    assert own.capacitance(1.0) == pytest.approx(130e-12)
    assert own.capacitance(0.0) == pytest.approx(30e-12)
    with pytest.raises(SupplyError, match="ramp levels must rise"):
        Supply("typed", [0.5, 1.5], [20e-12, 40e-12], [1.0, 0.5], [1e-12, 1e-12]).check()


def test_ramp_file_reads_current_over_rate(tmp_path):
    print("ramp file")
    rate = supply.RAMP_TOP / supply.RAMP_TIME
    time = numpy.linspace(0.0, supply.RAMP_START + supply.RAMP_TIME, 600)
    vrect = numpy.clip((time - supply.RAMP_START) * rate, 0.0, supply.RAMP_TOP)
    # A 40 pF load draws its current out of the source, so the source current is negative
    path = tmp_path / "ramp.dat"
    numpy.savetxt(path, numpy.column_stack([time, vrect, -40e-12 * rate * numpy.ones_like(time)]))
    assert supply.read_ramp(path) == pytest.approx([40e-12] * len(supply.RAMP_LEVELS))
    numpy.savetxt(path, numpy.column_stack([time[:50], vrect[:50], vrect[:50]]))
    with pytest.raises(SupplyError, match="does not reach"):
        supply.read_ramp(path)
    with pytest.raises(SupplyError, match="no ramp file"):
        supply.read_ramp(tmp_path / "absent.dat")


def test_supply_decks_run_the_core_and_the_other_blocks():
    core = supply.deck("header.spice", "cells.spice")
    ramp = supply.ramp_deck("header.spice", "cells.spice")
    assert "xrect" in core and "xlim" not in core
    assert "xlim" in ramp and "xrect" not in ramp
    assert "set num_threads=1" in core and "set num_threads=1" in ramp
