#!/usr/bin/env python3
import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks" / "paths"))
import chains  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("VDD", "VSS")
BIAS = ("VBN", "VBP")

# TABLE GRID
SLEWS_NS = (0.05, 0.15, 0.4, 1.0, 2.5)       # input transition, 20% to 80%
LOADS_PF = (0.001, 0.004, 0.01, 0.02, 0.04)   # on each output of the pair
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
MAX_STEP = 20e-12                             # ngspice's largest step; its error control refines every edge
SETTLE = 3e-9                                 # time after the input ramp for the outputs to settle
# A cell of three levels gets longer. On its first layout, and3_x1's Y_N approaches its low level with a time
# constant of about 0.8 ns (9.2 fF of wiring, 1.6 fF of it to VBP), and after 3 ns it was still 37 mV away.
DEEP_SETTLE = 5e-9

TRANSIENT = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.3e-09"


class CharError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    ports: list
    area: float
    physical: bool = False
    pairs: list = field(default_factory=list)     # [(true, complement)], or [(true,)] for a CMOS input
    outputs: list = field(default_factory=list)   # [(pin, function)]
    levels: dict = field(default_factory=dict)    # input pin: (low, high), in V or as "vdd" or "vdd - 0.3"

    def at(self, corner):
        """This cell with its input levels in volts at a corner's supply."""
        return replace(self, levels={pin: tuple(level_value(v, corner.vdd) for v in pair)
                                     for pin, pair in self.levels.items()})


def level_value(value, vdd):
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"\s*vdd\s*(?:([-+])\s*(\d+(?:\.\d*)?))?\s*", str(value))
    if not match:
        raise CharError(f"level {value!r} is neither a number nor vdd with an offset")
    offset = float(match.group(2) or 0)
    return vdd - offset if match.group(1) == "-" else vdd + offset


def set_pair(state, pair, value):
    """A pair's pins in a state: the true pin at value, its complement, where it has one, at the other."""
    state[pair[0]] = value
    if len(pair) > 1:
        state[pair[1]] = not value


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path} is garbled: {error}") from None


def corners():
    limits = read_toml(ROOT / "signoff" / "dustack.limits.toml")
    out = []
    for entry in limits.get("corner", []):
        try:
            out.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise CharError(f"a locked corner lacks {error}") from None
    if not out:
        raise CharError("the locked limits name no corner")
    return out


def fixture():
    config = read_toml(ROOT / "signoff" / "dustack.toml")
    try:
        return config["library"]["fixture"]
    except KeyError:
        raise CharError("signoff/dustack.toml has no [library] fixture") from None


def lef_area(name):
    path = ROOT / "lef" / f"{name}.lef"
    if not path.is_file():
        raise CharError(f"{name}: {path.relative_to(ROOT)} is missing")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{name}: {path.relative_to(ROOT)} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def netlist_ports(path, name):
    if not path.is_file():
        raise CharError(f"{name}: the netlist {path} is missing; run signoff extract first")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise CharError(f"{name}: {path} holds no subcircuit {name}")
    return match.group(1).split()


def cell_list(names, netlists):
    table = read_toml(ROOT / "char" / "cells.toml")
    config = read_toml(ROOT / "signoff" / "dustack.toml")
    levels = {entry["name"]: entry.get("levels", {}) for entry in config.get("cell", [])}
    out = []
    for name in names:
        if name not in table:
            raise CharError(f"{name}: char/cells.toml does not describe it")
        entry = table[name]
        ports = netlist_ports(netlists / f"{name}.spice", name)
        cell = Cell(name, ports, lef_area(name), physical=bool(entry.get("physical", False)))
        if not cell.physical:
            cell.pairs = [tuple(pair) for pair in entry["inputs"]]
            cell.outputs = [(output["pin"], output["function"]) for output in entry["outputs"]]
            for pin in [p for pair in cell.pairs for p in pair] + [o for o, _ in cell.outputs]:
                if pin not in ports:
                    raise CharError(f"{name}: pin {pin} is not a port of the netlist")
            for pin in [p for pair in cell.pairs for p in pair]:
                if pin not in levels.get(name, {}):
                    raise CharError(f"{name}: signoff/dustack.toml gives no levels for {pin}")
            cell.levels = {pin: tuple(levels[name][pin]) for pin in levels[name]}
        out.append(cell)
    return out


