import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import spice  # noqa: E402

HIGH, LOW = 2.30, 1.65   # typical buf_x1 levels at 27 C (doc/sizing_buf_x1.rst)
SWING_V = 0.4
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))

# and2_x1 pins on the nets of the study, swapped for OR and as drawn
OR_WIRING = {"A": "IN_A_N", "A_N": "IN_A", "B": "IN_B_N", "B_N": "IN_B", "Y": "OUT_NOR", "Y_N": "OUT_OR"}
PLAIN_WIRING = {"A": "IN_A", "A_N": "IN_A_N", "B": "IN_B", "B_N": "IN_B_N", "Y": "OUT_OR", "Y_N": "OUT_NOR"}
PINS = ("A", "A_N", "B", "B_N", "Y", "Y_N")


class StudyError(RuntimeError):
    pass


def deck(wiring: dict[str, str], process: str = "tt", vdd: float = 3.3, temp: float = 27) -> str:
    gate = " ".join(wiring[pin] for pin in PINS)
    inputs = "".join(f"bstate_{pin} STATE_{pin} 0 v='{LOW} + {HIGH - LOW}*V(S{pin})'\n"
                     f"bstate_{pin}_n STATE_{pin}_N 0 v='{HIGH} - {HIGH - LOW}*V(S{pin})'\n"
                     f"xdriver_{pin} STATE_{pin} STATE_{pin}_N IN_{pin} IN_{pin}_N VDD VSS VBN VBP buf_x1\n"
                     for pin in "AB")
    return (f"or_from_and: and2_x1 wired as OR, {process} {vdd} V {temp} C\n"
            + spice.header(process, vdd, temp) + spice.subckt("buf_x1") + spice.subckt("and2_x1")
            + "* BIAS FIXTURE\n" + spice.fixture() + "\n"
            + "* DEVICE UNDER TEST\n"
            + f"xgate {gate} VDD VSS VBN VBP and2_x1\n"
            + "xload OUT_OR OUT_NOR LOAD LOAD_N VDD VSS VBN VBP buf_x1\n"
            + "* STIMULUS\nvsa SA 0 0\nvsb SB 0 0\n" + inputs
            + ".control\ndc vsa 0 1 1 vsb 0 1 1\nset wr_singlescale\nset wr_vecnames\n"
            + "let state_a = v(SA)\nlet state_b = v(SB)\nlet or_v = v(OUT_OR)\nlet nor_v = v(OUT_NOR)\n"
            + "wrdata truth.txt state_a state_b or_v nor_v\n.endc\n.end\n")


def read(folder: Path) -> list[dict]:
    path = folder / "truth.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing, so the run did not finish")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 5:
        raise StudyError(f"{path} has {data.shape[1]} columns, not 5")
    rows = [dict(a=int(round(row[1])), b=int(round(row[2])), or_v=row[3], nor_v=row[4]) for row in data]
    if sorted((row["a"], row["b"]) for row in rows) != sorted(STATES):
        raise StudyError(f"{path} holds the states {[(row['a'], row['b']) for row in rows]}, not the four of two inputs")
    return sorted(rows, key=lambda row: (row["a"], row["b"]))


def wrong_states(rows: list[dict]) -> list[tuple[int, int]]:
    """States whose OR output has the wrong sense or less than the specified swing."""
    wrong = []
    for row in rows:
        difference = row["or_v"] - row["nor_v"]
        if (difference > 0) != bool(row["a"] | row["b"]) or abs(difference) < SWING_V:
            wrong.append((row["a"], row["b"]))
    return wrong


def truth_table(wiring: dict[str, str] = OR_WIRING) -> list[dict]:
    return read(spice.run_folder(deck(wiring)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="and2_x1 wired as OR through its four input states at tt, 3.3 V, 27 C")
    parser.parse_args(argv)
    try:
        rows = truth_table()
    except (StudyError, spice.SimulationError) as error:
        print(f"or_from_and: {error}", file=sys.stderr)
        return 1
    wrong = wrong_states(rows)

    print(f"{'A':>2} {'B':>2} {'A | B':>6} {'OR (V)':>8} {'NOR (V)':>8} {'OR - NOR (mV)':>14}")
    for row in rows:
        verdict = "wrong" if (row["a"], row["b"]) in wrong else "ok"
        print(f"{row['a']:>2} {row['b']:>2} {row['a'] | row['b']:>6} {row['or_v']:>8.3f} {row['nor_v']:>8.3f} "
              f"{1e3 * (row['or_v'] - row['nor_v']):>+14.0f}  {verdict}")
    if wrong:
        print(f"or_from_and: wrong in the states (A, B) = {wrong}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
