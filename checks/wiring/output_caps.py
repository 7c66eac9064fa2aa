#!/usr/bin/env python3
import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402
from table import simple_table  # noqa: E402

LIMIT = 1.10            # larger over smaller total capacitance of an output pair
FREQUENCY = 1e8         # Hz; far below every stage's bandwidth, so Im(Y) / w is the charge a slow edge moves
PENDING_KEY = "plan:check:caps:"
BIAS = ("VBN", "VBP")


class InputError(Exception):
    """A schematic, netlist, level or run that is missing or cannot be read."""


@dataclass
class Cell:
    name: str
    ports: list
    netlist: str
    inputs: list            # (true pin, complement pin or None)
    outputs: list           # (true pin, complement pin)
    levels: dict            # input pin: (low, high) in volts


@dataclass
class Row:
    cell: str
    edge: str               # the input that switches, and the others' states
    true: str
    complement: str
    farads: tuple           # total capacitance of the true and the complement net, the mean of the two states

    @property
    def ratio(self):
        small, large = sorted(self.farads)
        return large / small if small > 0 else float("inf")

    @property
    def heavier(self):
        return self.true if self.farads[0] >= self.farads[1] else self.complement


# INPUTS

def pin_directions(path):
    """Pins of the schematic's PININFO line with their directions."""
    if not path.is_file():
        raise InputError(f"{path}: no schematic")
    for line in path.read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            pins = {}
            for item in line.split()[1:]:
                name, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise InputError(f"{path}: pin {item!r} has no direction I, O or B")
                pins[name] = direction
            return pins
    raise InputError(f"{path}: no *.PININFO line")


def subcircuit(path, name):
    """The cell's subcircuit from an extracted netlist, with its ports."""
    if not path.is_file():
        raise InputError(f"{path}: no extracted netlist")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise InputError(f"{path}: no subcircuit {name}")
    body = match.group(0)
    for number, line in enumerate(body.splitlines(), 1):
        words = line.split()
        if words and words[0][0].lower() in "xmcr" and len(words) < 3:
            raise InputError(f"{path}: garbled line in {name}: {line!r}")
    return match.group(1).split(), body + "\n"


def level(value, vdd, where):
    if value == "vdd":
        return vdd
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    raise InputError(f"{where}: level {value!r} is not a number or vdd")


def read_cell(name, extracted, schematics, config, vdd):
    pins = pin_directions(schematics / name / f"{name}.cdl")
    ports, netlist = subcircuit(extracted / f"{name}.spice", name)
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise InputError(f"{name}: the extracted netlist lacks the ports {', '.join(missing)}")
    inputs, outputs = [], []
    for pin, direction in pins.items():
        if pin.endswith("_N") or pin in BIAS or direction == "B":
            continue
        complement = pin + "_N" if pin + "_N" in pins else None
        if direction == "I":
            inputs.append((pin, complement))
        elif complement:
            outputs.append((pin, complement))
    entry = next((cell for cell in config.get("cell", []) if cell.get("name") == name), None)
    if inputs and (entry is None or "levels" not in entry):
        raise InputError(f"{name}: signoff/dustack.toml gives no input levels")
    levels = {}
    for pin, _ in inputs:
        pair = entry["levels"].get(pin)
        if not isinstance(pair, list) or len(pair) != 2:
            raise InputError(f"{name}: no low and high level for input {pin}")
        levels[pin] = tuple(level(value, vdd, f"{name} {pin}") for value in pair)
    return Cell(name, ports, netlist, inputs, outputs, levels)


def read_pending(path):
    listed = {}
    if not Path(path).is_file():
        raise InputError(f"{path} is missing")
    for line in Path(path).read_text().splitlines():
        if line.startswith(PENDING_KEY):
            key, _, reason = line.partition(" ")
            listed[key[len(PENDING_KEY):]] = reason.strip()
    return listed


# MEASUREMENT

