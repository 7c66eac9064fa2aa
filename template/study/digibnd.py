import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
OUT = ROOT / "build" / "study" / "digibnd"
CELLS = {"buf_x1": None, "tap": None, "fill_2": 2}

# The DigiBnd variant lowers the NWell to its relaxed spacing from the ring (NW.f1.digibnd 0.24 um) and the PMOS
# band to its relaxed enclosure (0.31 um). The band then starts one track lower, the middle channel keeps one free
# track beside VBP, and the row loses one track.
VARIANT = {
    "tracks = 23\n": "tracks = 22\n",
    "vdd_track = 23": "vdd_track = 22",
    "digibnd = false": "digibnd = true",
    "activ_bottom = 6.57": "activ_bottom = 6.15",
    "gate_tracks = [13, 14, 15]": "gate_tracks = [13, 14]",
    "tracks = [7, 8, 9, 10, 11, 13, 15]": "tracks = [7, 8, 9, 10, 11, 13]",
    "tracks = [5, 16]": "tracks = [5, 15]",
    "nwell_bottom = 5.81": "nwell_bottom = 5.43",
    "nwell_overhang = 0.77": "nwell_overhang = 0.39",
    "pmos_psd = [6.17, 9.27]": "pmos_psd = [5.75, 8.85]",
}


def run_drc(gds: Path, cell: str, folder: Path) -> str:
    log = subprocess.run(["python3",
                          str(KIT / "libs.tech/klayout/tech/drc/run_drc.py"), f"--path={gds}", f"--topcell={cell}",
                          f"--run_dir={folder}", "--no_density"], capture_output=True, text=True)
    log = log.stdout + log.stderr
    if "No DRC violations" in log:
        return "clean"
    found = re.search(r"Violated rules are : (\{.*\})", log)
    return f"violations {found.group(1)}" if found else "DRC did not finish"


def main():
    base = (ROOT / "template" / "dustack.toml").read_text()
    variant = base
    for old, new in VARIANT.items():
        if old not in variant:
            raise SystemExit(f"the template no longer holds '{old.strip()}'")
        variant = variant.replace(old, new)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "digibnd.toml").write_text(variant)
    lines = []
    for name, template in (("without DigiBnd", ROOT / "template" / "dustack.toml"), ("with DigiBnd", OUT / "digibnd.toml")):
        tracks = int(re.search(r"^tracks = (\d+)", template.read_text(), re.M).group(1))
        for cell, sites in CELLS.items():
            folder = OUT / name.replace(" ", "_") / cell
            folder.mkdir(parents=True, exist_ok=True)
            command = [str(ROOT / "build/generator/dustack-gen"), "--cell", cell, "--cdl", str(ROOT / f"cells/{cell}/{cell}.cdl"),
                       "--template", str(template), "--kit", str(KIT), "--gds", str(folder / f"{cell}.gds"),
                       "--lef", str(folder / f"{cell}.lef"), "--solver", str(folder)]
            if sites:
                command += ["--sites", str(sites)]
            built = subprocess.run(command, capture_output=True, text=True)
            if built.returncode != 0:
                lines.append(f"{name}, {tracks} tracks, {cell}: not built: {built.stderr.strip()}")
                continue
            width = re.search(r"(\d+) sites", built.stdout).group(1)
            lines.append(f"{name}, {tracks} tracks, {cell}: {width} sites, {run_drc(folder / f'{cell}.gds', cell, folder / 'drc')}")
            print(lines[-1], flush=True)
    (OUT / "report.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
