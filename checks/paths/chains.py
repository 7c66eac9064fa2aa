import re
from dataclasses import dataclass, field

import numpy as np

STAGES = 9
FIRST, LAST = 3, 7               # stages whose outputs time a chain of like cells
INPUT_SLEW = 0.1e-9              # the chain's input pair, 20% to 80%
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START = 0.2e-9                   # first input edge
STAGE_ALLOWANCE = {1: 0.8e-9, 4: 2.0e-9}   # time given to each stage of an edge, by fanout
# A cell of three levels gets longer. and3_x1 through C takes up to 1.29 ns a stage at fanout 1 and 1.97 ns at
# fanout 4, and at fanout 4 the 33 cells of a chain kick the shared VBP through and3_x1's Y_N (1.20 fF to VBP),
# which must settle back within 5% of the swing before the second edge.
DEEP_ALLOWANCE = {1: 2.5e-9, 4: 4.0e-9}
DEEP_LEVELS = 3
MAX_STEP = 20e-12
SETTLED = 0.05                   # share of the swing within which every output must end each edge
FANOUTS = (1, 4)
TRANSLATORS = ("buf_x1", "fscl2cmos", "cmos2fscl")   # FSCL cell, CMOS-output cell, CMOS-input cell


class PathError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                   # pin: net, or True / False for a held side input


@dataclass
class Point:
    """Where a path is timed: a pair of nets that switches at its crossing, or one net at its midpoint."""
    nets: tuple                  # (true, complement) or (net,)
    drivers: tuple               # instance/pin or port of each net, for the timer


@dataclass
class Stage:
    """A timed part of a path: the cell, its input, the points around it and how many stages lie between them."""
    cell: str
    pin: str
    begin: Point
    end: Point
    count: int
    load: str = ""               # the cell whose inputs load the output, where it is not the same cell

    def key(self, fanout):
        return f"{self.cell}/{self.pin}/fo{fanout}" + (f"_into_{self.load}" if self.load else "")


@dataclass
class Chain:
    name: str                    # file name of the run
    fanout: int
    cells: tuple                 # every cell the netlist instantiates
    instances: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    inputs: tuple = ("in", "in_n")
    driven: tuple = ()           # cell and pin whose levels the input pair takes
    deep: bool = False           # a chain of cells of DEEP_LEVELS levels or more

    def stop(self):
        """The edge window and the run's end: each input edge gets the allowance of every stage in the netlist."""
        window = STAGES * (DEEP_ALLOWANCE if self.deep else STAGE_ALLOWANCE)[self.fanout]
        return window, START + 2 * window


def is_fscl(cell):
    """A cell whose every input is a pair and whose outputs are one pair."""
    return (bool(cell.pairs) and all(len(pair) == 2 for pair in cell.pairs)
            and [pin for pin, _ in cell.outputs] == ["Y", "Y_N"])


def side_pins(cell, timed):
    """The other pairs held at 1, so that an AND tree passes the timed pair's edge."""
    held = {}
    for pair in cell.pairs:
        if pair != timed:
            held[pair[0]], held[pair[1]] = True, False
    return held


# NETLISTS

def like_chain(cell, pair, fanout):
    """STAGES like cells through one input pair, each output pair driving the next stage and fanout - 1 more."""
    chain = Chain(f"{cell.name}_{pair[0]}_fo{fanout}", fanout, (cell.name,), driven=(cell.name, pair[0]),
                  deep=len(cell.pairs) >= DEEP_LEVELS)
    side = side_pins(cell, pair)
    previous = ("in", "in_n")
    for stage in range(1, STAGES + 1):
        nets = (f"n{stage}", f"n{stage}_n")
        chain.instances.append(Instance(f"x{stage}", cell.name,
                                        {pair[0]: previous[0], pair[1]: previous[1], "Y": nets[0], "Y_N": nets[1],
                                         **side}))
        if stage < STAGES:
            for extra in range(1, fanout):
                chain.instances.append(Instance(f"l{stage}_{extra}", cell.name,
                                                {pair[0]: nets[0], pair[1]: nets[1], "Y": f"l{stage}_{extra}",
                                                 "Y_N": f"l{stage}_{extra}_n", **side}))
        previous = nets
    begin = Point((f"n{FIRST}", f"n{FIRST}_n"), (f"x{FIRST}/Y", f"x{FIRST}/Y_N"))
    end = Point((f"n{LAST}", f"n{LAST}_n"), (f"x{LAST}/Y", f"x{LAST}/Y_N"))
    chain.stages.append(Stage(cell.name, pair[0], begin, end, LAST - FIRST))
    return chain


