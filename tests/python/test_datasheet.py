import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


PATHS = {"typ_3p30V_27C": {"and2_x1/B/fo4": {"rise": {"spice": 975e-12, "sta": 1020e-12},
                                               "fall": {"spice": 723e-12, "sta": 770e-12}}}}


# DELAY AT A FANOUT

def test_path_delay_keeps_rise_and_fall_apart():
    assert datasheet.path_delay(PATHS, "typ_3p30V_27C", "and2_x1", "B", 4) == "975 / 723 (STA 1020 / 770)"


@pytest.mark.parametrize("corner, pin, fanout", [("slow_3p00V_125C", "B", 4), ("typ_3p30V_27C", "A", 4),
                                                 ("typ_3p30V_27C", "B", 1)])
def test_path_delay_not_timed_fails(corner, pin, fanout):
    with pytest.raises(DatasheetError, match=f"no delay of and2_x1/{pin}/fo{fanout} at {corner}"):
        datasheet.path_delay(PATHS, corner, "and2_x1", pin, fanout)


def test_path_delay_without_an_edge_fails():
    paths = {"typ_3p30V_27C": {"and2_x1/B/fo4": {"rise": {"spice": 975e-12, "sta": 1020e-12}}}}
    with pytest.raises(DatasheetError, match="no delay of and2_x1/B/fo4"):
        datasheet.path_delay(paths, "typ_3p30V_27C", "and2_x1", "B", 4)


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("{", "is garbled")])
def test_bad_path_figures_fail(tmp_path, text, message):
    path = tmp_path / "paths.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_paths(path)


def test_unknown_cell_has_no_sheet():
    with pytest.raises(DatasheetError, match="no datasheet layout for nocell"):
        datasheet.datasheet("nocell", {}, {}, {}, CASES / "spec", "x.svg", ("2026-12-20", "abc"))


def test_static_current_takes_the_larger_state_in_either_order():
    states = [{"ivdd": 45.0e-6}, {"ivdd": 45.4e-6}]
    assert datasheet.static_current(states) == 45.4e-6
    assert datasheet.static_current(states[::-1]) == 45.4e-6
    with pytest.raises(DatasheetError, match="no input state"):
        datasheet.static_current([])


def test_cmos2fscl_sheet_names_the_driver_of_its_delays(tmp_path):
    corner = "typ_3p30V_27C"
    for bench, line in (("dc", "cmos2fscl_tail_ua = 19.9"), ("toggle", "cmos2fscl_fmax_mhz = 589")):
        for temp in datasheet.TEMPS:
            log = tmp_path / bench / f"{corner}_temp_{temp}" / "post.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(line + "\n")
    delay = {"rise": {"spice": 123e-12, "sta": 214e-12}, "fall": {"spice": 241e-12, "sta": 467e-12}}
    paths = {corner: {f"cmos2fscl/A/fo{n}": delay for n in datasheet.FANOUTS}}
    values = {"swing_cmos2fscl": {f"{corner} temp={temp}": 600.0 for temp in datasheet.TEMPS}}
    figures = {corner: {"cmos2fscl": {"states": [{"ivdd": 54.7e-6}]}}}
    text = datasheet.datasheet("cmos2fscl", figures, paths, values, tmp_path, "x.svg", ("2026-12-22", "abc"))

    assert "123 / 241 (STA 214 / 467)" in text
    delay_note = text.index("A delay is the stage delay")
    driver_note = text.index("The delays are for A driven by an fscl2cmos")
    assert delay_note < driver_note
    assert "Y falls later than the table gives" in text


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
