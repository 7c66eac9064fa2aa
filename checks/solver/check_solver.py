#!/usr/bin/env python3
import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

M1, M2 = 0, 1
DEFAULT_LIMIT = 60.0   # deterministic seconds a solve


class CheckError(Exception):
    pass


# INPUTS

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{what} {path} is garbled: {error}") from None


def field_of(doc, key, kind, where):
    if key not in doc or not isinstance(doc[key], kind) or isinstance(doc[key], bool) and kind is not bool:
        raise CheckError(f"{where} lacks {key} or holds it in the wrong form")
    return doc[key]


@dataclass
class Problem:
    cell: str
    tracks: int                   # rows of nodes: the top track's index plus one
    edge: int
    gap: int
    box: int
    split: int
    min_width: int
    fixed_width: bool
    nets: list
    ports: list
    fingers: list
    lines: list
    reserved: list
    m2_forbidden: set
    stripe_only: set
    nmos_tracks: list
    pmos_tracks: list
    pin_tracks: list


def read_problem(path):
    doc = read_json(path, "problem file")
    where = f"problem file {path}"
    try:
        width = field_of(doc, "width", dict, where)
        fingers = []
        for f in field_of(doc, "fingers", list, where):
            fingers.append({key: f[key] for key in ("device", "kind", "span", "w_nm", "drain", "gate", "source",
                                                     "contact_tracks", "gate_tracks")})
        return Problem(
            cell=field_of(doc, "cell", str, where), tracks=field_of(doc, "tracks", int, where) + 1,
            edge=field_of(doc, "edge_columns", int, where), gap=field_of(doc, "break_columns", int, where),
            box=field_of(doc, "box_columns", int, where), split=field_of(doc, "split_track", int, where),
            min_width=int(width["min"]), fixed_width=bool(width["fixed"]), nets=field_of(doc, "nets", list, where),
            ports=field_of(doc, "ports", list, where), fingers=fingers,
            lines=[(line["track"], line["net"]) for line in field_of(doc, "lines", list, where)],
            reserved=[(r["track"], r["net"]) for r in field_of(doc, "reserved", list, where)],
            m2_forbidden=set(field_of(doc, "m2_forbidden", list, where)),
            stripe_only=set(field_of(doc, "stripe_only", list, where)),
            nmos_tracks=field_of(doc, "nmos_tracks", list, where), pmos_tracks=field_of(doc, "pmos_tracks", list, where),
            pin_tracks=field_of(doc, "pin_tracks", list, where))
    except (KeyError, TypeError) as error:
        raise CheckError(f"{where} is garbled: {error}") from None


@dataclass
class Record:
    width: int
    least: str
    open_reason: str
    x: list
    flip: list
    gates: list                   # (column, track) of each finger's contact
    pins: list                    # (column, track) of each port's pin
    routing: list                 # [layer][column][track]
    excluded: list = field(default_factory=list)


def read_record(path, problem):
    doc = read_json(path, "z3 record")
    where = f"z3 record {path}"
    try:
        proof = field_of(doc, "proof", dict, where)
        place = field_of(doc, "place", list, where)
        if len(place) != len(problem.fingers):
            raise CheckError(f"{where} places {len(place)} fingers, the problem has {len(problem.fingers)}")
        pins = field_of(doc, "pins", list, where)
        if len(pins) != len(problem.ports):
            raise CheckError(f"{where} gives {len(pins)} pins, the problem has {len(problem.ports)} ports")
        routing = field_of(doc, "routing", list, where)
        width = field_of(doc, "width", int, where)
        if len(routing) != 2 or any(len(layer) != width or any(len(col) != problem.tracks for col in layer)
                                    for layer in routing):
            raise CheckError(f"{where} holds a routing that is not {width} columns by {problem.tracks} tracks")
        return Record(width=width, least=field_of(proof, "least", str, where), open_reason=proof.get("open", ""),
                      x=[int(p["x"]) for p in place], flip=[bool(p["flip"]) for p in place],
                      gates=[(int(p["gate_column"]), int(p["gate_track"])) for p in place],
                      pins=[(int(p["column"]), int(p["track"])) for p in pins], routing=routing,
                      excluded=[(int(e["width"]), [int(v) for v in e["x"]], [bool(v) for v in e["flip"]], str(e["by"]))
                                for e in doc.get("excluded", [])])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{where} is garbled: {error}") from None


