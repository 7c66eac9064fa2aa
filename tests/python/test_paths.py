import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "paths"))
sys.path.insert(0, str(ROOT / "char"))
import chains  # noqa: E402
import characterise as char  # noqa: E402
import check_paths  # noqa: E402
from chains import PathError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "paths"
LEVELS = (1.65, 2.30)


def buffer(name="buf_x1"):
    return char.Cell(name, ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"], 1.0,
                     pairs=[("A", "A_N")], outputs=[("Y", "A"), ("Y_N", "!A")],
                     levels={"A": LEVELS, "A_N": LEVELS})


def and_gate():
    return char.Cell("and2_x1", ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"], 1.0,
                     pairs=[("A", "A_N"), ("B", "B_N")], outputs=[("Y", "A&B"), ("Y_N", "!(A&B)")],
                     levels={pin: LEVELS for pin in ("A", "A_N", "B", "B_N")})


def and3_gate():
    return char.Cell("and3_x1", ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"], 1.0,
                     pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N")], outputs=[("Y", "A&B&C"), ("Y_N", "!(A&B&C)")],
                     levels={pin: LEVELS for pin in ("A", "A_N", "B", "B_N", "C", "C_N")})


def translators():
    to_cmos = char.Cell("fscl2cmos", ["A", "A_N", "Y", "VDD", "VSS", "VBN", "VBP"], 1.0, pairs=[("A", "A_N")],
                        outputs=[("Y", "A")], levels={"A": LEVELS, "A_N": LEVELS})
    from_cmos = char.Cell("cmos2fscl", ["A", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"], 1.0, pairs=[("A",)],
                          outputs=[("Y", "A"), ("Y_N", "!A")], levels={"A": (0.0, 3.3)})
    return [buffer(), to_cmos, from_cmos]


# CHAINS

def test_every_input_of_a_like_cell_gets_both_fanouts_and_the_translators_one_path():
    names = sorted(chain.name for chain in chains.chains([buffer(), and_gate()] + translators()[1:]))
    assert names == ["and2_x1_A_fo1", "and2_x1_A_fo4", "and2_x1_B_fo1", "and2_x1_B_fo4", "buf_x1_A_fo1",
                     "buf_x1_A_fo4", "translators_fo1", "translators_fo4"]


def test_three_input_gate_gets_a_chain_through_each_input_at_both_fanouts():
    paths = chains.chains([buffer(), and_gate(), and3_gate()])
    assert sorted(chain.name for chain in paths if "and3_x1" in chain.name) == [
        "and3_x1_A_fo1", "and3_x1_A_fo4", "and3_x1_B_fo1", "and3_x1_B_fo4", "and3_x1_C_fo1", "and3_x1_C_fo4"]
    keys = sorted(stage.key(chain.fanout) for chain in paths if "and3_x1" in chain.name for stage in chain.stages)
    assert keys == [f"and3_x1/{pin}/fo{fanout}" for pin in "ABC" for fanout in (1, 4)]


def test_three_level_chains_get_the_longer_window():
    paths = chains.chains([buffer(), and_gate(), and3_gate()])
    windows = {chain.name: chain.stop() for chain in paths}
    assert windows["and3_x1_C_fo4"] == pytest.approx((9 * 4.0e-9, 0.2e-9 + 18 * 4.0e-9))
    assert windows["and3_x1_A_fo1"] == pytest.approx((9 * 2.5e-9, 0.2e-9 + 18 * 2.5e-9))
    assert windows["and2_x1_B_fo4"] == pytest.approx((9 * 2.0e-9, 0.2e-9 + 18 * 2.0e-9))
    assert windows["buf_x1_A_fo1"] == pytest.approx((9 * 0.8e-9, 0.2e-9 + 18 * 0.8e-9))


def test_three_input_chain_holds_both_other_pairs_high():
    chain = chains.like_chain(and3_gate(), ("C", "C_N"), 4)
    assert len(chain.instances) == 9 + 8 * 3
    text = chains.verilog(chain, [and3_gate()])
    assert ("and3_x1 x3 (.A(1'b1), .A_N(1'b0), .B(1'b1), .B_N(1'b0), .C(n2), .C_N(n2_n), .Y(n3), .Y_N(n3_n));"
            in text)
    body = "\n".join(chains.spice_body(chain, [and3_gate()], 3.3))
    assert "vside_and3_x1_a_1 side_and3_x1_a_1 0 2.3" in body and "vside_and3_x1_b_n_0 side_and3_x1_b_n_0 0 1.65" in body
    assert ("xl7_3 side_and3_x1_a_1 side_and3_x1_a_n_0 side_and3_x1_b_1 side_and3_x1_b_n_0 n7 n7_n l7_3 l7_3_n "
            "vdd vss vbn vbp and3_x1") in body


def test_double_drive_is_timed_into_its_unit_cell():
    strong = buffer("buf_x2")
    paths = chains.chains([buffer(), strong])
    assert sorted(chain.name for chain in paths if "buf_x2" in chain.name) == [
        "buf_x2_A_fo1", "buf_x2_A_fo4", "buf_x2_A_into_buf_x1_fo1", "buf_x2_A_into_buf_x1_fo4"]
    drive = next(chain for chain in paths if chain.name == "buf_x2_A_into_buf_x1_fo4")
    assert [stage.key(4) for stage in drive.stages] == ["buf_x2/A/fo4_into_buf_x1"]
    text = chains.verilog(drive, [buffer(), strong])
    assert text.count("buf_x2 ") == 1 and text.count("buf_x1 ") == 4 + 3
    assert not [chain for chain in chains.chains([strong]) if "into" in chain.name]


def test_one_translator_alone_fails():
    with pytest.raises(PathError, match="needs buf_x1, cmos2fscl as well"):
        chains.chains([translators()[1]])


def test_like_chain_netlist_holds_the_side_pair_and_the_loads():
    chain = chains.like_chain(and_gate(), ("B", "B_N"), 4)
    # nine stages, and three loads on each of the first eight
    assert len(chain.instances) == 9 + 8 * 3
    text = chains.verilog(chain, [and_gate()])
    assert "and2_x1 x3 (.A(1'b1), .A_N(1'b0), .B(n2), .B_N(n2_n), .Y(n3), .Y_N(n3_n));" in text
    body = "\n".join(chains.spice_body(chain, [and_gate()], 3.3))
    assert "vside_and2_x1_a_1 side_and2_x1_a_1 0 2.3" in body
    assert "xl7_3 side_and2_x1_a_1 side_and2_x1_a_n_0 n7 n7_n l7_3 l7_3_n vdd vss vbn vbp and2_x1" in body


def test_translator_path_times_each_translator_from_its_own_input():
    chain = chains.translator_path(*translators(), 4)
    stages = {stage.cell: stage for stage in chain.stages}
    assert stages["fscl2cmos"].begin.drivers == ("b2/Y", "b2/Y_N") and stages["fscl2cmos"].end.drivers == ("t1/Y",)
    assert stages["cmos2fscl"].begin.drivers == ("t1/Y",) and stages["cmos2fscl"].end.drivers == ("f1/Y", "f1/Y_N")
    text = chains.verilog(chain, translators())
    assert text.count("cmos2fscl ") == 4 and text.count("buf_x1 ") == 4 + 3


def test_open_port_fails():
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    del chain.instances[2].pins["Y_N"]
    with pytest.raises(PathError, match="x3 leaves buf_x1's port Y_N open"):
        chains.spice_body(chain, [buffer()], 3.3)


# NGSPICE MEASURES

def edge(time, at, low, high, ramp=100e-12):
    return low + (high - low) * np.clip((time - at) / ramp, 0, 1)


def synthetic_run(chain, shift_complement=0.0):
    """Stages 3 and 7 of a like chain whose pairs cross at worked-out times: stage 3 at 1.0 ns and 10.0 ns,
    stage 7 at 3.0 ns and 14.0 ns, each true net 50 ps early and its complement 50 ps late."""
    window, _ = chain.stop()
    time = np.linspace(0, chain.stop()[1], 200001)
    fall_window = chains.START + window
    crossing = {"n3": (1.0e-9, fall_window + 1.0e-9), "n7": (3.0e-9, fall_window + 5.0e-9)}
    columns = []
    for net in chains.saved(chain):
        base = net.removesuffix("_n")
        rise_at, fall_at = crossing[base]
        offset = -50e-12 if net == base else 50e-12 + shift_complement
        up = edge(time, rise_at + offset - 50e-12, 0, 1) - edge(time, fall_at + offset - 50e-12, 0, 1)
        columns.append(1.65 + 0.65 * (up if net == base else 1 - up))
    return np.column_stack([time, *columns])


def test_stage_delay_from_worked_out_crossings():
    # Each pair crosses midway between its nets: (3.0 - 1.0) / 4 = 500 ps rising, (5.0 - 1.0) / 4 = 1 ns falling
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    delays = chains.measure(chain, synthetic_run(chain))
    assert delays["buf_x1/A/fo1"]["rise"] == pytest.approx(500e-12, abs=1e-13)
    assert delays["buf_x1/A/fo1"]["fall"] == pytest.approx(1000e-12, abs=1e-13)


def test_run_that_never_switches_fails():
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    data = synthetic_run(chain)
    data[:, 3] = 1.65
    with pytest.raises(PathError, match="buf_x1 A: "):
        chains.measure(chain, data)


def test_run_with_a_missing_net_fails():
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    with pytest.raises(PathError, match="3 nets, 4 expected"):
        chains.measure(chain, synthetic_run(chain)[:, :4])


# TIMER

def run_scalar(chain, cells, tmp_path):
    liberty = tmp_path / "dustack_typ.lib"
    shutil.copy(CASES / "scalar.lib", liberty)
    return check_paths.run_sta(chain, cells, liberty, tmp_path / "sta")


def test_timer_takes_the_later_net_of_each_pair(tmp_path):
    # scalar.lib: Y rises by max(Y + 0.1, Y_N + 0.3) and Y_N falls by max(Y + 0.25, Y_N + 0.4), so the pair's
    # rising edge moves 0.4 ns a stage once Y_N leads; Y falls by max(Y + 0.2, Y_N + 0.15) and Y_N rises by
    # max(Y + 0.12, Y_N + 0.11), so the falling edge moves 0.2 ns a stage
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    delays = chains.sta_delays(chain, run_scalar(chain, [buffer()], tmp_path))
    assert delays["buf_x1/A/fo1"]["rise"] == pytest.approx(400e-12, abs=1e-15)
    assert delays["buf_x1/A/fo1"]["fall"] == pytest.approx(200e-12, abs=1e-15)


def test_timer_run_that_finds_no_path_fails(tmp_path):
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    chain.instances[1].pins.update({"A": True, "A_N": False})
    with pytest.raises(PathError, match="finds no path to x3/Y"):
        run_scalar(chain, [buffer()], tmp_path)


def test_timer_on_a_missing_liberty_fails(tmp_path):
    chain = chains.like_chain(buffer(), ("A", "A_N"), 1)
    with pytest.raises(PathError, match="is missing"):
        check_paths.run_sta(chain, [buffer()], tmp_path / "none.lib", tmp_path / "sta")


REPORT = "arrival x3/Y\n(virt ^) r 0.3:0.4 f 0.2:0.25\narrival x3/Y_N\n(virt ^) r 0.1:0.1 f 0.5:0.5\nend of arrivals\n"


def test_arrivals_read_the_latest_values():
    found = chains.read_arrivals(REPORT, ["x3/Y", "x3/Y_N"])
    assert found["x3/Y"] == {"rise": pytest.approx(0.4e-9), "fall": pytest.approx(0.25e-9)}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("end of arrivals\n", ""), "ends early"),
    ("", "ends early"),
    (REPORT.replace("r 0.3:0.4", "r 0.3:x"), "garbled"),
    (REPORT.replace("(virt ^) r 0.1:0.1 f 0.5:0.5\n", ""), "finds no path to x3/Y_N"),
    (REPORT.replace("arrival x3/Y_N", "arrival x4/Y_N"), "lacks x3/Y_N"),
])
def test_bad_reports_fail(text, message):
    with pytest.raises(PathError, match=message):
        chains.read_arrivals(text, ["x3/Y", "x3/Y_N"])