def states(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def state_name(cell, state):
    return " ".join(f"{pin}={value}" for (pin, _), value in zip(cell.inputs, state)) or "none"


def deck(cell, corner, pair, probe):
    """One operating point and AC run a state, a unit current into the probed net, every input on its own source."""
    process, vdd, temp = spice.CORNERS[corner]
    sources = []
    for pin, pin_n in cell.inputs:
        low, high = cell.levels[pin]
        sources.append(f"V{pin} {pin} 0 {low}")
        if pin_n:
            sources.append(f"V{pin_n} {pin_n} 0 {high}")
    control = []
    for index, state in enumerate(states(cell)):
        for (pin, pin_n), value in zip(cell.inputs, state):
            low, high = cell.levels[pin]
            control.append(f"alter V{pin} dc = {high if value else low}")
            if pin_n:
                control.append(f"alter V{pin_n} dc = {low if value else high}")
        control += ["op", f"let out_{index} = v({pair[0]}) - v({pair[1]})", f"print out_{index}",
                    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let cap_{index} = imag(1 / v({probe})) / (2 * pi * {FREQUENCY:g})", f"print cap_{index}"]
    return (f"output capacitance of {cell.name}, {probe}\n" + spice.header(process, vdd, temp) + spice.fixture() + "\n"
            + cell.netlist + "\n".join(sources) + "\n"
            + f"XDUT {' '.join(cell.ports)} {cell.name}\nIPROBE 0 {probe} dc 0 ac 1\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def run(cell, corner, pair, probe, work):
    """Capacitance of the probed net of the pair and the pair's output in every state."""
    try:
        found = spice.run(deck(cell, corner, pair, probe), work)
    except spice.SimulationError as error:
        raise InputError(f"{cell.name}: the run on {probe} failed: {error}") from None
    caps, outs = [], []
    for index, state in enumerate(states(cell)):
        cap, out = found.get(f"cap_{index}"), found.get(f"out_{index}")
        if cap is None or out is None or not cap > 0:
            raise InputError(f"{cell.name}: no capacitance of {probe} in the state {state_name(cell, state)}")
        caps.append(cap)
        outs.append(out)
    return caps, outs


def edges(cell, outs):
    """Pairs of states that differ in one input and switch the output, with their names."""
    found = []
    every = states(cell)
    for position, (pin, _) in enumerate(cell.inputs):
        for low in (s for s in every if s[position] == 0):
            high = low[:position] + (1,) + low[position + 1:]
            first, second = every.index(low), every.index(high)
            if (outs[first] > 0) != (outs[second] > 0):
                others = " ".join(f"{other}={value}" for (other, _), value in zip(cell.inputs, low) if other != pin)
                found.append((first, second, pin + (f" with {others}" if others else "")))
    return found


def measure(cell, corner, work):
    """A row for every edge of every output pair: each net's capacitance, the mean over the edge's two states."""
    rows = []
    for true, complement in cell.outputs:
        caps_true, outs = run(cell, corner, (true, complement), true, work)
        caps_complement, _ = run(cell, corner, (true, complement), complement, work)
        for first, second, name in edges(cell, outs):
            farads = ((caps_true[first] + caps_true[second]) / 2, (caps_complement[first] + caps_complement[second]) / 2)
            rows.append(Row(cell.name, name, true, complement, farads))
    return rows


# VERDICT

def judge(rows, listed):
    """A verdict for every row, and the failures: a miss not listed, or a listed pair that meets the limit."""
    worst = {}
    for row in rows:
        key = f"{row.cell}/{row.true}"
        if key not in worst or row.ratio > worst[key].ratio:
            worst[key] = row
    verdicts, failures = {}, []
    for key, row in worst.items():
        # Ratios are compared at 1e-6, so that one written at the limit meets it
        miss = round(row.ratio, 6) > LIMIT
        if miss and key in listed:
            verdicts[key] = "miss, listed"
        elif miss:
            verdicts[key] = "MISS"
            failures.append(f"{key}: {row.heavier} carries {row.ratio:.3f} times the other net "
                            f"({row.farads[0] * 1e15:.2f} against {row.farads[1] * 1e15:.2f} fF, edge of {row.edge})")
        else:
            verdicts[key] = "met"
            if key in listed:
                failures.append(f"{key} is listed in the pending list but meets the limit (ratio {row.ratio:.3f})")
    for key in listed:
        if key not in worst:
            failures.append(f"the pending row {PENDING_KEY}{key} names no measured pair")
    return worst, verdicts, failures


def table(rows, worst, verdicts):
    heads = ("Cell", "Edge of", "Pair", "True fF", "Complement fF", "Ratio", "Verdict")
    body = []
    for row in rows:
        key = f"{row.cell}/{row.true}"
        verdict = verdicts[key] if worst[key] is row else ""
        body.append((row.cell, row.edge, f"{row.true}/{row.complement}", f"{row.farads[0] * 1e15:.2f}",
                     f"{row.farads[1] * 1e15:.2f}", f"{row.ratio:.3f}", verdict))
    return simple_table(heads, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Total capacitance of each output pair of extracted cells at "
                                                 "their operating point")
    parser.add_argument("--extracted", type=Path, required=True, help="folder of CELL.spice netlists")
    parser.add_argument("--schematics", type=Path, default=ROOT / "cells")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "dustack.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--corner", default="typ_3p30V_27C", choices=sorted(spice.CORNERS))
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "caps")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
        listed = read_pending(args.pending)
        rows = []
        for name in args.cells:
            cell = read_cell(name, args.extracted, args.schematics, config, spice.CORNERS[args.corner][1])
            rows += measure(cell, args.corner, args.work)
        if not rows:
            raise InputError("no output pair that switches among the cells")
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"output capacitance: {error}", file=sys.stderr)
        return 1
    worst, verdicts, failures = judge(rows, listed)
    print(table(rows, worst, verdicts))
    for line in failures:
        print(line)
    print(f"OUTPUT CAPACITANCE {'FAIL' if failures else 'PASS'}: {len(worst)} pairs, "
          f"{sum(v != 'met' for v in verdicts.values())} past {LIMIT:.2f}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