# SOLVES

@dataclass
class Outcome:
    status: str
    deterministic_time: float
    values: dict = field(default_factory=dict)


def run(model, limit, keep=()):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model)
    name = solver.StatusName(status)
    values = {}
    if name in ("OPTIMAL", "FEASIBLE"):
        values = {key: solver.Value(var) for key, var in keep}
    return Outcome(name, solver.deterministic_time, values)


def band_nets(problem, i, flip):
    f = problem.fingers[i]
    return (f["drain"], f["source"]) if flip else (f["source"], f["drain"])


def has_line(problem, net):
    return any(n == net for _, n in problem.lines)


def free_tracks(problem):
    """Free Metal1 tracks of a column: reached by Metal2, and beyond the PMOS or the NMOS band."""
    closed = {t for t, _ in problem.lines} | {t for t, _ in problem.reserved} | problem.stripe_only
    channel = [t for t in range(problem.tracks) if t not in closed and t not in problem.m2_forbidden]
    beyond = [t for t in range(problem.tracks) if t not in closed and t in problem.m2_forbidden]
    above = [t for t in beyond if t > max(problem.pmos_tracks, default=problem.tracks)]
    below = [t for t in beyond if t < min(problem.nmos_tracks, default=0)]
    return len(channel), len(above), len(below)