@pytest.mark.parametrize("true, complement, rise, fall", [
    ({"rise": 1.0, "fall": 2.0}, {"rise": 3.0, "fall": 4.0}, 4.0, 3.0),
    ({"rise": 4.0, "fall": 3.0}, {"rise": 2.0, "fall": 1.0}, 4.0, 3.0),
])
def test_pair_arrival_is_the_later_net_in_either_order(true, complement, rise, fall):
    point = chains.Point(("a", "a_n"), ("x/Y", "x/Y_N"))
    assert chains.point_arrival(point, {"x/Y": true, "x/Y_N": complement}) == {"rise": rise, "fall": fall}


# JUDGEMENT

def figures(ratio_rise, ratio_fall, key="buf_x1/A/fo1", corner="typ_3p30V_27C"):
    spice = {corner: {key: {"rise": 200e-12, "fall": 300e-12}}}
    sta = {corner: {key: {"rise": 200e-12 * ratio_rise, "fall": 300e-12 * ratio_fall}}}
    return spice, sta


@pytest.mark.parametrize("ratio, fails", [(0.9499, True), (0.9501, False), (0.95, False), (1.0501, False),
                                          (2.0, False)])
def test_limit_on_either_side(ratio, fails):
    rows, failures = check_paths.compare(*figures(ratio, 1.0), {})
    assert bool(failures) == fails
    assert rows[0][6] == ("MISS" if fails else "met")


