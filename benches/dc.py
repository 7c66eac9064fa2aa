import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from post import PostError, main, read_table  # noqa: E402

ISS1_UA = 20.0      # fixture reference, mirrored 1:1 into the tail
ISS2_UA = 22.5      # each PMOS source, 2.25 um against the fixture's 2 um diode
STATE_COUNTS = {2: "four of two", 3: "eight of three"}


def spread(supply: np.ndarray, cell: str) -> float:
    if not np.all(supply > 0):
        raise PostError(f"the supply current of {cell} is not positive in every state: {supply}")
    return float((supply.max() - supply.min()) / supply.mean() * 100)


def two_states(table: dict[str, np.ndarray], name: str) -> tuple[int, int]:
    """Rows of state 0 and state 1 in a table swept over one state source."""
    if sorted(table["v-sweep"]) != [0.0, 1.0]:
        states = ", ".join(f"{state:g}" for state in table["v-sweep"])
        raise PostError(f"{name} holds the states {states}, not 0 and 1")
    return int(np.argmin(table["v-sweep"])), int(np.argmax(table["v-sweep"]))


def buffer(folder: Path, cell: str = "buf_x1", name: str = "dc.txt", scale: float = 1.0) -> dict[str, float]:
    """A buffer's figures; scale is its current against buf_x1's."""
    table = read_table(folder / name, ("v-sweep", "supply_a", "vy", "vy_n", "load_y_a", "load_y_n_a"))
    two_states(table, name)

    # STATIC CURRENT
    supply = table["supply_a"]
    spread_pct = spread(supply, cell)

    # VL-SIDE LOAD
    low_on_y = table["vy"] < table["vy_n"]
    if low_on_y.all() or not low_on_y.any():
        raise PostError("the output does not take both senses over the input states")
    if np.min(np.abs(table["vy"] - table["vy_n"])) < 0.1:
        raise PostError("the output is within 100 mV of balance in one state")
    vl_load = np.where(low_on_y, table["load_y_a"], table["load_y_n_a"])
    error = np.abs(1e6 * vl_load - scale * (ISS2_UA - ISS1_UA))

    # TAIL: what the supply gives and neither load takes leaves through the tail
    tail = supply - table["load_y_a"] - table["load_y_n_a"]
    return {f"{cell}_spread_pct": spread_pct, f"{cell}_vl_error_ua": float(error.max()),
            f"{cell}_tail_ua": float(1e6 * tail.mean())}


def tie(folder: Path) -> dict[str, float]:
    table = read_table(folder / "dc_tie.txt", ("v-sweep", "supply_a", "vy", "vy_n", "load_y_a", "load_y_n_a"))
    if len(table["v-sweep"]) != 1:
        raise PostError(f"dc_tie.txt holds {len(table['v-sweep'])} states, not the tie's one")
    if not table["vy"][0] - table["vy_n"][0] > 0.1:
        raise PostError(f"the tie gives Y {table['vy'][0]:.4f} V and Y_N {table['vy_n'][0]:.4f} V, not Y high by "
                        "100 mV or more")
    supply = table["supply_a"]
    tail = supply - table["load_y_a"] - table["load_y_n_a"]
    error = abs(1e6 * table["load_y_n_a"][0] - (ISS2_UA - ISS1_UA))
    return {"tie_spread_pct": spread(supply, "tie"), "tie_vl_error_ua": float(error),
            "tie_tail_ua": float(1e6 * tail.mean())}


def state_text(state: tuple[float, ...]) -> str:
    return "(" + ", ".join(f"{bit:g}" for bit in state) + ")"