def placement_model(problem, width_range, exclusions=(), implied=True):
    """Finger columns and flips with the column-density cut; the width is a variable where the range is open.

    With implied, the model also states the bounds on Activ islands that every placement keeps.
    """
    model = cp_model.CpModel()
    lo_width, hi_width = width_range
    width = model.NewIntVar(lo_width, hi_width, "width")
    count = len(problem.fingers)
    x = [model.NewIntVar(problem.edge, hi_width, f"x{i}") for i in range(count)]
    flip = [model.NewBoolVar(f"f{i}") for i in range(count)]
    for i, f in enumerate(problem.fingers):
        model.Add(x[i] + f["span"] <= width - 1 - problem.edge)
    for kind in ("n", "p"):
        spans = sum(f["span"] for f in problem.fingers if f["kind"] == kind)
        if spans:
            model.Add(spans <= width - 1 - 2 * problem.edge)

    joined_left = [[] for _ in range(count)]    # literals that share a finger's left or right column
    joined_right = [[] for _ in range(count)]
    for i in range(count):
        for j in range(i + 1, count):
            a, b = problem.fingers[i], problem.fingers[j]
            if a["kind"] != b["kind"]:
                continue
            ways = []
            for first, second, first_span in ((i, j, a["span"]), (j, i, b["span"])):
                apart = model.NewBoolVar("")
                model.Add(x[first] + first_span + problem.gap <= x[second]).OnlyEnforceIf(apart)
                ways.append(apart)
                if a["w_nm"] == b["w_nm"]:
                    shared = model.NewBoolVar("")
                    model.Add(x[second] == x[first] + first_span).OnlyEnforceIf(shared)
                    # the first finger's right net equals the second's left net, over the four flips
                    for flip_first in (False, True):
                        for flip_second in (False, True):
                            right_net = band_nets(problem, first, flip_first)[1]
                            left_net = band_nets(problem, second, flip_second)[0]
                            if right_net != left_net:
                                model.AddBoolOr([shared.Not(), flip[first] if not flip_first else flip[first].Not(),
                                                 flip[second] if not flip_second else flip[second].Not()])
                    ways.append(shared)
                    joined_right[first].append(shared)
                    joined_left[second].append(shared)
            model.AddBoolOr(ways)
            if a["device"] == b["device"]:
                model.Add(x[i] < x[j])
    if implied:
        island_ends(model, problem, width, flip, joined_left, joined_right)

    # EXCLUSIONS: a whole placement, or every placement with these NMOS columns and flips
    for _, ex_x, ex_flip, by in exclusions:
        differs = []
        for i in range(count):
            if by == "nmos" and problem.fingers[i].get("kind") != "n":
                continue
            bigger, smaller = model.NewBoolVar(""), model.NewBoolVar("")
            model.Add(x[i] >= ex_x[i] + 1).OnlyEnforceIf(bigger)
            model.Add(x[i] <= ex_x[i] - 1).OnlyEnforceIf(smaller)
            differs += [bigger, smaller, flip[i] if not ex_flip[i] else flip[i].Not()]
        model.AddBoolOr(differs)

    # TERMINAL COLUMNS
    nets = len(problem.nets)
    late = [[] for _ in range(nets)]
    early = [[] for _ in range(nets)]
    band = {"n": [[] for _ in range(nets)], "p": [[] for _ in range(nets)]}
    for i, f in enumerate(problem.fingers):
        left = model.NewIntVar(0, hi_width, "")
        right = model.NewIntVar(0, hi_width, "")
        model.Add(left == x[i])
        model.Add(right == x[i] + f["span"])
        if f["source"] == f["drain"]:
            columns = [(f["source"], left), (f["source"], right)]
        else:
            source = model.NewIntVar(0, hi_width, "")
            drain = model.NewIntVar(0, hi_width, "")
            model.Add(source == left).OnlyEnforceIf(flip[i].Not())
            model.Add(source == right).OnlyEnforceIf(flip[i])
            model.Add(drain == right).OnlyEnforceIf(flip[i].Not())
            model.Add(drain == left).OnlyEnforceIf(flip[i])
            columns = [(f["source"], source), (f["drain"], drain)]
        for net, column in columns:
            late[net].append(column)
            early[net].append(column)
            band[f["kind"]][net].append(column)
        gate_late = model.NewIntVar(0, hi_width, "")
        gate_early = model.NewIntVar(0, hi_width, "")
        model.Add(gate_late == x[i] + f["span"] - 1)
        model.Add(gate_early == x[i] + 1)
        late[f["gate"]].append(gate_late)
        early[f["gate"]].append(gate_early)

    def extreme(values, least):
        out = model.NewIntVar(0, hi_width, "")
        (model.AddMinEquality if least else model.AddMaxEquality)(out, values)
        return out

    # COLUMN-DENSITY CUT
    channel, above_tracks, below_tracks = free_tracks(problem)
    spans = {}
    for k in range(nets):
        if has_line(problem, k) or len(late[k]) < 2:
            continue
        spans[k] = (extreme(late[k], True), extreme(early[k], False),
                    (extreme(band["p"][k], True), extreme(band["p"][k], False)) if band["p"][k] else None,
                    (extreme(band["n"][k], True), extreme(band["n"][k], False)) if band["n"][k] else None)
    for c in range(hi_width):
        crossing, above, below = [], [], []
        for k, (lo, hi, pmos, nmos) in spans.items():
            crosses = model.NewBoolVar("")
            parts = [model.NewBoolVar("") for _ in range(3)]
            model.Add(lo < hi).OnlyEnforceIf(parts[0])
            model.Add(lo >= hi).OnlyEnforceIf(parts[0].Not())
            model.Add(lo <= c).OnlyEnforceIf(parts[1])
            model.Add(lo > c).OnlyEnforceIf(parts[1].Not())
            model.Add(hi >= c).OnlyEnforceIf(parts[2])
            model.Add(hi < c).OnlyEnforceIf(parts[2].Not())
            model.AddBoolAnd(parts).OnlyEnforceIf(crosses)
            model.AddBoolOr([p.Not() for p in parts]).OnlyEnforceIf(crosses.Not())
            crossing.append(crosses)
            for span, group in ((pmos, above), (nmos, below)):
                if span is None:
                    continue
                after, before = model.NewBoolVar(""), model.NewBoolVar("")
                model.Add(span[0] <= c).OnlyEnforceIf(after)
                model.Add(span[0] > c).OnlyEnforceIf(after.Not())
                model.Add(span[1] >= c).OnlyEnforceIf(before)
                model.Add(span[1] < c).OnlyEnforceIf(before.Not())
                both = model.NewBoolVar("")
                model.AddBoolAnd([crosses, after, before]).OnlyEnforceIf(both)
                model.AddBoolOr([crosses.Not(), after.Not(), before.Not(), both])
                group.append(both)
        if not crossing:
            continue
        extra = []
        for group, tracks in ((above, above_tracks), (below, below_tracks)):
            if tracks and group:
                any_net = model.NewBoolVar("")
                model.AddBoolOr(group).OnlyEnforceIf(any_net)
                for member in group:
                    model.AddImplication(member, any_net)
                extra.append(tracks * any_net)
        model.Add(sum(crossing) <= channel + sum(extra))
    return model, width, x, flip


