"""Schematic sizing run of cmos2fscl and fscl2cmos at every corner and temperature; writes the sizing note."""

import argparse
import datetime
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from buf_x1 import levels  # noqa: E402
from measure import MeasureError  # noqa: E402
from post import read_table  # noqa: E402

TEMPS = (-40, 27, 125)

# LIMITS
MIN_SWING_MV = 400.0
ACCEPTED_ONE = 2.10             # least 1 and greatest 0 that buf_x1 takes, as in signoff's levels
ACCEPTED_ZERO = 1.85
MAX_SPREAD_PCT = 5.0
MAX_RAIL_ERROR_PCT = 10.0
MAX_SETTLING_PCT = 5.0
THRESHOLD_A_PER_SQUARE = 0.1e-6  # constant-current threshold of the inverter's NMOS

# STIMULUS
CMOS_EDGE_PS = 100
FSCL_EDGE_PS = 50
SETTLE_SLEWS_PS = (50, 2500)           # 20% to 80%, the characteriser's fastest and slowest
SETTLE_LOADS_FF = (1, 4, 10, 20, 40)   # on each output
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# The window opens at the end of the edge and grows with the load as the characteriser's does. The output
# section alone needs that, because buf_x1 itself is still 20 % of its swing away 3 ns after an edge into 40 fF.
SETTLE_NS = 3.0
SETTLE_NS_PER_FF = 0.25

ROLES = {
    "cmos2fscl": {
        "XPS1": "source of Y, Iss2 from VBP",
        "XPS2": "source of Y_N, Iss2 from VBP",
        "XPL1": "load of Y, gate and drain on VSS",
        "XPL2": "load of Y_N, gate and drain on VSS",
        "XPD": "reference divider, upper diode",
        "XND": "reference divider, lower diode",
        "XNA": "input side of the pair, pulls Y_N down when A is high",
        "XNR": "reference side of the pair, gate on REF",
        "XNT": "tail, Iss1 from VBN",
    },
    "fscl2cmos": {
        "XNA": "pair, A side, drain on P2",
        "XNAN": "pair, A_N side, drain on P1",
        "XNT": "tail, Iss1 from VBN",
        "XPD1": "diode of the A_N side",
        "XPU": "pull-up mirror onto Z",
        "XPM": "matching leg",
        "XNM": "diode of the matching leg",
        "XPD2": "diode of the A side",
        "XPF": "feed leg of the pull-down mirror",
        "XND": "diode of the pull-down mirror",
        "XNDN": "pull-down mirror onto Z",
        "XIP": "output inverter, PMOS",
        "XIN": "output inverter, NMOS",
    },
}


# MEASURES
def spread_pct(currents) -> float:
    """Spread of a supply current over the input states, in percent of its mean."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("the supply currents are fewer than two or hold a value that is not a number")
    if not np.all(values > 0):
        raise MeasureError(f"a supply current is not positive: {values}")
    return float((values.max() - values.min()) / values.mean() * 100)


def least_swing(high_state, low_state) -> float:
    """V(Y) - V(Y_N) with the input high and V(Y_N) - V(Y) with it low, the lesser of the two.

    Each state is a pair (V(Y), V(Y_N)). An output of the wrong sense gives a negative swing.
    """
    try:
        values = np.asarray([high_state, low_state], dtype=float)
    except (TypeError, ValueError):
        values = np.empty(0)
    if values.shape != (2, 2) or not np.all(np.isfinite(values)):
        raise MeasureError("each state needs a finite V(Y) and V(Y_N)")
    return float(min(values[0, 0] - values[0, 1], values[1, 1] - values[1, 0]))


def level_margin(one, zero, accepted_one=ACCEPTED_ONE, accepted_zero=ACCEPTED_ZERO) -> float:
    """Least margin of an FSCL 1 and 0 against the levels that buf_x1 accepts, negative where one is outside."""
    if not (np.isfinite(one) and np.isfinite(zero)) or one <= zero:
        raise MeasureError(f"the 1 ({one}) is not above the 0 ({zero})")
    return float(min(one - accepted_one, accepted_zero - zero))


def rail_error_pct(vdd, high, low) -> float:
    """Distance of a CMOS output from its rail in percent of VDD, the worse of the high and the low state."""
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(high) and np.isfinite(low)):
        raise MeasureError(f"VDD {vdd}, high {high} and low {low} are not a supply and two levels")
    return float(max(vdd - high, low) / vdd * 100)


def settling_window(load_ff: float) -> float:
    """Time from the end of an input edge to the settling check, in s, for a load in fF on each output."""
    if not load_ff >= 1:
        raise MeasureError(f"a load of {load_ff} fF is below the 1 fF the window starts from")
    return (SETTLE_NS + SETTLE_NS_PER_FF * (load_ff - 1)) * 1e-9


def settling_pct(time, trace, at, settled, swing) -> float:
    """Distance of an output from its settled level at a time of a transient, in percent of its swing."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != trace.shape or not np.all(np.isfinite(time)) \
            or not np.all(np.isfinite(trace)):
        raise MeasureError("the transient is empty, uneven or holds a value that is not a number")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("the time does not rise along the transient")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"the transient covers {time[0]:g} s to {time[-1]:g} s, not {at:g} s")
    if not (np.isfinite(settled) and np.isfinite(swing) and swing > 0):
        raise MeasureError(f"the settled level {settled} and swing {swing} are not a level and a positive span")
    return float(abs(np.interp(at, time, trace) - settled) / swing * 100)


