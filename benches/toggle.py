import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from post import PostError, main, read_table  # noqa: E402

SWING_V = 0.4


def crossing(frequency, positive, negative) -> float:
    """First frequency at which either peak of the output falls inside +-SWING_V, interpolated in log frequency."""
    if np.any(np.diff(frequency) <= 0):
        raise PostError("the frequencies do not rise")
    reach = np.minimum(positive, -negative)
    if reach[0] < SWING_V:
        raise PostError(f"the lowest frequency, {frequency[0] / 1e6:.4g} MHz, already misses {SWING_V * 1e3:.0f} mV "
                        f"(peaks {positive[0] * 1e3:+.1f} mV and {negative[0] * 1e3:+.1f} mV)")
    if np.all(reach >= SWING_V):
        raise PostError(f"every frequency up to {frequency[-1] / 1e6:.4g} MHz reaches {SWING_V * 1e3:.0f} mV, "
                        "so the list stops below the crossing")
    miss = int(np.argmax(reach < SWING_V))
    low, high = np.log(frequency[miss - 1:miss + 1])
    share = (reach[miss - 1] - SWING_V) / (reach[miss - 1] - reach[miss])
    return float(np.exp(low + share * (high - low)))


def figures(folder: Path) -> dict[str, float]:
    table = read_table(folder / "toggle.txt", ("frequency_hz", "positive_v", "negative_v"), closed=True)
    fmax = crossing(table["frequency_hz"], table["positive_v"], table["negative_v"])
    values = {"buf_x1_fmax_mhz": fmax / 1e6}

    # AND2_X1
    gate = read_table(folder / "toggle_and2_x1.txt", ("frequency_hz", "a_positive_v", "a_negative_v",
                                                      "b_positive_v", "b_negative_v"), closed=True)
    if not np.array_equal(gate["frequency_hz"], table["frequency_hz"]):
        raise PostError("toggle_and2_x1.txt and toggle.txt hold different frequencies")
    for pin in "AB":
        fmax = crossing(gate["frequency_hz"], gate[f"{pin.lower()}_positive_v"], gate[f"{pin.lower()}_negative_v"])
        values[f"and2_x1_{pin}_fmax_mhz"] = fmax / 1e6
    return values


if __name__ == "__main__":
    main("toggle", figures)