def island_ends(model, problem, width, flip, joined_left, joined_right):
    """Implied constraints on the Activ islands of each band.

    Islands of a band stand apart by the break, so their count is bounded by the width. Within a class of fingers
    of equal width, the sides that share a column pair up at their net, so a net with an odd count of sides ends
    at least one island.
    """
    free = {}
    for i, f in enumerate(problem.fingers):
        free[i, "left"], free[i, "right"] = model.NewBoolVar(""), model.NewBoolVar("")
        for side, joins in (("left", joined_left[i]), ("right", joined_right[i])):
            model.AddBoolOr(joins + [free[i, side]])
            for join in joins:
                model.AddImplication(join, free[i, side].Not())
    for kind in ("n", "p"):
        members = [i for i, f in enumerate(problem.fingers) if f["kind"] == kind]
        if not members:
            continue
        spans = sum(problem.fingers[i]["span"] for i in members)
        for side in ("left", "right"):
            model.Add(problem.gap * (sum(free[i, side] for i in members) - 1) <= width - 1 - 2 * problem.edge - spans)
        for w in {problem.fingers[i]["w_nm"] for i in members}:
            group = [i for i in members if problem.fingers[i]["w_nm"] == w]
            sides = {}
            for i in group:
                for net in (problem.fingers[i]["source"], problem.fingers[i]["drain"]):
                    sides[net] = sides.get(net, 0) + 1
            for net, number in sides.items():
                if number % 2 == 0:
                    continue
                ending = []
                for i in group:
                    for side, position in (("left", 0), ("right", 1)):
                        for flipped in (False, True):
                            if band_nets(problem, i, flipped)[position] != net:
                                continue
                            here = model.NewBoolVar("")
                            model.AddImplication(here, free[i, side])
                            model.AddImplication(here, flip[i] if flipped else flip[i].Not())
                            ending.append(here)
                model.AddBoolOr(ending)


def least_placement_width(problem, limit, implied=True):
    hi = problem.min_width + 4 * len(problem.fingers) + 8
    model, width, _, _ = placement_model(problem, (problem.min_width, hi), implied=implied)
    model.Minimize(width)
    outcome = run(model, limit, keep=[("width", width)])
    return outcome


def placement_at(problem, width, exclusions, limit):
    model, _, _, _ = placement_model(problem, (width, width), exclusions)
    return run(model, limit)


# ROUTING

