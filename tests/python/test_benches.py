import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from post import PostError  # noqa: E402

BENCHES = ("restore", "dc", "toggle")


def load(path: Path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


restore, dc, toggle = (load(ROOT / "benches" / f"{name}.py") for name in BENCHES)
sizing = load(ROOT / "benches" / "sizing" / "buf_x1.py")
sizing_and2 = load(ROOT / "benches" / "sizing" / "and2_x1.py")
sizing_translators = load(ROOT / "benches" / "sizing" / "translators.py")
sys.path.insert(0, str(ROOT / "benches" / "sizing"))
sizing_and3 = load(ROOT / "benches" / "sizing" / "and3_x1.py")


def post(name: str, folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), str(folder)],
                          capture_output=True, text=True)


SWEEP = np.round(np.arange(-1200, 1201) * 1e-3, 4)
AND3_STEERING = ("a_vout", "b_vout", "c_vout")
AND3_BLOCKED = ("off_b_vout", "off_c_vout", "off_bc_vout")


def transfer(positive: float, negative: float, scale: float, shift: float = 0.0) -> np.ndarray:
    """y = S tanh((x - shift) / a), with S taking its own value on either side of the shift."""
    return np.where(SWEEP > shift, positive, negative) * np.tanh((SWEEP - shift) / scale)


def write_transfer(folder: Path, positive: float, negative: float, scale: float, high=2.30, low=1.70,
                   gate: dict[str, np.ndarray] | None = None, translator=((0, -0.61), (1, 0.65)),
                   tie: dict[str, np.ndarray] | None = None, gate3: dict[str, np.ndarray] | None = None) -> Path:
    """A restore.txt of the transfer above, a restore_and2_x1.txt of the columns in gate, a
    restore_cmos2fscl.txt of the (state, V(Y) - V(Y_N)) rows in translator, a restore_buf_x2.txt that follows
    buf_x1, a restore_tie.txt of the columns in tie and a restore_and3_x1.txt of the columns in gate3.

    Without gate, both steering copies of and2_x1 follow buf_x1 and the copy with B low sits at -0.65 V. Without
    tie, the tie holds 0.65 V and the and2_x1 on it follows buf_x1. Without gate3, the three steering copies of
    and3_x1 follow buf_x1 and the three blocked copies sit at -0.65 V.
    """
    y = transfer(positive, negative, scale)
    rows = "".join(f"{a:.4f} {b:.10e} {high} {low}\n" for a, b in zip(SWEEP, y))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "restore.txt").write_text(" v-sweep vout vh vl\n" + rows)
    gate = {"a_vout": y, "b_vout": y, "off_vout": np.full_like(SWEEP, -0.65), **(gate or {})}
    rows = "".join(f"{a:.4f} {b:.10e} {c:.10e} {d:.10e}\n"
                   for a, b, c, d in zip(SWEEP, gate["a_vout"], gate["b_vout"], gate["off_vout"]))
    (folder / "restore_and2_x1.txt").write_text(" v-sweep a_vout b_vout off_vout\n" + rows)
    rows = "".join(f"{state:.8e} {vout:.8e}\n" for state, vout in translator)
    (folder / "restore_cmos2fscl.txt").write_text(" v-sweep         vout\n" + rows)
    rows = "".join(f"{a:.4f} {b:.10e}\n" for a, b in zip(SWEEP, y))
    (folder / "restore_buf_x2.txt").write_text(" v-sweep vout\n" + rows)
    tie = {"tie": np.full_like(SWEEP, 0.65), "and2_vout": y, **(tie or {})}
    rows = "".join(f"{a:.4f} {b:.10e} {c:.10e}\n" for a, b, c in zip(SWEEP, tie["tie"], tie["and2_vout"]))
    (folder / "restore_tie.txt").write_text(" v-sweep tie and2_vout\n" + rows)
    blocked = np.full_like(SWEEP, -0.65)
    gate3 = {**dict.fromkeys(AND3_STEERING, y), **dict.fromkeys(AND3_BLOCKED, blocked), **(gate3 or {})}
    columns = AND3_STEERING + AND3_BLOCKED
    rows = "".join(f"{a:.4f} " + " ".join(f"{gate3[name][index]:.10e}" for name in columns) + "\n"
                   for index, a in enumerate(SWEEP))
    (folder / "restore_and3_x1.txt").write_text(" v-sweep " + " ".join(columns) + "\n" + rows)
    return folder


def tanh_ratio(size: float, scale: float, drive: float) -> tuple[float, float]:
    """Swing and full-span ratio of S tanh(x / a), worked out: V_op = S tanh(d / a), span 2 a atanh(0.8 V_op / S)."""
    swing = size * np.tanh(drive / scale)
    return swing, swing / (2 * scale * np.arctanh(0.8 * swing / size))


# FIXTURE

@pytest.mark.parametrize("name", BENCHES)
def test_deck_holds_the_configured_fixture(name):
    with open(ROOT / "signoff" / "dustack.toml", "rb") as handle:
        fixture = tomllib.load(handle)["library"]["fixture"].split("\n")
    lines = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    starts = [index for index, line in enumerate(lines) if line == fixture[0]]
    assert len(starts) == 1
    assert lines[starts[0]:starts[0] + len(fixture)] == fixture