def threshold(gate, current, level) -> float:
    """Gate voltage at which the drain current of a DC sweep first reaches level."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.size < 2 or gate.shape != current.shape or not np.all(np.isfinite(gate)) \
            or not np.all(np.isfinite(current)):
        raise MeasureError("the sweep is empty, uneven or holds a value that is not a number")
    if not np.all(np.diff(gate) > 0):
        raise MeasureError("the gate voltage does not rise along the sweep")
    if not level > 0 or current[0] >= level or current.max() < level:
        raise MeasureError(f"the drain current does not cross {level:g} A within the sweep")
    index = int(np.argmax(current >= level))
    share = (level - current[index - 1]) / (current[index] - current[index - 1])
    return float(gate[index - 1] + share * (gate[index] - gate[index - 1]))


# SCHEMATICS
def devices(cell: str) -> list[tuple[str, str, dict[str, float]]]:
    """Name, model and size (w and l in um, m) of every device of a cell's schematic, in its order."""
    found = []
    for line in spice.subckt(cell).splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        size = {"m": 1.0}
        for word in words[6:]:
            key, _, value = word.partition("=")
            size[key.lower()] = float(value.rstrip("u"))
        found.append((words[0], words[5], size))
    return found


def copy_of(cell: str, name: str, drain: str, gate: str, source: str, body: str) -> str:
    """One device of a cell's schematic, placed in a deck on other nets."""
    for device, model, size in devices(cell):
        if device == name:
            fingers = f" m={size['m']:g}" if size["m"] != 1 else ""
            return f"X{cell}{name} {drain} {gate} {source} {body} {model} w={size['w']:g}u l={size['l']:g}u{fingers}\n"
    raise spice.SimulationError(f"{cell} has no device {name}")


def squares(cell: str, name: str) -> float:
    for device, _, size in devices(cell):
        if device == name:
            return size["m"] * size["w"] / size["l"]
    raise spice.SimulationError(f"{cell} has no device {name}")


# DECKS
def write_states(names: tuple[str, ...]) -> str:
    return "set wr_singlescale\nset wr_vecnames\nwrdata states.txt " + " ".join(names) + "\n"


def read_states(folder: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    table = read_table(folder / "states.txt", ("v-sweep", *names))
    if list(table["v-sweep"]) != [0.0, 1.0]:
        raise MeasureError(f"{folder}: the states are {list(table['v-sweep'])}, not 0 and 1")
    return table


def input_stimulus(vdd: float) -> str:
    return f"VSTATE STATE 0 0\nBA A 0 v='{vdd}*V(STATE)'\n"


def output_stimulus(high: float, low: float) -> str:
    return (f"VSTATE STATE 0 0\nBA A 0 v='{low} + {high - low}*V(STATE)'\n"
            f"BAN AN 0 v='{high} - {high - low}*V(STATE)'\n")


def input_translator(process: str, vdd: float, temp: float) -> dict:
    """cmos2fscl in both input states, on a supply of its own and driving a buf_x1."""
    names = ("vy", "vy_n", "supply", "tail", "divider", "reference", "load", "node")
    step = 0.001
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
            spice.flat("cmos2fscl", "u", {"A": "A", "Y": "Y", "Y_N": "YN", "VDD": "VDD_DUT"},
                       probe_sources=("XNT", "XPD")) +
            spice.flat("buf_x1", "l", {"A": "Y", "A_N": "YN", "Y": "LY", "Y_N": "LYN"}) +
            f"VDUT VDD_DUT 0 {vdd}\n" + input_stimulus(vdd) +
            ".control\ndc VSTATE 0 1 1\n"
            "let vy = v(Y)\nlet vy_n = v(YN)\nlet supply = -i(VDUT)\nlet tail = i(VuXNT)\nlet divider = -i(VuXPD)\n"
            "let reference = v(u_REF)\nlet load = v(LY) - v(LYN)\nlet node = v(u_S1)\n" +
            write_states(names) +
            f"dc VSTATE 0 1 {step}\nlet difference = v(Y) - v(YN)\nwrdata transfer.txt difference\n.endc\n.end\n")
    folder = spice.run_folder(deck)
    table = read_states(folder, names)
    transfer = read_table(folder / "transfer.txt", ("v-sweep", "difference"))

    # threshold() takes a positive level, so the transfer is shifted by its value at A = 0
    start = transfer["difference"][0]
    switch = vdd * threshold(transfer["v-sweep"], transfer["difference"] - start, -start)

    low_state, high_state = 0, 1
    one = min(table["vy"][high_state], table["vy_n"][low_state])
    zero = max(table["vy"][low_state], table["vy_n"][high_state])
    return dict(
        reference=float(table["reference"].mean()), divider=1e6 * float(table["divider"].mean()),
        one=one, zero=zero, margin=1e3 * level_margin(one, zero),
        swing=1e3 * least_swing((table["vy"][high_state], table["vy_n"][high_state]),
                                (table["vy"][low_state], table["vy_n"][low_state])),
        load_swing=1e3 * least_swing((table["load"][high_state], 0.0), (table["load"][low_state], 0.0)),
        tail_low=1e6 * table["tail"][low_state], tail_high=1e6 * table["tail"][high_state],
        node_step=float(table["node"][high_state] - table["node"][low_state]),
        supply=1e6 * float(table["supply"].mean()), spread=spread_pct(table["supply"]), switch=switch)


