import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import characterise as char  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"


def typical():
    return next(corner for corner in char.corners() if corner.name == "typ_3p30V_27C")


def stand_in(tmp_path, case):
    """The buf_x1 description with a netlist of tests/cases/char in place of the extracted one."""
    shutil.copy(CASES / case, tmp_path / "buf_x1.spice")
    return char.cell_list(["buf_x1"], tmp_path)[0]


# WAVEFORMS

def test_crossing_interpolates_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.0, 1.0, 1.0])
    assert waveform.crossing(time, rising, 0.25, True) == pytest.approx(1.25)
    assert waveform.crossing(time, 1 - rising, 0.25, False) == pytest.approx(1.75)
    with pytest.raises(MeasureError, match="never falls"):
        waveform.crossing(time, rising, 0.5, False)


def test_transition_of_a_ramp():
    # 0 to 1 V over 1 ns: 20% at 0.2 ns, 80% at 0.8 ns
    time = np.linspace(0, 1e-9, 101)
    assert waveform.transition(time, time * 1e9, 0.0, 1.0, True) == pytest.approx(0.6e-9)
    assert waveform.transition(time, 1 - time * 1e9, 0.0, 1.0, False) == pytest.approx(0.6e-9)
    with pytest.raises(MeasureError, match="no swing"):
        waveform.transition(time, time, 1.0, 1.0, True)


def test_delay_of_a_shifted_edge():
    time = np.linspace(0, 2e-9, 201)
    driver = np.clip((time - 0.5e-9) / 0.2e-9, 0, 1)
    output = np.clip((time - 0.8e-9) / 0.2e-9, 0, 1)
    assert waveform.delay(time, driver, 0.5, True, output, 0.5, True) == pytest.approx(0.3e-9)
    assert waveform.delay(time, 1 - driver, 0.5, False, output, 0.5, True) == pytest.approx(0.3e-9)


def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    assert waveform.charge(time, np.full(11, 2e-6)) == pytest.approx(2e-15)
    with pytest.raises(MeasureError, match="fewer than two"):
        waveform.charge(time, np.full(11, 2e-6), start=2e-9)