def translator_path(fscl, to_cmos, from_cmos, fanout):
    """Two FSCL stages into the CMOS-output cell, whose output drives fanout CMOS-input cells, the first of which
    drives fanout FSCL stages; two FSCL stages close the path."""
    chain = Chain(f"translators_fo{fanout}", fanout, (fscl.name, to_cmos.name, from_cmos.name),
                  driven=(fscl.name, fscl.pairs[0][0]))
    true, complement = fscl.pairs[0]
    into, into_n = to_cmos.pairs[0]
    (cmos_in,) = from_cmos.pairs[0]
    add = chain.instances.append
    add(Instance("b1", fscl.name, {true: "in", complement: "in_n", "Y": "n1", "Y_N": "n1_n"}))
    add(Instance("b2", fscl.name, {true: "n1", complement: "n1_n", "Y": "n2", "Y_N": "n2_n"}))
    add(Instance("t1", to_cmos.name, {into: "n2", into_n: "n2_n", "Y": "c"}))
    for extra in range(1, fanout):
        add(Instance(f"lc{extra}", from_cmos.name, {cmos_in: "c", "Y": f"lc{extra}", "Y_N": f"lc{extra}_n"}))
    add(Instance("f1", from_cmos.name, {cmos_in: "c", "Y": "m", "Y_N": "m_n"}))
    for extra in range(1, fanout):
        add(Instance(f"lb{extra}", fscl.name, {true: "m", complement: "m_n", "Y": f"lb{extra}",
                                                "Y_N": f"lb{extra}_n"}))
    add(Instance("b3", fscl.name, {true: "m", complement: "m_n", "Y": "n3", "Y_N": "n3_n"}))
    add(Instance("b4", fscl.name, {true: "n3", complement: "n3_n", "Y": "n4", "Y_N": "n4_n"}))
    pair_in = Point(("n2", "n2_n"), ("b2/Y", "b2/Y_N"))
    cmos = Point(("c",), ("t1/Y",))
    pair_out = Point(("m", "m_n"), ("f1/Y", "f1/Y_N"))
    chain.stages += [Stage(to_cmos.name, into, pair_in, cmos, 1), Stage(from_cmos.name, cmos_in, cmos, pair_out, 1)]
    return chain


def drive_path(unit, strong, pair, fanout):
    """Two unit stages into the strong cell, whose output pair drives fanout unit cells, the first of which
    closes the path with one more."""
    chain = Chain(f"{strong.name}_{pair[0]}_into_{unit.name}_fo{fanout}", fanout, (unit.name, strong.name),
                  driven=(unit.name, unit.pairs[0][0]))
    true, complement = unit.pairs[0]
    add = chain.instances.append
    add(Instance("b1", unit.name, {true: "in", complement: "in_n", "Y": "n1", "Y_N": "n1_n"}))
    add(Instance("b2", unit.name, {true: "n1", complement: "n1_n", "Y": "n2", "Y_N": "n2_n"}))
    add(Instance("d", strong.name, {pair[0]: "n2", pair[1]: "n2_n", "Y": "m", "Y_N": "m_n",
                                    **side_pins(strong, pair)}))
    for extra in range(1, fanout):
        add(Instance(f"lb{extra}", unit.name, {true: "m", complement: "m_n", "Y": f"lb{extra}",
                                                "Y_N": f"lb{extra}_n"}))
    add(Instance("b3", unit.name, {true: "m", complement: "m_n", "Y": "n3", "Y_N": "n3_n"}))
    add(Instance("b4", unit.name, {true: "n3", complement: "n3_n", "Y": "n4", "Y_N": "n4_n"}))
    chain.stages.append(Stage(strong.name, pair[0], Point(("n2", "n2_n"), ("b2/Y", "b2/Y_N")),
                              Point(("m", "m_n"), ("d/Y", "d/Y_N")), 1, load=unit.name))
    return chain


def chains(cells):
    """Every path that the check times, from the characteriser's cell descriptions. A cell of twice the drive is
    also timed into the inputs of its one-drive version."""
    by_name = {cell.name: cell for cell in cells if not cell.physical}
    out = []
    for cell in by_name.values():
        if is_fscl(cell):
            unit = by_name.get(cell.name.replace("_x2", "_x1")) if cell.name.endswith("_x2") else None
            for pair in cell.pairs:
                out += [like_chain(cell, pair, fanout) for fanout in FANOUTS]
                if unit is not None:
                    out += [drive_path(unit, cell, pair, fanout) for fanout in FANOUTS]
    if all(name in by_name for name in TRANSLATORS):
        out += [translator_path(*(by_name[name] for name in TRANSLATORS), fanout) for fanout in FANOUTS]
    elif any(name in by_name for name in TRANSLATORS[1:]):
        missing = [name for name in TRANSLATORS if name not in by_name]
        raise PathError(f"the translator path needs {', '.join(missing)} as well")
    return out