def input_edges(process: str, vdd: float, temp: float, reference: float) -> dict:
    """Delays of cmos2fscl driving a buf_x1, from A at VDD/2 to Y = Y_N, and how far REF moves meanwhile."""
    edge = CMOS_EDGE_PS * 1e-12
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
            spice.flat("cmos2fscl", "u", {"A": "A", "Y": "Y", "Y_N": "YN"}) +
            spice.flat("buf_x1", "l", {"A": "Y", "A_N": "YN", "Y": "LY", "Y_N": "LYN"}) +
            f"VA A 0 pulse(0 {vdd} 1n {edge} {edge} 10n 20n)\n"
            ".control\ntran 5p 21n\n"
            f"meas tran a_rise when v(A)={vdd / 2} rise=1\nmeas tran a_fall when v(A)={vdd / 2} fall=1\n"
            "meas tran y_rise when v(Y)=v(YN) cross=1\nmeas tran y_fall when v(Y)=v(YN) cross=2\n"
            "meas tran ref_high max v(u_REF) from=0.5n to=21n\nmeas tran ref_low min v(u_REF) from=0.5n to=21n\n"
            "print a_rise a_fall y_rise y_fall ref_high ref_low\n.endc\n.end\n")
    v = spice.run(deck)
    return dict(in_rise=1e12 * (v["y_rise"] - v["a_rise"]), in_fall=1e12 * (v["y_fall"] - v["a_fall"]),
                kick=1e3 * max(v["ref_high"] - reference, reference - v["ref_low"]))


def input_settling(process: str, vdd: float, temp: float) -> dict:
    """Worst distance of Y and Y_N from their DC levels at the end of the window, over slews, loads and edges.

    cmos2fscl drives only a capacitor on each output, as in the characteriser, and each edge starts from DC.
    """
    names = ("vy", "vy_n")
    edges = [(slew, load, rising) for slew in SETTLE_SLEWS_PS for load in SETTLE_LOADS_FF for rising in (True, False)]
    control = ["dc VSTATE 0 1 1", "let vy = v(Y)", "let vy_n = v(YN)", write_states(names), "destroy all"]
    checks = []
    for index, (slew, load, rising) in enumerate(edges):
        ramp = slew * 1e-12 / (SLEW_HIGH - SLEW_LOW)
        start = max(50e-12, ramp)
        at = start + ramp + settling_window(load)
        before, after = (0, 1) if rising else (1, 0)
        step = min(ramp / 20, 10e-12)
        control += [f"alter @VSTATE[pwl] = [ 0 {before} {start:.6g} {before} {start + ramp:.6g} {after} 1000 {after} ]",
                    f"alter CY = {load}f", f"alter CYN = {load}f",
                    f"tran {step:.4g} {at + 50e-12:.6g} 0 {step:.4g}",
                    "let vy = v(Y)", "let vy_n = v(YN)", f"wrdata edge{index}.txt vy vy_n", "destroy all"]
        checks.append((index, slew, load, rising, at))
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
            spice.flat("cmos2fscl", "u", {"A": "A", "Y": "Y", "Y_N": "YN"}) +
            f"VSTATE STATE 0 dc 0 pwl(0 0 1 0)\nBA A 0 v='{vdd}*V(STATE)'\nCY Y 0 1f\nCYN YN 0 1f\n"
            ".control\n" + "\n".join(line.rstrip("\n") for line in control) + "\n.endc\n.end\n")
    folder = spice.run_folder(deck)
    states = read_states(folder, names)

    # SETTLED LEVELS AND SWING OF EACH OUTPUT
    low_state, high_state = 0, 1
    swings = {"vy": states["vy"][high_state] - states["vy"][low_state],
              "vy_n": states["vy_n"][low_state] - states["vy_n"][high_state]}

    worst = (-1.0, "")
    for index, slew, load, rising, at in checks:
        trace = read_table(folder / f"edge{index}.txt", ("time", *names))
        for name, pin in zip(names, ("Y", "Y_N")):
            distance = settling_pct(trace["time"], trace[name], at, states[name][high_state if rising else low_state],
                                    swings[name])
            if distance > worst[0]:
                worst = (distance, f"{pin}, A {'rising' if rising else 'falling'} in {slew} ps, {load} fF")
    return dict(settling=worst[0], settling_case=worst[1])