# LOGIC

def evaluate(function, state):
    """Value of a function of pins, written with ! & | and parentheses, in one input state."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"not", "and", "or"}
    missing = names - set(state)
    if missing:
        raise CharError(f"function {function} names {', '.join(sorted(missing))}, which is no input")
    return bool(eval(expression, {"__builtins__": {}}, dict(state)))  # noqa: S307 (pins and operators only)


def states(cell):
    """Every input state, each pair in complement."""
    for values in itertools.product((False, True), repeat=len(cell.pairs)):
        state = {}
        for pair, value in zip(cell.pairs, values):
            set_pair(state, pair, value)
        yield state


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


# DECK

def header(corner):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner.process
    lines = [f".lib {kit}/cornerMOSlv.lib mos_{process}", f".lib {kit}/cornerMOShv.lib mos_{process}",
             f".lib {kit}/cornerRES.lib res_typ", f".lib {kit}/cornerCAP.lib cap_typ",
             f".lib {kit}/cornerHBT.lib hbt_typ", f".lib {kit}/cornerDIO.lib dio_{process}",
             ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


@dataclass
class Point:
    """One transient: an input pair's edge at a slew, with a load on every output."""
    pair: tuple
    rising: bool
    slew: float       # s, 20% to 80%
    load: float       # F
    start: dict = field(default_factory=dict)
    settle: float = SETTLE

    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    def times(self):
        t0 = max(50e-12, self.ramp())
        stop = t0 + self.ramp() + self.settle + 0.25e-9 * self.load * 1e15
        return t0, stop


