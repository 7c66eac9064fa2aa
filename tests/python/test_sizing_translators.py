import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("translators", ROOT / "benches" / "sizing" / "translators.py")
translators = importlib.util.module_from_spec(spec)
spec.loader.exec_module(translators)


# SPREAD
def test_spread_matches_hand_calculation():
    # 2 (b - a) / (a + b): 100 and 105 uA give 4.878 %
    assert translators.spread_pct([100e-6, 105e-6]) == pytest.approx(4.878, rel=1e-3)


def test_spread_either_side_of_the_limit():
    # a spread of 5 % from 100 uA needs 105.128 uA
    assert translators.spread_pct([100.0, 105.1]) < 5.0 < translators.spread_pct([100.0, 105.2])


def test_spread_takes_both_orders_alike():
    assert translators.spread_pct([105.2, 100.0]) == translators.spread_pct([100.0, 105.2])
    assert translators.spread_pct([102.0, 100.0, 104.0]) == translators.spread_pct([104.0, 102.0, 100.0])


def test_garbled_supply_fails():
    for currents in ([100.0], [], [100.0, np.nan], [100.0, -2.0], [[100.0, 101.0]]):
        with pytest.raises(MeasureError):
            translators.spread_pct(currents)


# SWING
def test_swing_either_side_of_the_limit():
    assert translators.least_swing((2.101, 1.70), (1.70, 2.30)) * 1e3 == pytest.approx(401)
    assert translators.least_swing((2.099, 1.70), (1.70, 2.30)) * 1e3 == pytest.approx(399)


def test_swing_takes_the_lesser_state_in_either_order():
    assert translators.least_swing((2.30, 1.65), (1.70, 2.29)) == pytest.approx(0.59)
    assert translators.least_swing((2.29, 1.70), (1.65, 2.30)) == pytest.approx(0.59)


def test_swing_of_the_wrong_sense_is_negative():
    assert translators.least_swing((1.65, 2.30), (1.65, 2.30)) == pytest.approx(-0.65)


def test_garbled_swing_fails():
    for high, low in (((2.3, np.nan), (1.7, 2.3)), ((2.3,), (1.7, 2.3)), ((2.3, 1.7, 2.0), (1.7, 2.3))):
        with pytest.raises(MeasureError):
            translators.least_swing(high, low)


# LEVELS
def test_levels_either_side_of_the_limits():
    assert translators.level_margin(2.101, 1.70) > 0 > translators.level_margin(2.099, 1.70)
    assert translators.level_margin(2.30, 1.849) > 0 > translators.level_margin(2.30, 1.851)


def test_levels_take_the_worse_side_in_either_order():
    assert translators.level_margin(2.15, 1.65) == pytest.approx(0.05)
    assert translators.level_margin(2.30, 1.80) == pytest.approx(0.05)


def test_garbled_levels_fail():
    for one, zero in ((np.nan, 1.65), (2.30, np.inf), (1.65, 2.30), (2.0, 2.0)):
        with pytest.raises(MeasureError):
            translators.level_margin(one, zero)


# RAILS
def test_rail_error_either_side_of_the_limit():
    assert translators.rail_error_pct(3.3, 2.971, 0.0) < 10.0 < translators.rail_error_pct(3.3, 2.969, 0.0)
    assert translators.rail_error_pct(3.3, 3.3, 0.329) < 10.0 < translators.rail_error_pct(3.3, 3.3, 0.331)


def test_rail_error_takes_the_worse_state_in_either_order():
    assert translators.rail_error_pct(3.0, 2.97, 0.06) == pytest.approx(2.0)
    assert translators.rail_error_pct(3.0, 2.94, 0.03) == pytest.approx(2.0)


def test_garbled_rails_fail():
    for vdd, high, low in ((0.0, 3.3, 0.0), (-3.3, 3.3, 0.0), (np.nan, 3.3, 0.0), (3.3, np.nan, 0.0)):
        with pytest.raises(MeasureError):
            translators.rail_error_pct(vdd, high, low)


# SETTLING
def decay(settled=1.642, swing=0.612, tau=1e-9, end=4e-9, step=1e-12, sign=1.0):
    time = np.arange(0.0, end + step / 2, step)
    return time, settled + sign * swing * np.exp(-time / tau)


