import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import spice  # noqa: E402

HIGH, LOW = 2.30, 1.65   # typical buf_x1 levels at 27 C (doc/sizing_buf_x1.rst)


def tail_against_vss(process="tt", vdd=3.3, temp=27):
    """Case 1: tail current of buf_x1 when its own VSS sits above the reference's VSS.

    The cell's total current is set by its PMOS sources, so the tail is probed alone.
    """
    currents = {}
    for shift in (0.0, 0.005, 0.033):
        deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
                spice.flat("buf_x1", "u", {"A": "A", "A_N": "AN", "Y": "Y", "Y_N": "YN", "VSS": "LVSS"},
                           probe_sources=("XNT",)) +
                f"VLOCAL LVSS 0 {shift}\nVA A 0 {HIGH}\nVAN AN 0 {LOW}\n"
                ".control\nop\nlet tail = i(VuXNT)\nprint tail\n.endc\n.end\n")
        currents[shift] = spice.run(deck)["tail"]
    for shift in (0.005, 0.033):
        print(f"case1 {process} {temp} C: VSS {shift * 1e3:.0f} mV above the reference: tail current "
              f"{100 * (currents[shift] / currents[0.0] - 1):+.1f} %")


def three_level_tail():
    """Case 3: the least tail node voltage of the three-level tree, unshifted, over every input state."""
    cdl = spice.ROOT / "template" / "study" / "and3_x1.cdl"
    ports = {p: p for p in ("A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N")}
    for corner, temp in itertools.product(spice.CORNERS, (-40, 27, 125)):
        process, vdd, _ = spice.CORNERS[corner]
        least = None
        for bits in itertools.product((0, 1), repeat=3):
            sources = "".join(f"V{p} {p} 0 {HIGH if b else LOW}\nV{p}N {p}_N 0 {LOW if b else HIGH}\n" for p, b in zip("ABC", bits))
            deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" + spice.flat("and3_x1", "u", ports, cdl) +
                    sources + ".control\nop\nlet tail = v(u_N1)\nprint tail\n.endc\n.end\n")
            value = spice.run(deck)["tail"]
            least = value if least is None else min(least, value)
        print(f"case3 {corner} {temp} C: least tail node {least:.3f} V")


def mirror_stage():
    """Case 4: VDD current of a four-mirror output stage (no dummy leg) in both input states."""
    stage = """
XNP1 D1 IN VT VSS sg13_hv_nmos w=3.2u l=0.45u
XNP2 D2 INN VT VSS sg13_hv_nmos w=3.2u l=0.45u
XNT VT VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
XPD1 D1 D1 VDD VDD sg13_hv_pmos w=2u l=1u
XPM1 OUT D1 VDD VDD sg13_hv_pmos w=2u l=1u
XPD2 D2 D2 VDD VDD sg13_hv_pmos w=2u l=1u
XPM2 N3 D2 VDD VDD sg13_hv_pmos w=2u l=1u
XND3 N3 N3 VSS VSS sg13_hv_nmos w=1.6u l=1.5u
XNM3 OUT N3 VSS VSS sg13_hv_nmos w=1.6u l=1.5u
XINP Z OUT VDD VDD sg13_hv_pmos w=2u l=0.4u
XINN Z OUT VSS VSS sg13_hv_nmos w=1u l=0.45u
"""
    drawn = {}
    for state, (a, b) in {"high": (HIGH, LOW), "low": (LOW, HIGH)}.items():
        deck = (spice.header("tt", 3.3, 27) + spice.fixture() + stage + f"VIN IN 0 {a}\nVINN INN 0 {b}\n"
                ".control\nop\nlet ivdd = -i(VDD)\nlet out = v(OUT)\nprint ivdd out\n.endc\n.end\n")
        values = spice.run(deck)
        drawn[state] = values["ivdd"]
        print(f"case4 input {state}: VDD current {values['ivdd'] * 1e6:.1f} uA, stage output {values['out']:.2f} V")
    spread = abs(drawn["high"] - drawn["low"]) / ((drawn["high"] + drawn["low"]) / 2)
    print(f"case4 spread over the two states {100 * spread:.0f} % (fixture current included)")


if __name__ == "__main__":
    tail_against_vss()
    tail_against_vss("ss", 3.0, 125)
    three_level_tail()
    mirror_stage()
