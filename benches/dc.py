import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from post import PostError, main, read_table  # noqa: E402

ISS1_UA = 20.0      # fixture reference, mirrored 1:1 into the tail
ISS2_UA = 22.5      # each PMOS source, 2.25 um against the fixture's 2 um diode


def spread(supply: np.ndarray, cell: str) -> float:
    if not np.all(supply > 0):
        raise PostError(f"the supply current of {cell} is not positive in every state: {supply}")
    return float((supply.max() - supply.min()) / supply.mean() * 100)


def buffer(folder: Path) -> dict[str, float]:
    table = read_table(folder / "dc.txt", ("v-sweep", "supply_a", "vy", "vy_n", "load_y_a", "load_y_n_a"))
    if sorted(table["v-sweep"]) != [0.0, 1.0]:
        states = ", ".join(f"{state:g}" for state in table["v-sweep"])
        raise PostError(f"dc.txt holds the states {states}, not 0 and 1")

    # STATIC CURRENT
    supply = table["supply_a"]
    spread_pct = spread(supply, "buf_x1")

    # VL-SIDE LOAD
    low_on_y = table["vy"] < table["vy_n"]
    if low_on_y.all() or not low_on_y.any():
        raise PostError("the output does not take both senses over the input states")
    if np.min(np.abs(table["vy"] - table["vy_n"])) < 0.1:
        raise PostError("the output is within 100 mV of balance in one state")
    vl_load = np.where(low_on_y, table["load_y_a"], table["load_y_n_a"])
    error = np.abs(1e6 * vl_load - (ISS2_UA - ISS1_UA))

    # TAIL: what the supply gives and neither load takes leaves through the tail
    tail = supply - table["load_y_a"] - table["load_y_n_a"]
    return {"buf_x1_spread_pct": spread_pct, "buf_x1_vl_error_ua": float(error.max()),
            "buf_x1_tail_ua": float(1e6 * tail.mean())}


def and2(folder: Path) -> dict[str, float]:
    table = read_table(folder / "dc_and2_x1.txt",
                       ("state_a", "state_b", "supply_a", "vy", "vy_n", "load_y_a", "load_y_n_a"))
    states = sorted(zip(table["state_a"].tolist(), table["state_b"].tolist()))
    if states != [(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0)]:
        listed = ", ".join(f"({a:g}, {b:g})" for a, b in states)
        raise PostError(f"dc_and2_x1.txt holds the states (A, B) = {listed}, not the four of two inputs")

    # LOGIC
    output = table["vy"] - table["vy_n"]
    expected = (table["state_a"] == 1) & (table["state_b"] == 1)
    wrong = [f"({a:g}, {b:g})" for a, b, high, want in zip(table["state_a"], table["state_b"], output > 0, expected)
             if high != want]
    if wrong:
        raise PostError(f"and2_x1 gives Y = A & B wrong in the states (A, B) = {', '.join(wrong)}")
    if np.min(np.abs(output)) < 0.1:
        raise PostError("the output of and2_x1 is within 100 mV of balance in one state")

    # STATIC CURRENT AND TAIL
    supply = table["supply_a"]
    tail = supply - table["load_y_a"] - table["load_y_n_a"]
    return {"and2_x1_spread_pct": spread(supply, "and2_x1"), "and2_x1_tail_ua": float(1e6 * tail.mean())}


def figures(folder: Path) -> dict[str, float]:
    return buffer(folder) | and2(folder)


if __name__ == "__main__":
    main("dc", figures)
