import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "wiring"))
import output_caps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "caps"


def check(tmp_path, cells, pending="pending_none"):
    return output_caps.main(["--extracted", str(CASES / "extracted"), "--schematics", str(CASES / "cells"),
                             "--config", str(CASES / "dustack.toml"), "--pending", str(CASES / pending),
                             "--work", str(tmp_path), *cells])


def rows_of(tmp_path, name):
    config = output_caps.tomllib.loads((CASES / "dustack.toml").read_text())
    cell = output_caps.read_cell(name, CASES / "extracted", CASES / "cells", config, 3.3)
    return output_caps.measure(cell, "typ_3p30V_27C", tmp_path)


# FIGURES

def test_known_capacitors_read_back(tmp_path):
    # Y and Y_N each hang on 10 kOhm from a source that A sets, with 10 fF and 10.9 fF to VSS and nothing else:
    # at 100 MHz the admittance is 100 uS + j 6.3 uS, so Im(Y) / w gives the capacitor alone
    (row,) = rows_of(tmp_path, "hand")
    assert row.edge == "A"
    assert row.farads == pytest.approx((10e-15, 10.9e-15), rel=1e-3)
    assert row.ratio == pytest.approx(1.09, rel=1e-3)


# LIMIT

@pytest.mark.parametrize("cell, heavier", [("over", "Y"), ("over_swapped", "Y_N")])
def test_just_past_the_limit_fails_with_either_net_heavier(tmp_path, cell, heavier, capsys):
    assert check(tmp_path, [cell]) == 1
    out = capsys.readouterr().out
    assert f"{cell}/Y: {heavier} carries 1.105 times the other net" in out
    assert "OUTPUT CAPACITANCE FAIL" in out


def test_just_under_the_limit_passes(tmp_path, capsys):
    assert check(tmp_path, ["under", "hand"]) == 0
    out = capsys.readouterr().out
    assert "OUTPUT CAPACITANCE PASS: 2 pairs, 0 past 1.10" in out


def test_worst_of_several_cells_in_either_order(tmp_path):
    rows = rows_of(tmp_path, "under") + rows_of(tmp_path, "over_swapped")
    for ordered in (rows, rows[::-1]):
        worst, verdicts, failures = output_caps.judge(ordered, {})
        assert verdicts == {"under/Y": "met", "over_swapped/Y": "MISS"}
        assert len(failures) == 1


# PENDING ROWS

def test_listed_miss_passes(tmp_path, capsys):
    assert check(tmp_path, ["over"], pending="pending_listed") == 0
    assert "miss, listed" in capsys.readouterr().out


def test_listed_row_that_meets_the_limit_fails(tmp_path, capsys):
    assert check(tmp_path, ["under"], pending="pending_met") == 1
    assert "under/Y is listed in the pending list but meets the limit" in capsys.readouterr().out


# BAD INPUTS

@pytest.mark.parametrize("cells, message", [
    (["garbled"], "garbled line in garbled"),
    (["no_pininfo"], "no *.PININFO line"),
    (["nocell"], "no schematic"),
])
def test_bad_inputs_fail(tmp_path, capsys, cells, message):
    assert check(tmp_path, cells) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    status = output_caps.main(["--extracted", str(tmp_path / "none"), "--schematics", str(CASES / "cells"),
                               "--config", str(CASES / "dustack.toml"), "--pending", str(CASES / "pending_none"),
                               "--work", str(tmp_path), "hand"])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err
