import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "studies"))
import or_from_and  # noqa: E402


def rows(differences_mv):
    """Truth-table rows in the order 00, 01, 10, 11, with OR - NOR given in mV about 1.975 V."""
    return [dict(a=a, b=b, or_v=1.975 + difference / 2e3, nor_v=1.975 - difference / 2e3)
            for (a, b), difference in zip(or_from_and.STATES, differences_mv)]


def write_truth(folder: Path, lines: list[str]) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "truth.txt").write_text(" v-sweep state_a state_b or_v nor_v\n" + "".join(f"{line}\n" for line in lines))
    return folder


# JUDGEMENT

def test_right_table_passes_in_either_order():
    table = rows([-640, 640, 640, 640])
    assert or_from_and.wrong_states(table) == []
    assert or_from_and.wrong_states(table[::-1]) == []


@pytest.mark.parametrize("differences, wrong", [
    ([640, 640, 640, 640], [(0, 0)]),
    ([-640, -640, 640, 640], [(0, 1)]),
    ([-640, 640, 640, -640], [(1, 1)]),
    ([-640, 399, 640, 640], [(0, 1)]),
    ([-399, 640, 640, 640], [(0, 0)]),
])
def test_wrong_sense_or_short_swing_is_named(differences, wrong):
    assert or_from_and.wrong_states(rows(differences)) == wrong


def test_just_past_the_swing_passes():
    assert or_from_and.wrong_states(rows([-401, 401, 401, 401])) == []


# TABLE

def test_table_is_read_in_state_order(tmp_path):
    folder = write_truth(tmp_path, ["1 1 1 2.30 1.65", "0 0 0 1.65 2.30", "1 1 0 2.30 1.65", "0 0 1 2.30 1.65"])
    table = or_from_and.read(folder)
    assert [(row["a"], row["b"]) for row in table] == list(or_from_and.STATES)
    assert table[0]["or_v"] == pytest.approx(1.65)


@pytest.mark.parametrize("lines, message", [
    (None, "is missing"),
    (["0 0 0 1.65 2.30", "1 1 0 2.30", "0 0 1 2.30 1.65", "1 1 1 2.30 1.65"], "garbled"),
    (["0 0 0 1.65 2.30", "1 1 0 2.30 1.65", "1 1 1 2.30 1.65"], "not the four"),
])
def test_missing_or_garbled_table_fails(tmp_path, lines, message):
    folder = write_truth(tmp_path, lines) if lines else tmp_path
    with pytest.raises(or_from_and.StudyError, match=message):
        or_from_and.read(folder)


# SIMULATION AT THE TYPICAL CORNER

def test_schematic_wired_as_or_passes():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "studies" / "or_from_and.py")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    states = [line.split()[:3] for line in done.stdout.splitlines()[1:]]
    assert states == [["0", "0", "0"], ["0", "1", "1"], ["1", "0", "1"], ["1", "1", "1"]]
    assert done.stdout.count(" ok") == 4


def test_unswapped_wiring_is_caught():
    # Read at the same nets, and2_x1 as drawn gives A & B, which differs from A | B where one input is high
    assert or_from_and.wrong_states(or_from_and.truth_table(or_from_and.PLAIN_WIRING)) == [(0, 1), (1, 0)]


def test_wrong_state_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(or_from_and, "truth_table", lambda: rows([-640, 640, -640, 640]))
    assert or_from_and.main([]) == 1
    out, err = capsys.readouterr()
    assert "wrong in the states (A, B) = [(1, 0)]" in err and out.count("wrong") == 1