def spice_body(chain, cells, vdd):
    """The instances and the stimulus of a chain, to follow the kit models, the netlists and the bias fixture."""
    by_name = {cell.name: cell for cell in cells}
    low, high = by_name[chain.driven[0]].levels[chain.driven[1]]
    ramp = INPUT_SLEW / (SLEW_HIGH - SLEW_LOW)
    window, stop = chain.stop()
    fall = START + window
    rise = [(0, low), (START, low), (START + ramp, high), (fall, high), (fall + ramp, low), (stop, low)]
    lines = ["* SUPPLIES", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "", "* SIDE INPUTS"]
    side_levels = {}
    for instance in chain.instances:
        for pin, net in instance.pins.items():
            if isinstance(net, bool):
                side_levels[(instance.cell, pin, net)] = by_name[instance.cell].levels[pin][1 if net else 0]
    for (cell, pin, value), level in sorted(side_levels.items()):
        lines.append(f"vside_{cell}_{pin.lower()}_{int(value)} side_{cell}_{pin.lower()}_{int(value)} 0 {level:g}")
    lines += ["", "* CHAIN"]
    for instance in chain.instances:
        cell = by_name[instance.cell]
        nets = []
        for port in cell.ports:
            if port in ("VDD", "VSS", "VBN", "VBP"):
                nets.append(port.lower())
            elif port in instance.pins:
                net = instance.pins[port]
                nets.append(f"side_{cell.name}_{port.lower()}_{int(net)}" if isinstance(net, bool) else net)
            else:
                raise PathError(f"{chain.name}: {instance.name} leaves {cell.name}'s port {port} open")
        lines.append(f"x{instance.name} {' '.join(nets)} {cell.name}")
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in rise)
    points_n = " ".join(f"{t:.6g} {low + high - v:.6g}" for t, v in rise)
    lines += ["", "* STIMULUS", f"vin in 0 pwl({points})", f"vin_n in_n 0 pwl({points_n})"]
    return lines


def saved(chain):
    return sorted({net for stage in chain.stages for point in (stage.begin, stage.end) for net in point.nets})


def control(chain):
    _, stop = chain.stop()
    return [".control", "set wr_singlescale", "set numdgt=12", f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
            f"wrdata {chain.name}.txt {' '.join(f'v({net})' for net in saved(chain))}", "quit", ".endc", ".end"]


