#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import chains  # noqa: E402
import characterise as char  # noqa: E402
from chains import PathError  # noqa: E402
from table import simple_table  # noqa: E402

LIMIT = 0.05            # the timer may read at most this share below ngspice
PENDING_KEY = "plan:check:paths:"
EDGES = ("rise", "fall")


# INPUTS

def read_spice(path):
    """Stage delays of the chain runs: {corner: {cell/pin/foN: {edge: s}}}."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PathError(f"{path} is missing; run make char first") from None
    except json.JSONDecodeError as error:
        raise PathError(f"{path} is garbled: {error}") from None
    if not isinstance(data, dict) or not data:
        raise PathError(f"{path} holds no corner")
    for corner, stages in data.items():
        for key, edges in stages.items():
            for edge in EDGES:
                value = edges.get(edge) if isinstance(edges, dict) else None
                if not isinstance(value, (int, float)) or not value > 0:
                    raise PathError(f"{path}: {corner} {key} has no {edge} delay")
    return data


def read_pending(path):
    """Listed misses of this check: {corner item: reason}."""
    listed = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PathError(f"{path} is missing") from None
    for line in lines:
        if line.startswith(PENDING_KEY):
            key, _, reason = line.partition(" ")
            listed[key[len(PENDING_KEY):]] = reason.strip()
    return listed


def item(key, corner, edge):
    return f"{key}/{corner}/{edge}"


# TIMER

def run_sta(chain, cells, liberty, folder):
    """Arrivals of the chain's timed pins in OpenSTA on one Liberty file."""
    if not Path(liberty).is_file():
        raise PathError(f"{liberty} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{chain.name}.v"
    netlist.write_text(chains.verilog(chain, cells))
    script, pins = chains.sta_script(chain, Path(liberty).resolve(), netlist.resolve())
    (folder / "sta.tcl").write_text(script)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError:
        raise PathError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{chain.name}: sta did not finish") from None
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"^\s*(Error|Warning)\b", line)]
    if done.returncode != 0 or errors:
        raise PathError(f"{chain.name}: sta failed: {errors[0] if errors else 'exit ' + str(done.returncode)} "
                        f"(see {folder / 'sta.log'})")
    return chains.read_arrivals(done.stdout, pins)


# JUDGEMENT

def compare(spice, sta, listed):
    """Rows of the table and the failures: a stage edge where the timer reads more than LIMIT below ngspice
    and no row lists it, or a listed row that does not miss."""
    rows, failures = [], []
    for corner in sorted(spice):
        for key in sorted(spice[corner]):
            if key not in sta.get(corner, {}):
                failures.append(f"{key} at {corner}: the timer has no such stage")
                continue
            for edge in EDGES:
                measured, timed = spice[corner][key][edge], sta[corner][key][edge]
                ratio = timed / measured
                name = item(key, corner, edge)
                # Ratios are compared at 1e-6, so that one written at the limit meets it
                miss = round(ratio, 6) < 1 - LIMIT
                if miss and name in listed:
                    verdict = "miss, listed"
                elif miss:
                    verdict = "MISS"
                    failures.append(f"{name}: the timer reads {timed * 1e12:.0f} ps against {measured * 1e12:.0f} ps "
                                    f"(ratio {ratio:.3f})")
                else:
                    verdict = "met"
                    if name in listed:
                        failures.append(f"{name} is listed in the pending list but meets the limit "
                                        f"(ratio {ratio:.3f})")
                rows.append((key, corner, edge, timed, measured, ratio, verdict))
    for name in listed:
        if not any(item(row[0], row[1], row[2]) == name for row in rows):
            failures.append(f"the pending row {PENDING_KEY}{name} names no timed stage")
    return rows, failures


def least(rows):
    """The row of least ratio; of equal ratios, the first in table order."""
    if not rows:
        raise PathError("no stage was timed")
    return min(rows, key=lambda row: row[5])


def table(rows):
    heads = ("Cell", "Input", "Fanout", "Corner", "Edge", "STA ps", "ngspice ps", "Ratio", "Verdict")
    body = []
    for key, corner, edge, timed, measured, ratio, verdict in rows:
        cell, pin, fanout = key.split("/")
        body.append((cell, pin, fanout[2:], corner, edge, f"{timed * 1e12:.0f}", f"{measured * 1e12:.0f}",
                     f"{ratio:.3f}", verdict))
    return simple_table(heads, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage delays of OpenSTA on the committed Liberty against ngspice "
                                                 "chains of the extracted cells")
    parser.add_argument("--chains", default=str(ROOT / "build" / "char" / "chains.json"))
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "paths"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        config = char.read_toml(ROOT / "signoff" / "dustack.toml")
        names = args.cells or config.get("library", {}).get("cells", [])
        cells = char.cell_list(names, Path(args.netlists))
        spice = read_spice(args.chains)
        listed = read_pending(args.pending)
        paths = chains.chains(cells)
        expected = {stage.key(chain.fanout) for chain in paths for stage in chain.stages}
        sta = {}
        for corner in spice:
            found = set(spice[corner])
            if found != expected:
                lacking = sorted(expected - found) or sorted(found - expected)
                raise PathError(f"the chain runs at {corner} do not match the chains: {', '.join(lacking)}")
            sta[corner] = {}
            for chain in paths:
                arrivals = run_sta(chain, cells, Path(args.lib) / f"dustack_{corner}.lib",
                                   Path(args.work) / corner / chain.name)
                sta[corner].update(chains.sta_delays(chain, arrivals))
        rows, failures = compare(spice, sta, listed)
        worst = least(rows)
    except (PathError, char.CharError) as error:
        print(f"path check: {error}", file=sys.stderr)
        return 1

    print(table(rows))
    print(f"{len(rows)} stage edges; least ratio {worst[5]:.3f} ({worst[0]} at {worst[1]}, {worst[2]}); "
          f"the limit is {1 - LIMIT:.2f}")
    figures = {}
    for key, corner, edge, timed, measured, _, _ in rows:
        figures.setdefault(corner, {}).setdefault(key, {})[edge] = {"sta": timed, "spice": measured}
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "paths.json").write_text(json.dumps(figures, indent=1) + "\n")
    for failure in failures:
        print(f"path check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
