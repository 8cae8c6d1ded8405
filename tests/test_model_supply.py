"""Tests of the IP's capacitance at VRECT"""

import json
import math
import sys
from pathlib import Path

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