def deck(cell, corner, netlist, points):
    low_high = {pin: cell.levels[pin] for pair in cell.pairs for pin in pair}
    lines = [f"* characterisation of {cell.name} at {corner.name}", header(corner),
             f'.include "{netlist}"', "", "* FIXTURE", fixture().replace("\\n", "\n"), "",
             "* DEVICE UNDER TEST",
             f"xdut {' '.join(p.lower() for p in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin, (low, _) in low_high.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {low:g} 1 {low:g})")
    for pin, _ in cell.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines.append(TRANSIENT)
    signals = [f"v({p.lower()})" for p in cell.ports if p not in SUPPLIES + BIAS]
    currents = [f"i(v{p.lower()})" for pair in cell.pairs for p in pair] + ["i(vvdd)", "i(vvss)"]
    # Twelve digits, so that a step just short of the stop time is not written as a second copy of it
    control = [".control", "set wr_singlescale", "set numdgt=12", f"save {' '.join(signals + currents)}"]

    # DC STATES
    for index, state in enumerate(states(cell)):
        for pin, value in state.items():
            low, high = low_high[pin]
            level = high if value else low
            control.append(f"alter @v{pin.lower()}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        control.append("op")
        for name in signals + currents:
            label = re.sub(r"\W", "_", name)
            control += [f"let s{index}_{label} = {name}", f"print s{index}_{label}"]
        control.append("destroy all")

    # TRANSIENTS
    for index, point in enumerate(points):
        t0, stop = point.times()
        for pin in [p for pair in cell.pairs for p in pair]:
            low, high = low_high[pin]
            if pin in point.pair:
                up = point.rising == (pin == point.pair[0])
                a, b = (low, high) if up else (high, low)
                shape = [(0, a), (t0, a), (t0 + point.ramp(), b), (1000, b)]
            else:
                level = high if point.start[pin] else low
                shape = [(0, level), (1000, level)]
            control.append(f"alter @v{pin.lower()}[pwl] = {pwl(shape)}")
        for pin, _ in cell.outputs:
            control.append(f"alter cload_{pin.lower()} = {point.load:.6g}")
        step = MAX_STEP
        control += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"wrdata p{index}.txt {' '.join(signals + currents)}", "destroy all"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n", signals + currents


def simulate(folder, text):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=3600)
    except subprocess.TimeoutExpired:
        raise CharError("ngspice did not finish within an hour") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*(Error|ERROR)\b", line) or "failed" in line.lower()]
    if done.returncode != 0 or errors:
        raise CharError(f"ngspice failed: {errors[0] if errors else 'exit ' + str(done.returncode)} (see {folder}/ngspice.log)")
    values = {}
    for match in re.finditer(r"^\s*(s\d+_\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


# MEASUREMENT

def dc_states(cell, values, vdd):
    out = []
    for index, state in enumerate(states(cell)):
        def get(name):
            key = f"s{index}_" + re.sub(r"\W", "_", name)
            if key not in values:
                raise CharError(f"state {when(state)}: ngspice printed no {name}")
            return values[key]
        levels = {pin: get(f"v({pin.lower()})") for pin, _ in cell.outputs}
        power = -vdd * get("i(vvdd)")
        for pair in cell.pairs:
            for pin in pair:
                low, high = cell.levels[pin]
                power -= (high if state[pin] else low) * get(f"i(v{pin.lower()})")
        out.append({"state": state, "levels": levels, "power": power, "ivdd": -get("i(vvdd)")})
    return out


def constant(function):
    return not re.search(r"[A-Za-z_]", function)


def output_levels(cell, dc):
    """Each output's settled low and high over the input states; a constant output's one level as both."""
    levels = {}
    fixed = {pin: evaluate(function, {}) for pin, function in cell.outputs if constant(function)}
    for pin, value in fixed.items():
        settled = [s["levels"][pin] for s in dc]
        levels[pin] = (min(settled), max(settled))
    ones = [levels[pin][0] for pin, value in fixed.items() if value]
    zeros = [levels[pin][1] for pin, value in fixed.items() if not value]
    if ones and zeros and not min(ones) > max(zeros):
        raise CharError(f"a constant 1 output sits at {min(ones):.4f} V, not above a constant 0 at {max(zeros):.4f} V")
    for pin, function in cell.outputs:
        if pin in fixed:
            continue
        highs = [s["levels"][pin] for s in dc if evaluate(function, s["state"])]
        lows = [s["levels"][pin] for s in dc if not evaluate(function, s["state"])]
        if not highs or not lows:
            raise CharError(f"output {pin} does not switch over the input states")
        levels[pin] = (max(lows), min(highs))
        if not levels[pin][1] > levels[pin][0]:
            raise CharError(f"output {pin} has no swing: low {levels[pin][0]:.4f} V, high {levels[pin][1]:.4f} V")
    return levels


def measure_point(cell, point, data, names, out_levels, corner):
    """Delay and transition of every output that switches, and the input charges, of one transient."""
    column = {name: data[:, index + 1] for index, name in enumerate(names)}
    time = data[:, 0]
    true = point.pair[0]
    low, high = cell.levels[true]
    driver = column[f"v({true.lower()})"]
    result = {"arcs": {}, "charge": {}}
    for pin, function in cell.outputs:
        state_before = dict(point.start)
        state_after = dict(point.start)
        set_pair(state_before, point.pair, not point.rising)
        set_pair(state_after, point.pair, point.rising)
        before, after = evaluate(function, state_before), evaluate(function, state_after)
        if before == after:
            continue
        out_low, out_high = out_levels[pin]
        trace = column[f"v({pin.lower()})"]
        rising = after
        final = trace[-1]
        target = out_high if rising else out_low
        if abs(final - target) > 0.05 * (out_high - out_low):
            raise MeasureError(f"{pin} ends at {final:.4f} V, not settled at {target:.4f} V")
        middle = (out_low + out_high) / 2
        result["arcs"][pin] = {
            "rising": rising,
            "delay": waveform.delay(time, driver, (low + high) / 2, point.rising, trace, middle, rising),
            "slew": waveform.transition(time, trace, out_low, out_high, rising, SLEW_LOW, SLEW_HIGH),
        }
        # The complement's arc is timed from its own midpoint in the same run, so that a timer which follows
        # either net of a pair sees the later one
        if len(point.pair) > 1:
            complement = point.pair[1]
            c_low, c_high = cell.levels[complement]
            result["arcs"][pin]["delay_complement"] = waveform.delay(
                time, column[f"v({complement.lower()})"], (c_low + c_high) / 2, not point.rising, trace, middle, rising)
    for pin in point.pair:
        result["charge"][pin] = waveform.charge(time, column[f"i(v{pin.lower()})"])
    result["supply_energy"] = -corner.vdd * waveform.charge(time, column["i(vvdd)"])
    result["window"] = point.times()[1]
    return result


def grid_points(cell, slews, loads):
    points = []
    settle = DEEP_SETTLE if len(cell.pairs) >= chains.DEEP_LEVELS else SETTLE
    for pair in cell.pairs:
        side = side_state(cell, pair)
        for rising in (True, False):
            for slew in slews:
                for load in loads:
                    points.append(Point(pair, rising, slew * 1e-9, load * 1e-12, dict(side), settle))
    return points


def run_cell(job):
    """One ngspice process for one cell at one corner: DC states, then every transient of its tables."""
    cell, corner, netlists, work = job
    folder = Path(work) / corner.name / cell.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    where = f"{cell.name} at {corner.name}"
    try:
        if cell.physical:
            return cell.name, corner.name, {"physical": True}
        cell = cell.at(corner)
        results = characterise(cell, corner, netlists, folder, list(SLEWS_NS), list(LOADS_PF))
        results["slews"], results["loads"] = list(SLEWS_NS), list(LOADS_PF)
        return cell.name, corner.name, results
    except (CharError, MeasureError) as error:
        raise CharError(f"{where}: {error}") from None


def run_chain(job):
    """One ngspice process for one chain of the path check at one corner: its stage delays by edge."""
    chain, corner, cells, netlists, work = job
    folder = Path(work) / corner.name / "chains" / chain.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    cells = [cell.at(corner) for cell in cells]
    includes = [f'.include "{Path(netlists).resolve() / name}.spice"' for name in chain.cells]
    text = "\n".join([f"* path check chain {chain.name} at {corner.name}", header(corner), *includes, "",
                      "* FIXTURE", fixture().replace("\\n", "\n"), "", *chains.spice_body(chain, cells, corner.vdd),
                      TRANSIENT, *chains.control(chain)]) + "\n"
    try:
        simulate(folder, text)
        data = waveform.load(folder / f"{chain.name}.txt", len(chains.saved(chain)))
        return chains.measure(chain, data)
    except (CharError, MeasureError, chains.PathError) as error:
        raise CharError(f"chain {chain.name} at {corner.name}: {error}") from None


def run_job(job):
    kind, *rest = job
    if kind == "chain":
        return kind, rest[1].name, run_chain(rest)
    return kind, rest[1].name, run_cell(rest)


def characterise(cell, corner, netlists, folder, slews, loads):
    netlist = Path(netlists).resolve() / f"{cell.name}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    points = grid_points(cell, slews, loads)
    text, names = deck(cell, corner, netlist, points)
    values = simulate(folder, text)
    dc = dc_states(cell, values, corner.vdd)
    out_levels = output_levels(cell, dc)
    measured = []
    for index, point in enumerate(points):
        label = (f"point {index} ({point.pair[0]} {'rise' if point.rising else 'fall'}, slew "
                 f"{point.slew * 1e12:.0f} ps, load {point.load * 1e15:.1f} fF)")
        try:
            data = waveform.load(folder / f"p{index}.txt", len(names))
            measured.append(measure_point(cell, point, data, names, out_levels, corner))
        except MeasureError as error:
            raise CharError(f"{label}: {error}") from None
    return {"dc": dc, "levels": out_levels, "points": points, "measured": measured}


def grid_index(point, slews, loads):
    """Row and column of a point in a table of these index values, or None where it lies off them."""
    slew, load = round(point.slew * 1e9, 6), round(point.load * 1e12, 6)
    rows, columns = [round(v, 6) for v in slews], [round(v, 6) for v in loads]
    if slew not in rows or load not in columns:
        return None
    return rows.index(slew), columns.index(load)


def table(results, pair, pin, rising_out, key, slews, loads):
    """Values of one output edge over the slew and load grid, in s."""
    grid = np.full((len(slews), len(loads)), np.nan)
    for point, measured in zip(results["points"], results["measured"]):
        arc = measured["arcs"].get(pin)
        at = grid_index(point, slews, loads)
        if point.pair != pair or arc is None or arc["rising"] != rising_out or at is None:
            continue
        grid[at] = arc[key]
    return grid


# LIBERTY

def fmt(value, digits=5):
    return f"{value:.{digits}g}"


def index_text(values):
    return '"' + ", ".join(fmt(v) for v in values) + '"'


def values_text(grid, scale, indent):
    rows = [", ".join(fmt(v * scale) for v in row) for row in grid]
    return (" \\\n" + indent).join(f'"{row}"' for row in rows)


def energy_table(results, pair, rising_in, corner, slews, loads):
    """Internal energy of one input edge, in J: what the supplies give beyond the static power over the window,
    less C VDD^2 for every output that rises, which the timer adds back as the load's switching energy."""
    static = np.mean([state["power"] for state in results["dc"]])
    grid = np.full((len(slews), len(loads)), np.nan)
    for point, measured in zip(results["points"], results["measured"]):
        if point.pair != pair or point.rising != rising_in:
            continue
        rising_outputs = sum(1 for arc in measured["arcs"].values() if arc["rising"])
        at = grid_index(point, slews, loads)
        if at is not None:
            grid[at] = (measured["supply_energy"] - static * measured["window"]
                        - rising_outputs * point.load * corner.vdd ** 2)
    return grid


def liberty_cell(cell, corner, results):
    lines = [f"  cell ({cell.name}) {{", f"    area : {fmt(cell.area, 7)};",
             "    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }",
             "    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }"]
    for pin in BIAS:
        lines.append(f"    pin ({pin}) {{ direction : input; }}")
    if cell.physical:
        return lines + ["  }"]

    dc = results["dc"]
    lines.append(f"    cell_leakage_power : {fmt(np.mean([s['power'] for s in dc]) * 1e9, 7)};")
    # A cell without inputs has one state, which cell_leakage_power gives
    for state in dc if cell.pairs else []:
        lines += ["    leakage_power () {", f'      when : "{when(state["state"])}";',
                  f"      value : {fmt(state['power'] * 1e9, 7)};", "    }"]

    # INPUT PINS: charge over the level swing, for each edge
    for pair in cell.pairs:
        for pin in pair:
            low, high = cell.levels[pin]
            rise, fall = [], []
            for point, measured in zip(results["points"], results["measured"]):
                if pin not in measured["charge"]:
                    continue
                pin_rising = point.rising == (pin == point.pair[0])
                (rise if pin_rising else fall).append(abs(measured["charge"][pin]) / (high - low))
            if not rise or not fall:
                raise CharError(f"{cell.name} at {corner.name}: no transient moves {pin} both ways")
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      f"      capacitance : {fmt((np.mean(rise) + np.mean(fall)) / 2 * 1e12)};",
                      f"      rise_capacitance : {fmt(np.mean(rise) * 1e12)};",
                      f"      fall_capacitance : {fmt(np.mean(fall) * 1e12)};", "    }"]

    # OUTPUT PINS
    slews, loads = results["slews"], results["loads"]
    template = f"grid_{len(slews)}x{len(loads)}"
    for pin, function in cell.outputs:
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {fmt(loads[-1])};"]
        for pair in cell.pairs:
            true = pair[0]
            sensitised = side_state(cell, pair)
            set_pair(sensitised, pair, True)
            positive = evaluate(function, sensitised)
            for related, delay_key in zip(pair, ("delay", "delay_complement")):
                sense = positive if related == true else not positive
                lines += ["      timing () {", f'        related_pin : "{related}";',
                          f"        timing_sense : {'positive_unate' if sense else 'negative_unate'};"]
                for group, rising_out, key in (("cell_rise", True, delay_key), ("rise_transition", True, "slew"),
                                               ("cell_fall", False, delay_key), ("fall_transition", False, "slew")):
                    grid = table(results, pair, pin, rising_out, key, slews, loads)
                    if np.isnan(grid).any():
                        raise CharError(f"{cell.name} at {corner.name}: the {group} table of {related} to {pin} "
                                        "has a hole")
                    lines += [f"        {group} ({template}) {{", f"          index_1 ({index_text(slews)});",
                              f"          index_2 ({index_text(loads)});",
                              f"          values ({values_text(grid, 1e9, '                  ')});", "        }"]
                lines.append("      }")
            if pin != cell.outputs[0][0]:
                continue

            # Both outputs of a pair switch at each input edge, so the first output carries the whole energy
            # of the edge and its complement none; a timer then counts it once
            lines += ["      internal_power () {", f'        related_pin : "{true}";']
            for group, rising_out in (("rise_power", True), ("fall_power", False)):
                rising_in = rising_out == positive
                grid = energy_table(results, pair, rising_in, corner, slews, loads)
                lines += [f"        {group} ({template.replace('grid', 'energy')}) {{",
                          f"          index_1 ({index_text(slews)});", f"          index_2 ({index_text(loads)});",
                          f"          values ({values_text(grid, 1e12, '                  ')});", "        }"]
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def side_state(cell, pair):
    """The other inputs at 1, so that an AND tree lets the pair decide its outputs."""
    side = {}
    for other in cell.pairs:
        if other != pair:
            set_pair(side, other, True)
    return side


