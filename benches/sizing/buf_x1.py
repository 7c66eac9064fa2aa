"""Schematic sizing run of buf_x1 at every corner and temperature; writes doc/sizing_buf_x1.rst."""

import argparse
import datetime
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import spice  # noqa: E402
from measure import operating_swing, restoration  # noqa: E402

TEMPS = (-40, 27, 125)
ISS1_UA = 20.0      # reference current of the fixture, mirrored 1:1 into every tail
ISS2_UA = 22.5      # source current: 2.25 um against the fixture's 2 um PMOS diode


PAIR = {}  # pair finger width in place of the schematic's, from --pair
CELL = {"name": "buf_x1", "scale": 1}   # the buffer sized, and its currents against buf_x1's


def flat_cell(tag: str, a: str, a_n: str, y: str, y_n: str, probes: bool = False) -> str:
    return spice.flat(CELL["name"], tag, {"A": a, "A_N": a_n, "Y": y, "Y_N": y_n}, probe_loads=probes, widths=PAIR)


def levels(process, vdd, temp):
    """Output levels of the buffer driven by its own levels, by fixed-point iteration."""
    high, low = 2.4, 1.7
    for _ in range(8):
        deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" + flat_cell("u", "A", "AN", "Y", "YN", True) +
                f"VA A 0 {high}\nVAN AN 0 {low}\n.control\nop\nprint v(Y) v(YN) i(VDD) i(VuXPL1) i(VuXPL2)\n.endc\n.end\n")
        v = spice.run(deck)
        new_high, new_low = v["v(y)"], v["v(yn)"]
        if abs(new_high - high) < 1e-5 and abs(new_low - low) < 1e-5:
            break
        high, low = new_high, new_low
    return high, low, v


def transfer(process, vdd, temp, high, low):
    """DC transfer of the differential input around the common mode; full-span ratio and the half-curve figure."""
    op = high - low
    span = 1.5 * op
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" + flat_cell("u", "A", "AN", "Y", "YN") +
            f"VCM CM 0 {(high + low) / 2}\nVID ID 0 0\nEA A 0 vol='V(CM)+V(ID)/2'\nEAN AN 0 vol='V(CM)-V(ID)/2'\n"
            f".control\ndc VID {-span:.4f} {span:.4f} 0.0005\nwrdata transfer.txt v(Y)-v(YN)\n.endc\n.end\n")
    folder = spice.run_folder(deck)
    data = np.loadtxt(folder / "transfer.txt")
    x, y = data[:, 0], data[:, 1]
    out_op = operating_swing(x, y, op)
    ratio, half = restoration(x, y, out_op)
    return out_op, ratio, half


def chain_delay(process, vdd, temp, fanout, high, low, stages=8):
    """Delay per stage of a chain of the buffer at a fanout, between the crossings of stages 3 and 6."""
    deck = spice.header(process, vdd, temp) + spice.fixture() + "\n"
    deck += f"VIN IN 0 pulse({low} {high} 1n 50p 50p 15n 30n)\nVINN INN 0 pulse({high} {low} 1n 50p 50p 15n 30n)\n"
    deck += flat_cell("s0", "IN", "INN", "Y0", "YN0")
    for i in range(1, stages):
        deck += flat_cell(f"s{i}", f"Y{i-1}", f"YN{i-1}", f"Y{i}", f"YN{i}")
        for k in range(fanout - 1):
            deck += flat_cell(f"l{i}_{k}", f"Y{i-1}", f"YN{i-1}", f"D{i}_{k}", f"DN{i}_{k}")
    deck += (".control\ntran 5p 30n\n"
             "meas tran r3 when v(Y3)=v(YN3) cross=1\nmeas tran r6 when v(Y6)=v(YN6) cross=1\n"
             "meas tran f3 when v(Y3)=v(YN3) cross=2\nmeas tran f6 when v(Y6)=v(YN6) cross=2\n"
             "print r3 r6 f3 f6\n.endc\n.end\n")
    v = spice.run(deck)
    return max(v["r6"] - v["r3"], v["f6"] - v["f3"]) / 3 * 1e12


def point(args):
    corner, temp = args
    process, vdd, _ = spice.CORNERS[corner]
    high, low, v = levels(process, vdd, temp)
    op, ratio, half = transfer(process, vdd, temp, high, low)
    deck_low = v
    vl_load = 1e6 * abs(deck_low["i(vuxpl2)"])
    return dict(corner=corner, temp=temp, vh=high, vl=low, swing=op * 1e3, ratio=ratio, half=half,
                vl_load=vl_load, vl_error=vl_load - CELL["scale"] * (ISS2_UA - ISS1_UA), ivdd=-1e6 * v["i(vdd)"],
                fo1=chain_delay(process, vdd, temp, 1, high, low), fo5=chain_delay(process, vdd, temp, 5, high, low))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "sizing_buf_x1.rst"))
    parser.add_argument("--pair", help="pair finger width in um, in place of the schematic's")
    args = parser.parse_args()
    if args.pair:
        PAIR.update({"XNA": f"{args.pair}u", "XNAN": f"{args.pair}u"})
    points = [(corner, temp) for corner in spice.CORNERS for temp in TEMPS]
    with ProcessPoolExecutor(args.jobs, initializer=PAIR.update, initargs=(PAIR,)) as pool:
        rows = list(pool.map(point, points))
    lines = [
        "buf_x1 at schematic level",
        "=========================",
        "",
        f"Made by ``benches/sizing/buf_x1.py{' --pair ' + args.pair if args.pair else ''}`` on "
        f"{datetime.date.today().isoformat()} from ``cells/buf_x1/buf_x1.cdl``{' with pair fingers of ' + args.pair + ' um' if args.pair else ''} "
        "with the bias fixture of ``signoff/dustack.toml``, ngspice and the kit's corner models, no layout.",
        "The ratio is the operating swing over the input span between the outputs -0.8 and +0.8 of the swing.",
        "The half-curve column is the figure that a bench measuring only from +0.1 to +0.9 of the swing would report.",
        f"The VL-side load carries Iss2 - Iss1 = {ISS2_UA - ISS1_UA:.1f} uA by design. Delays are per stage of a chain, "
        "without wiring.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - T (C)",
        "     - VH (V)",
        "     - VL (V)",
        "     - Swing (mV)",
        "     - Ratio",
        "     - Half-curve",
        "     - VL load (uA)",
        "     - VDD current with the fixture (uA)",
        "     - fo1 (ps)",
        "     - fo5 (ps)",
    ]
    for r in rows:
        lines += [f"   * - {r['corner']}", f"     - {r['temp']}", f"     - {r['vh']:.3f}", f"     - {r['vl']:.3f}",
                  f"     - {r['swing']:.0f}", f"     - {r['ratio']:.2f}", f"     - {r['half']:.2f}",
                  f"     - {r['vl_load']:.2f}", f"     - {r['ivdd']:.1f}", f"     - {r['fo1']:.0f}", f"     - {r['fo5']:.0f}"]
    Path(args.out).write_text("\n".join(lines) + "\n")
    worst = min(rows, key=lambda r: r["ratio"])
    print(f"least ratio {worst['ratio']:.3f} at {worst['corner']} {worst['temp']} C")


if __name__ == "__main__":
    main()
