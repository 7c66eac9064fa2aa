#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "lib"))
from table import simple_table  # noqa: E402

BIAS = ("VBN", "VBP")
AIM_RATIO = 1.20        # larger over smaller wiring capacitance of a pair
AIM_BIAS = 0.3          # fF from one net of a pair to one bias line

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class InputError(Exception):
    """A netlist that is missing or cannot be read."""


@dataclass
class Net:
    name: str
    total: float
    bias: dict


@dataclass
class Pair:
    cell: str
    true: Net
    complement: Net

    @property
    def ratio(self):
        small, large = sorted((self.true.total, self.complement.total))
        if small <= 0:
            return float("inf")
        return large / small

    def misses(self):
        out = []
        # Figures are compared at 1e-6 of their unit, so that a value written at the aim meets it
        if round(self.ratio, 6) > AIM_RATIO:
            out.append(f"ratio {self.ratio:.2f}")
        for net in (self.true, self.complement):
            for line in BIAS:
                if round(net.bias[line] * 1e15, 6) > AIM_BIAS:
                    out.append(f"{net.name} to {line} {net.bias[line] * 1e15:.3f} fF")
        return out


# NETLIST

def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise InputError(f"{where}: capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_netlist(path, cell):
    """Ports of the cell's subcircuit and its capacitors as (net, net, farads)."""
    if not path.is_file():
        raise InputError(f"{path}: no extracted netlist")
    ports, caps = None, []
    inside = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise InputError(f"{where}: .subckt without a name")
            if words[1] == cell:
                ports, inside = words[2:], True
            continue
        if head == ".ends":
            inside = False
            continue
        if line.startswith("+"):
            raise InputError(f"{where}: continuation lines are not read")
        if not inside or head[0] != "c":
            continue
        if len(words) != 4:
            raise InputError(f"{where}: a capacitor needs two nets and a value: {line!r}")
        caps.append((words[1], words[2], value(words[3], where)))
    if ports is None:
        raise InputError(f"{path}: no subcircuit {cell}")
    return ports, caps


def wiring(name, caps):
    total, bias = 0.0, {line: 0.0 for line in BIAS}
    for a, b, farads in caps:
        if a == b or name not in (a, b):
            continue
        total += farads
        other = b if a == name else a
        if other in bias:
            bias[other] += farads
    return Net(name, total, bias)


def pairs_of(cell, path):
    ports, caps = read_netlist(path, cell)
    named = {a for a, _, _ in caps} | {b for _, b, _ in caps}
    out = []
    for port in ports:
        if port.endswith("_N") or port + "_N" not in ports:
            continue
        for name in (port, port + "_N"):
            if name not in named:
                raise InputError(f"{path}: {cell}'s net {name} has no wiring capacitance in the netlist")
        out.append(Pair(cell, wiring(port, caps), wiring(port + "_N", caps)))
    return out


# TABLE

def table(cells, pairs):
    rows = [("Cell", "Net", "Total fF", "To VBN fF", "To VBP fF", "Pair ratio", "Aim")]
    for cell in cells:
        own = [pair for pair in pairs if pair.cell == cell]
        if not own:
            rows.append((cell, "none", "", "", "", "", ""))
        for pair in own:
            misses = pair.misses()
            for index, net in enumerate((pair.true, pair.complement)):
                rows.append((cell, net.name, f"{net.total * 1e15:.3f}", f"{net.bias['VBN'] * 1e15:.3f}",
                             f"{net.bias['VBP'] * 1e15:.3f}", f"{pair.ratio:.2f}" if index == 0 else "",
                             ("met" if not misses else "miss: " + ", ".join(misses)) if index == 0 else ""))
    return simple_table(rows[0], rows[1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of each differential pair of extracted cells")
    parser.add_argument("--extracted", type=Path, required=True, help="folder of CELL.spice netlists")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    pairs = []
    try:
        for cell in args.cells:
            pairs += pairs_of(cell, args.extracted / f"{cell}.spice")
    except InputError as error:
        print(f"pair capacitance: {error}", file=sys.stderr)
        return 1
    print(table(args.cells, pairs))
    missed = [pair for pair in pairs if pair.misses()]
    print(f"{len(pairs)} pairs, {len(missed)} missing the aim (ratio {AIM_RATIO:.2f}, "
          f"{AIM_BIAS:.1f} fF to each bias line)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
