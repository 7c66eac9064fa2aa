"""Schematic sizing run of and2_x1 at every corner and temperature; writes doc/sizing_and2_x1.rst."""

import argparse
import datetime
import itertools
import re
import sys
import tempfile
import textwrap
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import buf_x1 as buffer  # noqa: E402
import spice  # noqa: E402
from measure import operating_swing, restoration  # noqa: E402

SCHEMATIC = spice.ROOT / "cells" / "and2_x1" / "and2_x1.cdl"
TEMPS = buffer.TEMPS
ISS1_UA = buffer.ISS1_UA
PAIRS = ("XNA", "XNAN", "XNB", "XNBN", "XNDB")      # XNDB, held off, follows the pairs
PORTS = {pin: pin for pin in ("A", "A_N", "B", "B_N", "Y", "Y_N")}
STATES = tuple(itertools.product((0, 1), repeat=2))
RESTORE_GOAL = 1.9
STUDY_POINT = ("slow_3p00V_125C", 125)      # where restoration is least
STUDY_PAIRS = ((2, 1.6), (3, 1.6), (4, 1.25), (4, 1.3), (4, 1.6))
RUNS = spice.ROOT / "build" / "runs"
WIDTH = 110

# The generator runs behind this paragraph were separate dustack-gen runs with the Makefile's limits, not this script's
LAYOUT = ("A fourth finger on every pair device is what the goal takes, but the layout generator does not build it. "
          "With 200 million z3 units a query, 300 million in all and seed 1, it found no placement of four fingers of "
          "1.3 um on every pair at 39 sites within one query, and with four fingers on the pair A and three of 1.6 um "
          "on B it spent the whole total. Three fingers of 1.6 um build at 33 sites, and at 37 with the held-off "
          "XNDB that gives Y_N the drains that XNBN gives Y (Layout generator, section Even output loads). We keep them and accept a ratio "
          "of A under the goal at the slow corner and 125 C. The restoration rows ask for 1.5.")


class SizingError(RuntimeError):
    pass


# SCHEMATIC

def pair_size(text: str, pairs: tuple[str, ...] = PAIRS) -> tuple[int, float]:
    """Fingers and finger width of the pairs, which must agree over every pair device."""
    sizes = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in pairs:
            width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            fingers = re.search(r"\bm=(\d+)", line)
            sizes[words[0]] = (int(fingers.group(1)) if fingers else 1, width)
    missing = [name for name in pairs if name not in sizes]
    if missing or len(set(sizes.values())) != 1:
        raise SizingError(f"the pair devices differ or are missing: sizes {sorted(set(sizes.values()))}, "
                          f"missing {missing}")
    return sizes.popitem()[1]


def variant(fingers: int, width: float, folder: Path, schematic: Path = SCHEMATIC,
            pairs: tuple[str, ...] = PAIRS) -> Path:
    """A copy of the schematic with every pair device at the given fingers and width."""
    lines = []
    for line in schematic.read_text().splitlines():
        if line.split()[:1] and line.split()[0] in pairs:
            line = re.sub(r"\s+m=\d+", "", line)
            line = re.sub(r"\bw=[0-9.]+u", f"w={width}u", line) + (f" m={fingers}" if fingers > 1 else "")
        lines.append(line)
    path = folder / f"{schematic.stem}_{fingers}x{width}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def cell(schematic: Path, nets: dict[str, str] | None = None) -> str:
    return spice.flat(schematic.stem, "u", {**PORTS, **(nets or {})}, schematic)


# STEP 1: EQUATION (6)

def equation6(process, vdd, temp, high, low, fingers, width):
    """Kn of a pair device at the tail current and the pair size that equation (6) asks for, in um at L 0.45 um.

    Kn is taken as gm^2 / (2 Id W/L) of the pair device with its gate at VH, its drain at VL and Iss1 drawn from
    its source, so that body effect and the kit's mobility model are in it.
    """
    deck = (spice.header(process, vdd, temp) +
            f"X1 D G S VSS sg13_hv_nmos w={width}u l=0.45u m={fingers}\nVG G 0 {high}\nVD D 0 {low}\n"
            f"IT S 0 {ISS1_UA}u\n.control\nop\nlet gm = @n.x1.nsg13_hv_nmos[gm]\nlet id = @n.x1.nsg13_hv_nmos[ids]\n"
            "print gm id\n.endc\n.end\n")
    values = spice.run(deck, RUNS)
    ratio = fingers * width / 0.45
    kn = values["gm"] ** 2 / (2 * values["id"] * ratio)
    aspect = 2 * ISS1_UA * 1e-6 / (kn * (high - low) ** 2)
    return kn, aspect * 0.45


