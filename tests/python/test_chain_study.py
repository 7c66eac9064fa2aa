import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "studies"))
import chain  # noqa: E402
import waveform  # noqa: E402

TIME = np.arange(0, chain.STOP, 1e-12)


def edge(t0, rising):
    step = 0.5 * (1 + np.tanh((TIME - t0) / 30e-12))
    return chain.LOW + (chain.HIGH - chain.LOW) * (step if rising else 1 - step)


def traces(rise, fall):
    """Stage s's Y rises rise * s after the input's rising edge and falls fall * s after its falling edge; Y_N
    mirrors it with its own edges swapped."""
    out = {}
    for stage in range(chain.STAGES + 1):
        y = edge(chain.RISE_AT + stage * rise, True) + edge(chain.FALL_AT + stage * fall, False) - chain.LOW
        y_n = edge(chain.RISE_AT + stage * fall, False) + edge(chain.FALL_AT + stage * rise, True) - chain.LOW
        out[f"Y{stage}"], out[f"Y{stage}_N"] = y, y_n
    return out


@pytest.mark.parametrize("rise, fall", [(200e-12, 150e-12), (150e-12, 200e-12)])
def test_stage_delays_by_output_edge(rise, fall):
    delays = chain.stage_delays(TIME, traces(rise, fall))
    assert delays["rise"] == pytest.approx(rise, abs=1e-12)
    assert delays["fall"] == pytest.approx(fall, abs=1e-12)


@pytest.mark.parametrize("first, second", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_supply_spike_takes_the_larger_edge(first, second):
    levels = traces(200e-12, 200e-12)
    centres = [chain.RISE_AT + chain.MEASURED * 200e-12, chain.FALL_AT + chain.MEASURED * 200e-12]
    current = -45e-6 + sum(size * np.exp(-((TIME - centre) / 100e-12) ** 2) for size, centre in zip((first, second), centres))
    assert chain.supply_spike(TIME, levels, current) == pytest.approx(max(first, second), rel=1e-3)


def test_window_without_points_fails():
    with pytest.raises(chain.StudyError, match="fewer than three points"):
        chain.peak_to_peak(TIME, np.zeros_like(TIME), 2 * chain.STOP)


def test_stage_that_never_switches_fails():
    flat = traces(200e-12, 200e-12)
    flat[f"Y{chain.LAST}"] = np.full_like(TIME, chain.LOW)
    with pytest.raises(waveform.MeasureError):
        chain.stage_delays(TIME, flat)


def test_missing_netlist_and_bad_argument_fail(tmp_path):
    with pytest.raises(chain.StudyError, match="is not built"):
        chain.cell_text(str(tmp_path / "absent.spice"))
    with pytest.raises(chain.StudyError, match="LABEL=PATH"):
        chain.main(["--netlists", str(tmp_path / "absent.spice")])