class Grid:
    def __init__(self, problem, width, x, flip):
        self.p, self.width, self.tracks = problem, width, problem.tracks
        W, T = width, problem.tracks
        self.fixed = {}   # node: net, or -1 for a node that carries nothing
        self.only = {}
        for t in problem.stripe_only:
            for c in range(W):
                self.fixed[(M1, c, t)] = -1
        for i, f in enumerate(problem.fingers):
            left, right = band_nets(problem, i, flip[i])
            for t in problem.nmos_tracks if f["kind"] == "n" else problem.pmos_tracks:
                for c, net in ((x[i], left), (x[i] + f["span"], right)):
                    n = (M1, c, t)
                    if t in f["contact_tracks"]:
                        self.fixed[n] = net
                    elif self.fixed.get(n) == -1:
                        del self.fixed[n]
                        self.only[n] = net
        self.lines = set()
        for t, net in problem.lines:
            for c in range(W):
                self.fixed[(M1, c, t)] = net
                self.lines.add((M1, c, t))
        for t, net in problem.reserved:
            for c in range(W):
                if (M1, c, t) not in self.fixed:
                    self.only[(M1, c, t)] = net
        for t in problem.m2_forbidden:
            for c in range(W):
                self.fixed[(M2, c, t)] = -1
        K = len(problem.nets)
        self.lo, self.hi = [W] * K, [-1] * K

        def cover(k, a, b):
            self.lo[k], self.hi[k] = min(self.lo[k], a), max(self.hi[k], b)

        for _, net in problem.lines:
            cover(net, 0, W - 1)
        for i, f in enumerate(problem.fingers):
            cover(f["source"], x[i], x[i] + f["span"])
            cover(f["drain"], x[i], x[i] + f["span"])
            cover(f["gate"], x[i] + 1, x[i] + f["span"] - 1)
        self.lo = [v - problem.box for v in self.lo]
        self.hi = [v + problem.box for v in self.hi]
        self.gate_options = [[(c, t) for c in range(max(problem.edge, x[i] + 1), x[i] + f["span"])
                              for t in f["gate_tracks"] if self.allowed((M1, c, t), f["gate"])]
                             for i, f in enumerate(problem.fingers)]
        self.pin_options = [[(c, t) for c in range(W) for t in problem.pin_tracks if self.allowed((M1, c, t), net)]
                            for net in problem.ports]
        # Roots: a net's lines, else the lead contact of its first stripe, else its first gate's contact
        self.roots = [set() for _ in range(K)]
        for n in self.lines:
            self.roots[self.fixed[n]].add(n)
        for i, f in enumerate(problem.fingers):
            left, right = band_nets(problem, i, flip[i])
            for c, net in ((x[i], left), (x[i] + f["span"], right)):
                if not self.roots[net]:
                    self.roots[net].add((M1, c, f["contact_tracks"][0]))
        self.gate_root = [-1] * K
        for i, f in enumerate(problem.fingers):
            if not self.roots[f["gate"]] and self.gate_root[f["gate"]] < 0:
                self.gate_root[f["gate"]] = i

    def nodes(self):
        return [(layer, c, t) for layer in (M1, M2) for c in range(self.width) for t in range(self.tracks)]

    def allowed(self, n, k):
        if n in self.fixed:
            return self.fixed[n] == k
        if self.only.get(n, k) != k:
            return False
        return self.lo[k] <= n[1] <= self.hi[k]

    def around(self, n):
        layer, c, t = n
        out = [(1 - layer, c, t)]
        steps = ((-1, 0), (1, 0), (0, -1), (0, 1)) if layer == M1 else ((0, -1), (0, 1))
        for dc, dt in steps:
            if 0 <= c + dc < self.width and 0 <= t + dt < self.tracks:
                out.append((layer, c + dc, t + dt))
        return out