def test_settling_either_side_of_the_limit():
    # exp(-t / 1 ns) is 5.08 % at 2.98 ns and 4.93 % at 3.01 ns
    time, trace = decay()
    assert translators.settling_pct(time, trace, 2.98e-9, 1.642, 0.612) == pytest.approx(5.08, abs=0.01)
    assert translators.settling_pct(time, trace, 3.01e-9, 1.642, 0.612) == pytest.approx(4.93, abs=0.01)


def test_settling_takes_either_direction_alike():
    below = translators.settling_pct(*decay(settled=2.295, sign=-1.0), 3e-9, 2.295, 0.612)
    above = translators.settling_pct(*decay(settled=2.295), 3e-9, 2.295, 0.612)
    assert below == pytest.approx(above)


def test_window_grows_with_the_load():
    assert translators.settling_window(1) == pytest.approx(3e-9)
    assert translators.settling_window(40) == pytest.approx(12.75e-9)
    with pytest.raises(MeasureError):
        translators.settling_window(0.5)


def test_garbled_transient_fails():
    time, trace = decay()
    broken = trace.copy()
    broken[2000] = np.nan
    for arguments in ((time, broken, 3e-9, 1.642, 0.612), (time[::-1], trace[::-1], 3e-9, 1.642, 0.612),
                      (time, trace[:-1], 3e-9, 1.642, 0.612), ([], [], 3e-9, 1.642, 0.612),
                      (time, trace, 5e-9, 1.642, 0.612), (time, trace, 3e-9, 1.642, 0.0),
                      (time, trace, 3e-9, 1.642, -0.612), (time, trace, 3e-9, np.nan, 0.612)):
        with pytest.raises(MeasureError):
            translators.settling_pct(*arguments)


# THRESHOLD
def ramp(end=1.0, step=0.001):
    gate = np.round(np.arange(0.0, end + step / 2, step), 6)
    return gate, 1e-6 * np.clip(gate - 0.5, 0.0, None)


def test_threshold_matches_hand_calculation():
    # 1 uA/V above 0.5 V reaches 0.2 uA at 0.7 V, and 0.2225 uA halfway between two steps
    assert translators.threshold(*ramp(), 0.2e-6) == pytest.approx(0.7, abs=1e-9)
    assert translators.threshold(*ramp(), 0.2225e-6) == pytest.approx(0.7225, abs=1e-9)


def test_threshold_either_side_of_the_sweep_end():
    assert translators.threshold(*ramp(0.701), 0.2e-6) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(MeasureError):
        translators.threshold(*ramp(0.699), 0.2e-6)


def test_threshold_takes_the_first_crossing():
    gate, current = ramp()
    current = np.where(gate > 0.9, 0.0, current)
    assert translators.threshold(gate, current, 0.2e-6) == pytest.approx(0.7, abs=1e-9)


def test_garbled_sweep_fails():
    gate, current = ramp()
    broken = current.copy()
    broken[300] = np.nan
    for arguments in ((gate, broken, 0.2e-6), (gate[::-1], current[::-1], 0.2e-6), (gate, current[:-1], 0.2e-6),
                      ([], [], 0.2e-6), (gate, current + 1e-6, 0.2e-6), (gate, current, 0.0)):
        with pytest.raises(MeasureError):
            translators.threshold(*arguments)


# SCHEMATICS
@pytest.mark.parametrize("cell", ["cmos2fscl", "fscl2cmos"])
def test_schematic_keeps_the_generator_limits(cell):
    for name, model, size in translators.devices(cell):
        assert name in translators.ROLES[cell]
        kind = model.removeprefix("sg13_hv_")
        assert size["l"] >= {"nmos": 0.45, "pmos": 0.40}[kind], name
        assert size["w"] <= {"nmos": 1.6, "pmos": 2.3}[kind], name
        assert size["m"] == int(size["m"]) >= 1, name
    assert len(translators.devices(cell)) == len(translators.ROLES[cell])


@pytest.mark.parametrize("cell", ["cmos2fscl", "fscl2cmos"])
def test_bodies_sit_on_their_rails(cell):
    lines = (ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines()
    for words in (line.split() for line in lines if line.startswith("X")):
        assert words[4] == {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD"}[words[5]], words[0]