@pytest.mark.parametrize("name", BENCHES)
def test_deck_title_and_bench_entry(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    assert deck.startswith(f"{name}: ")
    with open(ROOT / "signoff" / "dustack.toml", "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}
    assert entries[name]["deck"] == f"benches/{name}.sp"
    assert entries[name]["post"] == f".venv/bin/python benches/{name}.py"
    assert not re.search(r"(?im)^\s*\.(temp|lib)\b", deck)


# RESTORE

def test_restore_matches_hand_calculation(tmp_path):
    # S = 0.6, a = 0.1, VH - VL = 0.2: V_op = 0.6 tanh(2) = 0.57842, span 2 a atanh(0.8 V_op / S) = 0.20467 V
    values = restore.figures(write_transfer(tmp_path, 0.6, 0.6, 0.1, high=1.90, low=1.70))
    assert values["buf_x1_swing_mv"] == pytest.approx(578.42, abs=0.01)
    assert values["buf_x1_A_ratio"] == pytest.approx(0.57842 / 0.20467, rel=1e-3)


def test_restore_takes_the_lesser_state_in_either_order(tmp_path):
    first = restore.figures(write_transfer(tmp_path / "high_first", 0.62, 0.55, 0.1))
    second = restore.figures(write_transfer(tmp_path / "low_first", 0.55, 0.62, 0.1))
    assert first["buf_x1_swing_mv"] == pytest.approx(550, abs=0.1)
    assert second["buf_x1_swing_mv"] == pytest.approx(550, abs=0.1)


def test_restore_either_side_of_the_limit(tmp_path):
    # a = S / (1.5 x 2 atanh(0.8)) puts the ratio at 1.5, and 1 % of slope moves it past either side
    scale = 0.6 / (1.5 * 2 * np.arctanh(0.8))
    shallow = restore.figures(write_transfer(tmp_path / "shallow", 0.6, 0.6, scale * 1.01))
    steep = restore.figures(write_transfer(tmp_path / "steep", 0.6, 0.6, scale * 0.99))
    assert shallow["buf_x1_A_ratio"] < 1.5 < steep["buf_x1_A_ratio"]


def test_restore_short_sweep_fails(tmp_path):
    folder = write_transfer(tmp_path, 0.6, 0.6, 0.1, high=2.60, low=1.20)
    with pytest.raises(MeasureError):
        restore.figures(folder)


@pytest.mark.parametrize("case, message", [
    ("restore_garbled", "line 4"), ("restore_no_column", "no column vl"), ("restore_levels_moved", "moved"),
])
def test_restore_bad_table_fails(case, message):
    done = post("restore", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# RESTORE, AND2_X1

def test_restore_and2_matches_hand_calculation(tmp_path):
    # VH - VL = 0.2 V. A has a = 0.1 and B has a = 0.12, so B's swing of 558.6 mV is the least of the states
    gate = {"a_vout": transfer(0.6, 0.6, 0.1), "b_vout": transfer(0.6, 0.6, 0.12)}
    values = restore.figures(write_transfer(tmp_path, 0.6, 0.6, 0.1, high=1.90, low=1.70, gate=gate))
    swing_a, ratio_a = tanh_ratio(0.6, 0.1, 0.2)
    swing_b, ratio_b = tanh_ratio(0.6, 0.12, 0.2)
    assert values["and2_x1_A_ratio"] == pytest.approx(ratio_a, rel=1e-3)
    assert values["and2_x1_B_ratio"] == pytest.approx(ratio_b, rel=1e-3)
    assert values["and2_x1_swing_mv"] == pytest.approx(1e3 * min(swing_a, swing_b), abs=0.01)
    assert values["buf_x1_A_ratio"] == pytest.approx(ratio_a, rel=1e-3)


@pytest.mark.parametrize("gate", [
    {"a_vout": transfer(0.62, 0.55, 0.1)},
    {"a_vout": transfer(0.55, 0.62, 0.1)},
    {"b_vout": transfer(0.55, 0.62, 0.1)},
    {"off_vout": np.where(SWEEP < 0, -0.55, -0.62)},
    {"off_vout": np.where(SWEEP < 0, -0.62, -0.55)},
], ids=["a_high", "a_low", "b_low", "off_a_low", "off_a_high"])
def test_restore_and2_swing_takes_the_least_state(tmp_path, gate):
    # Every other state reaches 620 mV or more, and the one state at 550 mV must bind wherever it is
    values = restore.figures(write_transfer(tmp_path, 0.62, 0.62, 0.1, gate=gate))
    assert values["and2_x1_swing_mv"] == pytest.approx(550, abs=0.1)


@pytest.mark.parametrize("pin", "AB")
def test_restore_and2_either_side_of_the_limits(tmp_path, pin):
    scale = 0.6 / (1.5 * 2 * np.arctanh(0.8))
    column = f"{pin.lower()}_vout"
    shallow = restore.figures(write_transfer(tmp_path / "shallow", 0.6, 0.6, 0.1,
                                             gate={column: transfer(0.6, 0.6, scale * 1.01)}))
    steep = restore.figures(write_transfer(tmp_path / "steep", 0.6, 0.6, 0.1,
                                           gate={column: transfer(0.6, 0.6, scale * 0.99)}))
    assert shallow[f"and2_x1_{pin}_ratio"] < 1.5 < steep[f"and2_x1_{pin}_ratio"]


def test_restore_and2_swing_either_side_of_400_mv(tmp_path):
    under = restore.figures(write_transfer(tmp_path / "under", 0.6, 0.6, 0.1,
                                           gate={"off_vout": np.full_like(SWEEP, -0.3999)}))
    over = restore.figures(write_transfer(tmp_path / "over", 0.6, 0.6, 0.1,
                                          gate={"off_vout": np.full_like(SWEEP, -0.4001)}))
    assert under["and2_x1_swing_mv"] < 400 < over["and2_x1_swing_mv"]


@pytest.mark.parametrize("gate, message", [
    ({"off_vout": np.where(SWEEP < 0, -0.6, 0.6)}, "with B low gives -600.0 mV at A low and +600.0 mV"),
    ({"b_vout": transfer(0.6, 0.6, 0.1, shift=-0.7)}, "from B gives"),
    ({"a_vout": -transfer(0.6, 0.6, 0.1)}, "from A gives"),
    ({"a_vout": np.full_like(SWEEP, np.nan)}, "line 2"),
], ids=["blocked_input_steers", "b_off_centre", "a_inverted", "garbled"])
def test_restore_and2_bad_table_fails(tmp_path, gate, message):
    done = post("restore", write_transfer(tmp_path, 0.6, 0.6, 0.1, gate=gate))
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("name", ["restore_and2_x1.txt", "restore_and3_x1.txt"])
def test_restore_and_gate_missing_or_other_sweep_fails(tmp_path, name):
    folder = write_transfer(tmp_path, 0.6, 0.6, 0.1)
    table = (folder / name).read_text().splitlines()
    (folder / name).write_text("\n".join(table[:-1]) + "\n")
    done = post("restore", folder)
    assert done.returncode != 0 and "different sweeps" in done.stderr and " = " not in done.stdout
    (folder / name).unlink()
    done = post("restore", folder)
    assert done.returncode != 0 and f"{name} is missing" in done.stderr and " = " not in done.stdout


# RESTORE, CMOS2FSCL

@pytest.mark.parametrize("translator", [((0, -0.55), (1, 0.62)), ((0, -0.62), (1, 0.55)), ((1, 0.55), (0, -0.62))],
                         ids=["low_binds", "high_binds", "high_first"])
def test_restore_cmos2fscl_swing_takes_the_lesser_state(tmp_path, translator):
    values = restore.figures(write_transfer(tmp_path, 0.6, 0.6, 0.1, translator=translator))
    assert values["cmos2fscl_swing_mv"] == pytest.approx(550, abs=1e-6)
    assert values["buf_x1_swing_mv"] == pytest.approx(1e3 * 0.6 * np.tanh(0.6 / 0.1), abs=0.01)


def test_restore_cmos2fscl_either_side_of_400_mv(tmp_path):
    under = restore.figures(write_transfer(tmp_path / "under", 0.6, 0.6, 0.1, translator=((0, -0.3999), (1, 0.6))))
    over = restore.figures(write_transfer(tmp_path / "over", 0.6, 0.6, 0.1, translator=((0, -0.4001), (1, 0.6))))
    assert under["cmos2fscl_swing_mv"] < 400 < over["cmos2fscl_swing_mv"]


@pytest.mark.parametrize("translator, message", [
    (((0, 0.6), (1, -0.6)), "cmos2fscl gives +600.0 mV with A at 0 V and -600.0 mV with A at vdd"),
    (((0, -0.6), (1, 0.0)), "and +0.0 mV with A at vdd, not Y = A"),
    (((0, -0.6), (0.5, 0.0), (1, 0.6)), "holds the states 0, 0.5, 1, not 0 and 1"),
    (((0, -0.6), (0, 0.6)), "holds the states 0, 0, not 0 and 1"),
    (((0, -0.6), (1, np.nan)), "restore_cmos2fscl.txt, line 3"),
], ids=["inverted", "balanced", "three_states", "one_state", "garbled"])
def test_restore_cmos2fscl_bad_table_fails(tmp_path, translator, message):
    done = post("restore", write_transfer(tmp_path, 0.6, 0.6, 0.1, translator=translator))
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


def test_restore_cmos2fscl_missing_fails(tmp_path):
    folder = write_transfer(tmp_path, 0.6, 0.6, 0.1)
    (folder / "restore_cmos2fscl.txt").unlink()
    done = post("restore", folder)
    assert done.returncode != 0 and "restore_cmos2fscl.txt is missing" in done.stderr and " = " not in done.stdout


# RESTORE, BUF_X2 AND TIE

def test_restore_buf_x2_and_tie_match_hand_calculation(tmp_path):
    # buf_x2 follows 0.6 tanh(x / 0.1) as buf_x1 does; the and2_x1 on the tie gets 0.4 tanh(x / 0.1) from A; the
    # reference's levels drive both by 0.2 V
    swing, ratio = tanh_ratio(0.6, 0.1, 0.2)
    weak = 0.4 * np.tanh(SWEEP / 0.1)
    values = restore.figures(write_transfer(tmp_path, 0.6, 0.6, 0.1, high=1.90, low=1.70,
                                            tie={"tie": np.full_like(SWEEP, 0.62), "and2_vout": weak}))
    assert values["buf_x2_A_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert values["buf_x2_swing_mv"] == pytest.approx(1e3 * swing, abs=0.01)
    weak_swing, weak_ratio = tanh_ratio(0.4, 0.1, 0.2)
    assert values["tie_swing_mv"] == pytest.approx(620, abs=1e-6)
    assert values["tie_and2_x1_swing_mv"] == pytest.approx(1e3 * weak_swing, abs=0.01)
    assert values["tie_and2_x1_A_ratio"] == pytest.approx(weak_ratio, rel=1e-3)


def test_restore_tie_either_side_of_400_mv(tmp_path):
    under = restore.figures(write_transfer(tmp_path / "under", 0.6, 0.6, 0.1, tie={"tie": np.full_like(SWEEP, 0.3999)}))
    over = restore.figures(write_transfer(tmp_path / "over", 0.6, 0.6, 0.1, tie={"tie": np.full_like(SWEEP, 0.4001)}))
    assert under["tie_swing_mv"] < 400 < over["tie_swing_mv"]


@pytest.mark.parametrize("tie, message", [
    ({"tie": 0.65 + 0.002 * (SWEEP > 0)}, "the tie's output moved by 2.00 mV"),
    ({"tie": np.full_like(SWEEP, -0.65)}, "not Y high"),
    ({"and2_vout": -0.6 * np.tanh(SWEEP / 0.1)}, "and2_x1 with B on the tie gives +600.0 mV and -600.0 mV"),
    ({"and2_vout": np.full_like(SWEEP, -0.6)}, "not Y = A"),
], ids=["moving", "inverted", "inverted_and2", "blocked_and2"])
def test_restore_tie_bad_table_fails(tmp_path, tie, message):
    done = post("restore", write_transfer(tmp_path, 0.6, 0.6, 0.1, tie=tie))
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("name", ["restore_buf_x2.txt", "restore_tie.txt"])
def test_restore_buf_x2_and_tie_missing_or_other_sweep_fails(tmp_path, name):
    folder = write_transfer(tmp_path, 0.6, 0.6, 0.1)
    table = (folder / name).read_text().splitlines()
    (folder / name).write_text("\n".join(table[:-1]) + "\n")
    done = post("restore", folder)
    assert done.returncode != 0 and "different sweeps" in done.stderr and " = " not in done.stdout
    (folder / name).unlink()
    done = post("restore", folder)
    assert done.returncode != 0 and f"{name} is missing" in done.stderr and " = " not in done.stdout


# RESTORE, AND3_X1

def test_restore_and3_matches_hand_calculation(tmp_path):
    # VH - VL = 0.2 V. A has a = 0.1, B a = 0.12 and C a = 0.14, so C's swing of 534.8 mV is the least of the states
    gate3 = {"a_vout": transfer(0.6, 0.6, 0.1), "b_vout": transfer(0.6, 0.6, 0.12), "c_vout": transfer(0.6, 0.6, 0.14)}
    values = restore.figures(write_transfer(tmp_path, 0.6, 0.6, 0.1, high=1.90, low=1.70, gate3=gate3))
    swing = {}
    for pin, scale in zip("ABC", (0.1, 0.12, 0.14)):
        swing[pin], ratio = tanh_ratio(0.6, scale, 0.2)
        assert values[f"and3_x1_{pin}_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert values["and3_x1_swing_mv"] == pytest.approx(1e3 * swing["C"], abs=0.01)
    assert values["and3_x1_swing_mv"] == pytest.approx(534.8, abs=0.1)


@pytest.mark.parametrize("gate3", [
    {"a_vout": transfer(0.62, 0.55, 0.1)},
    {"b_vout": transfer(0.55, 0.62, 0.1)},
    {"c_vout": transfer(0.62, 0.55, 0.1)},
    {"off_b_vout": np.where(SWEEP < 0, -0.55, -0.62)},
    {"off_c_vout": np.where(SWEEP < 0, -0.62, -0.55)},
    {"off_bc_vout": np.where(SWEEP < 0, -0.55, -0.62)},
], ids=["a_high", "b_low", "c_high", "off_b_a_low", "off_c_a_high", "off_bc_a_low"])
def test_restore_and3_swing_takes_the_least_state(tmp_path, gate3):
    # Every other state reaches 620 mV or more, and the one state at 550 mV must bind wherever it is
    blocked = dict.fromkeys(AND3_BLOCKED, np.full_like(SWEEP, -0.62))
    values = restore.figures(write_transfer(tmp_path, 0.62, 0.62, 0.1, gate3={**blocked, **gate3}))
    assert values["and3_x1_swing_mv"] == pytest.approx(550, abs=0.1)


@pytest.mark.parametrize("pin", "ABC")
def test_restore_and3_either_side_of_the_limits(tmp_path, pin):
    scale = 0.6 / (1.5 * 2 * np.arctanh(0.8))
    column = f"{pin.lower()}_vout"
    shallow = restore.figures(write_transfer(tmp_path / "shallow", 0.6, 0.6, 0.1,
                                             gate3={column: transfer(0.6, 0.6, scale * 1.01)}))
    steep = restore.figures(write_transfer(tmp_path / "steep", 0.6, 0.6, 0.1,
                                           gate3={column: transfer(0.6, 0.6, scale * 0.99)}))
    assert shallow[f"and3_x1_{pin}_ratio"] < 1.5 < steep[f"and3_x1_{pin}_ratio"]


@pytest.mark.parametrize("column", AND3_BLOCKED)
def test_restore_and3_swing_either_side_of_400_mv(tmp_path, column):
    under = restore.figures(write_transfer(tmp_path / "under", 0.6, 0.6, 0.1,
                                           gate3={column: np.full_like(SWEEP, -0.3999)}))
    over = restore.figures(write_transfer(tmp_path / "over", 0.6, 0.6, 0.1,
                                          gate3={column: np.full_like(SWEEP, -0.4001)}))
    assert under["and3_x1_swing_mv"] < 400 < over["and3_x1_swing_mv"]


@pytest.mark.parametrize("gate3, message", [
    ({"off_b_vout": np.where(SWEEP < 0, -0.6, 0.6)}, "and3_x1 with B low and C high gives -600.0 mV at A low and "
                                                      "+600.0 mV at A high"),
    ({"off_c_vout": np.where(SWEEP < 0, 0.6, -0.6)}, "and3_x1 with B high and C low gives +600.0 mV at A low"),
    ({"off_bc_vout": np.full_like(SWEEP, 0.6)}, "and3_x1 with B and C low gives +600.0 mV"),
    ({"c_vout": transfer(0.6, 0.6, 0.1, shift=0.7)}, "and3_x1 from C gives"),
    ({"b_vout": -transfer(0.6, 0.6, 0.1)}, "and3_x1 from B gives +600.0 mV and -600.0 mV"),
    ({"c_vout": np.full_like(SWEEP, np.nan)}, "restore_and3_x1.txt, line 2"),
], ids=["blocked_by_b_steers", "blocked_by_c_inverted", "blocked_by_both_high", "c_off_centre", "b_inverted",
        "garbled"])
def test_restore_and3_bad_table_fails(tmp_path, gate3, message):
    done = post("restore", write_transfer(tmp_path, 0.6, 0.6, 0.1, gate3=gate3))
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


def test_missing_run_folder_fails(tmp_path):
    for name in BENCHES:
        done = post(name, tmp_path)
        assert done.returncode != 0 and "is missing" in done.stderr


# DC

@pytest.mark.parametrize("case", ["dc_hand", "dc_hand_swapped"])
def test_dc_matches_hand_calculation_in_either_order(case):
    # 44 and 46 uA spread by 2 / 45; the VL loads are 2.8 uA with Y low and 1.8 uA with Y_N low; the tail
    # takes 44 - 2.8 - 22.6 = 18.6 uA and 46 - 22.6 - 1.8 = 21.6 uA, 20.1 uA on average
    values = dc.figures(CASES / case)
    assert values["buf_x1_spread_pct"] == pytest.approx(4.4444, abs=1e-4)
    assert values["buf_x1_vl_error_ua"] == pytest.approx(0.7, abs=1e-9)
    assert values["buf_x1_tail_ua"] == pytest.approx(20.1, abs=1e-9)


@pytest.mark.parametrize("case, figure, value", [
    ("dc_spread_over", "buf_x1_spread_pct", 5.0893), ("dc_spread_under", "buf_x1_spread_pct", 4.8780),
    ("dc_mirror_over", "buf_x1_vl_error_ua", 1.05), ("dc_mirror_under", "buf_x1_vl_error_ua", 0.95),
])
def test_dc_either_side_of_the_limits(case, figure, value):
    assert dc.figures(CASES / case)[figure] == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("dc_garbled", "line 3"), ("dc_one_sense", "both senses"), ("dc_three_states", "not 0 and 1"),
])
def test_dc_bad_table_fails(case, message):
    done = post("dc", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# DC, AND2_X1

@pytest.mark.parametrize("case", ["dc_and2_hand", "dc_and2_hand_swapped"])
def test_dc_and2_matches_hand_calculation_in_either_order(case):
    # 44, 45, 45.5 and 46 uA spread by 2 / 45.125. Both loads take 25 uA in every state, so the tail takes
    # 19, 20, 20.5 and 21 uA, 20.125 uA on average.
    values = dc.figures(CASES / case)
    assert values["and2_x1_spread_pct"] == pytest.approx(4.4321, abs=1e-4)
    assert values["and2_x1_tail_ua"] == pytest.approx(20.125, abs=1e-9)
    assert values["buf_x1_spread_pct"] == pytest.approx(4.4444, abs=1e-4)


@pytest.mark.parametrize("case, value", [("dc_and2_spread_over", 5.0990), ("dc_and2_spread_under", 4.8847)])
def test_dc_and2_either_side_of_the_limit(case, value):
    # 45, 46, 46 and 47.35 or 47.25 uA, over a mean of 46.0875 or 46.0625 uA
    assert dc.figures(CASES / case)["and2_x1_spread_pct"] == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("dc_and2_garbled", "line 4"), ("dc_and2_wrong_state", "wrong in the states (A, B) = (0, 1)"),
    ("dc_and2_three_states", "not the four"), ("dc_and2_balance", "within 100 mV"),
    ("dc_and2_missing", "dc_and2_x1.txt is missing"),
])
def test_dc_and2_bad_table_fails(case, message):
    done = post("dc", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# DC, TRANSLATORS

@pytest.mark.parametrize("case", ["dc_translators_hand", "dc_translators_hand_swapped"])
def test_dc_translators_match_hand_calculation_in_either_order(case):
    # cmos2fscl draws 54 and 55 uA, spread 1 / 54.5, and fscl2cmos 40 and 41 uA, spread 1 / 40.5. The divider
    # takes 54.5 - 45 = 9.5 uA and the loads 25.5 uA with A low and 25 uA with A high, so the tail takes 19 and
    # 20.5 uA, or 20 and 19.5 uA with the currents swapped, 19.75 uA on average. The levels of Y belong to the
    # states, whichever row comes first.
    values = dc.figures(CASES / case)
    assert values["cmos2fscl_spread_pct"] == pytest.approx(100 / 54.5, abs=1e-9)
    assert values["cmos2fscl_supply_ua"] == pytest.approx(54.5, abs=1e-9)
    assert values["cmos2fscl_tail_ua"] == pytest.approx(19.75, abs=1e-9)
    assert values["fscl2cmos_spread_pct"] == pytest.approx(100 / 40.5, abs=1e-9)
    assert values["fscl2cmos_supply_ua"] == pytest.approx(40.5, abs=1e-9)
    assert (values["fscl2cmos_y_low_v"], values["fscl2cmos_y_high_v"]) == (2e-9, 3.2999)
    assert values["buf_x1_spread_pct"] == pytest.approx(4.4444, abs=1e-4)


@pytest.mark.parametrize("case, cmos2fscl, fscl2cmos", [
    ("dc_translators_spread_over", 5.0112, 5.0207), ("dc_translators_spread_under", 4.9922, 4.9970),
])
def test_dc_translators_either_side_of_the_limit(case, cmos2fscl, fscl2cmos):
    # cmos2fscl draws 50 uA, then 52.57 or 52.56 uA. fscl2cmos draws 42.06 or 42.05 uA, then 40 uA, so the
    # larger current comes second in one table and first in the other.
    values = dc.figures(CASES / case)
    assert values["cmos2fscl_spread_pct"] == pytest.approx(cmos2fscl, abs=1e-4)
    assert values["fscl2cmos_spread_pct"] == pytest.approx(fscl2cmos, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("dc_cmos2fscl_missing", "dc_cmos2fscl.txt is missing"),
    ("dc_fscl2cmos_missing", "dc_fscl2cmos.txt is missing"),
    ("dc_cmos2fscl_garbled", "dc_cmos2fscl.txt, line 3"),
    ("dc_fscl2cmos_garbled", "dc_fscl2cmos.txt, line 2"),
    ("dc_cmos2fscl_inverted", "cmos2fscl gives +660.0 mV with A at 0 V and -620.0 mV with A at vdd"),
    ("dc_cmos2fscl_balance", "-50.0 mV with A at 0 V and +660.0 mV with A at vdd, not Y = A at least 100 mV"),
    ("dc_cmos2fscl_three_states", "dc_cmos2fscl.txt holds the states 0, 0.5, 1, not 0 and 1"),
    ("dc_fscl2cmos_stuck", "fscl2cmos gives Y = 3.300 V with A low and 3.300 V with A high on a 3.30 V supply"),
    ("dc_fscl2cmos_one_state", "dc_fscl2cmos.txt holds the states 1, 1, not 0 and 1"),
    ("dc_cmos2fscl_divider", "the divider of cmos2fscl draws -0.500 uA"),
])
def test_dc_translators_bad_table_fails(case, message):
    done = post("dc", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# DC, BUF_X2 AND TIE

def test_dc_buf_x2_and_tie_match_hand_calculation():
    # buf_x2 draws 88 and 92 uA, spread 4 / 90; its VL loads carry 5.6 and 3.6 uA against twice 2.5 uA, 1.4 uA
    # off at most; its tail takes 88 - 5.6 - 45.2 = 37.2 uA and 92 - 45.2 - 3.6 = 43.2 uA, 40.2 uA on average.
    # The tie has one state and no spread; its VL load carries 2.7 uA, and its tail takes 45 - 22.4 - 2.7 = 19.9 uA
    values = dc.figures(CASES / "dc_hand")
    assert values["buf_x2_spread_pct"] == pytest.approx(4.4444, abs=1e-4)
    assert values["buf_x2_vl_error_ua"] == pytest.approx(1.4, abs=1e-9)
    assert values["buf_x2_tail_ua"] == pytest.approx(40.2, abs=1e-9)
    assert values["tie_spread_pct"] == 0
    assert values["tie_vl_error_ua"] == pytest.approx(0.2, abs=1e-9)
    assert values["tie_tail_ua"] == pytest.approx(19.9, abs=1e-9)


@pytest.mark.parametrize("case, value", [("dc_buf_x2_spread_over", 5.0667), ("dc_buf_x2_spread_under", 4.9556)])
def test_dc_buf_x2_either_side_of_the_limit(case, value):
    assert dc.figures(CASES / case)["buf_x2_spread_pct"] == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("dc_tie_two_states", "holds 2 states, not the tie's one"), ("dc_tie_low", "not Y high by 100 mV or more"),
    ("dc_tie_missing", "dc_tie.txt is missing"),
])
def test_dc_tie_bad_table_fails(case, message):
    done = post("dc", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# DC, AND3_X1

@pytest.mark.parametrize("case", ["dc_hand", "dc_hand_swapped"])
def test_dc_and3_matches_hand_calculation_in_either_order(case):
    # 44 uA in (0, 0, 0), 46 uA in (1, 1, 1) and 45 uA in the six others, spread 2 / 45. The loads take 25 uA,
    # and 25.2 uA in (1, 1, 1), so the tail takes 19, 20.8 and six times 20 uA, 19.975 uA on average.
    values = dc.figures(CASES / case)
    assert values["and3_x1_spread_pct"] == pytest.approx(4.4444, abs=1e-4)
    assert values["and3_x1_tail_ua"] == pytest.approx(19.975, abs=1e-9)


@pytest.mark.parametrize("case, value", [("dc_and3_spread_over", 5.0175), ("dc_and3_spread_under", 4.9743)])
def test_dc_and3_either_side_of_the_limit(case, value):
    # 45 uA, six times 46 uA and 47.31 or 47.29 uA, over a mean of 46.03875 or 46.03625 uA
    assert dc.figures(CASES / case)["and3_x1_spread_pct"] == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("dc_and3_wrong_state", "and3_x1 gives Y = A & B & C wrong in the states (A, B, C) = (1, 1, 0)"),
    ("dc_and3_seven_states", "dc_and3_x1.txt holds the states (A, B, C) = (0, 0, 0), (0, 0, 1), (0, 1, 1), (1, 0, 0), "
                             "(1, 0, 1), (1, 1, 0), (1, 1, 1), not the eight of three inputs"),
    ("dc_and3_missing", "dc_and3_x1.txt is missing"),
])
def test_dc_and3_bad_table_fails(case, message):
    done = post("dc", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# TOGGLE

@pytest.mark.parametrize("case", ["toggle_hand", "toggle_negative_binds"])
def test_toggle_matches_hand_calculation_on_either_peak(case):
    # 0.45 V at 400 MHz and 0.35 V at 800 MHz cross 0.4 V halfway in log frequency
    assert toggle.figures(CASES / case)["buf_x1_fmax_mhz"] == pytest.approx(565.685, abs=1e-3)


def test_toggle_just_above_400_mv_at_the_lowest_frequency():
    assert toggle.figures(CASES / "toggle_lowest_reaches")["buf_x1_fmax_mhz"] == pytest.approx(100.689, abs=1e-3)


def test_toggle_one_peak_short_is_a_miss():
    assert toggle.figures(CASES / "toggle_one_peak_short")["buf_x1_fmax_mhz"] < 400


@pytest.mark.parametrize("case, message", [
    ("toggle_lowest_misses", "lowest frequency, 100 MHz, already misses"),
    ("toggle_never_misses", "stops below the crossing"),
    ("toggle_unclosed", "stopped early"),
    ("toggle_garbled", "line 4"),
])
def test_toggle_bad_table_fails(case, message):
    done = post("toggle", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# TOGGLE, AND2_X1

def test_toggle_and2_matches_hand_calculation_in_either_order():
    # The slow input reaches 0.48 V at 200 MHz and 0.34 V at 400 MHz on its lesser peak, so it crosses 0.4 V
    # 4 / 7 of the way in log frequency. The fast input follows buf_x1.
    slow = 200 * 2 ** (4 / 7)
    first = toggle.figures(CASES / "toggle_hand")
    second = toggle.figures(CASES / "toggle_negative_binds")
    assert (first["and2_x1_A_fmax_mhz"], first["and2_x1_B_fmax_mhz"]) == pytest.approx((565.685, slow), abs=1e-3)
    assert (second["and2_x1_A_fmax_mhz"], second["and2_x1_B_fmax_mhz"]) == pytest.approx((slow, 565.685), abs=1e-3)


def test_toggle_and2_either_side_of_400_mv_at_the_lowest_frequency():
    values = toggle.figures(CASES / "toggle_lowest_reaches")
    assert values["and2_x1_B_fmax_mhz"] == pytest.approx(100.689, abs=1e-3)
    assert toggle.figures(CASES / "toggle_one_peak_short")["and2_x1_B_fmax_mhz"] < 400


@pytest.mark.parametrize("case, message", [
    ("toggle_and2_unclosed", "toggle_and2_x1.txt has no closing line"),
    ("toggle_and2_frequencies", "different frequencies"),
    ("toggle_and2_lowest_misses", "lowest frequency, 100 MHz, already misses"),
])
def test_toggle_and2_bad_table_fails(case, message):
    done = post("toggle", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# TOGGLE, TRANSLATORS

@pytest.mark.parametrize("case", ["toggle_hand", "toggle_negative_binds"])
def test_toggle_translators_match_hand_calculation_on_either_side(case):
    # cmos2fscl's lesser held level falls from 0.50 V at 200 MHz to 0.30 V at 400 MHz, so it crosses 0.4 V halfway
    # in log frequency. fscl2cmos comes within 4 % of VDD of its worse rail at 400 MHz and 14 % at 800 MHz, 0.6 of
    # the way to 10 %. The high side binds in toggle_hand and the low side in toggle_negative_binds.
    values = toggle.figures(CASES / case)
    assert values["cmos2fscl_fmax_mhz"] == pytest.approx(200 * 2 ** 0.5, abs=1e-3)
    assert values["fscl2cmos_fmax_mhz"] == pytest.approx(400 * 2 ** 0.6, abs=1e-3)


def test_toggle_translators_just_inside_at_the_lowest_frequency():
    # 401 mV against 400 mV, and 90.1 % of VDD against 90 %, both falling by 0.101 to the next octave
    values = toggle.figures(CASES / "toggle_lowest_reaches")
    assert values["cmos2fscl_fmax_mhz"] == pytest.approx(100.689, abs=1e-3)
    assert values["fscl2cmos_fmax_mhz"] == pytest.approx(100.689, abs=1e-3)
    short = toggle.figures(CASES / "toggle_one_peak_short")
    assert short["cmos2fscl_fmax_mhz"] < 400 and short["fscl2cmos_fmax_mhz"] < 400


@pytest.mark.parametrize("case, message", [
    ("toggle_cmos2fscl_lowest_misses", "lowest frequency, 100 MHz, already misses 400 mV (held levels +450.0 mV"),
    ("toggle_fscl2cmos_lowest_misses", "lowest frequency, 100 MHz, already misses within 10 % of each rail "
                                       "(Y from 0.000 V to 2.967 V on 3.30 V)"),
    ("toggle_fscl2cmos_never_misses", "every frequency up to 1600 MHz reaches within 10 % of each rail"),
    ("toggle_cmos2fscl_unclosed", "toggle_cmos2fscl.txt has no closing line"),
    ("toggle_cmos2fscl_missing", "toggle_cmos2fscl.txt is missing"),
    ("toggle_fscl2cmos_missing", "toggle_fscl2cmos.txt is missing"),
    ("toggle_fscl2cmos_frequencies", "toggle_fscl2cmos.txt and toggle.txt hold different frequencies"),
    ("toggle_fscl2cmos_garbled", "toggle_fscl2cmos.txt, line 3"),
    ("toggle_cmos2fscl_garbled", "toggle_cmos2fscl.txt, line 4"),
])
def test_toggle_translators_bad_table_fails(case, message):
    done = post("toggle", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# TOGGLE, BUF_X2

def test_toggle_buf_x2_reads_its_own_table():
    # Each case table of buf_x2 is that of buf_x1, so the toggle rates agree
    for case in ("toggle_hand", "toggle_negative_binds", "toggle_lowest_reaches"):
        values = toggle.figures(CASES / case)
        assert values["buf_x2_fmax_mhz"] == pytest.approx(values["buf_x1_fmax_mhz"], abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("toggle_buf_x2_frequencies", "toggle_buf_x2.txt and toggle.txt hold different frequencies"),
    ("toggle_buf_x2_missing", "toggle_buf_x2.txt is missing"),
])
def test_toggle_buf_x2_bad_table_fails(case, message):
    done = post("toggle", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# TOGGLE, AND3_X1

@pytest.mark.parametrize("case", ["toggle_hand", "toggle_negative_binds"])
def test_toggle_and3_matches_hand_calculation_in_either_order(case):
    # A and B follow the and2_x1 inputs of the same case. C's lesser peak falls from 0.52 V at 200 MHz to 0.32 V at
    # 400 MHz, so it crosses 0.4 V 0.6 of the way in log frequency, on the positive peak in toggle_hand and on the
    # negative one in toggle_negative_binds.
    values = toggle.figures(CASES / case)
    assert values["and3_x1_A_fmax_mhz"] == pytest.approx(values["and2_x1_A_fmax_mhz"], abs=1e-9)
    assert values["and3_x1_B_fmax_mhz"] == pytest.approx(values["and2_x1_B_fmax_mhz"], abs=1e-9)
    assert values["and3_x1_C_fmax_mhz"] == pytest.approx(200 * 2 ** 0.6, abs=1e-3)


def test_toggle_and3_at_the_lowest_frequency():
    # C follows B of and2_x1: 401 mV at 100 MHz in one case, and a peak of 399 mV at 400 MHz in the other
    assert toggle.figures(CASES / "toggle_lowest_reaches")["and3_x1_C_fmax_mhz"] == pytest.approx(100.689, abs=1e-3)
    assert toggle.figures(CASES / "toggle_one_peak_short")["and3_x1_C_fmax_mhz"] < 400


@pytest.mark.parametrize("case, message", [
    ("toggle_and3_frequencies", "toggle_and3_x1.txt and toggle.txt hold different frequencies"),
    ("toggle_and3_missing", "toggle_and3_x1.txt is missing"),
])
def test_toggle_and3_bad_table_fails(case, message):
    done = post("toggle", CASES / case)
    assert done.returncode != 0 and message in done.stderr and " = " not in done.stdout


# SECOND SIMULATIONS ON THE SCHEMATIC

@pytest.fixture(scope="module")
def restore_typical():
    return restore.figures(spice.run_folder(spice.bench("restore", "tt", 3.3, 27)))


def test_restore_agrees_with_the_sizing_run(restore_typical):
    # The sizing run drives the pair from ideal sources at the fixed-point levels, with no load and 0.5 mV steps
    high, low, _ = sizing.levels("tt", 3.3, 27)
    swing, ratio, _ = sizing.transfer("tt", 3.3, 27, high, low)
    assert restore_typical["buf_x1_swing_mv"] == pytest.approx(1e3 * swing, rel=0.005)
    assert restore_typical["buf_x1_A_ratio"] == pytest.approx(ratio, rel=0.005)


def test_restore_buf_x2_agrees_with_the_sizing_run(restore_typical):
    # The buf_x2 sizing run is buf_x1's on the cell of twice the current
    sizing.CELL.update(name="buf_x2", scale=2)
    try:
        high, low, _ = sizing.levels("tt", 3.3, 27)
        swing, ratio, _ = sizing.transfer("tt", 3.3, 27, high, low)
    finally:
        sizing.CELL.update(name="buf_x1", scale=1)
    assert restore_typical["buf_x2_swing_mv"] == pytest.approx(1e3 * swing, rel=0.005)
    assert restore_typical["buf_x2_A_ratio"] == pytest.approx(ratio, rel=0.005)


def test_restore_and2_agrees_with_the_sizing_run(restore_typical):
    # The sizing run holds the other pair on ideal sources and takes the swing from the four states at DC
    high, low, _ = sizing.levels("tt", 3.3, 27)
    schematic = sizing_and2.SCHEMATIC
    for pin in "AB":
        ratio = sizing_and2.transfer(schematic, "tt", 3.3, 27, high, low, pin)
        assert restore_typical[f"and2_x1_{pin}_ratio"] == pytest.approx(ratio, rel=0.005)
    swing = sizing_and2.states(schematic, "tt", 3.3, 27, high, low)["swing"]
    assert restore_typical["and2_x1_swing_mv"] == pytest.approx(1e3 * swing, rel=0.005)


def test_restore_and3_agrees_with_the_sizing_run(restore_typical):
    # The sizing run holds the other two pairs on ideal sources and takes the swing from the eight states at DC
    high, low, _ = sizing.levels("tt", 3.3, 27)
    schematic = sizing_and3.SCHEMATIC
    for pin, ratio in sizing_and3.ratios(schematic, "tt", 3.3, 27, high, low).items():
        assert restore_typical[f"and3_x1_{pin[-1].upper()}_ratio"] == pytest.approx(ratio, rel=0.005)
    swing = sizing_and3.summary(sizing_and3.state_table(schematic, "tt", 3.3, 27, high, low))["swing"]
    assert restore_typical["and3_x1_swing_mv"] == pytest.approx(1e3 * swing, rel=0.005)


@pytest.fixture(scope="module")
def input_translator_typical():
    return sizing_translators.input_translator("tt", 3.3, 27)


def test_restore_cmos2fscl_agrees_with_the_sizing_run(restore_typical, input_translator_typical):
    assert restore_typical["cmos2fscl_swing_mv"] == pytest.approx(input_translator_typical["swing"], rel=0.005)


def test_dc_translators_agree_with_the_sizing_run(input_translator_typical):
    # The sizing run drives fscl2cmos from ideal sources at the fixed-point levels of buf_x1, where the bench
    # has a driver buf_x1, and it solves to reltol 1e-5 against the bench's 1e-3
    values = dc.figures(spice.run_folder(spice.bench("dc", "tt", 3.3, 27)))
    assert values["cmos2fscl_supply_ua"] == pytest.approx(input_translator_typical["supply"], rel=1e-3)
    high, low, _ = sizing.levels("tt", 3.3, 27)
    output = sizing_translators.output_translator("tt", 3.3, 27, high, low)
    assert values["fscl2cmos_supply_ua"] == pytest.approx(output["out_supply"], rel=1e-3)
    assert values["fscl2cmos_y_high_v"] == pytest.approx(output["y_high"], abs=1e-3)
    assert values["fscl2cmos_y_low_v"] == pytest.approx(output["y_low"], abs=1e-3)
    assert values["cmos2fscl_spread_pct"] < 0.1 and values["fscl2cmos_spread_pct"] < 0.1


def after_the_sweep(deck: str, line: str, table: str) -> str:
    """The deck with one more wrdata line right after the one that writes the table."""
    written = next(text for text in deck.split("\n") if text.startswith(f"wrdata {table} "))
    return deck.replace(written + "\n", written + "\n" + line + "\n")


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.3, 27), ("ff", 3.6, -40)])
def test_dc_replica_carries_the_load_current(process, vdd, temp):
    deck = spice.bench("dc", process, vdd, temp)
    dut = next(line for line in deck.split("\n") if line.startswith("xdut "))
    flat = spice.flat("buf_x1", "dut", {"A": "A", "A_N": "A_N", "Y": "Y", "Y_N": "Y_N", "VDD": "VDD_DUT"},
                      probe_loads=True)
    deck = after_the_sweep(deck.replace(dut + "\n", flat), "wrdata probe.txt i(VdutXPL1) i(VdutXPL2)", "dc.txt")
    folder = spice.run_folder(deck)
    table = np.loadtxt(folder / "dc.txt", skiprows=1)
    probe = np.loadtxt(folder / "probe.txt", skiprows=1)
    load_y, load_y_n = probe[:, 1], probe[:, 2]
    assert table[:, 4] == pytest.approx(load_y, rel=1e-3)
    assert table[:, 5] == pytest.approx(load_y_n, rel=1e-3)

    # The VL load is the one on the lower output, 2.5 uA by design and 2.8 uA to 3.1 uA in the sizing run
    vl_load = np.where(table[:, 2] < table[:, 3], load_y, load_y_n)
    assert np.all((2.5e-6 < vl_load) & (vl_load < 3.5e-6))
    assert dc.figures(folder)["buf_x1_vl_error_ua"] == pytest.approx(np.max(np.abs(1e6 * vl_load - 2.5)), abs=0.01)

    # Two sources of Iss2 = 22.5 uA; the fixture, the driver and the load would add 40 uA or more
    assert table[:, 1] == pytest.approx(45e-6, rel=0.05)

    # The tail figure against the tail's own source current, read through an ammeter
    deck = spice.bench("dc", process, vdd, temp)
    flat = spice.flat("buf_x1", "dut", {"A": "A", "A_N": "A_N", "Y": "Y", "Y_N": "Y_N", "VDD": "VDD_DUT"},
                      probe_sources=("XNT",))
    deck = after_the_sweep(deck.replace(dut + "\n", flat), "wrdata tail.txt i(VdutXNT)", "dc.txt")
    folder = spice.run_folder(deck)
    tail = np.loadtxt(folder / "tail.txt", skiprows=1)[:, 1]
    assert dc.figures(folder)["buf_x1_tail_ua"] == pytest.approx(1e6 * abs(tail).mean(), rel=1e-3)


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.3, 27), ("ff", 3.6, -40)])
def test_dc_and2_replica_and_tail_against_ammeters(process, vdd, temp):
    deck = spice.bench("dc", process, vdd, temp)
    gate = next(line for line in deck.split("\n") if line.startswith("xand2 "))
    nets = {pin: f"AND2_{pin}" for pin in ("A", "A_N", "B", "B_N", "Y", "Y_N")}
    flat = spice.flat("and2_x1", "and2", {**nets, "VDD": "VDD_AND2"}, probe_loads=True, probe_sources=("XNT",))
    deck = after_the_sweep(deck.replace(gate + "\n", flat),
                           "wrdata probe_and2.txt i(Vand2XPL1) i(Vand2XPL2) i(Vand2XNT)", "dc_and2_x1.txt")
    folder = spice.run_folder(deck)
    table = np.loadtxt(folder / "dc_and2_x1.txt", skiprows=1)
    probe = np.loadtxt(folder / "probe_and2.txt", skiprows=1)
    assert table[:, 6] == pytest.approx(probe[:, 1], rel=1e-3)
    assert table[:, 7] == pytest.approx(probe[:, 2], rel=1e-3)

    # Two sources of Iss2 in every state, and the tail current by its own ammeter
    values = dc.figures(folder)
    assert table[:, 3] == pytest.approx(45e-6, rel=0.05)
    assert values["and2_x1_tail_ua"] == pytest.approx(1e6 * abs(probe[:, 3]).mean(), rel=1e-3)
    assert values["and2_x1_spread_pct"] < 0.1


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.3, 27), ("ff", 3.6, -40)])
def test_dc_and3_replica_and_tail_against_ammeters(process, vdd, temp):
    deck = spice.bench("dc", process, vdd, temp)
    gate = next(line for line in deck.split("\n") if line.startswith("xand3 "))
    nets = {pin: f"AND3_{pin}" for pin in ("A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N")}
    flat = spice.flat("and3_x1", "and3", {**nets, "VDD": "VDD_AND3"}, probe_loads=True, probe_sources=("XNT",))
    deck = after_the_sweep(deck.replace(gate + "\n", flat),
                           "wrdata probe_and3.txt i(Vand3XPL1) i(Vand3XPL2) i(Vand3XNT)", "dc_and3_x1.txt")
    folder = spice.run_folder(deck)
    table = np.loadtxt(folder / "dc_and3_x1.txt", skiprows=1)
    probe = np.loadtxt(folder / "probe_and3.txt", skiprows=1)
    assert len(table) == 8
    assert table[:, 7] == pytest.approx(probe[:, 1], rel=1e-3)
    assert table[:, 8] == pytest.approx(probe[:, 2], rel=1e-3)

    # Two sources of Iss2 in every state, and the tail current by its own ammeter
    values = dc.figures(folder)
    assert table[:, 4] == pytest.approx(45e-6, rel=0.05)
    assert values["and3_x1_tail_ua"] == pytest.approx(1e6 * abs(probe[:, 3]).mean(), rel=1e-3)
    assert values["and3_x1_spread_pct"] < 0.1


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.3, 27), ("ff", 3.6, -40)])
def test_dc_cmos2fscl_replicas_and_tail_against_ammeters(process, vdd, temp):
    deck = spice.bench("dc", process, vdd, temp)
    translator = next(line for line in deck.split("\n") if line.startswith("xcmos2fscl "))
    nets = {"A": "CMOS2FSCL_A", "Y": "CMOS2FSCL_Y", "Y_N": "CMOS2FSCL_Y_N", "VDD": "VDD_CMOS2FSCL"}
    flat = spice.flat("cmos2fscl", "cmos2fscl", nets, probe_loads=True, probe_sources=("XNT", "XPD"))
    deck = after_the_sweep(deck.replace(translator + "\n", flat),
                           "wrdata probe_cmos2fscl.txt i(Vcmos2fsclXPL1) i(Vcmos2fsclXPL2) i(Vcmos2fsclXNT) "
                           "i(Vcmos2fsclXPD)", "dc_cmos2fscl.txt")
    folder = spice.run_folder(deck)
    table = np.loadtxt(folder / "dc_cmos2fscl.txt", skiprows=1)
    probe = np.loadtxt(folder / "probe_cmos2fscl.txt", skiprows=1)
    assert table[:, 4] == pytest.approx(probe[:, 1], rel=1e-3)
    assert table[:, 5] == pytest.approx(probe[:, 2], rel=1e-3)

    # The copy without a tail gives the divider's current, and the rest is the tail's own
    assert table[:, 6] - table[:, 7] == pytest.approx(abs(probe[:, 4]), rel=1e-3)
    assert dc.figures(folder)["cmos2fscl_tail_ua"] == pytest.approx(1e6 * abs(probe[:, 3]).mean(), rel=1e-3)