def routing_model(problem, grid, kept=None):
    """The routing of one placement; with kept, every node, contact and pin fixed to that routing."""
    model = cp_model.CpModel()
    K = len(problem.nets)
    occ = {}
    true, false = model.NewBoolVar("true"), model.NewBoolVar("false")
    model.Add(true == 1)
    model.Add(false == 0)
    for n in grid.nodes():
        free = []
        for k in range(K):
            if n in grid.fixed:
                occ[n, k] = true if grid.fixed[n] == k else false
            elif grid.allowed(n, k):
                occ[n, k] = model.NewBoolVar("")
                free.append(occ[n, k])
            else:
                occ[n, k] = false
        if len(free) > 1:
            model.AddAtMostOne(free)

    def is_var(v):
        return v is not true and v is not false

    def neg(v):
        return v.Not() if is_var(v) else false if v is true else true

    # GATE CONTACTS AND PINS
    gate_choice, pin_choice = [], []
    for i, f in enumerate(problem.fingers):
        choices = {(c, t): model.NewBoolVar("") for c, t in grid.gate_options[i]}
        model.AddBoolOr(list(choices.values()) or [false])
        model.AddAtMostOne(list(choices.values()))
        for (c, t), chosen in choices.items():
            model.AddImplication(chosen, occ[(M1, c, t), f["gate"]])
        gate_choice.append(choices)
    for i, net in enumerate(problem.ports):
        choices = {(c, t): model.NewBoolVar("") for c, t in grid.pin_options[i]}
        model.AddBoolOr(list(choices.values()) or [false])
        model.AddAtMostOne(list(choices.values()))
        for (c, t), chosen in choices.items():
            model.AddImplication(chosen, occ[(M1, c, t), net])
            for dt in (-1, 0, 1):
                if 0 <= t + dt < grid.tracks:
                    for k in range(K):
                        model.AddImplication(chosen, neg(occ[(M2, c, t + dt), k]))
        pin_choice.append(choices)

    # METAL RULES
    for n in grid.nodes():
        layer, c, t = n
        for k in range(K):
            here = occ[n, k]
            if here is false:
                continue
            if layer == M2:
                if t + 1 < grid.tracks:
                    for j in range(K):
                        above = occ[(M2, c, t + 1), j]
                        if j != k and above is not false:
                            model.AddBoolOr([neg(here), neg(above)])
                along = [occ[(M2, c, t + dt), k] for dt in (-1, 1) if 0 <= t + dt < grid.tracks]
                model.AddBoolOr(along + [neg(here)])
            elif is_var(here):
                beside = [occ[m, k] for m in grid.around(n) if m[0] == M1]
                model.AddBoolOr(beside + [here.Not()])

    # CONNECTIVITY: a label a node; every node of a net but its root has a neighbour of the net with a lower one
    label = {n: model.NewIntVar(0, len(occ), "") for n in grid.nodes()}
    for n in grid.nodes():
        for k in range(K):
            here = occ[n, k]
            if here is false or n in grid.roots[k]:
                continue
            root_choice = None
            if grid.gate_root[k] >= 0 and n[0] == M1:
                root_choice = gate_choice[grid.gate_root[k]].get((n[1], n[2]))
            nearer = []
            for m in grid.around(n):
                there = occ[m, k]
                if there is false:
                    continue
                step = model.NewBoolVar("")
                if is_var(there):
                    model.AddImplication(step, there)
                model.Add(label[m] < label[n]).OnlyEnforceIf(step)
                nearer.append(step)
            clause = nearer + [neg(here)] + ([root_choice] if root_choice is not None else [])
            model.AddBoolOr(clause)

    # THE KEPT ROUTING
    if kept is not None:
        for n in grid.nodes():
            carried = kept.routing[n[0]][n[1]][n[2]]
            for k in range(K):
                if is_var(occ[n, k]):
                    model.Add(occ[n, k] == (1 if carried == k else 0))
                elif (occ[n, k] is true) != (carried == k):
                    model.AddBoolOr([false])
        for i, choices in enumerate(gate_choice):
            if kept.gates[i] not in choices:
                model.AddBoolOr([false])
            for spot, chosen in choices.items():
                model.Add(chosen == (1 if spot == kept.gates[i] else 0))
        for i, choices in enumerate(pin_choice):
            if kept.pins[i] not in choices:
                model.AddBoolOr([false])
            for spot, chosen in choices.items():
                model.Add(chosen == (1 if spot == kept.pins[i] else 0))
    return model


# THE CHECK OF ONE CELL

