import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("sizing_and3", ROOT / "benches" / "sizing" / "and3_x1.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

PAIR_LINES = {
    "XNA": "XNA Y_N A N3 VSS sg13_hv_nmos w=1.6u l=0.45u m=3",
    "XNAN": "XNAN Y A_N N3 VSS sg13_hv_nmos w=1.6u l=0.45u m=3",
    "XNB": "XNB N3 B N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3",
    "XNBN": "XNBN Y B_N N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3",
    "XNC": "XNC N2 C N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3",
    "XNCN": "XNCN Y C_N N1 VSS sg13_hv_nmos w=1.6u l=0.45u m=3",
}


def fake_table(swing=0.6, wrong=()):
    """A state table as the state run returns it: Y high only with A, B and C high, unless the state is in wrong."""
    table = {}
    for state in sizing.STATES:
        high = all(state) != (state in wrong)
        table[state] = {"output": swing if high else -swing, "current": 45e-6, "N1": 1.1, "N2": 1.2, "N3": 1.3,
                        "vdsat": 0.5, "XNCN": 1e-12, "XNC": 2e-12, "XNBN": 3e-12, "XNB": 4e-12}
    return table


def test_pair_size_of_the_schematic():
    assert sizing.pair_size(sizing.SCHEMATIC.read_text()) == (3, 1.6)


@pytest.mark.parametrize("fingers, width", [(4, 1.3), (2, 1.6)])
def test_variant_sets_every_pair_device(tmp_path, fingers, width):
    text = sizing.variant(fingers, width, tmp_path).read_text()
    assert sizing.pair_size(text) == (fingers, width)
    others = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in sizing.PAIRS]
    assert others == [line for line in sizing.SCHEMATIC.read_text().splitlines()
                      if line.split()[:1] and line.split()[0] not in sizing.PAIRS]


@pytest.mark.parametrize("text", [
    "\n".join({**PAIR_LINES, "XNCN": PAIR_LINES["XNCN"].replace("m=3", "m=4")}.values()),
    "\n".join({**PAIR_LINES, "XNB": PAIR_LINES["XNB"].replace("w=1.6u", "w=1.3u")}.values()),
    "\n".join(line for name, line in PAIR_LINES.items() if name != "XNC"),
    "XNT N1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u\n",
], ids=["unequal fingers", "unequal width", "level 1 missing", "none"])
def test_unequal_or_missing_pairs_fail(text):
    assert sizing.pair_size("\n".join(PAIR_LINES.values())) == (3, 1.6)
    with pytest.raises(sizing.SizingError):
        sizing.pair_size(text)


def test_summary_of_a_correct_table():
    result = sizing.summary(fake_table())
    assert result["swing"] == pytest.approx(0.6)
    assert result["spread"] == pytest.approx(0.0)
    assert (result["N1"], result["N2"], result["N3"]) == (1.1, 1.2, 1.3)
    assert result["headroom"] == pytest.approx(0.6)
    assert result["level1_vds"] == pytest.approx(0.1)
    assert (result["off"], result["off_device"]) == (4e-12, "XNB")
    assert result["off_state"][1] == 0


@pytest.mark.parametrize("wrong", [((1, 1, 1),), ((1, 1, 0),), ((0, 0, 0), (0, 1, 1))])
def test_wrong_output_state_fails(wrong):
    with pytest.raises(sizing.SizingError, match="wrong output"):
        sizing.summary(fake_table(wrong=wrong))


def test_missing_state_fails():
    table = fake_table()
    del table[(0, 1, 0)]
    with pytest.raises(sizing.SizingError, match="state run"):
        sizing.summary(table)


def test_choice_prefers_three_fingers_else_the_least_width():
    def size(fingers, width, least):
        return dict(fingers=fingers, width=width, ratio_a=least + 0.05, ratio_b=least, ratio_c=least + 0.02)

    studied = [size(2, 1.6, 1.70), size(3, 1.6, 1.79), size(4, 1.25, 1.81), size(4, 1.3, 1.83)]
    assert sizing.choice(studied) == (4, 1.25)
    studied[1] = size(3, 1.6, 1.80)
    assert sizing.choice(studied) == (3, 1.6)
    assert sizing.choice([size(3, 1.4, 1.81), *studied]) == (3, 1.6)
    assert sizing.choice(studied[:1]) is None


def test_state_run_of_the_schematic():
    table = sizing.state_table(sizing.SCHEMATIC, "tt", 3.3, 27, 2.30, 1.65)
    result = sizing.summary(table)
    assert 0.4 < result["swing"] < 0.7
    assert result["spread"] < 0.1
    assert result["headroom"] > 0 and result["off"] < 1e-9
