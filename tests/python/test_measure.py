import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "lib"))
from measure import MeasureError, operating_swing, restoration  # noqa: E402
import spice  # noqa: E402


def tanh_curve(swing, scale, points=4001):
    x = np.linspace(-1.0, 1.0, points)
    return x, swing * np.tanh(x / scale)


def test_ratio_matches_hand_calculation():
    # y = S tanh(x / a) reaches +-0.8 S at x = +-a atanh(0.8), a span of 2.1972 a: S = 0.6, a = 0.1 gives 2.731.
    # The half curve spans a (atanh(0.9) - atanh(0.1)) = 1.3719 a and reads 4.373, 1.6 times as much.
    ratio, half = restoration(*tanh_curve(0.6, 0.1), 0.6)
    assert ratio == pytest.approx(2.731, rel=2e-3)
    assert half == pytest.approx(4.373, rel=2e-3)


def test_steeper_pair_restores_more():
    steep, _ = restoration(*tanh_curve(0.6, 0.1), 0.6)
    shallow, _ = restoration(*tanh_curve(0.6, 0.2), 0.6)
    assert steep > shallow
    assert steep == pytest.approx(2 * shallow, rel=5e-3)


def test_just_below_and_above_the_limit():
    # a = S / (1.5 x 2.1972) puts the ratio at 1.5; 1 % of slope either side lands either side of it
    scale = 0.6 / (1.5 * 2 * np.arctanh(0.8))
    low, _ = restoration(*tanh_curve(0.6, scale * 1.01), 0.6)
    high, _ = restoration(*tanh_curve(0.6, scale * 0.99), 0.6)
    assert low < 1.5 < high


def test_falling_curve_fails():
    x, y = tanh_curve(0.6, 0.1)
    with pytest.raises(MeasureError):
        restoration(x, -y, 0.6)


def test_sweep_short_of_the_swing_fails():
    x, y = tanh_curve(0.6, 0.1)
    with pytest.raises(MeasureError):
        restoration(x[1800:2200], y[1800:2200], 0.6)


def test_garbled_curve_fails():
    x, y = tanh_curve(0.6, 0.1)
    y[100] = np.nan
    with pytest.raises(MeasureError):
        restoration(x, y, 0.6)
    with pytest.raises(MeasureError):
        restoration([], [], 0.6)


def test_ngspice_error_fails(tmp_path):
    deck = "broken deck\nX1 a b nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_printed_values_are_read(tmp_path):
    deck = "divider\nV1 a 0 3\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert spice.run(deck, tmp_path)["v(b)"] == pytest.approx(2.0)


def test_swing_takes_the_lesser_state_in_either_order():
    x = np.linspace(-1.0, 1.0, 201)
    high_first = np.where(x > 0, 0.62, -0.55) * np.minimum(1, np.abs(x) / 0.2)
    low_first = np.where(x > 0, 0.55, -0.62) * np.minimum(1, np.abs(x) / 0.2)
    assert operating_swing(x, high_first, 0.6) == pytest.approx(0.55)
    assert operating_swing(x, low_first, 0.6) == pytest.approx(0.55)


def test_swing_beyond_the_sweep_fails():
    x, y = tanh_curve(0.6, 0.1)
    with pytest.raises(MeasureError):
        operating_swing(x, y, 1.5)


def test_flat_joins_continuation_lines(tmp_path):
    cdl = tmp_path / "cont.cdl"
    cdl.write_text(".SUBCKT cont A Y VDD VSS VBN VBP\nXN1 Y A VSS VSS sg13_hv_nmos\n+ w=1.6u l=0.45u\n.ENDS\n")
    assert "XuXN1 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u" in spice.flat("cont", "u", {"A": "A", "Y": "Y"}, cdl)