def test_listed_miss_passes_and_a_listed_row_that_meets_fails():
    listed = {"buf_x1/A/fo1/typ_3p30V_27C/rise": "STA 0.90 of ngspice"}
    rows, failures = check_paths.compare(*figures(0.90, 1.0), listed)
    assert not failures and rows[0][6] == "miss, listed"
    _, failures = check_paths.compare(*figures(1.0, 1.0), listed)
    assert failures == ["buf_x1/A/fo1/typ_3p30V_27C/rise is listed in the pending list but meets the limit "
                        "(ratio 1.000)"]
    _, failures = check_paths.compare(*figures(1.0, 1.0), {"nocell/A/fo1/typ_3p30V_27C/rise": ""})
    assert failures == ["the pending row plan:check:paths:nocell/A/fo1/typ_3p30V_27C/rise names no timed stage"]


@pytest.mark.parametrize("rise, fall, edge", [(0.97, 1.2, "rise"), (1.2, 0.97, "fall")])
def test_least_margin_with_the_edges_in_either_order(rise, fall, edge):
    rows, _ = check_paths.compare(*figures(rise, fall), {})
    assert check_paths.least(rows)[2] == edge
    assert check_paths.least(rows[::-1])[2] == edge


def test_stage_without_a_timed_path_fails():
    spice, sta = figures(1.0, 1.0)
    sta["typ_3p30V_27C"] = {}
    _, failures = check_paths.compare(spice, sta, {})
    assert failures == ["buf_x1/A/fo1 at typ_3p30V_27C: the timer has no such stage"]


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("{", "garbled"), ("{}", "holds no corner"),
                                           ('{"typ": {"buf_x1/A/fo1": {"rise": 1e-10}}}', "has no fall delay"),
                                           ('{"typ": {"buf_x1/A/fo1": {"rise": 1e-10, "fall": -1}}}',
                                            "has no fall delay")])
def test_bad_chain_runs_fail(tmp_path, text, message):
    path = tmp_path / "chains.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PathError, match=message):
        check_paths.read_spice(path)


def test_pending_rows_of_the_check(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\nplan:check:paths:buf_x1/A/fo1/typ_3p30V_27C/rise  STA 0.90 of ngspice\n"
                       "plan:cell:tie  not drawn yet\n")
    assert check_paths.read_pending(pending) == {"buf_x1/A/fo1/typ_3p30V_27C/rise": "STA 0.90 of ngspice"}
    with pytest.raises(PathError, match="is missing"):
        check_paths.read_pending(tmp_path / "none")


def test_main_fails_on_missing_runs(tmp_path, capsys):
    code = check_paths.main(["--chains", str(tmp_path / "none.json"), "--work", str(tmp_path / "out"),
                             "--netlists", str(tmp_path)])
    assert code == 1 and "path check:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "paths.json").exists()

