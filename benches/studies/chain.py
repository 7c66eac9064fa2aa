import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "char"))
import spice  # noqa: E402
import waveform  # noqa: E402

STAGES = 8
FIRST, LAST = 3, 7               # stages whose outputs time the chain
MEASURED = 5                     # the stage on its own VDD source
LOW, HIGH = 1.65, 2.30           # typical buf_x1 levels at 27 C (doc/sizing_buf_x1.rst)
TAU = 50e-12                     # tanh edge time constant, 10 to 90 % in 2.2 tau
RISE_AT, FALL_AT, STOP = 2e-9, 8e-9, 14e-9
WINDOW = (-0.5e-9, 1.5e-9)       # around the measured stage's output crossing


class StudyError(RuntimeError):
    pass


# DECKS

def header():
    return (".lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
            ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17\n")


def cell_text(kind):
    """The schematic, or an extracted netlist named by its path."""
    if kind == "schematic":
        return spice.subckt("buf_x1")
    netlist = Path(kind)
    if not netlist.is_file():
        raise StudyError(f"{netlist} is not built; make extract first")
    return netlist.read_text()


def stimulus():
    edge = f"0.5*(tanh((time-{RISE_AT:g})/{TAU:g})-tanh((time-{FALL_AT:g})/{TAU:g}))"
    return (f"bin IN 0 v={LOW:g}+{HIGH - LOW:g}*{edge}\n"
            f"bin_n IN_N 0 v={HIGH:g}-{HIGH - LOW:g}*{edge}\n")


def bias(ideal):
    """The signoff fixture, or ideal sources at the fixture's operating point."""
    if ideal is None:
        return spice.fixture().replace("\\n", "\n") + "\n"
    return f"vvbn VBN 0 {ideal['vbn']:.6f}\nvvbp VBP 0 {ideal['vbp']:.6f}\n"


def chain_deck(kind, fanout, ideal=None, analysis="tran"):
    lines = [f"chain: buf_x1, {STAGES} stages at fanout {fanout}, {kind}", header(), cell_text(kind),
             "* BIAS FIXTURE", bias(ideal), "* SUPPLIES", "vsupply VDD 0 {vdd}", "vground VSS 0 0",
             "vstage VDD_STAGE 0 {vdd}", "", "* CHAIN", "xdrive IN IN_N Y0 Y0_N VDD VSS VBN VBP buf_x1"]
    for stage in range(1, STAGES + 1):
        supply = "VDD_STAGE" if stage == MEASURED else "VDD"
        lines.append(f"x{stage} Y{stage - 1} Y{stage - 1}_N Y{stage} Y{stage}_N {supply} VSS VBN VBP buf_x1")
        for extra in range(fanout - 1):
            lines.append(f"xl{stage}_{extra} Y{stage - 1} Y{stage - 1}_N L{stage}_{extra} L{stage}_{extra}_N "
                         "VDD VSS VBN VBP buf_x1")
    lines += ["", "* STIMULUS", stimulus(), ".control"]
    if analysis == "op":
        lines += ["op", "print v(vbn) v(vbp)"]
    else:
        saved = " ".join(f"v(Y{s}) v(Y{s}_N)" for s in range(STAGES + 1))
        lines += [f"tran 2p {STOP:g} 0 2p", "set wr_singlescale", f"wrdata chain.txt {saved} i(vstage)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(kind):
    """Driver, device and load on one fixture: the bias lines' movement at the device's edges."""
    lines = [f"kick: three buf_x1 on one bias fixture, {kind}", header(), cell_text(kind),
             "* BIAS FIXTURE", bias(None), "* SUPPLIES", "vsupply VDD 0 {vdd}", "vground VSS 0 0", "",
             "* CELLS", "xdriver IN IN_N A A_N VDD VSS VBN VBP buf_x1", "xdut A A_N Y Y_N VDD VSS VBN VBP buf_x1",
             "xload Y Y_N LY LY_N VDD VSS VBN VBP buf_x1", "", "* STIMULUS", stimulus(), ".control",
             f"tran 2p {STOP:g} 0 2p", "set wr_singlescale", "wrdata kick.txt v(vbn) v(vbp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASURES

def stage_delays(time, traces):
    """Delay per stage from the midpoint crossings of stages FIRST and LAST, by output edge: Y and Y_N rising
    (at the input's rising and falling edge), and falling."""
    found = {"rise": [], "fall": []}
    for edge_at, input_rising in ((RISE_AT, True), (FALL_AT, False)):
        for suffix in ("", "_N"):
            # Y follows the input, Y_N moves the other way
            output_rising = input_rising == (suffix == "")
            first, last = traces[f"Y{FIRST}{suffix}"], traces[f"Y{LAST}{suffix}"]
            t_first = waveform.crossing(time, first, (first.min() + first.max()) / 2, output_rising, edge_at - 1e-9)
            t_last = waveform.crossing(time, last, (last.min() + last.max()) / 2, output_rising, edge_at - 1e-9)
            found["rise" if output_rising else "fall"].append((t_last - t_first) / (LAST - FIRST))
    return {edge: float(np.mean(values)) for edge, values in found.items()}


def peak_to_peak(time, value, centre, window=WINDOW):
    mask = (time >= centre + window[0]) & (time <= centre + window[1])
    if mask.sum() < 3:
        raise StudyError(f"fewer than three points within {window} of {centre * 1e9:.3f} ns")
    return float(value[mask].max() - value[mask].min())


def supply_spike(time, traces, current):
    """Peak to peak of the measured stage's VDD current around each of its output edges, the larger one."""
    out = traces[f"Y{MEASURED}"]
    middle = (out.min() + out.max()) / 2
    spikes = []
    for rising, after in ((True, RISE_AT), (False, FALL_AT)):
        centre = waveform.crossing(time, out, middle, rising, after - 1e-9)
        spikes.append(peak_to_peak(time, current, centre))
    return max(spikes)


# RUNS

def read(folder, name, columns):
    data = waveform.load(folder / name, columns)
    return data[:, 0], data


def operating_bias(kind):
    values = spice.run(chain_deck(kind, 1, analysis="op"))
    try:
        return {"vbn": values["v(vbn)"], "vbp": values["v(vbp)"]}
    except KeyError:
        raise StudyError("the operating point printed no bias voltages") from None


def chain(kind, fanout, ideal=None):
    folder = spice.run_folder(chain_deck(kind, fanout, ideal))
    names = [f"Y{s}{suffix}" for s in range(STAGES + 1) for suffix in ("", "_N")]
    time, data = read(folder, "chain.txt", len(names) + 1)
    traces = {name: data[:, index + 1] for index, name in enumerate(names)}
    current = data[:, len(names) + 1]
    return stage_delays(time, traces), supply_spike(time, traces, current)


def kick(kind):
    folder = spice.run_folder(kick_deck(kind))
    time, data = read(folder, "kick.txt", 2)
    settled = time > 1e-9
    return {line: float(np.ptp(data[settled, column])) for line, column in (("VBN", 1), ("VBP", 2))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="buf_x1 chain delay, supply spike and bias kick at the typical corner")
    parser.add_argument("--netlists", nargs="*", default=[f"extracted={ROOT / 'build' / 'extracted' / 'buf_x1.spice'}"],
                        help="LABEL=PATH of each extracted netlist of buf_x1, measured beside the schematic")
    args = parser.parse_args(argv)
    kinds = {"schematic": "schematic"}
    for item in args.netlists:
        label, _, path = item.partition("=")
        if not path:
            raise StudyError(f"{item!r} is not LABEL=PATH")
        kinds[label] = path
    rows = []
    for label, kind in kinds.items():
        delays = {fanout: chain(kind, fanout) for fanout in (1, 3)}
        ideal = chain(kind, 1, operating_bias(kind))[1]
        kicks = kick(kind)
        rise, fall = delays[1][0]["rise"], delays[1][0]["fall"]
        rows.append((label, f"{(rise + fall) / 2 * 1e12:.0f}", f"{abs(rise - fall) * 1e12:.0f}",
                     f"{np.mean(list(delays[3][0].values())) * 1e12:.0f}", f"{delays[1][1] * 1e6:.2f}",
                     f"{ideal * 1e6:.2f}", f"{kicks['VBP'] * 1e3:.1f}", f"{kicks['VBN'] * 1e3:.1f}"))
    heads = ("Netlist", "Delay fo1 ps", "Rise-fall ps", "Delay fo3 ps", "VDD p-p uA", "Ideal bias uA",
             "VBP kick mV", "VBN kick mV")
    widths = [max(len(row[i]) for row in rows + [heads]) for i in range(len(heads))]
    rule = "  ".join("=" * w for w in widths)
    print("\n".join([rule, "  ".join(h.ljust(w) for h, w in zip(heads, widths)), rule] +
                    ["  ".join(c.ljust(w) for c, w in zip(row, widths)) for row in rows] + [rule]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SimulationError, waveform.MeasureError) as error:
        print(f"chain study: {error}", file=sys.stderr)
        sys.exit(1)
