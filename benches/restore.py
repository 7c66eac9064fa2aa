import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from measure import operating_swing, restoration  # noqa: E402
from post import PostError, main, read_table  # noqa: E402


def steering(sweep: np.ndarray, vout: np.ndarray, drive: float) -> tuple[float, float]:
    """Operating swing and full-span ratio of one transfer curve."""
    swing = operating_swing(sweep, vout, drive)
    ratio, _ = restoration(sweep, vout, swing)
    return swing, ratio


def on_the_sweep(folder: Path, name: str, columns: tuple[str, ...], sweep: np.ndarray) -> dict[str, np.ndarray]:
    """A table of a cell that shares restore.txt's sweep."""
    table = read_table(folder / name, ("v-sweep", *columns))
    if not np.array_equal(table["v-sweep"], sweep):
        raise PostError(f"{name} and restore.txt hold different sweeps")
    return table


def buffer(folder: Path) -> tuple[dict[str, float], np.ndarray, float]:
    """buf_x1's figures, with the sweep and the reference's swing VH - VL that the other cells share."""
    table = read_table(folder / "restore.txt", ("v-sweep", "vout", "vh", "vl"))
    high, low = table["vh"], table["vl"]
    if np.ptp(high) > 1e-4 or np.ptp(low) > 1e-4:
        raise PostError("the reference levels VH and VL moved during the sweep")
    drive = float(high[0] - low[0])
    if not drive > 0:
        raise PostError(f"the reference gives VH {high[0]:.4f} V at or below VL {low[0]:.4f} V")

    swing, ratio = steering(table["v-sweep"], table["vout"], drive)
    return {"buf_x1_A_ratio": ratio, "buf_x1_swing_mv": 1e3 * swing}, table["v-sweep"], drive


def and_gate(folder: Path, sweep: np.ndarray, drive: float, cell: str, inputs: str,
             blocked: dict[str, str]) -> dict[str, float]:
    """Ratios and swing of an AND gate from its copies on the sweep: one for each input, swept with the others
    high, and blocked copies that sweep A with the held inputs named in blocked."""
    table = on_the_sweep(folder, f"restore_{cell}.txt", (*(f"{pin.lower()}_vout" for pin in inputs), *blocked),
                         sweep)

    # STEERING INPUTS
    values, swings = {}, []
    for pin in inputs:
        vout = table[f"{pin.lower()}_vout"]
        low, high = np.interp([-drive, drive], sweep, vout)
        if not low < 0 < high:
            raise PostError(f"{cell} from {pin} gives {low * 1e3:+.1f} mV and {high * 1e3:+.1f} mV at the input "
                            "levels, not both output states")
        swing, values[f"{cell}_{pin}_ratio"] = steering(sweep, vout, drive)
        swings.append(swing)

    # BLOCKED COPIES
    for column, held in blocked.items():
        ends = np.interp([-drive, drive], sweep, table[column])
        if not np.all(ends < 0):
            raise PostError(f"{cell} with {held} gives {ends[0] * 1e3:+.1f} mV at A low and {ends[1] * 1e3:+.1f} mV "
                            "at A high, where Y must be low")
        swings.append(float(np.min(np.abs(ends))))
    values[f"{cell}_swing_mv"] = 1e3 * min(swings)
    return values


def and2(folder: Path, sweep: np.ndarray, drive: float) -> dict[str, float]:
    return and_gate(folder, sweep, drive, "and2_x1", "AB", {"off_vout": "B low"})


def and3(folder: Path, sweep: np.ndarray, drive: float) -> dict[str, float]:
    blocked = {"off_b_vout": "B low and C high", "off_c_vout": "B high and C low", "off_bc_vout": "B and C low"}
    return and_gate(folder, sweep, drive, "and3_x1", "ABC", blocked)


def buf_x2(folder: Path, sweep: np.ndarray, drive: float) -> dict[str, float]:
    table = on_the_sweep(folder, "restore_buf_x2.txt", ("vout",), sweep)
    swing, ratio = steering(sweep, table["vout"], drive)
    return {"buf_x2_A_ratio": ratio, "buf_x2_swing_mv": 1e3 * swing}


def tie(folder: Path, sweep: np.ndarray, drive: float) -> dict[str, float]:
    """The tie's swing as B of an and2_x1 sees it, and that and2_x1's swing and ratio from A."""
    table = on_the_sweep(folder, "restore_tie.txt", ("tie", "and2_vout"), sweep)
    held = table["tie"]
    if np.ptp(held) > 1e-3:
        raise PostError(f"the tie's output moved by {np.ptp(held) * 1e3:.2f} mV during the sweep")
    if not held.min() > 0:
        raise PostError(f"the tie gives V(Y) - V(Y_N) = {held.min() * 1e3:+.1f} mV, not Y high")
    vout = table["and2_vout"]
    low, high = np.interp([-drive, drive], sweep, vout)
    if not low < 0 < high:
        raise PostError(f"and2_x1 with B on the tie gives {low * 1e3:+.1f} mV and {high * 1e3:+.1f} mV at the input "
                        "levels of A, not Y = A")
    swing, ratio = steering(sweep, vout, drive)
    return {"tie_swing_mv": 1e3 * float(held.min()), "tie_and2_x1_swing_mv": 1e3 * swing,
            "tie_and2_x1_A_ratio": ratio}


def cmos2fscl(folder: Path) -> dict[str, float]:
    table = read_table(folder / "restore_cmos2fscl.txt", ("v-sweep", "vout"))
    if sorted(table["v-sweep"]) != [0.0, 1.0]:
        states = ", ".join(f"{state:g}" for state in table["v-sweep"])
        raise PostError(f"restore_cmos2fscl.txt holds the states {states}, not 0 and 1")
    output = dict(zip(table["v-sweep"].tolist(), table["vout"].tolist()))
    low, high = output[0.0], output[1.0]
    if not low < 0 < high:
        raise PostError(f"cmos2fscl gives {low * 1e3:+.1f} mV with A at 0 V and {high * 1e3:+.1f} mV with A at vdd, "
                        "not Y = A")
    return {"cmos2fscl_swing_mv": 1e3 * min(high, -low)}


def figures(folder: Path) -> dict[str, float]:
    values, sweep, drive = buffer(folder)
    return (values | and2(folder, sweep, drive) | cmos2fscl(folder) | buf_x2(folder, sweep, drive)
            | tie(folder, sweep, drive) | and3(folder, sweep, drive))


if __name__ == "__main__":
    main("restore", figures)
