"""Schematic sizing run of and3_x1 at every corner and temperature; writes doc/sizing_and3_x1.rst."""

import argparse
import datetime
import itertools
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import and2_x1 as two  # noqa: E402
import buf_x1 as buffer  # noqa: E402
import spice  # noqa: E402

SCHEMATIC = spice.ROOT / "cells" / "and3_x1" / "and3_x1.cdl"
TEMPS = buffer.TEMPS
ISS1_UA = buffer.ISS1_UA
INPUTS = "ABC"
PAIRS = ("XNA", "XNAN", "XNB", "XNBN", "XNC", "XNCN")
PORTS = {name: name for pin in INPUTS for name in (pin, f"{pin}_N")} | {"Y": "Y", "Y_N": "Y_N"}
STATES = tuple(itertools.product((0, 1), repeat=3))
OFF_SIDE = {"XNCN": ("C", 1), "XNC": ("C", 0), "XNBN": ("B", 1), "XNB": ("B", 0)}   # the input that puts VL on the gate
RESTORE_GOAL = 1.8
PREFERRED = (3, 1.6)        # a fourth finger widens the layout
STUDY_POINT = two.STUDY_POINT
STUDY_PAIRS = ((2, 1.6), (3, 1.6), (4, 1.25), (4, 1.3), (4, 1.6))
TAIL_VDSAT = "@n.xuxnt.nsg13_hv_nmos[vdss]"
RUNS = two.RUNS
SizingError = two.SizingError


# SCHEMATIC

def pair_size(text: str) -> tuple[int, float]:
    return two.pair_size(text, PAIRS)


def variant(fingers: int, width: float, folder: Path) -> Path:
    return two.variant(fingers, width, folder, SCHEMATIC, PAIRS)


def choice(studied: list[dict]) -> tuple[int, float] | None:
    """Three fingers of 1.6 um if they meet the goal for every input, else the least total width that does."""
    passing = [(s["fingers"], s["width"]) for s in studied if least_ratio(s) >= RESTORE_GOAL]
    if PREFERRED in passing:
        return PREFERRED
    return min(passing, key=lambda size: (size[0] * size[1], size[0]), default=None)


def least_ratio(row: dict) -> float:
    return min(row[f"ratio_{pin.lower()}"] for pin in INPUTS)


# STEP 3: RESTORATION AND STATES

def ratios(schematic, process, vdd, temp, high, low):
    return {f"ratio_{pin.lower()}": two.transfer(schematic, process, vdd, temp, high, low, pin, INPUTS)
            for pin in INPUTS}


def state_table(schematic, process, vdd, temp, high, low):
    """Output, own VDD current, inner nodes and off-side currents of the cell in each of its eight input states."""
    inputs = "".join(f"B{pin} {pin} 0 v='{low} + {high - low}*V(S{pin})'\n"
                     f"B{pin}N {pin}_N 0 v='{high} - {high - low}*V(S{pin})'\n" for pin in INPUTS)
    probes = " ".join(f"i(Vu{device})" for device in OFF_SIDE)
    sweeps = "".join(f"alter VSC dc={level}\ndc VSA 0 1 1 VSB 0 1 1\nlet current = -i(VCELL)\n"
                     f"wrdata states{level}.txt v(SA) v(SB) v(SC) v(Y)-v(Y_N) current v(u_N1) v(u_N2) v(u_N3) "
                     f"{TAIL_VDSAT} {probes}\n" for level in (0, 1))
    cell = spice.flat(schematic.stem, "u", {**PORTS, "VDD": "VDD_CELL"}, schematic, probe_sources=tuple(OFF_SIDE))
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" + cell +
            f"VCELL VDD_CELL 0 {vdd}\nVSA SA 0 0\nVSB SB 0 0\nVSC SC 0 0\n" + inputs +
            f".control\nset wr_singlescale\nsave all {TAIL_VDSAT}\n" + sweeps + ".endc\n.end\n")
    folder = spice.run_folder(deck, RUNS)
    data = np.vstack([np.loadtxt(folder / f"states{level}.txt", ndmin=2) for level in (0, 1)])
    names = ("output", "current", "N1", "N2", "N3", "vdsat", *OFF_SIDE)
    return {tuple(int(round(bit)) for bit in row[1:4]): dict(zip(names, row[4:])) for row in data}


