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

def read_json(path, target):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run make {target} first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def read_figures(path):
    return read_json(path, "char")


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

def read_paths(path):
    """Stage delays of the path check: {corner: {cell/pin/foN: {edge: {"sta": s, "spice": s}}}}."""
    return read_json(path, "check-paths")


def path_delay(paths, corner, cell, pin, fanout, into=""):
    """ngspice and STA stage delays of one input at one fanout, rise and fall, as the datasheet prints them."""
    key = f"{cell}/{pin}/fo{fanout}" + (f"_into_{into}" if into else "")
    try:
        edges = paths[corner][key]
        values = {edge: (edges[edge]["spice"], edges[edge]["sta"]) for edge in ("rise", "fall")}
    except (KeyError, TypeError):
        raise DatasheetError(f"the path check gives no delay of {key} at {corner}") from None
    (rise, rise_sta), (fall, fall_sta) = values["rise"], values["fall"]
    return f"{rise * 1e12:.0f} / {fall * 1e12:.0f} (STA {rise_sta * 1e12:.0f} / {fall_sta * 1e12:.0f})"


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
    load: str = "fanout {n}"      # what loads the output in the path check's chains
    transfer: bool = False        # the restore bench's transfer curve
    beside: str = ""              # the one-drive cell that a double drive is timed into and set beside
    extra: dict = field(default_factory=dict)    # column: spec row or bench figure, at each temperature
    note: str = ""                # what the cell's delays assume, under the delay note


FANOUTS = (1, 4)

SHEETS = {
    "buf_x1": Sheet(("A",), restore=("A",), toggle={"A": "toggle_buf_x1"}, transfer=True),
    "and2_x1": Sheet(("A", "B"), restore=("A", "B"),
                     toggle={"A": "toggle.and2_x1_A_fmax_mhz", "B": "toggle.and2_x1_B_fmax_mhz"}),
    "and3_x1": Sheet(("A", "B", "C"), restore=("A", "B", "C"),
                     toggle={pin: f"toggle.and3_x1_{pin}_fmax_mhz" for pin in "ABC"}),
    "cmos2fscl": Sheet(("A",), toggle={"A": "toggle.cmos2fscl_fmax_mhz"}, load="into {n} buf_x1",
                       note="The delays are for A driven by an fscl2cmos, as in the path check's chain, in which the "
                            "fscl2cmos drives as many cmos2fscl as each cmos2fscl drives buf_x1. A CMOS gate "
                            "usually drives A with a faster edge, and from a faster edge Y falls later than the "
                            "table gives."),
    "fscl2cmos": Sheet(("A",), swing=False, toggle={"A": "toggle.fscl2cmos_fmax_mhz"}, load="into {n} cmos2fscl"),
    "buf_x2": Sheet(("A",), restore=("A",), toggle={"A": "toggle.buf_x2_fmax_mhz"}, beside="buf_x1"),
    "tie": Sheet((), extra={"Swing of an and2_x1 with B on the tie (mV)": "restore.tie_and2_x1_swing_mv"}),
}


def per_temperature(values, spec_folder, entry, corner, digits):
    """A figure at -40, 27 and 125 C: a spec row, or a bench figure written as "bench.name"."""
    if "." in entry:
        bench, name = entry.split(".", 1)
        found = [bench_figure(spec_folder, bench, corner, t, name) for t in TEMPS]
    else:
        found = [spec_value(values, entry, corner, t) for t in TEMPS]
    return " / ".join(f"{v:.{digits}f}" for v in found)


