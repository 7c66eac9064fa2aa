#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40, 27, 125)


class DatasheetError(RuntimeError):
    pass


# FIGURES OF THE RUNS

def read_figures(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run make char first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def read_values(path):
    """Spec figures of a signoff run: {row: {where: value}}."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} is garbled: no row, where and value columns")
            for record in reader:
                if not record["value"]:
                    continue
                try:
                    rows.setdefault(record["row"], {})[record["where"]] = float(record["value"])
                except ValueError:
                    raise DatasheetError(f"{path} is garbled: '{record['value']}' is not a number") from None
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run the sign-off first") from None
    return rows


def spec_value(values, row, corner, temp):
    """The figure of a row at one corner and temperature."""
    where = f"{corner} temp={temp}"
    if where not in values.get(row, {}):
        raise DatasheetError(f"the sign-off run gives no value of {row} at {where}")
    return values[row][where]


def bench_figure(spec_folder, bench, corner, temp, name):
    """A figure that a bench printed in one run, from its post log, where no row judges it."""
    log = Path(spec_folder) / bench / f"{corner}_temp_{temp}" / "post.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing; run the sign-off first")
    found = []
    for line in log.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                found.append(float(value))
            except ValueError:
                raise DatasheetError(f"{log} is garbled: '{line}'") from None
    if len(found) != 1:
        raise DatasheetError(f"{log} gives {len(found)} values of {name}")
    return found[0]


# DELAY AT A FANOUT

def bilinear(xs, ys, grid, x, y):
    grid = np.asarray(grid, dtype=float)
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise DatasheetError(f"slew {x * 1e12:.0f} ps or load {y * 1e15:.1f} fF lies outside the table")
    i = min(np.searchsorted(xs, x, side="right") - 1, len(xs) - 2)
    j = min(np.searchsorted(ys, y, side="right") - 1, len(ys) - 2)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * grid[i][j] + tx * (1 - ty) * grid[i + 1][j] +
            (1 - tx) * ty * grid[i][j + 1] + tx * ty * grid[i + 1][j + 1])


def fanout_delay(cell, fanout, loads_of, pin=None, own_slew=True):
    """Stage delay of a chain of like cells, each output loaded by fanout inputs: the mean over the rising and
    falling edges of every output, of every input or of the one given. Each stage is driven by the slew that the
    same cell gives at that load, found by iteration from 150 ps, or without own_slew by 150 ps."""
    slews, loads = cell["slews"], cell["loads"]
    delays = []
    for name, grid in cell["arcs"].items():
        arc, edge, key = name.split("/")
        source, output = arc.split("-")
        if key != "delay" or (pin is not None and source != pin):
            continue
        load = fanout * loads_of[output]
        slew = 150e-12
        for _ in range(20 if own_slew else 0):
            slew = bilinear(slews, loads, cell["arcs"][f"{arc}/{edge}/slew"], slew, load)
        delays.append(bilinear(slews, loads, grid, slew, load))
    if not delays:
        raise DatasheetError("the figures hold no delay table" + (f" of {pin}" if pin else ""))
    return float(np.mean(delays))


def static_current(states):
    """The cell's own VDD current, the larger over its input states."""
    if not states:
        raise DatasheetError("no input state was simulated")
    return max(state["ivdd"] for state in states)


# PLOT

def transfer_svg(x, y, title):
    """A small SVG of a transfer curve, in mV on both axes."""
    width, height, margin = 480, 320, 50
    x = np.asarray(x) * 1e3
    y = np.asarray(y) * 1e3
    span_x = min(max(abs(x.min()), abs(x.max())), 1.5 * max(abs(y.min()), abs(y.max())))
    keep = np.abs(x) <= span_x
    x, y = x[keep], y[keep]
    span_y = max(abs(y.min()), abs(y.max())) * 1.1

    def px(value):
        return margin + (value + span_x) / (2 * span_x) * (width - 2 * margin)

    def py(value):
        return height - margin - (value + span_y) / (2 * span_y) * (height - 2 * margin)

    step = max(1, len(x) // 400)
    points = " ".join(f"{px(a):.1f},{py(b):.1f}" for a, b in zip(x[::step], y[::step]))
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="11">', f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="18" text-anchor="middle">{title}</text>',
             f'<line x1="{margin}" y1="{py(0):.1f}" x2="{width - margin}" y2="{py(0):.1f}" stroke="#999"/>',
             f'<line x1="{px(0):.1f}" y1="{margin}" x2="{px(0):.1f}" y2="{height - margin}" stroke="#999"/>',
             f'<polyline points="{points}" fill="none" stroke="#1f4e9c" stroke-width="1.5"/>',
             f'<text x="{width - margin}" y="{height - margin + 30}" text-anchor="end">V(A) - V(A_N), '
             f'{-span_x:.0f} to {span_x:.0f} mV</text>',
             f'<text x="{margin - 8}" y="{margin - 8}">V(Y) - V(Y_N), {-span_y:.0f} to {span_y:.0f} mV</text>',
             "</svg>"]
    return "\n".join(lines) + "\n"


def read_transfer(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise DatasheetError(f"{path} is garbled: {data.shape[0]} rows")
    return data[:, 0], data[:, 1]


# DATASHEET

def run_name(report):
    """The sign-off run that the figures come from: its date and the commit it ran on."""
    if not report.is_file():
        raise DatasheetError(f"{report} is missing; run the sign-off first")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return date, commit.stdout.strip() or "unknown"


@dataclass
class Sheet:
    """What a cell's datasheet shows."""
    inputs: tuple                 # inputs with delay arcs
    swing: bool = True            # FSCL outputs: swing rows and the tail current of the dc bench
    restore: tuple = ()           # inputs with a restoration row
    toggle: dict = field(default_factory=dict)   # input: spec row, or bench figure as "bench.name"
    chain: dict = None            # output: the same cell's input that it drives in a chain of like cells
    drives: tuple = None          # or (cell, {output: input}) whose inputs load the outputs
    load: float = 0.0             # or a fixed load on every output, in F
    transfer: bool = False        # the restore bench's transfer curve
    fanouts: tuple = (1, 4)       # the loads of the two delay columns, in inputs or in multiples of load


SHEETS = {
    "buf_x1": Sheet(("A",), restore=("A",), toggle={"A": "toggle_buf_x1"}, chain={"Y": "A", "Y_N": "A_N"},
                    transfer=True),
    "and2_x1": Sheet(("A", "B"), restore=("A", "B"),
                     toggle={"A": "toggle.and2_x1_A_fmax_mhz", "B": "toggle.and2_x1_B_fmax_mhz"},
                     chain={"Y": "A", "Y_N": "A_N"}, fanouts=(1, 3)),
    "cmos2fscl": Sheet(("A",), toggle={"A": "toggle.cmos2fscl_fmax_mhz"}, drives=("buf_x1", {"Y": "A", "Y_N": "A_N"})),
    "fscl2cmos": Sheet(("A",), swing=False, toggle={"A": "toggle.fscl2cmos_fmax_mhz"}, load=10e-15),
}


def per_temperature(values, spec_folder, entry, corner, digits):
    """A figure at -40, 27 and 125 C: a spec row, or a bench figure written as "bench.name"."""
    if "." in entry:
        bench, name = entry.split(".", 1)
        found = [bench_figure(spec_folder, bench, corner, t, name) for t in TEMPS]
    else:
        found = [spec_value(values, entry, corner, t) for t in TEMPS]
    return " / ".join(f"{v:.{digits}f}" for v in found)


def datasheet(cell, figures, values, spec_folder, transfer_name, run):
    date, commit = run
    if cell not in SHEETS:
        raise DatasheetError(f"no datasheet layout for {cell}")
    sheet = SHEETS[cell]
    corners = list(figures)
    if sheet.chain:
        loads_text = tuple(f"fanout {n}" for n in sheet.fanouts)
        load_note = "A delay is the stage delay of a chain of like cells, each output loaded by that many input pins"
    elif sheet.drives:
        loads_text = tuple(f"into {n} {sheet.drives[0]}" for n in sheet.fanouts)
        load_note = (f"A delay is taken with each output loaded by the input pins of that many {sheet.drives[0]} "
                     "and an input slew of 150 ps")
    else:
        loads_text = tuple(f"at {n * sheet.load * 1e15:.0f} fF" for n in sheet.fanouts)
        load_note = "A delay is taken at that load on the output and an input slew of 150 ps"
    heads = ["Corner"]
    if sheet.swing:
        heads += ["Operating swing (mV), -40 / 27 / 125 C", "Tail current (uA), -40 / 27 / 125 C"]
    heads += [f"Restoration of {pin}, -40 / 27 / 125 C" for pin in sheet.restore]
    heads.append("Static current (uA)")
    for pin in sheet.inputs:
        label = f" from {pin}" if len(sheet.inputs) > 1 else ""
        heads += [f"Delay{label}, {loads_text[0]} (ps)", f"Delay{label}, {loads_text[1]} (ps)"]
    heads += [f"Toggle rate of {pin} (MHz), -40 / 27 / 125 C" for pin in sheet.toggle]
    lines = [cell, "=" * len(cell), "",
             f"Figures of ``{cell}`` after extraction, from the sign-off run of {date} on commit {commit}",
             "(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches) and from ``make char`` on",
             "the same netlists (the Liberty tables and the DC states). Written by ``char/datasheet.py``.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += [("   * - " if index == 0 else "     - ") + head for index, head in enumerate(heads)]
    for corner in corners:
        data = figures[corner][cell]
        if sheet.chain:
            loads_of = {out: data["capacitance"][pin] for out, pin in sheet.chain.items()}
        elif sheet.drives:
            driven = figures[corner].get(sheet.drives[0])
            if driven is None:
                raise DatasheetError(f"the figures hold no {sheet.drives[0]}, whose inputs load {cell}")
            loads_of = {out: driven["capacitance"][pin] for out, pin in sheet.drives[1].items()}
        else:
            loads_of = {out: sheet.load for out in data["levels"]}
        row = [corner]
        if sheet.swing:
            row += [per_temperature(values, spec_folder, f"swing_{cell}", corner, 0),
                    per_temperature(values, spec_folder, f"dc.{cell}_tail_ua", corner, 1)]
        row += [per_temperature(values, spec_folder, f"restore_{cell}_{pin}", corner, 2) for pin in sheet.restore]
        row.append(f"{static_current(data['states']) * 1e6:.1f}")
        for pin in sheet.inputs:
            row += [f"{fanout_delay(data, fanout, loads_of, pin, own_slew=bool(sheet.chain)) * 1e12:.0f}"
                    for fanout in sheet.fanouts]
        row += [per_temperature(values, spec_folder, entry, corner, 0) for entry in sheet.toggle.values()]
        lines += [("   * - " if index == 0 else "     - ") + text for index, text in enumerate(row)]
    notes = []
    if sheet.swing:
        notes.append("The tail current is what the cell's supply gives and neither load takes, the mean of its "
                     "input states.")
    notes.append("The static current is the cell's own VDD current, the larger of its input states, without the "
                 "bias reference's current.")
    notes.append(load_note + ": the mean of the rising and falling edges of every output in the Liberty tables" +
                 (", each driven by the slew that the cell gives itself at that load." if sheet.chain else "."))
    if sheet.toggle and sheet.swing:
        notes.append("The toggle rate is the highest input frequency at which the output still swings 400 mV "
                     "each way.")
    elif sheet.toggle:
        notes.append("The toggle rate is the highest input frequency at which the output still reaches within 10% "
                     "of each rail.")
    lines += ["", *notes, ""]
    if sheet.transfer:
        lines += [f".. figure:: {transfer_name}", "", "   DC transfer from A, A_N to Y, Y_N at typ_3p30V_27C and 27 C,"
                  " about", "   the common mode of the cell's own levels.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's one-page datasheet from the run's figures.")
    parser.add_argument("--cells", nargs="+", default=list(SHEETS))
    parser.add_argument("--figures", default=str(ROOT / "build" / "char" / "figures.json"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "dustack"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    args = parser.parse_args(argv)
    run_folder = Path(args.signoff)
    written = {}
    try:
        figures = read_figures(args.figures)
        values = read_values(run_folder / "spec" / "values.csv")
        run = run_name(run_folder / "report.json")
        for cell in args.cells:
            missing = [corner for corner in figures if cell not in figures[corner]]
            if not figures or missing:
                raise DatasheetError(f"{args.figures} holds no figures of {cell}")
            transfer_name = f"{cell}_transfer.svg"
            written[f"{cell}.rst"] = datasheet(cell, figures, values, run_folder / "spec", transfer_name, run)
            if SHEETS[cell].transfer:
                x, y = read_transfer(run_folder / "spec" / "restore" / "typ_3p30V_27C_temp_27" / "restore.txt")
                written[transfer_name] = transfer_svg(x, y, f"{cell}, typ_3p30V_27C, 27 C")
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    # Written only once every sheet is made
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / name).write_text(text)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
