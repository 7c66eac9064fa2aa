import importlib.util
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "hot_restoration.patch"
TEMPS = (-40, 27, 125)


def restore_post():
    spec = importlib.util.spec_from_file_location("restore", ROOT / "benches" / "restore.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ratio(args):
    """The restore bench on a schematic of buf_x1 at one corner and temperature."""
    schematic, corner, temp = args
    process, vdd, _ = spice.CORNERS[corner]
    body = (ROOT / "benches" / "restore.sp").read_text().split("\n", 1)[1]
    deck = (f"restore on a schematic\n.lib cornerMOShv.lib mos_{process}\n.temp {temp}\n.param vdd={vdd}\n"
            + Path(schematic).read_text()
            + "".join(spice.subckt(cell) for cell in spice.instantiated(body) if cell != "buf_x1") + body)
    return corner, temp, restore_post().figures(spice.run_folder(deck))["buf_x1_A_ratio"]


def test_patch_fails_restoration_at_125_c_only(tmp_path):
    # The fault's build rebuilds the layout from the patched schematic; at DC the extracted cell and the
    # schematic agree, so the schematic shows which temperatures the fault breaks
    shutil.copytree(ROOT / "cells" / "buf_x1", tmp_path / "cells" / "buf_x1")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = tmp_path / "cells" / "buf_x1" / "buf_x1.cdl"
    assert patched.read_text() != (ROOT / "cells" / "buf_x1" / "buf_x1.cdl").read_text()

    points = [(str(patched), corner, temp) for corner in spice.CORNERS for temp in TEMPS]
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(ratio, points))
    failing = {temp for _, temp, value in results if value < 1.5}
    assert failing == {125}, results
    assert all(value < 1.5 for _, temp, value in results if temp == 125), results
