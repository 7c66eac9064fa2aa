"""Least NMOS channel density of least-width placements, from a CELL.problem.json of the generator."""

import argparse
import json
import sys

import z3


def model(problem, width, density, outputs_in_middle):
    # A net crosses a column between its leftmost and rightmost NMOS terminal. Nets with a line of their own
    # are not counted, nor Y and Y_N where they take the middle channel.
    fingers = problem["fingers"]
    nets = problem["nets"]
    lines = {line["net"] for line in problem["lines"]}
    skip = set(lines)
    if outputs_in_middle:
        skip |= {nets.index(n) for n in ("Y", "Y_N") if n in nets}
    edge, gap = problem["edge_columns"], problem["break_columns"]
    s = z3.Solver()
    s.set("random_seed", 1)
    x = [z3.Int(f"x{i}") for i in range(len(fingers))]
    flip = [z3.Bool(f"f{i}") for i in range(len(fingers))]
    for i, f in enumerate(fingers):
        s.add(x[i] >= edge, x[i] <= width - 1 - edge - f["span"])

    def left(i):
        f = fingers[i]
        return z3.If(flip[i], f["drain"], f["source"])

    def right(i):
        f = fingers[i]
        return z3.If(flip[i], f["source"], f["drain"])

    for i, a in enumerate(fingers):
        for j in range(i + 1, len(fingers)):
            b = fingers[j]
            if a["kind"] != b["kind"]:
                continue
            ways = [x[i] + a["span"] + gap <= x[j], x[j] + b["span"] + gap <= x[i]]
            if a["w_nm"] == b["w_nm"]:
                ways += [z3.And(x[j] == x[i] + a["span"], right(i) == left(j)),
                         z3.And(x[i] == x[j] + b["span"], right(j) == left(i))]
            s.add(z3.Or(ways))
            if a["device"] == b["device"]:
                s.add(x[i] < x[j])

    # NMOS terminal columns of each counted net
    positions = {}
    for i, f in enumerate(fingers):
        if f["kind"] != "n":
            continue
        for net, column in ((f["source"], z3.If(flip[i], x[i] + f["span"], x[i])),
                            (f["drain"], z3.If(flip[i], x[i], x[i] + f["span"])),
                            (f["gate"], x[i] + f["span"] // 2)):
            if net not in skip:
                positions.setdefault(net, []).append(column)
    crossing = []
    for net, columns in positions.items():
        if len(columns) < 2:
            continue
        lo, hi = z3.Int(f"lo{net}"), z3.Int(f"hi{net}")
        s.add(z3.Or([lo == c for c in columns]), z3.Or([hi == c for c in columns]))
        for c in columns:
            s.add(lo <= c, hi >= c)
        crossing.append((lo, hi))
    for column in range(width):
        s.add(z3.Sum([z3.If(z3.And(lo <= column, hi >= column), 1, 0) for lo, hi in crossing]) <= density)
    return s


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("problem")
    parser.add_argument("--widths", type=int, default=3)
    parser.add_argument("--rlimit", type=int, default=200000000)
    args = parser.parse_args()
    problem = json.load(open(args.problem))
    first = problem["width"]["min"]
    for middle in (False, True):
        for width in range(first, first + args.widths):
            for density in range(1, 12):
                s = model(problem, width, density, middle)
                s.set("rlimit", args.rlimit)
                result = s.check()
                if result == z3.unknown:
                    print(f"width {width}, outputs {'in the middle channel' if middle else 'counted'}: "
                          f"no answer at density {density}")
                    break
                if result == z3.sat:
                    print(f"width {width}, outputs {'in the middle channel' if middle else 'counted'}: "
                          f"least density {density}")
                    break
            sys.stdout.flush()


if __name__ == "__main__":
    main()