def verilog(chain, cells):
    """The chain as a structural netlist for the timer, side inputs as constants."""
    by_name = {cell.name: cell for cell in cells}
    nets = sorted({net for instance in chain.instances for net in instance.pins.values()
                   if isinstance(net, str)} - set(chain.inputs))
    lines = [f"module {chain.name} ({', '.join(chain.inputs)});", f"  input {', '.join(chain.inputs)};"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for instance in chain.instances:
        cell = by_name[instance.cell]
        connections = []
        for pin in [p for pair in cell.pairs for p in pair] + [p for p, _ in cell.outputs]:
            net = instance.pins.get(pin)
            if net is None:
                raise PathError(f"{chain.name}: {instance.name} leaves {cell.name}'s pin {pin} open")
            if isinstance(net, bool):
                net = "1'b1" if net else "1'b0"
            connections.append(f".{pin}({net})")
        lines.append(f"  {cell.name} {instance.name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# MEASURES

def crossings(time, value, level, rising, windows):
    """The first crossing of level in each window (begin, end), in the direction given."""
    out = []
    for begin, end in windows:
        mask = (time >= begin) & (time <= end)
        t, v = time[mask], value[mask]
        above = v >= level if rising else v <= level
        found = np.flatnonzero(above[1:] & ~above[:-1])
        if not len(found):
            raise PathError(f"never {'rises' if rising else 'falls'} through {level:.4f} V between "
                            f"{begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        index = found[0]
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        out.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return out


def settled_levels(time, value, chain):
    """A net's level before the first input edge and at the end of the first window, each held to SETTLED."""
    window, stop = chain.stop()
    low = float(np.interp(START, time, value))
    high = float(np.interp(START + window, time, value))
    last = float(np.interp(stop, time, value))
    if abs(last - low) > SETTLED * abs(high - low):
        raise PathError(f"ends at {last:.4f} V, not back at {low:.4f} V")
    return low, high


def point_times(chain, point, traces, time):
    """When a point switches at each input edge: the pair's crossing or the net's midpoint, rising then falling."""
    window, stop = chain.stop()
    windows = [(START, START + window), (START + window, stop)]
    if len(point.nets) == 2:
        true, complement = (traces[net] for net in point.nets)
        for net in point.nets:
            settled_levels(time, traces[net], chain)
        difference = true - complement
        return {"rise": crossings(time, difference, 0.0, True, windows[:1])[0],
                "fall": crossings(time, difference, 0.0, False, windows[1:])[0]}
    low, high = settled_levels(time, traces[point.nets[0]], chain)
    if not high > low:
        raise PathError(f"{point.nets[0]} does not rise at the input's rising edge")
    middle = (low + high) / 2
    return {"rise": crossings(time, traces[point.nets[0]], middle, True, windows[:1])[0],
            "fall": crossings(time, traces[point.nets[0]], middle, False, windows[1:])[0]}


def measure(chain, data):
    """Stage delays of a chain run, in s, by stage and by the edge of its output's true net."""
    names = saved(chain)
    if data.shape[1] != len(names) + 1:
        raise PathError(f"{chain.name}: the run gives {data.shape[1] - 1} nets, {len(names)} expected")
    time = data[:, 0]
    traces = {name: data[:, index + 1] for index, name in enumerate(names)}
    out = {}
    for stage in chain.stages:
        try:
            begin = point_times(chain, stage.begin, traces, time)
            end = point_times(chain, stage.end, traces, time)
        except PathError as error:
            raise PathError(f"{chain.name}, {stage.cell} {stage.pin}: {error}") from None
        out[stage.key(chain.fanout)] = {edge: (end[edge] - begin[edge]) / stage.count for edge in ("rise", "fall")}
    return out


# TIMER

ARRIVAL = re.compile(r"^\(virt \^\) r ([-+0-9.eE]+):([-+0-9.eE]+) f ([-+0-9.eE]+):([-+0-9.eE]+)\s*$")


def sta_script(chain, liberty, verilog_path):
    pins = sorted({driver for stage in chain.stages for point in (stage.begin, stage.end)
                   for driver in point.drivers})
    lines = [f"read_liberty {liberty}", f"read_verilog {verilog_path}", f"link_design {chain.name}",
             "create_clock -name virt -period 1000",
             f"set_input_delay 0 -clock virt [get_ports {{{' '.join(chain.inputs)}}}]",
             f"set_input_transition {INPUT_SLEW * 1e9:g} [get_ports {{{' '.join(chain.inputs)}}}]"]
    for pin in pins:
        lines += [f'puts "arrival {pin}"', f"report_arrival -digits 6 {pin}"]
    lines.append('puts "end of arrivals"')
    return "\n".join(lines) + "\n", pins


def read_arrivals(text, pins):
    """Latest rising and falling arrival of every pin, in s, from the timer's report."""
    if "end of arrivals" not in text:
        raise PathError("the timer's report ends early")
    blocks = re.split(r"^arrival (\S+)\s*$", text, flags=re.M)
    found = {}
    for pin, body in zip(blocks[1::2], blocks[2::2]):
        body = body.split("end of arrivals")[0]
        lines = [line for line in body.splitlines() if line.strip()]
        matches = [ARRIVAL.match(line) for line in lines]
        if not lines:
            raise PathError(f"the timer finds no path to {pin}")
        if len(lines) != 1 or not matches[0]:
            raise PathError(f"the timer's arrival of {pin} is garbled: {' | '.join(lines)[:200]}")
        values = [float(value) for value in matches[0].groups()]
        found[pin] = {"rise": values[1] * 1e-9, "fall": values[3] * 1e-9}
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise PathError(f"the timer's report lacks {', '.join(missing)}")
    return found


def point_arrival(point, arrivals):
    """A point's arrival in the timer: a pair switches with its later net, the complement moving the other way."""
    if len(point.drivers) == 1:
        return dict(arrivals[point.drivers[0]])
    true, complement = (arrivals[driver] for driver in point.drivers)
    return {"rise": max(true["rise"], complement["fall"]), "fall": max(true["fall"], complement["rise"])}


def sta_delays(chain, arrivals):
    out = {}
    for stage in chain.stages:
        begin, end = point_arrival(stage.begin, arrivals), point_arrival(stage.end, arrivals)
        out[stage.key(chain.fanout)] = {edge: (end[edge] - begin[edge]) / stage.count for edge in ("rise", "fall")}
    return out