def and_gate(folder: Path, cell: str, inputs: str) -> dict[str, float]:
    """An AND gate's figures over every input state, from a table with a state column for each input."""
    columns = tuple(f"state_{pin.lower()}" for pin in inputs)
    name = f"dc_{cell}.txt"
    table = read_table(folder / name, (*columns, "supply_a", "vy", "vy_n", "load_y_a", "load_y_n_a"))
    rows = [tuple(state) for state in np.column_stack([table[column] for column in columns]).tolist()]
    pins = ", ".join(inputs)
    if sorted(rows) != sorted(itertools.product((0.0, 1.0), repeat=len(inputs))):
        listed = ", ".join(state_text(state) for state in sorted(rows))
        raise PostError(f"{name} holds the states ({pins}) = {listed}, not the {STATE_COUNTS[len(inputs)]} inputs")

    # LOGIC
    output = table["vy"] - table["vy_n"]
    wrong = [state_text(state) for state, high in zip(rows, output > 0) if high != all(state)]
    if wrong:
        raise PostError(f"{cell} gives Y = {' & '.join(inputs)} wrong in the states ({pins}) = {', '.join(wrong)}")
    if np.min(np.abs(output)) < 0.1:
        raise PostError(f"the output of {cell} is within 100 mV of balance in one state")

    # STATIC CURRENT AND TAIL
    supply = table["supply_a"]
    tail = supply - table["load_y_a"] - table["load_y_n_a"]
    return {f"{cell}_spread_pct": spread(supply, cell), f"{cell}_tail_ua": float(1e6 * tail.mean())}


def cmos2fscl(folder: Path) -> dict[str, float]:
    table = read_table(folder / "dc_cmos2fscl.txt", ("v-sweep", "supply_a", "vy", "vy_n", "load_y_a", "load_y_n_a",
                                                     "divider_supply_a", "divider_loads_a"))
    low, high = two_states(table, "dc_cmos2fscl.txt")
    output = table["vy"] - table["vy_n"]
    if not (output[low] < -0.1 and output[high] > 0.1):
        raise PostError(f"cmos2fscl gives {output[low] * 1e3:+.1f} mV with A at 0 V and {output[high] * 1e3:+.1f} mV "
                        "with A at vdd, not Y = A at least 100 mV from balance")

    # TAIL: what the supply gives and neither the loads nor the divider take
    divider = table["divider_supply_a"] - table["divider_loads_a"]
    if not np.all(divider > 0):
        raise PostError(f"the divider of cmos2fscl draws {1e6 * divider.min():.3f} uA, not a positive current")
    supply = table["supply_a"]
    tail = supply - table["load_y_a"] - table["load_y_n_a"] - divider
    return {"cmos2fscl_spread_pct": spread(supply, "cmos2fscl"), "cmos2fscl_supply_ua": float(1e6 * supply.mean()),
            "cmos2fscl_tail_ua": float(1e6 * tail.mean())}


def fscl2cmos(folder: Path) -> dict[str, float]:
    table = read_table(folder / "dc_fscl2cmos.txt", ("v-sweep", "supply_a", "vy", "rail"))
    low, high = two_states(table, "dc_fscl2cmos.txt")
    y_low, y_high = table["vy"][low], table["vy"][high]
    if not (y_low < table["rail"][low] / 2 and y_high > table["rail"][high] / 2):
        raise PostError(f"fscl2cmos gives Y = {y_low:.3f} V with A low and {y_high:.3f} V with A high on a "
                        f"{table['rail'][high]:.2f} V supply, not Y = A")
    supply = table["supply_a"]
    return {"fscl2cmos_spread_pct": spread(supply, "fscl2cmos"), "fscl2cmos_supply_ua": float(1e6 * supply.mean()),
            "fscl2cmos_y_low_v": float(y_low), "fscl2cmos_y_high_v": float(y_high)}


def figures(folder: Path) -> dict[str, float]:
    return (buffer(folder) | and_gate(folder, "and2_x1", "AB") | cmos2fscl(folder) | fscl2cmos(folder)
            | buffer(folder, "buf_x2", "dc_buf_x2.txt", 2.0) | tie(folder) | and_gate(folder, "and3_x1", "ABC"))


if __name__ == "__main__":
    main("dc", figures)
