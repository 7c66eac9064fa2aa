import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("sizing_and2", ROOT / "benches" / "sizing" / "and2_x1.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_pair_size_of_the_schematic():
    assert sizing.pair_size(sizing.SCHEMATIC.read_text()) == (3, 1.6)


@pytest.mark.parametrize("fingers, width", [(4, 1.3), (1, 0.48)])
def test_variant_sets_every_pair_device(tmp_path, fingers, width):
    text = sizing.variant(fingers, width, tmp_path).read_text()
    assert sizing.pair_size(text) == (fingers, width)
    others = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in sizing.PAIRS]
    assert others == [line for line in sizing.SCHEMATIC.read_text().splitlines()
                      if line.split()[:1] and line.split()[0] not in sizing.PAIRS]


@pytest.mark.parametrize("text", [
    "XNA Y_N A N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=3\nXNAN Y A_N N2 VSS sg13_hv_nmos w=1.6u l=0.45u m=2\n",
    "XNT N1 VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u\n",
], ids=["unequal", "none"])
def test_unequal_or_missing_pairs_fail(text):
    with pytest.raises(sizing.SizingError):
        sizing.pair_size(text)
