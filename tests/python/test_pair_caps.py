import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "wiring"))
import pair_caps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"


def by_net(pairs):
    return {net.name: net for pair in pairs for net in (pair.true, pair.complement)}


# FIGURES

def test_totals_worked_out_in_the_case():
    nets = by_net(pair_caps.pairs_of("hand", CASES / "hand.spice"))
    assert nets["Y"].total == pytest.approx(1.7e-15)
    assert nets["Y_N"].total == pytest.approx(1.2e-15)
    assert nets["Y"].bias == pytest.approx({"VBN": 0.0, "VBP": 0.5e-15})
    assert nets["Y_N"].bias == pytest.approx({"VBN": 0.1e-15, "VBP": 0.0})
    assert nets["A"].total == pytest.approx(1.31e-15)
    assert nets["A_N"].total == pytest.approx(1.1e-15)


def test_ratio_and_misses_of_the_hand_case():
    pairs = {pair.true.name: pair for pair in pair_caps.pairs_of("hand", CASES / "hand.spice")}
    assert pairs["Y"].ratio == pytest.approx(1.7 / 1.2)
    assert pairs["Y"].misses() == ["ratio 1.42", "Y to VBP 0.500 fF"]
    assert pairs["A"].ratio == pytest.approx(1.31 / 1.1)
    assert pairs["A"].misses() == ["A to VBN 0.310 fF"]


def test_pair_in_both_orders():
    hand = {pair.true.name: pair for pair in pair_caps.pairs_of("hand", CASES / "hand.spice")}
    swapped = {pair.true.name: pair for pair in pair_caps.pairs_of("swapped", CASES / "swapped.spice")}
    for name in ("A", "Y"):
        assert swapped[name].ratio == pytest.approx(hand[name].ratio)
        assert swapped[name].ratio > 1
        assert len(swapped[name].misses()) == len(hand[name].misses())


def test_just_past_and_just_inside_each_aim():
    pairs = {pair.true.name: pair for pair in pair_caps.pairs_of("limits", CASES / "limits.spice")}
    assert pairs["A"].misses() == ["ratio 1.21"]
    assert pairs["Y"].misses() == ["Y to VBN 0.301 fF"]


def test_cell_without_a_pair():
    assert pair_caps.pairs_of("no_pair", CASES / "no_pair.spice") == []
    assert pair_caps.main(["--extracted", str(CASES), "no_pair"]) == 0


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("cell, reason", [
    ("missing_net", "Y_N has no wiring capacitance"),
    ("garbled", "a capacitor needs two nets and a value"),
    ("garbled_value", "is not a number"),
    ("absent", "no extracted netlist"),
])
def test_bad_input_fails(cell, reason, capsys):
    with pytest.raises(pair_caps.InputError, match=reason):
        pair_caps.pairs_of(cell, CASES / f"{cell}.spice")
    assert pair_caps.main(["--extracted", str(CASES), cell]) == 1
    assert reason.split()[-1] in capsys.readouterr().err


def test_wrong_subcircuit_fails():
    with pytest.raises(pair_caps.InputError, match="no subcircuit"):
        pair_caps.pairs_of("hand", CASES / "swapped.spice")