def summary(table: dict) -> dict:
    """Swing, VDD current and its spread, least inner nodes and largest off-side current over the eight states."""
    if sorted(table) != sorted(STATES):
        raise SizingError(f"the state run holds {sorted(table)}")
    wrong = [state for state in STATES if (table[state]["output"] > 0) != all(state)]
    if wrong:
        raise SizingError(f"and3_x1 gives the wrong output in the states (A, B, C) = {wrong}")

    current = np.array([table[state]["current"] for state in STATES])
    off = max((abs(table[state][device]), device, state) for state in STATES
              for device, (pin, level) in OFF_SIDE.items() if state[INPUTS.index(pin)] == level)
    return dict(swing=min(abs(table[state]["output"]) for state in STATES), current=current.mean(),
                spread=(current.max() - current.min()) / current.mean() * 100,
                **{node: min(table[state][node] for state in STATES) for node in ("N1", "N2", "N3")},
                level1_vds=min(table[state]["N2"] - table[state]["N1"] for state in STATES if state[1:] == (1, 1)),
                headroom=min(table[state]["N1"] - table[state]["vdsat"] for state in STATES),
                off=off[0], off_device=off[1], off_state=off[2])


def point(args):
    schematic, corner, temp = args
    process, vdd, _ = spice.CORNERS[corner]
    high, low, _ = buffer.levels(process, vdd, temp)
    fingers, width = pair_size(schematic.read_text())
    kn, width6 = two.equation6(process, vdd, temp, high, low, fingers, width)
    return dict(corner=corner, temp=temp, vh=high, vl=low, kn=kn * 1e6, width6=width6,
                **ratios(schematic, process, vdd, temp, high, low),
                **summary(state_table(schematic, process, vdd, temp, high, low)))


def study(args):
    """Ratios of A, B and C at the study point for one pair size."""
    schematic, fingers, width, high, low = args
    process, vdd, _ = spice.CORNERS[STUDY_POINT[0]]
    return dict(fingers=fingers, width=width, **ratios(schematic, process, vdd, STUDY_POINT[1], high, low))


# NOTE