def without(deck: str, instances: tuple[str, ...]) -> str:
    return "\n".join(line for line in deck.split("\n") if (line.split() or [""])[0] not in instances)


GROUPS = {
    "buf_x1": ("xdut", "xload", "xdriver"),
    "and2_x1_A": ("xhold", "xand2_a_driver", "xand2_a", "xand2_a_load"),
    "and2_x1_B": ("xhold", "xand2_b_driver", "xand2_b", "xand2_b_load"),
    "cmos2fscl": ("bcmos2fscl_a", "xcmos2fscl", "xcmos2fscl_load"),
    "fscl2cmos": ("xfscl2cmos_driver", "xfscl2cmos", "xfscl2cmos_load_p", "xfscl2cmos_load_n"),
    "buf_x2": ("xbuf_x2_driver", "xbuf_x2", "xbuf_x2_load"),
    "and3_x1_A": ("xhold", "xand3_a_driver", "xand3_a", "xand3_a_load"),
    "and3_x1_B": ("xhold", "xand3_b_driver", "xand3_b", "xand3_b_load"),
    "and3_x1_C": ("xhold", "xand3_c_driver", "xand3_c", "xand3_c_load"),
}


def reach(kind: str, time: np.ndarray, vout: np.ndarray, period: float) -> float:
    """How far the output of a 24-period transient gets in its last two periods, read as the bench reads it."""
    window = vout[time >= 22 * period]
    if kind == "peaks":
        return min(window.max(), -window.min())
    if kind == "held":
        falling, rising = np.interp([22.5 * period, 23.5 * period], time, vout), np.interp(
            [22 * period, 23 * period], time, vout)
        return min(falling.min(), -rising.max())
    return min(window.max(), 3.3 - window.min()) / 3.3