def output_translator(process: str, vdd: float, temp: float, high: float, low: float) -> dict:
    """fscl2cmos in both input states at buf_x1's levels, on a supply of its own, and its inverter's threshold."""
    names = ("vy", "vz", "supply", "tail", "inverter")
    level = THRESHOLD_A_PER_SQUARE * squares("fscl2cmos", "XIN")
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
            spice.flat("fscl2cmos", "u", {"A": "A", "A_N": "AN", "Y": "Y", "VDD": "VDD_DUT"},
                       probe_sources=("XNT", "XIN")) +
            f"VDUT VDD_DUT 0 {vdd}\n" + output_stimulus(high, low) +
            "VCOPY VDD COPY_DRAIN 0\nVGATE GATE 0 0\n" +
            copy_of("fscl2cmos", "XIN", "COPY_DRAIN", "GATE", "VSS", "VSS") +
            ".control\ndc VSTATE 0 1 1\n"
            "let vy = v(Y)\nlet vz = v(u_Z)\nlet supply = -i(VDUT)\nlet tail = i(VuXNT)\nlet inverter = i(VuXIN)\n" +
            write_states(names) +
            f"dc VGATE 0 {vdd / 2:.3f} 0.001\nlet drain = i(VCOPY)\nwrdata threshold.txt drain\n.endc\n.end\n")
    folder = spice.run_folder(deck)
    table = read_states(folder, names)
    sweep = read_table(folder / "threshold.txt", ("v-sweep", "drain"))
    low_state, high_state = 0, 1
    y_high, y_low = table["vy"][high_state], table["vy"][low_state]
    return dict(
        y_high=y_high, y_low=y_low, rail_error=rail_error_pct(vdd, y_high, y_low),
        z_low=table["vz"][high_state], z_high=table["vz"][low_state],
        threshold=threshold(sweep["v-sweep"], sweep["drain"], level),
        inverter=1e9 * abs(table["inverter"][high_state]),
        out_supply=1e6 * float(table["supply"].mean()), out_spread=spread_pct(table["supply"]),
        out_tail=1e6 * float(table["tail"].mean()))


def output_edges(process: str, vdd: float, temp: float, high: float, low: float) -> dict:
    """Delays of fscl2cmos from A = A_N to Y at VDD/2, loaded by a copy of its own inverter."""
    edge = FSCL_EDGE_PS * 1e-12
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
            spice.flat("fscl2cmos", "u", {"A": "A", "A_N": "AN", "Y": "Y"}) +
            copy_of("fscl2cmos", "XIP", "LOAD", "Y", "VDD", "VDD") +
            copy_of("fscl2cmos", "XIN", "LOAD", "Y", "VSS", "VSS") +
            f"VA A 0 pulse({low} {high} 1n {edge} {edge} 10n 20n)\n"
            f"VAN AN 0 pulse({high} {low} 1n {edge} {edge} 10n 20n)\n"
            ".control\ntran 5p 21n\n"
            "meas tran a_rise when v(A)=v(AN) cross=1\nmeas tran a_fall when v(A)=v(AN) cross=2\n"
            f"meas tran y_rise when v(Y)={vdd / 2} rise=1\nmeas tran y_fall when v(Y)={vdd / 2} fall=1\n"
            "print a_rise a_fall y_rise y_fall\n.endc\n.end\n")
    v = spice.run(deck)
    return dict(out_rise=1e12 * (v["y_rise"] - v["a_rise"]), out_fall=1e12 * (v["y_fall"] - v["a_fall"]))