# STEP 3: RESTORATION AND STATES

def transfer(schematic, process, vdd, temp, high, low, swept, pins="AB"):
    """Full-span ratio of one input pair, the others held at their enabling level (high), about the common mode."""
    held = "".join(f"V{pin} {pin} 0 {high}\nV{pin}N {pin}_N 0 {low}\n" for pin in pins if pin != swept)
    nets = {name: name for pin in pins for name in (pin, f"{pin}_N")}
    drive = high - low
    span = 1.5 * drive
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" + cell(schematic, nets) +
            f"VCM CM 0 {(high + low) / 2}\nVID ID 0 0\n"
            f"E{swept} {swept} 0 vol='V(CM)+V(ID)/2'\nE{swept}N {swept}_N 0 vol='V(CM)-V(ID)/2'\n" + held +
            f".control\ndc VID {-span:.4f} {span:.4f} 0.0005\nwrdata transfer.txt v(Y)-v(Y_N)\n.endc\n.end\n")
    data = np.loadtxt(spice.run_folder(deck, RUNS) / "transfer.txt")
    x, y = data[:, 0], data[:, 1]
    swing = operating_swing(x, y, drive)
    ratio, _ = restoration(x, y, swing)
    return ratio


def states(schematic, process, vdd, temp, high, low):
    """Output, own VDD current and inner nodes of the cell in each of its four input states."""
    inputs = "".join(f"B{pin} {pin} 0 v='{low} + {high - low}*V(S{pin})'\n"
                     f"B{pin}N {pin}_N 0 v='{high} - {high - low}*V(S{pin})'\n" for pin in "AB")
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" + cell(schematic, {"VDD": "VDD_CELL"}) +
            "VCELL VDD_CELL 0 {vdd}\nVSA SA 0 0\nVSB SB 0 0\n" + inputs +
            ".control\ndc VSA 0 1 1 VSB 0 1 1\nlet current = -i(VCELL)\nset wr_singlescale\n"
            "wrdata states.txt v(SA) v(SB) v(Y)-v(Y_N) current v(u_N1) v(u_N2)\n.endc\n.end\n")
    data = np.loadtxt(spice.run_folder(deck, RUNS) / "states.txt", ndmin=2)
    rows = {(int(round(row[1])), int(round(row[2]))): row[3:] for row in data}
    if sorted(rows) != sorted(STATES):
        raise SizingError(f"the state run holds {sorted(rows)}")
    wrong = [state for state, row in rows.items() if (row[0] > 0) != (state == (1, 1))]
    if wrong:
        raise SizingError(f"and2_x1 gives the wrong output in the states (A, B) = {wrong}")
    output, current, tail, level2 = np.array([rows[state] for state in STATES]).T
    return dict(swing=float(np.abs(output).min()), current=current.mean(),
                spread=(current.max() - current.min()) / current.mean() * 100,
                tail_node=tail.min(), level2_node=level2.min())


def point(args):
    schematic, corner, temp = args
    process, vdd, _ = spice.CORNERS[corner]
    high, low, _ = buffer.levels(process, vdd, temp)
    fingers, width = pair_size(schematic.read_text())
    kn, width6 = equation6(process, vdd, temp, high, low, fingers, width)
    return dict(corner=corner, temp=temp, vh=high, vl=low, kn=kn * 1e6, width6=width6,
                ratio_a=transfer(schematic, process, vdd, temp, high, low, "A"),
                ratio_b=transfer(schematic, process, vdd, temp, high, low, "B"),
                **states(schematic, process, vdd, temp, high, low))


def study(args):
    """Ratios of A and B at the study point for one pair size."""
    schematic, fingers, width = args
    corner, temp = STUDY_POINT
    process, vdd, _ = spice.CORNERS[corner]
    high, low, _ = buffer.levels(process, vdd, temp)
    return dict(fingers=fingers, width=width,
                ratio_a=transfer(schematic, process, vdd, temp, high, low, "A"),
                ratio_b=transfer(schematic, process, vdd, temp, high, low, "B"))


# NOTE

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {item}".rstrip() for item in row[1:])]
    return lines + [""]


def paragraph(text, number=None):
    # A line that starts with "- " would read as a bullet, so differences are kept on one line, as are units
    text = re.sub(r"(\d) (um|mV|uA|C)\b", "\\1\xa0\\2", text.replace(" - ", "\xa0-\xa0"))
    indents = {} if number is None else dict(initial_indent=f"{number}. ", subsequent_indent="   ")
    return [line.replace("\xa0", " ") for line in textwrap.wrap(text, WIDTH, **indents)]


