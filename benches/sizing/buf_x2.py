"""Schematic sizing run of buf_x2 beside buf_x1 at every corner and temperature; writes doc/sizing_buf_x2.rst."""

import argparse
import datetime
import importlib.util
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("buf_x1_sizing", HERE / "buf_x1.py")
unit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(unit)
spice = unit.spice


def point(args):
    corner, temp = args
    process, vdd, _ = spice.CORNERS[corner]
    unit.CELL.update(name="buf_x1", scale=1)
    unit_high, unit_low, _ = unit.levels(process, vdd, temp)
    unit.CELL.update(name="buf_x2", scale=2)
    row = unit.point(args)
    return row | {"unit_vh": unit_high, "unit_vl": unit_low}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "sizing_buf_x2.rst"))
    args = parser.parse_args()
    points = [(corner, temp) for corner in spice.CORNERS for temp in unit.TEMPS]
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(point, points))
    spread_vh = max(r["vh"] for r in rows) - min(r["vh"] for r in rows)
    spread_vl = max(r["vl"] for r in rows) - min(r["vl"] for r in rows)
    worst = max(max(abs(r["vh"] - r["unit_vh"]), abs(r["vl"] - r["unit_vl"])) for r in rows)
    heads = ["Corner", "T (C)", "VH (V)", "VL (V)", "VH - buf_x1's (mV)", "VL - buf_x1's (mV)", "Swing (mV)", "Ratio",
             "VL load (uA)", "VDD current with the fixture (uA)", "fo1 (ps)", "fo5 (ps)"]
    lines = [
        "buf_x2 at schematic level",
        "=========================",
        "",
        f"Made by ``benches/sizing/buf_x2.py`` on {datetime.date.today().isoformat()} from "
        "``cells/buf_x2/buf_x2.cdl`` and ``cells/buf_x1/buf_x1.cdl`` with the bias fixture of "
        "``signoff/dustack.toml``, ngspice and the kit's corner models, no layout. Each level is the fixed point of "
        "the cell driven by its own levels. The VL-side load carries 2 (Iss2 - Iss1) = "
        f"{2 * (unit.ISS2_UA - unit.ISS1_UA):.1f} uA by design. Delays are per stage of a chain of buf_x2, without "
        "wiring.",
        "",
        f"Over the nine points VH spans {spread_vh * 1e3:.0f} mV and VL {spread_vl * 1e3:.0f} mV, and buf_x2's levels "
        f"lie at most {worst * 1e3:.3f} mV from buf_x1's.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    lines += [("   * - " if index == 0 else "     - ") + head for index, head in enumerate(heads)]
    for r in rows:
        cells = [r["corner"], f"{r['temp']}", f"{r['vh']:.3f}", f"{r['vl']:.3f}",
                 f"{(r['vh'] - r['unit_vh']) * 1e3:.3f}", f"{(r['vl'] - r['unit_vl']) * 1e3:.3f}",
                 f"{r['swing']:.0f}", f"{r['ratio']:.2f}", f"{r['vl_load']:.2f}", f"{r['ivdd']:.1f}",
                 f"{r['fo1']:.0f}", f"{r['fo5']:.0f}"]
        lines += [("   * - " if index == 0 else "     - ") + cell for index, cell in enumerate(cells)]
    Path(args.out).write_text("\n".join(lines) + "\n")
    least = min(rows, key=lambda r: r["ratio"])
    print(f"least ratio {least['ratio']:.3f} at {least['corner']} {least['temp']} C; levels within "
          f"{worst * 1e3:.3f} mV of buf_x1's")


if __name__ == "__main__":
    main()