def test_wrdata_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-12 1 2\n2e-12 1 2\n")
    assert waveform.load(good, 2).shape == (3, 3)
    with pytest.raises(MeasureError, match="missing"):
        waveform.load(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-12 x 2\n2e-12 1 2\n")
    with pytest.raises(MeasureError, match="garbled"):
        waveform.load(garbled, 2)
    with pytest.raises(MeasureError, match="3 columns, 4 expected"):
        waveform.load(good, 3)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1 2\n2e-12 1 2\n1e-12 1 2\n")
    with pytest.raises(MeasureError, match="time does not rise"):
        waveform.load(backwards, 2)


# CHOICES

def test_output_levels_take_the_worst_state_in_either_order():
    cell = char.Cell("buf_x1", [], 1.0, pairs=[("A", "A_N")], outputs=[("Y", "A")])
    states = [{"state": {"A": False, "A_N": True}, "levels": {"Y": 1.60}},
              {"state": {"A": True, "A_N": False}, "levels": {"Y": 2.30}},
              {"state": {"A": False, "A_N": True}, "levels": {"Y": 1.70}},
              {"state": {"A": True, "A_N": False}, "levels": {"Y": 2.20}}]
    assert char.output_levels(cell, states) == {"Y": (1.70, 2.20)}
    assert char.output_levels(cell, states[::-1]) == {"Y": (1.70, 2.20)}
    states[1]["levels"]["Y"] = states[3]["levels"]["Y"] = 1.70
    with pytest.raises(char.CharError, match="no swing"):
        char.output_levels(cell, states)


def test_constant_outputs_in_either_order():
    cell = char.Cell("tie", [], 1.0, outputs=[("Y", "1"), ("Y_N", "0")])
    dc = [{"state": {}, "levels": {"Y": 2.30, "Y_N": 1.65}}]
    assert char.output_levels(cell, dc) == {"Y": (2.30, 2.30), "Y_N": (1.65, 1.65)}
    swapped = char.Cell("tie", [], 1.0, outputs=[("Y_N", "0"), ("Y", "1")])
    assert char.output_levels(swapped, dc) == {"Y": (2.30, 2.30), "Y_N": (1.65, 1.65)}
    dc[0]["levels"] = {"Y": 1.65, "Y_N": 2.30}
    with pytest.raises(char.CharError, match="constant 1 output sits at 1.6500 V, not above a constant 0 at 2.3000"):
        char.output_levels(cell, dc)


def test_cell_without_inputs_has_one_state_and_no_when():
    cell = char.Cell("tie", ["Y", "Y_N", "VDD", "VSS", "VBN", "VBP"], 1.0, outputs=[("Y", "1"), ("Y_N", "0")])
    assert list(char.states(cell)) == [{}]
    results = {"dc": [{"state": {}, "levels": {"Y": 2.3, "Y_N": 1.65}, "power": 1.5e-4, "ivdd": 45e-6}],
               "points": [], "measured": [], "slews": [0.05], "loads": [0.001]}
    text = "\n".join(char.liberty_cell(cell, char.corners()[0], results))
    assert 'function : "1";' in text and 'function : "0";' in text
    assert "when" not in text and "timing" not in text and "cell_leakage_power : 150000;" in text


def test_functions_and_states():
    cell = char.Cell("and2", [], 1.0, pairs=[("A", "A_N"), ("B", "B_N")], outputs=[("Y", "A&B")])
    rows = list(char.states(cell))
    assert len(rows) == 4 and all(row["A"] != row["A_N"] and row["B"] != row["B_N"] for row in rows)
    assert [char.evaluate("A&B", row) for row in rows] == [False, False, False, True]
    assert char.evaluate("!(A|B)", {"A": False, "B": False})
    with pytest.raises(char.CharError, match="names C"):
        char.evaluate("A&C", {"A": True})


def test_single_ended_input_states():
    cell = char.Cell("cmos_in", ["A", "Y", "Y_N"], 1.0, pairs=[("A",)], outputs=[("Y", "A"), ("Y_N", "!A")])
    assert list(char.states(cell)) == [{"A": False}, {"A": True}]
    two = char.Cell("mixed", [], 1.0, pairs=[("A",), ("B", "B_N")])
    assert char.side_state(two, ("B", "B_N")) == {"A": True}
    assert char.side_state(two, ("A",)) == {"B": True, "B_N": False}


@pytest.mark.parametrize("value, expected", [(1.65, 1.65), (0, 0.0), ("vdd", 3.3), ("vdd - 0.3", 3.0),
                                             ("vdd+0.1", 3.4)])
def test_levels_at_a_corner(value, expected):
    assert char.level_value(value, 3.3) == pytest.approx(expected)


@pytest.mark.parametrize("value", ["vd", "2 * vdd", "vdd - x", ""])
def test_garbled_level_fails(value):
    with pytest.raises(char.CharError, match="neither a number"):
        char.level_value(value, 3.3)


def test_cell_levels_follow_the_corner():
    cell = char.Cell("cmos_in", ["A"], 1.0, pairs=[("A",)], levels={"A": [0, "vdd"]})
    slow = next(c for c in char.corners() if c.vdd == 3.0)
    assert cell.at(slow).levels == {"A": (0.0, 3.0)}


def test_three_level_cells_get_the_longer_settling_time():
    deep = char.Cell("and3_x1", [], 1.0, pairs=[("A", "A_N"), ("B", "B_N"), ("C", "C_N")], outputs=[("Y", "A&B&C")])
    shallow = char.Cell("and2_x1", [], 1.0, pairs=[("A", "A_N"), ("B", "B_N")], outputs=[("Y", "A&B")])
    # a 50 ps slew is a ramp of 83.3 ps, which also sets the edge's start, and 1 fF adds 0.25 ns
    ramp = 0.05e-9 / 0.6
    points = char.grid_points(deep, [0.05], [0.001])
    assert len(points) == 6 and points[0].times()[1] == pytest.approx(2 * ramp + 5e-9 + 0.25e-9)
    points = char.grid_points(shallow, [0.05], [0.001])
    assert len(points) == 4 and points[0].times()[1] == pytest.approx(2 * ramp + 3e-9 + 0.25e-9)


def test_specify_point_inside_every_corner():
    # Typical delays grow with load; the slow table starts at 0.3 ns, so the first point inside it is the
    # second load, whichever order the corners come in
    cell = char.Cell("buf_x1", [], 1.0, pairs=[("A", "A_N")], outputs=[("Y", "A")])

    def results(scale):
        points, measured = [], []
        for rising in (True, False):
            for slew in (0.05, 0.1):
                for load in (0.001, 0.002, 0.004):
                    points.append(char.Point(("A", "A_N"), rising, slew * 1e-9, load * 1e-12))
                    delay = scale * load * 1e-7
                    measured.append({"arcs": {"Y": {"rising": rising, "delay": delay, "delay_complement": delay + 1e-11,
                                                    "slew": 1e-10}}})
        return {"points": points, "measured": measured, "slews": [0.05, 0.1], "loads": [0.001, 0.002, 0.004]}

    corners = {"typ_3p30V_27C": results(1.0), "slow_3p00V_125C": results(1.5)}
    block = char.specify(cell, corners, "typ_3p30V_27C")
    assert "(A => Y) = (0.200, 0.200);" in block and "load 2 fF" in block
    assert "(A_N => Y) = (0.210, 0.210);" in block
    block = char.specify(cell, dict(reversed(list(corners.items()))), "typ_3p30V_27C")
    assert "(A => Y) = (0.200, 0.200);" in block
    corners["slow_3p00V_125C"] = results(4.1)
    with pytest.raises(char.CharError, match="no delay"):
        char.specify(cell, corners, "typ_3p30V_27C")


# WHOLE RUNS ON STAND-IN NETLISTS

def test_rc_buffer_figures_by_hand(tmp_path):
    # Each output follows its input ramp through tau = 100 kohm x (1 fF + 1 fF load) = 200 ps. A ramp of
    # T = 2 ns (slew 1.2 ns) is ten time constants long, so the output is the ramp shifted by tau: a 50%
    # delay of 199.5 ps (tau less tau e^-6) and a 20% to 80% slew of 1.2105 ns (20% at 0.5895 ns from the
    # ramp's start, 80% at 1.7999 ns). The supplies give only the 330 uW of the 33 kohm resistor at 3.3 V, so
    # the internal energy is less the 1 fF load's C VDD^2, -10.89 fJ.
    cell = stand_in(tmp_path, "rc_buffer.spice")
    corner = typical()
    results = char.characterise(cell, corner, tmp_path, tmp_path / "run", [1.2], [0.001])
    for point, measured in zip(results["points"], results["measured"]):
        for pin, arc in measured["arcs"].items():
            assert arc["delay"] == pytest.approx(199.5e-12, rel=0.01), (pin, point.rising)
            # A_N passes its midpoint with A, so its arc reads the same delay
            assert arc["delay_complement"] == pytest.approx(199.5e-12, rel=0.01), (pin, point.rising)
            assert arc["slew"] == pytest.approx(1.2105e-9, rel=0.01), (pin, point.rising)
    assert [state["power"] for state in results["dc"]] == pytest.approx([3.3e-4, 3.3e-4], rel=1e-3)
    energy = char.energy_table(results, ("A", "A_N"), True, corner, [1.2], [0.001])
    assert energy[0, 0] == pytest.approx(-10.89e-15, abs=0.3e-15)


def test_rc_buffer_pin_capacitance(tmp_path):
    cell = stand_in(tmp_path, "rc_buffer.spice")
    corner = typical()
    results = char.characterise(cell, corner, tmp_path, tmp_path / "run", [0.1], [0.001])
    results["slews"], results["loads"] = [0.1], [0.001]
    lines = char.liberty_cell(cell, corner, results)
    text = "\n".join(lines)
    a = text.index("pin (A) {")
    a_n = text.index("pin (A_N) {")
    assert float(text[a:].split("capacitance : ")[1].split(";")[0]) == pytest.approx(0.005, rel=0.01)
    assert float(text[a_n:].split("capacitance : ")[1].split(";")[0]) == pytest.approx(0.002, rel=0.01)


def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(char.CharError, match="buf_x1: the netlist .* is missing"):
        char.cell_list(["buf_x1"], tmp_path)


def test_ngspice_error_names_cell_and_corner(tmp_path):
    cell = stand_in(tmp_path, "broken.spice")
    with pytest.raises(char.CharError, match="buf_x1 at typ_3p30V_27C: ngspice failed"):
        char.run_cell((cell, typical(), str(tmp_path), str(tmp_path / "run")))


def test_chain_error_names_chain_and_corner(tmp_path):
    cell = stand_in(tmp_path, "broken.spice")
    chain = char.chains.like_chain(cell, ("A", "A_N"), 1)
    with pytest.raises(char.CharError, match="chain buf_x1_A_fo1 at typ_3p30V_27C: ngspice failed"):
        char.run_chain((chain, typical(), [cell], str(tmp_path), str(tmp_path / "run")))


def test_stuck_output_names_cell_and_corner(tmp_path):
    cell = stand_in(tmp_path, "stuck.spice")
    with pytest.raises(char.CharError, match="buf_x1 at typ_3p30V_27C: output Y has no swing"):
        char.run_cell((cell, typical(), str(tmp_path), str(tmp_path / "run")))


def test_unsettled_output_names_the_point(tmp_path):
    cell = stand_in(tmp_path, "slow_buffer.spice")
    with pytest.raises(char.CharError, match=r"point 0 \(A rise, slew 50 ps, load 1.0 fF\): Y ends at"):
        char.characterise(cell, typical(), tmp_path, tmp_path / "run", [0.05], [0.001])


def test_garbled_output_names_the_point(tmp_path, monkeypatch):
    cell = stand_in(tmp_path, "rc_buffer.spice")
    real = char.simulate

    def spoil(folder, text):
        values = real(folder, text)
        (folder / "p1.txt").write_text("0 1\nnot a number\n")
        return values

    monkeypatch.setattr(char, "simulate", spoil)
    with pytest.raises(char.CharError, match=r"point 1 \(A fall, slew 100 ps, load 1.0 fF\): p1.txt is garbled"):
        char.characterise(cell, typical(), tmp_path, tmp_path / "run", [0.1], [0.001])


def test_failed_run_writes_nothing(tmp_path, capsys):
    shutil.copy(CASES / "broken.spice", tmp_path / "buf_x1.spice")
    code = char.main(["--cells", "buf_x1", "--netlists", str(tmp_path), "--work", str(tmp_path / "work"),
                      "--lib", str(tmp_path / "lib"), "--verilog", str(tmp_path / "verilog"), "--jobs", "1"])
    assert code == 1
    assert "nothing written" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists() and not (tmp_path / "verilog").exists()
