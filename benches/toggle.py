import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from post import PostError, main, read_table  # noqa: E402

SWING_V = 0.4
RAIL_SHARE = 0.1    # share of VDD within which Y of fscl2cmos must reach each rail


def crossing(frequency, reach, target, goal, lowest) -> float:
    """First frequency at which reach falls below target, interpolated in log frequency from the one below.

    goal names the target and lowest the values at the lowest frequency, for the messages.
    """
    if np.any(np.diff(frequency) <= 0):
        raise PostError("the frequencies do not rise")
    if reach[0] < target:
        raise PostError(f"the lowest frequency, {frequency[0] / 1e6:.4g} MHz, already misses {goal} ({lowest})")
    if np.all(reach >= target):
        raise PostError(f"every frequency up to {frequency[-1] / 1e6:.4g} MHz reaches {goal}, "
                        "so the list stops below the crossing")
    miss = int(np.argmax(reach < target))
    low, high = np.log(frequency[miss - 1:miss + 1])
    share = (reach[miss - 1] - target) / (reach[miss - 1] - reach[miss])
    return float(np.exp(low + share * (high - low)))


def swing_fmax(frequency, positive, negative, kind="peaks") -> float:
    """fmax of a differential output, where either value falls inside +-SWING_V."""
    return crossing(frequency, np.minimum(positive, -negative), SWING_V, f"{SWING_V * 1e3:.0f} mV",
                    f"{kind} {positive[0] * 1e3:+.1f} mV and {negative[0] * 1e3:+.1f} mV")


def rail_fmax(frequency, high, low, rail) -> float:
    """fmax of a CMOS output, where either peak stays further than RAIL_SHARE of VDD from its rail."""
    if not np.all(rail > 0):
        raise PostError(f"the supply is not positive at every frequency: {rail}")
    reach = np.minimum(high, rail - low) / rail
    return crossing(frequency, reach, 1 - RAIL_SHARE, f"within {RAIL_SHARE * 100:.0f} % of each rail",
                    f"Y from {low[0]:.3f} V to {high[0]:.3f} V on {rail[0]:.2f} V")


def same_frequencies(folder: Path, name: str, columns: tuple[str, ...], frequency) -> dict[str, np.ndarray]:
    table = read_table(folder / name, ("frequency_hz", *columns), closed=True)
    if not np.array_equal(table["frequency_hz"], frequency):
        raise PostError(f"{name} and toggle.txt hold different frequencies")
    return table


def figures(folder: Path) -> dict[str, float]:
    table = read_table(folder / "toggle.txt", ("frequency_hz", "positive_v", "negative_v"), closed=True)
    frequency = table["frequency_hz"]
    values = {"buf_x1_fmax_mhz": swing_fmax(frequency, table["positive_v"], table["negative_v"]) / 1e6}

    # AND2_X1
    gate = same_frequencies(folder, "toggle_and2_x1.txt", ("a_positive_v", "a_negative_v", "b_positive_v",
                                                           "b_negative_v"), frequency)
    for pin in "AB":
        fmax = swing_fmax(frequency, gate[f"{pin.lower()}_positive_v"], gate[f"{pin.lower()}_negative_v"])
        values[f"and2_x1_{pin}_fmax_mhz"] = fmax / 1e6

    # CMOS2FSCL
    held = same_frequencies(folder, "toggle_cmos2fscl.txt", ("held_positive_v", "held_negative_v"), frequency)
    fmax = swing_fmax(frequency, held["held_positive_v"], held["held_negative_v"], "held levels")
    values["cmos2fscl_fmax_mhz"] = fmax / 1e6

    # FSCL2CMOS
    output = same_frequencies(folder, "toggle_fscl2cmos.txt", ("high_v", "low_v", "rail_v"), frequency)
    values["fscl2cmos_fmax_mhz"] = rail_fmax(frequency, output["high_v"], output["low_v"], output["rail_v"]) / 1e6

    # BUF_X2
    strong = same_frequencies(folder, "toggle_buf_x2.txt", ("positive_v", "negative_v"), frequency)
    values["buf_x2_fmax_mhz"] = swing_fmax(frequency, strong["positive_v"], strong["negative_v"]) / 1e6

    # AND3_X1
    gate = same_frequencies(folder, "toggle_and3_x1.txt", tuple(f"{pin}_{side}_v" for pin in "abc"
                                                                for side in ("positive", "negative")), frequency)
    for pin in "ABC":
        fmax = swing_fmax(frequency, gate[f"{pin.lower()}_positive_v"], gate[f"{pin.lower()}_negative_v"])
        values[f"and3_x1_{pin}_fmax_mhz"] = fmax / 1e6
    return values


if __name__ == "__main__":
    main("toggle", figures)