def note(rows, studied, command, fingers, width):
    table, paragraph = two.table, two.paragraph
    typical = next(r for r in rows if (r["corner"], r["temp"]) == ("typ_3p30V_27C", 27))
    hot = next(r for r in rows if (r["corner"], r["temp"]) == STUDY_POINT)
    least = min(rows, key=least_ratio)
    least_swing = min(rows, key=lambda r: r["swing"])
    least_tail = min(rows, key=lambda r: r["N1"])
    least_headroom = min(rows, key=lambda r: r["headroom"])
    leakiest = max(rows, key=lambda r: r["off"])
    chosen = next(s for s in studied if (s["fingers"], s["width"]) == (fingers, width))
    wanted = choice(studied)
    total = fingers * width

    def remark(size):
        key = (size["fingers"], size["width"])
        marks = ["schematic"] if key == (fingers, width) else []
        if key == (2, 1.6):
            marks.append("template study")
        if key == two.pair_size(two.SCHEMATIC.read_text()):
            marks.append("and2_x1")
        if key == wanted and key != (fingers, width):
            marks.append(f"least for {RESTORE_GOAL}")
        return ", ".join(marks)

    text = f"The schematic has {fingers} fingers of {width:g} um ({total:g} um) on every pair device"
    if wanted == (fingers, width) == PREFERRED:
        text += (f". They keep every ratio at or above {RESTORE_GOAL} there, so the cell needs no fourth finger, which "
                 "would widen its layout.")
    elif wanted == (fingers, width):
        text += f", the least total width in the study that keeps every ratio at or above {RESTORE_GOAL} there."
    elif wanted:
        text += (f". The study asks for {wanted[0]} x {wanted[1]:g} um, the least total width that keeps every ratio "
                 f"at or above {RESTORE_GOAL} there.")
    else:
        text += f". No size in the study keeps every ratio at or above {RESTORE_GOAL} there."
    text += (f" At this point it gives A {chosen['ratio_a']:.3f}, B {chosen['ratio_b']:.3f} and "
             f"C {chosen['ratio_c']:.3f}.")
    for size in studied:
        if least_ratio(size) < RESTORE_GOAL:
            pin = min(INPUTS, key=lambda pin: size[f"ratio_{pin.lower()}"])
            text += f" With {size['fingers']} x {size['width']:g} um, {pin} reaches only {least_ratio(size):.3f}."

    why = ""
    if leakiest["off_device"] == "XNCN" and leakiest["off_state"][1:] == (1, 1):
        why = (f" With B and C high, XNC carries the tail current with only {1e3 * leakiest['level1_vds']:.0f} mV "
               "across it there, which takes N1 lowest over the states and so opens XNCN the most.")

    def state(bits):
        words = [f"{pin} {'high' if bit else 'low'}" for pin, bit in zip(INPUTS, bits)]
        return ", ".join(words[:-1]) + " and " + words[-1]

    lines = [
        "Sizing of and3_x1",
        "=================",
        "",
        *paragraph("and3_x1 keeps buf_x1's output section and puts three pairs in series gating on the unit tail "
                   "(thesis, section 3.2, Form II). The pair A is placed at level 3, B at level 2 and C at level 1, "
                   "and all three take the FSCL levels unshifted. With C low, XNCN pulls the tail current from Y. With "
                   "C high and B low, XNBN pulls it from Y. Only with B and C both high does the current reach the "
                   "pair A, and A high pulls it from Y_N through XNA, so Y is high only when A, B and C are all high."),
        "",
        *table(("Device", "W / L (um)", "Role"), [
            ("XPS1, XPS2", "2.25 / 1.0", "sources, Iss2 = 22.5 uA each from VBP"),
            ("XPL1, XPL2", "0.5 / 0.6", "loads, gate and drain on VSS"),
            ("XNA, XNAN", f"{fingers} x {width:g} / 0.45", "level 3, pair A, common source N3"),
            ("XNB, XNBN", f"{fingers} x {width:g} / 0.45", "level 2, pair B, common source N2"),
            ("XNC, XNCN", f"{fingers} x {width:g} / 0.45", "level 1, pair C, common source N1"),
            ("XPCY", "1.0 / 1.1", "gate on Y_N, source, drain and well on VDD, for the drains of XNBN and XNCN "
                                          "on Y"),
            ("XNT", "1.6 / 1.5", f"unit tail, Iss1 = {ISS1_UA:g} uA from VBN"),
        ]),
        "Design steps",
        "------------",
        "",
        *paragraph("We followed the design steps of and2_x1 (``sizing_and2_x1.rst``) with one more level."),
        "",
        *paragraph("Pair size. Equation (6) with Kn taken from a pair device carrying Iss1, its gate at VH and its "
                   f"drain at VL, gives Kn = {typical['kn']:.0f} uA/V^2 and a pair of {typical['width6']:.2f} um at "
                   f"L 0.45 um at typ_3p30V_27C and 27 C, and {hot['kn']:.0f} uA/V^2 and {hot['width6']:.2f} um at "
                   f"{STUDY_POINT[0]} and {STUDY_POINT[1]} C. and2_x1 showed that this width restores far too little, "
                   "so the pair size was set by the study below.", 1),
        *paragraph("Loads and currents. The output section is buf_x1's, so the VL branch carries Iss2 - Iss1 = 2.5 uA "
                   "and the output levels are the library's.", 2),
        *paragraph("Check. Every corner at -40, 27 and 125 C, with the bias fixture of the sign-off configuration "
                   "and the inputs at the output levels of buf_x1 driven by its own levels (a fixed-point run per "
                   "point).", 3),
        *paragraph(f"Level shift. None. The tail node stays at {least_tail['N1']:.3f} V or more over every state, "
                   "corner and temperature. Its least margin over the tail's saturation voltage (vdss of the "
                   f"model) is {least_headroom['headroom']:.3f} V, at {least_headroom['corner']} and "
                   f"{least_headroom['temp']} C, so level 1 takes the FSCL levels unshifted and the cell keeps the "
                   "unit tail on VBN.", 4),
        "",
        *paragraph(f"Pair size against restoration at {STUDY_POINT[0]} and {STUDY_POINT[1]} C, every pair device "
                   f"alike, against the goal of a ratio of {RESTORE_GOAL} for every input:"),
        "",
        *table(("Pair (fingers x um)", "Total width (um)", "Ratio A", "Ratio B", "Ratio C", "Remark"), [
            (f"{s['fingers']} x {s['width']:g}", f"{s['fingers'] * s['width']:.2f}", f"{s['ratio_a']:.3f}",
             f"{s['ratio_b']:.3f}", f"{s['ratio_c']:.3f}", remark(s)) for s in studied]),
        *paragraph(text),
        "",
        "Results",
        "-------",
        "",
        *paragraph("VH and VL are the output levels of buf_x1 at the point, which drive the inputs. The ratio of each "
                   "input is taken with the other two held high, over the full span of the output, from -0.8 to +0.8 "
                   "of the operating swing. The swing is the least magnitude of V(Y) - V(Y_N) over the eight input "
                   "states, and the run fails if any state gives the wrong output. The VDD current is the cell's own "
                   "supply in each state (the fixture is not in it), and the spread is its largest less its least "
                   "over the mean. N1 (the tail node), N2 and N3 are the least over the states."),
        "",
        *paragraph("The off-side current is the current that the off device of level 1 or level 2 still carries, "
                   "with its gate at VL (XNCN with C high, XNC with C low, XNBN with B high, XNB with B low), the "
                   "largest over the states, in nA and in parts per million of the 20 uA tail."),
        "",
        *table(("Corner", "T (C)", "VH (V)", "VL (V)", "Swing (mV)", "Ratio A", "Ratio B", "Ratio C",
                "VDD current (uA)", "Spread (%)", "N1 (V)", "N2 (V)", "N3 (V)", "Off-side (nA)",
                "Off-side (ppm)"), [
            (r["corner"], r["temp"], f"{r['vh']:.3f}", f"{r['vl']:.3f}", f"{1e3 * r['swing']:.0f}",
             f"{r['ratio_a']:.3f}", f"{r['ratio_b']:.3f}", f"{r['ratio_c']:.3f}", f"{1e6 * r['current']:.2f}",
             f"{r['spread']:.3f}", f"{r['N1']:.3f}", f"{r['N2']:.3f}", f"{r['N3']:.3f}", f"{1e9 * r['off']:.3f}",
             f"{1e6 * r['off'] / (ISS1_UA * 1e-6):.1f}") for r in rows]),
        *paragraph(f"The least ratio is {least_ratio(least):.3f}, at {least['corner']} and {least['temp']} C, and the "
                   f"least swing {1e3 * least_swing['swing']:.0f} mV, at {least_swing['corner']} and "
                   f"{least_swing['temp']} C. The least tail node is {least_tail['N1']:.3f} V, at "
                   f"{least_tail['corner']} and {least_tail['temp']} C. The largest off-side current is "
                   f"{1e9 * leakiest['off']:.3f} nA ({1e6 * leakiest['off'] / (ISS1_UA * 1e-6):.1f} ppm of the "
                   f"tail), in {leakiest['off_device']} with {state(leakiest['off_state'])}, at {leakiest['corner']} "
                   f"and {leakiest['temp']} C.{why}"),
        "",
        "Run",
        "---",
        "",
        *paragraph(f"Made by ``{command}`` on {datetime.date.today().isoformat()} from "
                   "``cells/and3_x1/and3_x1.cdl``, with ngspice and the kit's corner models, at schematic level "
                   "without layout."),
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "sizing_and3_x1.rst"))
    args = parser.parse_args()

    fingers, width = pair_size(SCHEMATIC.read_text())
    process, vdd, _ = spice.CORNERS[STUDY_POINT[0]]
    high, low, _ = buffer.levels(process, vdd, STUDY_POINT[1])
    sizes = sorted({*STUDY_PAIRS, (fingers, width)}, key=lambda size: (size[0] * size[1], size[0]))

    points = [(SCHEMATIC, corner, temp) for corner in spice.CORNERS for temp in TEMPS]
    RUNS.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=RUNS) as folder, ProcessPoolExecutor(args.jobs) as pool:
        studied = list(pool.map(study, [(variant(*size, Path(folder)), *size, high, low) for size in sizes]))
        rows = list(pool.map(point, points))

    command = " ".join([".venv/bin/python", "benches/sizing/and3_x1.py", *sys.argv[1:]])
    Path(args.out).write_text(note(rows, studied, command, fingers, width))
    least = min(rows, key=least_ratio)
    print(f"least ratio {least_ratio(least):.3f} at {least['corner']} {least['temp']} C, "
          f"least swing {1e3 * min(r['swing'] for r in rows):.0f} mV, "
          f"least tail node {min(r['N1'] for r in rows):.3f} V, "
          f"largest off-side current {1e9 * max(r['off'] for r in rows):.3f} nA")
    wanted = choice(studied)
    if wanted != (fingers, width):
        sys.exit(f"the study asks for pairs of {wanted}, the schematic has {(fingers, width)}")


if __name__ == "__main__":
    main()