def datasheet(cell, figures, paths, values, spec_folder, transfer_name, run):
    date, commit = run
    if cell not in SHEETS:
        raise DatasheetError(f"no datasheet layout for {cell}")
    sheet = SHEETS[cell]
    corners = list(figures)
    heads = ["Corner"]
    if sheet.swing:
        heads += ["Operating swing (mV), -40 / 27 / 125 C", "Tail current (uA), -40 / 27 / 125 C"]
    heads += [f"Restoration of {pin}, -40 / 27 / 125 C" for pin in sheet.restore]
    heads.append("Static current (uA)")
    for pin in sheet.inputs:
        label = f" from {pin}" if len(sheet.inputs) > 1 else ""
        heads += [f"Delay{label}, {sheet.load.format(n=n)}, rise / fall (ps)" for n in FANOUTS]
        if sheet.beside:
            heads += [f"Delay{label}, into {n} {sheet.beside}, rise / fall (ps)" for n in FANOUTS]
            heads.append(f"{sheet.beside} at fanout {FANOUTS[-1]}, rise / fall (ps)")
    heads += [f"Toggle rate of {pin} (MHz), -40 / 27 / 125 C" for pin in sheet.toggle]
    heads += [f"{head}, -40 / 27 / 125 C" for head in sheet.extra]
    lines = [cell, "=" * len(cell), "",
             f"Figures of ``{cell}`` after extraction, from the sign-off run of {date} on commit {commit}",
             "(``signoff run signoff/dustack.toml``: the restore, dc and toggle benches), from ``make char`` on",
             "the same netlists (the DC states)" + (" and from ``make check-paths`` (the delays)." if sheet.inputs
                                                   else "."),
             "Written by ``char/datasheet.py``.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += [("   * - " if index == 0 else "     - ") + head for index, head in enumerate(heads)]
    for corner in corners:
        data = figures[corner][cell]
        row = [corner]
        if sheet.swing:
            row += [per_temperature(values, spec_folder, f"swing_{cell}", corner, 0),
                    per_temperature(values, spec_folder, f"dc.{cell}_tail_ua", corner, 1)]
        row += [per_temperature(values, spec_folder, f"restore_{cell}_{pin}", corner, 2) for pin in sheet.restore]
        row.append(f"{static_current(data['states']) * 1e6:.1f}")
        for pin in sheet.inputs:
            row += [path_delay(paths, corner, cell, pin, fanout) for fanout in FANOUTS]
            if sheet.beside:
                row += [path_delay(paths, corner, cell, pin, fanout, sheet.beside) for fanout in FANOUTS]
                row.append(path_delay(paths, corner, sheet.beside, pin, FANOUTS[-1]))
        row += [per_temperature(values, spec_folder, entry, corner, 0) for entry in sheet.toggle.values()]
        row += [per_temperature(values, spec_folder, entry, corner, 0) for entry in sheet.extra.values()]
        lines += [("   * - " if index == 0 else "     - ") + text for index, text in enumerate(row)]
    notes = []
    if sheet.swing:
        notes.append("The tail current is what the cell's supply gives and neither load takes, the mean of its "
                     "input states.")
    notes.append("The static current is the cell's own VDD current, the larger of its input states, without the "
                 "bias reference's current.")
    if sheet.inputs:
        notes.append("A delay is the stage delay of the path check's chain of extracted cells in ngspice, rising and "
                     "falling, from the crossing of the input pair (or a CMOS input's midpoint) to that of the output "
                     "pair (or a CMOS output's midpoint), with each output loaded by the inputs named. STA is "
                     "OpenSTA's delay of the same stage on the committed Liberty, whose arcs from both pins of a pair "
                     "take the later net.")
    if sheet.note:
        notes.append(sheet.note)
    if not sheet.inputs:
        notes.append("The tie has no inputs. Its swing is V(Y) - V(Y_N) while it holds B of an and2_x1 high, and the "
                     "and2_x1's own swing from A shows that B is fully switched.")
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
    parser.add_argument("--paths", default=str(ROOT / "build" / "paths" / "paths.json"))
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "dustack"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    args = parser.parse_args(argv)
    run_folder = Path(args.signoff)
    written = {}
    try:
        figures = read_figures(args.figures)
        paths = read_paths(args.paths)
        values = read_values(run_folder / "spec" / "values.csv")
        run = run_name(run_folder / "report.json")
        for cell in args.cells:
            missing = [corner for corner in figures if cell not in figures[corner]]
            if not figures or missing:
                raise DatasheetError(f"{args.figures} holds no figures of {cell}")
            transfer_name = f"{cell}_transfer.svg"
            written[f"{cell}.rst"] = datasheet(cell, figures, paths, values, run_folder / "spec", transfer_name, run)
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