@pytest.mark.parametrize("figure, output, group, kind, target", [
    ("buf_x1_fmax_mhz", "v(Y)-v(Y_N)", "buf_x1", "peaks", 0.4),
    ("and2_x1_B_fmax_mhz", "v(AND2_B_Y)-v(AND2_B_Y_N)", "and2_x1_B", "peaks", 0.4),
    ("cmos2fscl_fmax_mhz", "v(CMOS2FSCL_Y)-v(CMOS2FSCL_Y_N)", "cmos2fscl", "held", 0.4),
    ("fscl2cmos_fmax_mhz", "v(FSCL2CMOS_Y)", "fscl2cmos", "rails", 0.9),
], ids=["buf_x1", "and2_x1_B", "cmos2fscl", "fscl2cmos"])
def test_toggle_agrees_with_long_transients(toggle_typical, figure, output, group, kind, target):
    # Each frequency runs 24 periods at a quarter of the bench's step, and the reach comes from the waveform.
    # Only the cell under test and its driver, load and held input stay in the deck, to keep the runs short.
    fmax = 1e6 * toggle_typical[figure]
    others = {name for key, names in GROUPS.items() if key != group for name in names} - set(GROUPS[group])
    deck = without(spice.bench("toggle", "tt", 3.3, 27), tuple(others))
    control = deck[deck.index(".control"):deck.index(".endc")]
    reached = {}
    for factor in (0.9, 1.1):
        period = 1 / (factor * fmax)
        edge = period / 20
        run = (f".control\nalter @vsquare[pulse] = [ -1 1 0 {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e} ]\n"
               f"tran {period / 400:.6e} {24 * period:.6e} 0 {period / 400:.6e}\n"
               f"set wr_singlescale\nwrdata wave.txt {output}\n")
        folder = spice.run_folder(deck.replace(control, run))
        time, vout = np.loadtxt(folder / "wave.txt").T
        reached[factor] = reach(kind, time, vout, period)
    assert reached[0.9] > target > reached[1.1]


@pytest.fixture(scope="module")
def toggle_typical():
    return toggle.figures(spice.run_folder(spice.bench("toggle", "tt", 3.3, 27)))