def device_currents(cell: str, nets: dict[str, str], stimulus: str, process="tt", vdd=3.3, temp=27) -> dict:
    """Drain current of every device of a cell in both input states, in uA."""
    names = [name for name, _, _ in devices(cell)]
    columns = tuple(f"c{index}" for index in range(len(names)))
    deck = (spice.header(process, vdd, temp) + spice.fixture() + "\n" +
            spice.flat(cell, "u", nets, probe_sources=tuple(names)) + stimulus +
            ".control\ndc VSTATE 0 1 1\n" +
            "".join(f"let {column} = abs(i(Vu{name}))\n" for column, name in zip(columns, names)) +
            write_states(columns) + ".endc\n.end\n")
    table = read_states(spice.run_folder(deck), columns)
    return {name: 1e6 * table[column] for name, column in zip(names, columns)}


def point(args) -> dict:
    corner, temp = args
    process, vdd, _ = spice.CORNERS[corner]
    high, low, _ = levels(process, vdd, temp)
    row = dict(corner=corner, temp=temp, vdd=vdd, buf_high=high, buf_low=low)
    row.update(input_translator(process, vdd, temp))
    row.update(input_edges(process, vdd, temp, row["reference"]))
    row.update(input_settling(process, vdd, temp))
    row.update(output_translator(process, vdd, temp, high, low))
    row.update(output_edges(process, vdd, temp, high, low))
    return row


# FIGURES
def figures(rows: list[dict]) -> list[tuple]:
    """Each checked figure with its limit, its worst value over the run and where that was."""
    def worst(key, pick):
        row = pick(rows, key=lambda r: r[key])
        return row[key], f"{row['corner']}, {row['temp']} C"

    slowest = max(rows, key=lambda r: r["settling"])
    checks = [
        ("cmos2fscl swing (mV)", f"at least {MIN_SWING_MV:.0f}", *worst("swing", min), "{:.0f}",
         lambda v: v >= MIN_SWING_MV),
        (f"cmos2fscl level margin to {ACCEPTED_ZERO:.2f} V and {ACCEPTED_ONE:.2f} V (mV)", "at least 0",
         *worst("margin", min), "{:.0f}", lambda v: v >= 0),
        ("cmos2fscl spread of the VDD current (%)", f"at most {MAX_SPREAD_PCT:.0f}", *worst("spread", max), "{:.3f}",
         lambda v: v <= MAX_SPREAD_PCT),
        ("cmos2fscl distance from the DC level at the end of the window (% of swing)",
         f"at most {MAX_SETTLING_PCT:.0f}", slowest["settling"],
         f"{slowest['corner']}, {slowest['temp']} C, {slowest['settling_case']}", "{:.2f}",
         lambda v: v <= MAX_SETTLING_PCT),
        ("fscl2cmos distance of Y from its rail (% of VDD)", f"at most {MAX_RAIL_ERROR_PCT:.0f}",
         *worst("rail_error", max), "{:.2g}", lambda v: v <= MAX_RAIL_ERROR_PCT),
        ("fscl2cmos spread of the VDD current (%)", f"at most {MAX_SPREAD_PCT:.0f}", *worst("out_spread", max),
         "{:.3f}", lambda v: v <= MAX_SPREAD_PCT),
    ]
    gap = min(rows, key=lambda r: r["threshold"] - r["z_low"])
    checks.append(("fscl2cmos Z low under the inverter NMOS threshold (mV)", "above 0",
                   1e3 * (gap["threshold"] - gap["z_low"]), f"{gap['corner']}, {gap['temp']} C", "{:.0f}",
                   lambda v: v > 0))
    return [(name, limit, form.format(value), where, "met" if test(value) else "missed")
            for name, limit, value, where, form, test in checks]