def width_findings(name, least, z3_width, bound, min_width):
    """Disagreements between z3's width and proof and CP-SAT's least placement width."""
    out = []
    if least in ("span", "cut") and bound != z3_width:
        out.append(f"{name}: CP-SAT's least placement width is {bound}, z3's width {z3_width}")
    if least == "span" and z3_width != min_width:
        out.append(f"{name}: z3 gives the span bound as proof, but {z3_width} is not {min_width}")
    if least == "exclusion" and bound >= z3_width:
        out.append(f"{name}: CP-SAT's least placement width is {bound}, not below z3's {z3_width}")
    return out


def check_cell(problem_path, record_path, limit):
    """Findings of one cell, and the deterministic time of its solves."""
    problem = read_problem(problem_path)
    record = read_record(record_path, problem)
    findings, spent = [], 0.0
    name = problem.cell

    if record.least == "open":
        return [f"{name}: z3's proof is open: {record.open_reason or 'no reason given'}"], spent
    if record.least not in ("span", "cut", "exclusion", "fixed"):
        return [f"{name}: z3's proof is '{record.least}', which the check does not know"], spent

    # PLACEMENT: the least width with the cut must be z3's width, or below it where exclusions prove the rest
    if record.least == "fixed":
        outcome = placement_at(problem, record.width, (), limit)
        spent += outcome.deterministic_time
        if outcome.status != "OPTIMAL":
            findings.append(f"{name}: the fixed width {record.width} has no placement in CP-SAT ({outcome.status})")
    else:
        outcome = least_placement_width(problem, limit)
        spent += outcome.deterministic_time
        if outcome.status != "OPTIMAL":
            return [f"{name}: the least placement width ended {outcome.status} in CP-SAT"], spent
        bound = outcome.values["width"]
        findings += width_findings(name, record.least, record.width, bound, problem.min_width)
        if record.least == "exclusion":
            for width in range(bound, record.width):
                below = [e for e in record.excluded if e[0] == width]
                for ex_width, ex_x, ex_flip, by in below:
                    if by != "routing":
                        findings.append(f"{name}: an exclusion by its NMOS part at width {ex_width} is not re-decided "
                                        "by this check")
                        continue
                    grid = Grid(problem, ex_width, ex_x, ex_flip)
                    decided = run(routing_model(problem, grid), limit)
                    spent += decided.deterministic_time
                    if decided.status != "INFEASIBLE":
                        findings.append(f"{name}: an excluded placement at width {ex_width} is {decided.status} in "
                                        "CP-SAT, not infeasible")
                left = placement_at(problem, width, below, limit)
                spent += left.deterministic_time
                if left.status != "INFEASIBLE":
                    findings.append(f"{name}: at width {width} CP-SAT finds a placement beyond z3's exclusions "
                                    f"({left.status})")

    # ROUTING: the kept routing meets every constraint of the problem file
    grid = Grid(problem, record.width, record.x, record.flip)
    outcome = run(routing_model(problem, grid, kept=record), limit)
    spent += outcome.deterministic_time
    if outcome.status != "OPTIMAL":
        findings.append(f"{name}: the kept routing does not meet the problem's constraints in CP-SAT "
                        f"({outcome.status})")
    return findings, spent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold z3's layouts to a CP-SAT model of the same problem.")
    parser.add_argument("--solver", required=True, help="folder of CELL.problem.json and CELL.z3.json")
    parser.add_argument("--limit", type=float, default=DEFAULT_LIMIT, help="deterministic seconds a solve")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failures = 0
    for cell in args.cells:
        folder = Path(args.solver)
        try:
            findings, spent = check_cell(folder / f"{cell}.problem.json", folder / f"{cell}.z3.json", args.limit)
        except CheckError as error:
            findings, spent = [f"{cell}: {error}"], 0.0
        for line in findings:
            print(line)
        failures += bool(findings)
        print(f"{cell}: {'fail' if findings else 'pass'}, {spent:.3f} deterministic seconds")
    if failures:
        print(f"SOLVER CHECK FAIL: {failures} of {len(args.cells)} cells")
        return 1
    print(f"SOLVER CHECK PASS: {len(args.cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