def liberty(corner, cells, results):
    shapes = sorted({(len(r["slews"]), len(r["loads"])) for r in results.values() if "slews" in r})
    lines = [f"library (dustack_{corner.name}) {{",
             '  comment : "Written by char/characterise.py from the netlists of signoff extract";',
             "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW * 100:g};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH * 100:g};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};",
              f"  nom_voltage : {corner.vdd:g};", f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
              f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    temperature : {corner.temp:g};",
              f"    voltage : {corner.vdd:g};", "  }", f"  default_operating_conditions : {corner.name};"]
    for rows, columns in shapes:
        for group, name in (("lu_table_template", "grid"), ("power_lut_template", "energy")):
            lines += [f"  {group} ({name}_{rows}x{columns}) {{", "    variable_1 : input_transition_time;"
                      if group == "power_lut_template" else "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({index_text(range(1, rows + 1))});",
                      f"    index_2 ({index_text(range(1, columns + 1))});", "  }"]
    for cell in cells:
        lines += liberty_cell(cell, corner, results[cell.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# VERILOG SPECIFY

def specify(cell, results_by_corner, typical):
    """The specify block of a cell: delays of the typical tables at the first grid point, by load then slew,
    whose every delay lies inside the range of its table at every corner."""
    chosen = results_by_corner[typical]
    slews, loads = chosen["slews"], chosen["loads"]
    arcs = [(pin, pair, related, rising_out) for pin, _ in cell.outputs for pair in cell.pairs for related in pair
            for rising_out in (True, False)]

    def key(arc):
        return "delay" if arc[2] == arc[1][0] else "delay_complement"

    typical_grids = {arc: table(chosen, arc[1], arc[0], arc[3], key(arc), slews, loads) for arc in arcs}
    ranges = {arc: [(np.nanmin(g), np.nanmax(g)) for g in
                    (table(other, arc[1], arc[0], arc[3], key(arc), other["slews"], other["loads"])
                     for other in results_by_corner.values())] for arc in arcs}
    for load_index, slew_index in itertools.product(range(len(loads)), range(len(slews))):
        values = {arc: typical_grids[arc][slew_index, load_index] for arc in arcs}
        if all(low <= values[arc] <= high for arc in arcs for low, high in ranges[arc]):
            break
    else:
        raise CharError(f"{cell.name}: no delay of the {typical} tables lies inside every corner's range")
    lines = [f"    // Delays of the {typical} Liberty tables at input slew {fmt(slews[slew_index])} ns and load "
             f"{fmt(loads[load_index] * 1000)} fF, written by char/characterise.py", "    specify"]
    for pin, _ in cell.outputs:
        for pair in cell.pairs:
            for related in pair:
                rise, fall = values[(pin, pair, related, True)], values[(pin, pair, related, False)]
                lines.append(f"        ({related} => {pin}) = ({rise * 1e9:.3f}, {fall * 1e9:.3f});")
    return "\n".join(lines + ["    endspecify"])


def verilog(cell, block):
    source = ROOT / "cells" / cell.name / f"{cell.name}.v"
    if not source.is_file():
        raise CharError(f"{cell.name}: {source.relative_to(ROOT)} is missing")
    text = source.read_text()
    pattern = re.compile(r"(\n[ \t]*//[^\n]*)*\n[ \t]*specify\b.*?\bendspecify\b", re.S)
    if not pattern.search(text):
        raise CharError(f"{cell.name}: {source.relative_to(ROOT)} has no specify block to fill")
    return pattern.sub(lambda _: "\n" + block, text, count=1)


def plain_verilog(cell):
    source = ROOT / "cells" / cell.name / f"{cell.name}.v"
    if not source.is_file():
        raise CharError(f"{cell.name}: {source.relative_to(ROOT)} is missing")
    return source.read_text()


def summary(cell, results):
    """The figures of one cell at one corner that the datasheet reads, in SI units."""
    out = {"levels": results["levels"], "slews": [s * 1e-9 for s in results["slews"]],
           "loads": [c * 1e-12 for c in results["loads"]],
           "states": [{"when": when(s["state"]), "power": s["power"], "ivdd": s["ivdd"]} for s in results["dc"]],
           "capacitance": {}, "arcs": {}}
    for pair in cell.pairs:
        for pin in pair:
            low, high = cell.levels[pin]
            charges = [abs(m["charge"][pin]) for m in results["measured"] if pin in m["charge"]]
            out["capacitance"][pin] = float(np.mean(charges)) / (high - low)
        for pin, _ in cell.outputs:
            for rising_out in (True, False):
                for related, key in zip(pair, ("delay", "delay_complement")):
                    grid = table(results, pair, pin, rising_out, key, results["slews"], results["loads"])
                    out["arcs"][f"{related}-{pin}/{'rise' if rising_out else 'fall'}/delay"] = grid.tolist()
                grid = table(results, pair, pin, rising_out, "slew", results["slews"], results["loads"])
                out["arcs"][f"{pair[0]}-{pin}/{'rise' if rising_out else 'fall'}/slew"] = grid.tolist()
    return out


# RUN

def main(argv=None):
    config = read_toml(ROOT / "signoff" / "dustack.toml")
    parser = argparse.ArgumentParser(description="Characterise the row cells into Liberty, one file a corner.")
    parser.add_argument("--cells", nargs="+", default=config.get("library", {}).get("cells", []))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "char"))
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--verilog", default=str(ROOT / "build" / "verilog"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    try:
        all_corners = corners()
        cells = cell_list(args.cells, Path(args.netlists))
        cell_by_name = {cell.name: cell for cell in cells}
        try:
            paths = chains.chains(cells)
        except chains.PathError as error:
            raise CharError(str(error)) from None
        # Longest first: the chains of the highest fanout, the cells by their pair count, then the other chains
        chain_jobs = [("chain", chain, corner, cells, args.netlists, args.work)
                      for chain in sorted(paths, key=lambda c: -c.fanout) for corner in all_corners]
        longest = [job for job in chain_jobs if job[1].fanout == max(chains.FANOUTS)]
        jobs = longest + [("cell", cell, corner, args.netlists, args.work)
                          for cell in sorted(cells, key=lambda c: -len(c.pairs)) for corner in all_corners]
        jobs += [job for job in chain_jobs if job not in longest]
        results = {corner.name: {} for corner in all_corners}
        delays = {corner.name: {} for corner in all_corners}
        with ProcessPoolExecutor(max(1, min(args.jobs, len(jobs)))) as pool:
            for kind, corner_name, result in pool.map(run_job, jobs):
                if kind == "chain":
                    delays[corner_name].update(result)
                else:
                    results[corner_name][result[0]] = result[2]
        typical = next((c.name for c in all_corners if c.process == "tt"), None)
        if typical is None:
            raise CharError("no typical corner to take the specify delays from")
        libraries = {c.name: liberty(c, [cell.at(c) for cell in cells], results[c.name]) for c in all_corners}
        models = {cell.name: (verilog(cell, specify(cell, {c: results[c][cell.name] for c in results}, typical))
                              if cell.pairs else plain_verilog(cell)) for cell in cells}
    except CharError as error:
        print(f"char: {error}; nothing written", file=sys.stderr)
        return 1

    # Written only once every cell at every corner is done
    corner_by_name = {corner.name: corner for corner in all_corners}
    figures = {corner: {name: summary(cell_by_name[name].at(corner_by_name[corner]), result)
                        for name, result in by_cell.items() if not cell_by_name[name].physical}
               for corner, by_cell in results.items()}
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    (Path(args.work) / "chains.json").write_text(json.dumps(delays, indent=1) + "\n")
    for folder, files in ((Path(args.lib), {f"dustack_{name}.lib": text for name, text in libraries.items()}),
                          (Path(args.verilog), {f"{name}.v": text for name, text in models.items()})):
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in files.items():
            part = folder / (file_name + ".part")
            part.write_text(text)
            part.rename(folder / file_name)
            print(f"wrote {folder / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