def note(rows, studied, command, fingers, width):
    typical = next(r for r in rows if (r["corner"], r["temp"]) == ("typ_3p30V_27C", 27))
    hot = next(r for r in rows if (r["corner"], r["temp"]) == STUDY_POINT)
    least = min(rows, key=lambda r: min(r["ratio_a"], r["ratio_b"]))
    least_swing = min(rows, key=lambda r: r["swing"])
    total = fingers * width
    passing = [s for s in studied if min(s["ratio_a"], s["ratio_b"]) >= RESTORE_GOAL]
    smallest = min(passing, key=lambda s: s["fingers"] * s["width"]) if passing else None
    chosen = next(s for s in studied if (s["fingers"], s["width"]) == (fingers, width))
    at_6, at_25 = studied[0], studied[1]

    def remark(size):
        names = {id(at_6): "equation (6)", id(at_25): "2.5 times equation (6)", id(chosen): "schematic"}
        if size is smallest and size is not chosen:
            return f"least for {RESTORE_GOAL}"
        return names.get(id(size), "")

    choice = f"The schematic has {fingers} fingers of {width:g} um ({total:g} um) on every pair device"
    if smallest is chosen:
        choice += f", the least total width in the study that keeps both ratios at or above {RESTORE_GOAL} there."
    elif smallest:
        needed = smallest["fingers"] * smallest["width"]
        choice += (f". The least total width in the study that keeps both ratios at or above {RESTORE_GOAL} there is "
                   f"{needed:g} um ({smallest['fingers']} x {smallest['width']:g} um), "
                   f"{needed / hot['width6']:.0f} times the width of equation (6).")
    else:
        choice += f". No size in the study keeps both ratios at or above {RESTORE_GOAL} there."
    choice += f" At this point it gives A {chosen['ratio_a']:.3f} and B {chosen['ratio_b']:.3f}."

    lines = [
        "Sizing of and2_x1",
        "=================",
        "",
        *paragraph("and2_x1 keeps buf_x1's output section and puts two pairs in series gating on the unit tail "
                   "(thesis, section 3.2, Form II). The pair A is placed at level 2 and the pair B at level 1, and both "
                   "take the FSCL levels unshifted. With B low, XNBN pulls the tail current from Y, so Y is low "
                   "whatever A is. With B high the current reaches the pair A, and A high pulls it from Y_N through "
                   "XNA, so Y is high only when A and B are both high."),
        "",
        *table(("Device", "W / L (um)", "Role"), [
            ("XPS1, XPS2", "2.25 / 1.0", "sources, Iss2 = 22.5 uA each from VBP"),
            ("XPL1, XPL2", "0.5 / 0.6", "loads, gate and drain on VSS"),
            ("XNA, XNAN", f"{fingers} x {width:g} / 0.45", "level 2, pair A, common source N2"),
            ("XNB, XNBN", f"{fingers} x {width:g} / 0.45", "level 1, pair B, common source N1"),
            ("XNDB", f"{fingers} x {width:g} / 0.45", "held off (gate on VSS), drains on Y_N opposite XNBN's on Y"),
            ("XNT", "1.6 / 1.5", f"unit tail, Iss1 = {ISS1_UA:g} uA from VBN"),
        ]),
        "Design steps",
        "------------",
        "",
        *paragraph("We followed the thesis's design steps (sections 2.1.1 and 2.3.1, which section 3.1 carries over "
                   "to complex gates) as the plan adapts them."),
        "",
        *paragraph("Pair size. Equation (6), (W/L) = 2 Iss1 / (Kn Vsw^2), needs Kn of the kit's device. We take it "
                   "as gm^2 / (2 Id W/L) of a pair device carrying Iss1 with its gate at VH and its drain at VL, so "
                   f"that body effect is in it. At typ_3p30V_27C and 27 C this gives Kn = {typical['kn']:.0f} uA/V^2, "
                   f"and with Vsw = {1e3 * (typical['vh'] - typical['vl']):.0f} mV a pair of "
                   f"{typical['width6']:.2f} um at L 0.45 um. At {STUDY_POINT[0]} and {STUDY_POINT[1]} C, where "
                   f"restoration is least, Kn is {hot['kn']:.0f} uA/V^2 and the pair {hot['width6']:.2f} um.", 1),
        *paragraph("Loads and currents. The output section is buf_x1's, sized with equations (19), (20) and (21), so "
                   "the VL branch carries Iss2 - Iss1 = 2.5 uA and the output levels are the library's.", 2),
        *paragraph("Check. Every corner at -40, 27 and 125 C, with the bias fixture of the sign-off configuration "
                   "and the inputs at the output levels of buf_x1 driven by its own levels (a fixed-point run per "
                   "point).", 3),
        *paragraph("Level shift. None. Two levels leave the tail node far above the tail's saturation voltage "
                   "(Results below), so level 1 takes the FSCL levels unshifted, as in buf_x1.", 4),
        "",
        *paragraph(f"Pair size against restoration at {STUDY_POINT[0]} and {STUDY_POINT[1]} C, every pair device "
                   "alike:"),
        "",
        *table(("Pair (fingers x um)", "Total width (um)", "Ratio A", "Ratio B", "Remark"), [
            (f"{s['fingers']} x {s['width']:g}", f"{s['fingers'] * s['width']:.2f}", f"{s['ratio_a']:.3f}",
             f"{s['ratio_b']:.3f}", remark(s)) for s in studied]),
        *paragraph(f"The width of equation (6) gives a ratio of {min(at_6['ratio_a'], at_6['ratio_b']):.2f}, and two "
                   f"and a half times that width {min(at_25['ratio_a'], at_25['ratio_b']):.2f}. The factor of 2.5 "
                   f"that was planned for a ratio of 1.9 reads the ratio as growing with the width. In the square law "
                   "it grows only as the square root of the width, and in the kit's models more slowly still."),
        "",
        *paragraph(choice),
        "",
        *paragraph(LAYOUT),
        "",
        "Results",
        "-------",
        "",
        *paragraph("VH and VL are the output levels of buf_x1 at the point, which drive the inputs. "
                   "The ratio of each input is taken with the other input held high, over the full span of the "
                   "output, from -0.8 to +0.8 of the operating swing. The swing is the least magnitude of "
                   "V(Y) - V(Y_N) over the four input states. The VDD current is the cell's own supply in each state "
                   "(the fixture is not in it), and the spread is its largest less its least over the mean. The tail "
                   "node (N1) and the level-2 node (N2) are the least over the states."),
        "",
        *table(("Corner", "T (C)", "VH (V)", "VL (V)", "Swing (mV)", "Ratio A", "Ratio B", "VDD current (uA)",
                "Spread (%)", "Tail node (V)", "N2 (V)"), [
            (r["corner"], r["temp"], f"{r['vh']:.3f}", f"{r['vl']:.3f}", f"{1e3 * r['swing']:.0f}",
             f"{r['ratio_a']:.3f}", f"{r['ratio_b']:.3f}", f"{1e6 * r['current']:.2f}", f"{r['spread']:.3f}",
             f"{r['tail_node']:.3f}", f"{r['level2_node']:.3f}") for r in rows]),
        *paragraph(f"The least ratio is {min(least['ratio_a'], least['ratio_b']):.3f}, at {least['corner']} and "
                   f"{least['temp']} C, and the least swing {1e3 * least_swing['swing']:.0f} mV, at "
                   f"{least_swing['corner']} and {least_swing['temp']} C."),
        "",
        "Run",
        "---",
        "",
        *paragraph(f"Made by ``{command}`` on {datetime.date.today().isoformat()} from "
                   "``cells/and2_x1/and2_x1.cdl``, with ngspice and the kit's corner models, at schematic level "
                   "without layout."),
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "sizing_and2_x1.rst"))
    args = parser.parse_args()

    fingers, width = pair_size(SCHEMATIC.read_text())
    corner, temp = STUDY_POINT
    process, vdd, _ = spice.CORNERS[corner]
    high, low, _ = buffer.levels(process, vdd, temp)
    _, width6 = equation6(process, vdd, temp, high, low, fingers, width)
    sizes = [(1, round(width6, 2)), (1, round(2.5 * width6, 2))]
    sizes += sorted({*STUDY_PAIRS, (fingers, width)} - set(sizes), key=lambda size: size[0] * size[1])

    points = [(SCHEMATIC, corner, temp) for corner in spice.CORNERS for temp in TEMPS]
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=RUNS) as folder, ProcessPoolExecutor(args.jobs) as pool:
        studied = list(pool.map(study, [(variant(*size, Path(folder)), *size) for size in sizes]))
        rows = list(pool.map(point, points))

    command = " ".join([".venv/bin/python", "benches/sizing/and2_x1.py", *sys.argv[1:]])
    Path(args.out).write_text(note(rows, studied, command, fingers, width))
    least = min(rows, key=lambda r: min(r["ratio_a"], r["ratio_b"]))
    print(f"least ratio {min(least['ratio_a'], least['ratio_b']):.3f} at {least['corner']} {least['temp']} C, "
          f"least swing {1e3 * min(r['swing'] for r in rows):.0f} mV, "
          f"largest spread {max(r['spread'] for r in rows):.3f} %")


if __name__ == "__main__":
    main()