# NOTE
def table(header: list[str], body: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def device_table(cell: str, currents: dict) -> list[str]:
    body = []
    for name, model, size in devices(cell):
        fingers = f"{size['m']:g}"
        body.append([name, model.removeprefix("sg13_hv_").upper(), f"{size['w']:g} / {size['l']:g}", fingers,
                     f"{currents[name][0]:.2f}", f"{currents[name][1]:.2f}", ROLES[cell][name]])
    return table(["Device", "Kind", "W / L (um)", "m", "A low (uA)", "A high (uA)", "Role"], body)


def spread_range(rows, key, form="{:.1f}"):
    values = [r[key] for r in rows]
    return f"{form.format(min(values))} to {form.format(max(values))}"


def note(rows: list[dict], checks: list[tuple], currents: dict, command: str) -> list[str]:
    hot_fast = next(r for r in rows if r["corner"] == "fast_3p60V_m40C" and r["temp"] == 125)
    ratios = [r["reference"] / r["vdd"] for r in rows]
    least_tail = min(rows, key=lambda r: r["tail_low"])
    switches = [r["switch"] / r["vdd"] for r in rows]
    lines = [
        "Sizing of the translators",
        "=========================",
        "",
        "cmos2fscl and fscl2cmos connect the FSCL cells to 3.3 V CMOS logic. Both hang on the unit tail on VBN "
        "(Iss1 = 20 uA from the fixture) and use only sg13_hv devices. The sizes below were chosen on "
        "the kit's hv models at schematic level and then swept over the three corners at -40, 27 and 125 C with "
        "signoff's bias fixture (bias_ref's topology, 20 uA reference). Device currents in the tables are at the "
        "typical corner, 3.3 V and 27 C.",
        "",
        "cmos2fscl",
        "---------",
        "",
        "The cell is the input translator of CMOS Differential Logic Techniques for Mixed-Mode Applications "
        "(section 3.5.1): buf_x1's output section over an NMOS pair that compares A with a reference REF made inside "
        "the cell. The thesis doubles the pair because a single-ended TTL input gives it half the differential drive. "
        "A swings from rail to rail here, so a single narrow XNA takes the whole tail, and XNR keeps four fingers.",
        "",
        "* The sources, loads and tail are buf_x1's, so the outputs sit at the library's VH and VL, with "
        "Iss2 = 22.5 uA a source and 2.5 uA in the VL-side load by design.",
        "* REF comes from a PMOS diode (XPD) from VDD over an NMOS diode (XND) to VSS, so it follows the supply. "
        f"It sits at {min(ratios):.3f} to {max(ratios):.3f} of VDD over the run. The input threshold (A at which "
        f"Y = Y_N in a DC sweep) sits at {min(switches):.3f} to {max(switches):.3f} of VDD, above REF because XNA "
        "is far narrower than XNR. A divider of two equal PMOS diodes sat at 0.585 of VDD in "
        "our scratch runs. We moved REF down to VDD/2 for equal noise margins, because an ideal reference at half "
        "VDD still left a least swing of 544 mV in those runs.",
        f"* The divider draws {spread_range(rows, 'divider')} uA, the same in both states, and it is part of the "
        "cell's VDD current. Both diodes are long to keep that current down.",
        "* With A low the reference side conducts and the tail node sits at REF - Vgs, lowest at the slow corner. "
        f"The tail then carries down to {least_tail['tail_low']:.2f} uA ({least_tail['corner']}, "
        f"{least_tail['temp']} C) against {least_tail['tail_high']:.2f} uA with A high, which lifts VL on Y a little. "
        "The swing keeps its margin.",
        "* XNA is small so that the outputs settle. With A at VDD, XNA is deep in triode and ties S1 to Y_N, so "
        "XNA's channel and everything on S1 load Y_N, where the conductance is only 14 to 16 uS. With four fingers "
        "of 1.6 um, a 50 ps edge of A lifted Y_N to 2.81 V and S1 to 1.98 V through XNA's gate capacitance "
        "(typical corner, 27 C), Y_N carried 27 fF, and it was still 5.0 % (slow, -40 C) to 13.8 % (fast, 125 C) of "
        "the swing above VL at the end of the window. At 0.5 um the same edge lifts Y_N to 1.97 V and S1 to "
        "1.16 V, and Y_N carries 7 fF.",
        "* One finger of 1.6 um met the limit on the schematic with 1.5 %, but the extracted layout of a first "
        "generator run put 5.9 fF of wire on Y_N and 1.5 fF between Y_N and VBP, and Y_N then ended 5.7 % away "
        "(fast, 125 C). We narrowed XNA to 0.5 um for that margin. The extracted layout of the 0.5 um netlist "
        "carries 2.1 fF of wire on Y_N and 0.14 fF to VBP, and it ended at most 2.5 % away (slow, -40 C, 150 ps, "
        "1 fF) over the characteriser's five slews and loads.",
        "* In our scratch runs, two fingers on XNA ended 4.9 % of the swing away. A source follower on A with a "
        "sink on VBN kept XNA in saturation, but it moved the input threshold to 0.76 to 0.91 of VDD, left the pair "
        "short of full switching at the slow corner and 125 C, and still ended 6.3 % away. Two fingers on XNR "
        "instead of four lowered S1 with A low by 41 mV (slow, -40 C) and cost 21 mV of swing (slow, 125 C).",
        "* REF is a high-impedance node. An edge of A moves the tail node by "
        f"{spread_range(rows, 'node_step', '{:.2f}')} V, and the gate capacitance of "
        "XNR couples part of that into REF (the kick column below). A is at a rail by then, so the kick does not "
        "flip the output. The falling edge is the slower one because the tail alone must discharge the tail node.",
        "* A's full swing also couples into Y_N through the gate-drain capacitance of XNA. Scratch runs with edges "
        "of 1, 5 and 20 ns at every corner and temperature showed exactly two crossings of Y = Y_N a period.",
        "",
        *device_table("cmos2fscl", currents["cmos2fscl"]),
        "fscl2cmos",
        "---------",
        "",
        "The cell is the output translator of the same thesis (section 3.5.2), rebuilt as a symmetrical mirror "
        "stage after finding 1 and case R4 of the design review. The pair on A and A_N steers the tail current into "
        "one of two PMOS diodes. The A_N side's diode (P1) drives the pull-up mirror XPU onto the inner node Z. The "
        "A side's diode (P2) feeds the leg XPF into the NMOS diode XND (N1), whose mirror XNDN pulls Z down. Z "
        "therefore reaches a rail in both states, and the inverter XIP, XIN gives Y = A at CMOS levels.",
        "",
        "* With A high the tail current flows through XPD2, and XPF copies it into XND. XNDN holds Z at VSS and "
        "carries only leakage, because XPU is off.",
        "* With A low the tail current flows through XPD1. XPU holds Z at VDD and carries only leakage, so the "
        "matching leg XPM into XNM draws what XPF and XND draw in the other state. Without this leg the stage drew "
        "20 uA against 40 uA.",
        f"* The VDD current is therefore about 2 Iss1 in both states ({spread_range(rows, 'out_supply')} uA over the "
        "run). XPM and XNM have exactly the sizes of XPF and XND and see the same drain voltages, so the spread "
        "rests on that match and on leakage.",
        "* The pair is buf_x1's, since the input has buf_x1's swing.",
        "* The mirrors are 1:1 and small. Their accuracy matters only between "
        "XPM and XPF, so short devices cost nothing in the static current. The diode of the side that is off "
        "floats near VDD and must fall about 1 V at the next edge, so its gate capacitance sets most of the delay. "
        "In our scratch runs, mirrors of 2/0.6 um gave 1.4 to 1.7 ns, and a 1:2 ratio onto Z gained only about "
        "15 % for two more fingers, so we kept 1:1.",
        "* Z falls to within microvolts of VSS, so the inverter's NMOS (XIN) stays off. At the fast corner and "
        "125 C, Z low is "
        f"{1e6 * hot_fast['z_low']:.1f} uV against a threshold of {hot_fast['threshold']:.3f} V "
        f"({THRESHOLD_A_PER_SQUARE * 1e6:.1f} uA a square), and XIN carries {hot_fast['inverter']:.2f} nA.",
        "* The inverter draws crossover current only while Z moves, so fscl2cmos is the one cell of the library "
        "that draws switching current.",
        "",
        *device_table("fscl2cmos", currents["fscl2cmos"]),
        "Results",
        "-------",
        "",
        f"Made by ``{command}`` on {datetime.date.today().isoformat()} from the two schematics, with ngspice, the "
        "kit's corner models and the bias fixture, no layout. Every ngspice run is single-threaded and the levels "
        "of buf_x1 come from a fixed-point iteration limited to eight runs. cmos2fscl is driven at 0 V and VDD and "
        "drives a buf_x1. fscl2cmos is driven at buf_x1's own levels at each point. The VDD current of each cell "
        "is taken on a supply of its own, so the fixture and the buf_x1 load are not counted in it. The "
        "inverter's threshold is the gate voltage at which "
        f"a copy of XIN with its drain at VDD carries {THRESHOLD_A_PER_SQUARE * 1e6:.1f} uA a square.",
        "",
        *table(["Figure", "Limit", "Worst", "At", "Result"], [list(check) for check in checks]),
        "The level margin is the lesser of VL's distance under the greatest 0 and VH's distance over the least 1 "
        "that buf_x1 accepts. The input threshold is the value of A at which Y = Y_N in a DC sweep of A in steps "
        "of a thousandth of VDD.",
        "",
        "The settling check drives cmos2fscl alone from DC into each edge of A, with a capacitor on each output as "
        "in the characteriser. The edges take "
        f"{' and '.join(str(slew) for slew in SETTLE_SLEWS_PS)} ps from 20 % to 80 %, and the loads are "
        f"{', '.join(str(load) for load in SETTLE_LOADS_FF[:-1])} and {SETTLE_LOADS_FF[-1]} fF. The distance of "
        "each output from its DC level is taken in percent of that output's swing at the end of a window that "
        f"opens when the edge ends. The window lasts {SETTLE_NS:g} ns at 1 fF and {SETTLE_NS_PER_FF:g} ns more for "
        "each further fF, which keeps it a quarter of a nanosecond shorter than the characteriser's at every load.",
        "",
        "The growth with the load is set by the output section, not by the input. In our scratch runs with a flat "
        "3 ns, cmos2fscl ended up to 1.0 % away at 4 fF, 4.0 % at 10 fF, 11 % at 20 fF and 26 % at 40 fF, and "
        "buf_x1 itself ended 20 % away at 40 fF (typical corner, 27 C).",
        "",
        "The delays are a guide. cmos2fscl's run from A at VDD/2 with edges of "
        f"{CMOS_EDGE_PS} ps to Y = Y_N, and fscl2cmos's from A = A_N with edges of {FSCL_EDGE_PS} ps to Y at "
        "VDD/2, loaded by a copy of its own inverter.",
        "",
        *table(["Corner", "T (C)", "REF (V)", "Threshold (V)", "Divider (uA)", "VH (V)", "VL (V)",
                "buf_x1 VH / VL (V)", "Swing (mV)", "Load swing (mV)", "Tail A low / high (uA)", "VDD current (uA)",
                "Spread (%)", "Delay rise / fall (ps)", "REF kick (mV)", "Settling (%)"],
               [[r["corner"], str(r["temp"]), f"{r['reference']:.3f}", f"{r['switch']:.3f}", f"{r['divider']:.2f}",
                 f"{r['one']:.3f}",
                 f"{r['zero']:.3f}", f"{r['buf_high']:.3f} / {r['buf_low']:.3f}", f"{r['swing']:.0f}",
                 f"{r['load_swing']:.0f}", f"{r['tail_low']:.2f} / {r['tail_high']:.2f}", f"{r['supply']:.2f}",
                 f"{r['spread']:.3f}", f"{r['in_rise']:.0f} / {r['in_fall']:.0f}", f"{r['kick']:.0f}",
                 f"{r['settling']:.2f}"]
                for r in rows]),
        *table(["Corner", "T (C)", "Input VH / VL (V)", "VDD - Y high (uV)", "Y low (uV)", "Rail error (%)",
                "Z low (uV)", "XIN threshold (V)", "XIN current (pA)", "VDD current (uA)", "Spread (%)",
                "Delay rise / fall (ps)"],
               [[r["corner"], str(r["temp"]), f"{r['buf_high']:.3f} / {r['buf_low']:.3f}",
                 f"{1e6 * (r['vdd'] - r['y_high']):.2f}", f"{1e6 * r['y_low']:.2f}", f"{r['rail_error']:.2g}",
                 f"{1e6 * r['z_low']:.2f}", f"{r['threshold']:.3f}", f"{1e3 * r['inverter']:.1f}",
                 f"{r['out_supply']:.2f}",
                 f"{r['out_spread']:.3f}", f"{r['out_rise']:.0f} / {r['out_fall']:.0f}"]
                for r in rows]),
        "Not covered",
        "-----------",
        "",
        "* Layout. These are schematic figures, without the wiring of either cell or of its neighbours.",
        "* Restoration of cmos2fscl. Its input is a CMOS level, not an FSCL pair, so the ratio of the restoration "
        "row does not apply. The DC sweep of A gives only the threshold.",
        "* Transient supply current. The spread is a DC figure, and fscl2cmos draws switching current by design.",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "sizing_translators.rst"))
    args = parser.parse_args()

    points = [(corner, temp) for corner in spice.CORNERS for temp in TEMPS]
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(point, points))

    typical = next(r for r in rows if r["corner"] == "typ_3p30V_27C" and r["temp"] == 27)
    currents = {
        "cmos2fscl": device_currents("cmos2fscl", {"A": "A", "Y": "Y", "Y_N": "YN"}, input_stimulus(3.3)),
        "fscl2cmos": device_currents("fscl2cmos", {"A": "A", "A_N": "AN", "Y": "Y"},
                                     output_stimulus(typical["buf_high"], typical["buf_low"])),
    }
    checks = figures(rows)

    command = " ".join([".venv/bin/python", "benches/sizing/translators.py", *sys.argv[1:]])
    Path(args.out).write_text("\n".join(note(rows, checks, currents, command)).rstrip("\n") + "\n")

    print(f"{'corner':18} {'T':>4} {'swing':>6} {'margin':>6} {'spread':>7} {'Y rail':>7} {'Z low uV':>9} "
          f"{'Vt':>6} {'spread':>7}")
    for r in rows:
        print(f"{r['corner']:18} {r['temp']:>4} {r['swing']:6.0f} {r['margin']:6.0f} {r['spread']:7.3f} "
              f"{r['rail_error']:7.1e} {1e6 * r['z_low']:9.2f} {r['threshold']:6.3f} {r['out_spread']:7.3f}")
    print()
    for name, limit, value, where, result in checks:
        print(f"{name:62} {limit:>12} {value:>8}  {where:24} {result}")
    if any(check[-1] != "met" for check in checks):
        sys.exit(1)


if __name__ == "__main__":
    main()
