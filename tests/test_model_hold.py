"""Tests of the passive gate hold"""

import json
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import hold_chain_case  # noqa: E402
from model import hold  # noqa: E402
from model.hold import HoldChain, HoldError  # noqa: E402

CASE = hold_chain_case.CASE
TOLERANCE = 0.10


def typed_chain(gate_capacitance=50e-15):
    """A replica whose gate hangs on 0.5 and 4 Mohm and whose current is the square of its drive past
    0.4 V, into 3 pF."""
    upper, lower = 0.5e6, 4e6
    vrect_axis = [0.0, 1.0, 2.0, 3.0]
    hold_axis = list(numpy.linspace(0.0, 3.0, 61))
    gates = [[h * lower / (upper + lower) for h in hold_axis] for _ in vrect_axis]
    currents = [[1e-4 * max(v - 0.4 - g, 0.0) ** 2 - h / (upper + lower) for h, g in zip(hold_axis, row)]
                for v, row in zip(vrect_axis, gates)]
    return HoldChain("typed", vrect_axis, hold_axis, currents, gates, upper, lower, [1.0, 2.0], [3e-12, 3e-12],
                     [0.0, 0.0], [gate_capacitance] * 2)


def test_settled_level_is_where_the_current_vanishes():
    print("settled level")
    chain = typed_chain()
    level = chain.settled(2.0)
    assert chain.current(2.0, level) == pytest.approx(0.0, abs=2e-8)
    assert 1.6 < level < 1.8
    assert chain.settled(0.0) == 0.0


def test_node_follows_a_slow_ramp_and_lags_a_fast_one():
    print("slow and fast ramps")
    chain = typed_chain()
    times = numpy.linspace(0.0, 4e-6, 401)
    slow = chain.follow(times, numpy.minimum(times / 2e-6, 1.0) * 2.0)
    assert slow[-1] == pytest.approx(chain.settled(2.0), abs=0.02)
    fast = chain.follow(times[:31], numpy.minimum(times[:31] / 0.2e-6, 1.0) * 2.0)
    assert chain.settled(2.0) - fast[20] > 0.1

    # A slower replica gate lets more current through while the node rises
    slow_gate = typed_chain(gate_capacitance=1e-12).follow(times[:31], numpy.minimum(times[:31] / 0.2e-6, 1.0) * 2.0)
    assert slow_gate[20] > fast[20] + 0.05


def test_hold_file_round_trip_and_failures(tmp_path):
    print("hold file")
    path = tmp_path / "hold.json"
    typed_chain().to_json(path)
    assert HoldChain.from_json(path).settled(2.0) == pytest.approx(typed_chain().settled(2.0))
    with pytest.raises(HoldError, match="no hold file"):
        HoldChain.from_json(tmp_path / "absent.json")
    path.write_text(path.read_text()[:-30])
    with pytest.raises(HoldError, match="garbled"):
        HoldChain.from_json(path)
    fields = json.loads(json.dumps(typed_chain().__dict__))
    fields["capacitances"] = [3e-12, -1.0]
    path.write_text(json.dumps(fields))
    with pytest.raises(HoldError, match="not positive"):
        HoldChain.from_json(path)


def test_model_hold_follows_the_transistor_hold_chain():
    print(f"model hold against the transistor run in {CASE.name}")
    assert CASE.read_text().splitlines()[0].startswith("# written by tests/hold_chain_case.py")
    chain, times, vrects, holds = hold_chain_case.read_case(CASE)
    model = chain.follow(times, vrects)

    # Compare the lag below VRECT, against the largest lag of the transistors
    lag = vrects - holds
    error = numpy.max(numpy.abs(model - holds)) / numpy.max(lag)
    print(f"  largest lag {numpy.max(lag):.3f} V, largest model error {100 * error:.1f} % of it")
    assert error <= TOLERANCE


def test_missing_case_fails(tmp_path):
    with pytest.raises(HoldError, match="no hold chain case"):
        hold_chain_case.read_case(tmp_path / "absent.txt")


def test_garbled_case_fails(tmp_path):
    print("garbled case")
    lines = CASE.read_text().splitlines()
    path = tmp_path / "case.txt"
    path.write_text(lines[0] + "\n" + lines[1][: len(lines[1]) // 2] + "\n")
    with pytest.raises(HoldError, match="garbled"):
        hold_chain_case.read_case(path)
    path.write_text("# written by hand\n" + lines[1] + "\n")
    with pytest.raises(HoldError, match="first line"):
        hold_chain_case.read_case(path)
    record = json.loads(lines[1])
    record["hold_v"] = record["hold_v"][:-5]
    path.write_text(lines[0] + "\n" + json.dumps(record) + "\n")
    with pytest.raises(HoldError, match="ragged"):
        hold_chain_case.read_case(path)


def test_hold_deck_sweeps_every_level():
    body = hold.sweep_deck("header.spice", "cells.spice", (1.0, 2.0))
    assert body.count("dc vforce") == 2
    assert "set num_threads=1" in body


def test_swing_fit_finds_the_scale_of_a_heavier_node(tmp_path):
    print("capacitance scale from a swing run")
    chain = typed_chain()
    time = numpy.arange(0.0, 1e-6, 1e-9)
    vrect = numpy.clip((time - 10e-9) / 300e-9, 0.0, 1.0) * 2.2
    heavier = HoldChain(**{**chain.__dict__, "capacitances": [value * 1.3 for value in chain.capacitances]})
    path = tmp_path / "swing.dat"
    numpy.savetxt(path, numpy.column_stack([time, vrect, heavier.follow(time, vrect)]))
    assert hold.fit_scale(chain, path) == pytest.approx(1.3)
    numpy.savetxt(path, numpy.column_stack([time[:100], vrect[:100], vrect[:100]]))
    with pytest.raises(HoldError, match="expected 3 columns"):
        hold.fit_scale(chain, path)
    with pytest.raises(HoldError, match="no swing file"):
        hold.fit_scale(chain, tmp_path / "absent.dat")


def test_swing_deck_swings_both_rf_nodes():
    body = hold.swing_deck("header.spice", "cells.spice")
    assert "brf1 rf1 0 v = max(0, v(vrect)" in body
    assert "brf2 rf2 0 v = max(0, -v(vrect)" in body
    assert "set num_threads=1" in body
