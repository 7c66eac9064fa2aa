import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def linear_cell(y_scale=1.0, y_n_scale=1.0):
    """Delays of 100 ps plus 10 ps a femtofarad, scaled for each output; every slew 200 ps."""
    slews, loads = [0.1e-9, 0.3e-9], [1e-15, 5e-15]
    arcs = {}
    for output, scale in (("Y", y_scale), ("Y_N", y_n_scale)):
        for edge in ("rise", "fall"):
            arcs[f"A-{output}/{edge}/delay"] = [[scale * (100e-12 + 10e-12 * c * 1e15) for c in loads]] * 2
            arcs[f"A-{output}/{edge}/slew"] = [[200e-12, 200e-12]] * 2
    return {"slews": slews, "loads": loads, "arcs": arcs}


# DELAY AT A FANOUT

def test_fanout_delay_by_hand():
    # One input pin of 1 fF: fanout 1 is 110 ps, fanout 4 is 140 ps; the slew holds at 200 ps
    pins = {"Y": 1e-15, "Y_N": 1e-15}
    assert datasheet.fanout_delay(linear_cell(), 1, pins) == pytest.approx(110e-12)
    assert datasheet.fanout_delay(linear_cell(), 4, pins) == pytest.approx(140e-12)


def test_fanout_delay_is_the_mean_of_unequal_outputs_in_either_order():
    # 110 ps on both edges of one output and 165 ps on the other's: 137.5 ps, not the slower 165 ps
    pins = {"Y": 1e-15, "Y_N": 1e-15}
    assert datasheet.fanout_delay(linear_cell(1.0, 1.5), 1, pins) == pytest.approx(137.5e-12)
    assert datasheet.fanout_delay(linear_cell(1.5, 1.0), 1, pins) == pytest.approx(137.5e-12)


def two_input_cell():
    """Input A with linear_cell's delays, input B with twice them."""
    cell = linear_cell()
    for name, grid in list(cell["arcs"].items()):
        if name.endswith("/delay"):
            cell["arcs"]["B" + name[1:]] = [[2 * v for v in row] for row in grid]
        else:
            cell["arcs"]["B" + name[1:]] = grid
    return cell


def test_fanout_delay_of_each_input_in_either_order():
    pins = {"Y": 1e-15, "Y_N": 1e-15}
    assert datasheet.fanout_delay(two_input_cell(), 1, pins, "A") == pytest.approx(110e-12)
    assert datasheet.fanout_delay(two_input_cell(), 1, pins, "B") == pytest.approx(220e-12)
    assert datasheet.fanout_delay(two_input_cell(), 1, pins) == pytest.approx(165e-12)
    with pytest.raises(DatasheetError, match="no delay table of C"):
        datasheet.fanout_delay(two_input_cell(), 1, pins, "C")


def test_fixed_input_slew_leaves_the_table_slew_out():
    # The slew is read off the table only when the cell drives itself; at a fixed 150 ps the delay is the same
    # here, because the delays do not depend on slew, but a slew table of nan must then not be read
    cell = linear_cell()
    for name in cell["arcs"]:
        if name.endswith("/slew"):
            cell["arcs"][name] = [[float("nan")] * 2] * 2
    pins = {"Y": 1e-15, "Y_N": 1e-15}
    assert datasheet.fanout_delay(cell, 1, pins, own_slew=False) == pytest.approx(110e-12)


def test_unknown_cell_has_no_sheet():
    with pytest.raises(DatasheetError, match="no datasheet layout for nocell"):
        datasheet.datasheet("nocell", {}, {}, CASES / "spec", "x.svg", ("2026-12-20", "abc"))


def test_fanout_beyond_the_table_fails():
    with pytest.raises(DatasheetError, match="outside the table"):
        datasheet.fanout_delay(linear_cell(), 6, {"Y": 1e-15, "Y_N": 1e-15})


def test_static_current_takes_the_larger_state_in_either_order():
    states = [{"ivdd": 45.0e-6}, {"ivdd": 45.4e-6}]
    assert datasheet.static_current(states) == 45.4e-6
    assert datasheet.static_current(states[::-1]) == 45.4e-6
    with pytest.raises(DatasheetError, match="no input state"):
        datasheet.static_current([])


# RUN FIGURES

def test_values_of_the_signoff_run():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.spec_value(values, "swing_buf_x1", "typ_3p30V_27C", 27) == 640.1
    with pytest.raises(DatasheetError, match="no value of swing_buf_x1 at typ_3p30V_27C temp=-40"):
        datasheet.spec_value(values, "swing_buf_x1", "typ_3p30V_27C", -40)


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "not a number"),
                                           ("values_no_columns.csv", "no row, where and value"),
                                           ("none.csv", "is missing")])
def test_bad_values_fail(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(CASES / name)


def test_bench_figure_from_the_post_log():
    spec = CASES / "spec"
    assert datasheet.bench_figure(spec, "dc", "typ_3p30V_27C", 27, "buf_x1_tail_ua") == 19.92
    with pytest.raises(DatasheetError, match="gives 2 values"):
        datasheet.bench_figure(spec, "dc", "typ_3p30V_27C", 125, "buf_x1_tail_ua")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.bench_figure(spec, "dc", "typ_3p30V_27C", -40, "buf_x1_tail_ua")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.bench_figure(spec, "dc", "slow_3p00V_125C", 27, "buf_x1_tail_ua")


def test_missing_inputs_write_nothing(tmp_path, capsys):
    code = datasheet.main(["--figures", str(tmp_path / "none.json"), "--signoff", str(tmp_path),
                           "--out", str(tmp_path / "out")])
    assert code == 1 and "nothing written" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
