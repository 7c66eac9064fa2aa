import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
CORNERS = {"typ_3p30V_27C": ("tt", 3.3, 27), "slow_3p00V_125C": ("ss", 3.0, 125), "fast_3p60V_m40C": ("ff", 3.6, -40)}


class SimulationError(RuntimeError):
    pass


def fixture() -> str:
    """The bias fixture that signoff pastes around every cell, read from the configuration."""
    with open(ROOT / "signoff" / "dustack.toml", "rb") as handle:
        config = tomllib.load(handle)
    return config["library"]["fixture"]


def subckt(cell: str) -> str:
    return (ROOT / "cells" / cell / f"{cell}.cdl").read_text()


def header(process: str, vdd: float, temp: float) -> str:
    return (f"* {process} {vdd} V {temp} C\n"
            f".lib cornerMOShv.lib mos_{process}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            ".option gmin=1e-15 reltol=1e-5\n"
            f"VDD VDD 0 {vdd}\nVSS VSS 0 0\n")


def instantiated(deck: str) -> tuple[str, ...]:
    """The library cells that a deck instantiates, in the order of their first instance."""
    names = [line.split()[-1] for line in deck.splitlines() if line[:1] in ("x", "X") and len(line.split()) > 1]
    return tuple(dict.fromkeys(name for name in names if (ROOT / "cells" / name / f"{name}.cdl").is_file()))


def bench(name: str, process: str, vdd: float, temp: float, cells: tuple[str, ...] | None = None) -> str:
    """A deck of benches/ ready to run on the schematics, with the models, temperature and vdd that signoff adds.

    Without cells, every library cell that the deck instantiates is included.
    """
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    cells = instantiated(body) if cells is None else cells
    return (f"{name} on the schematics\n.lib cornerMOShv.lib mos_{process}\n.temp {temp}\n.param vdd={vdd}\n"
            + "".join(subckt(cell) for cell in cells) + body)


def run(deck: str, workdir: Path | None = None) -> dict[str, float]:
    """Runs one deck and returns every 'name = value' line it printed; any error fails."""
    values, _ = _run(deck, workdir)
    return values


def run_folder(deck: str, workdir: Path | None = None) -> Path:
    """Runs one deck and returns its folder, for the files the deck wrote."""
    _, folder = _run(deck, workdir)
    return folder


def _run(deck: str, workdir: Path | None):
    base = Path(workdir or ROOT / "build" / "runs")
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=base))
    spiceinit = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.M) or "failed" in text.lower():
        raise SimulationError(f"ngspice failed in {folder}:\n{text[-2000:]}")
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.()\[\]@:]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values, folder


def flat(cell: str, tag: str, nets: dict[str, str], cdl: Path | None = None, probe_loads: bool = False,
         probe_sources: tuple[str, ...] = (), widths: dict[str, str] | None = None) -> str:
    """A cell's devices flattened into a deck, ports renamed by nets and inner nets prefixed by tag.

    With probe_loads, each PMOS load (gate and drain on VSS) gets an ammeter V<tag><device> in its drain;
    each device named in probe_sources gets one in its source. widths replaces the w of the devices it names.
    """
    text = Path(cdl).read_text() if cdl else subckt(cell)
    ports = {"VDD": "VDD", "VSS": "VSS", "VBN": "VBN", "VBP": "VBP", **nets}
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = []
    for line in joined:
        if line[:1] in ("M", "m") or (line[:1] == "x" and len(line.split()) > 5):
            raise SimulationError(f"{cell}: write devices as X lines: {line}")
        if not line.startswith("X"):
            continue
        name, d, g, s, b, *rest = line.split()
        d, g, s, b = (ports.get(n, f"{tag}_{n}") for n in (d, g, s, b))
        if probe_loads and g == "VSS" and d == "VSS":
            lines.append(f"V{tag}{name} {tag}_{name}_probe VSS 0")
            d = f"{tag}_{name}_probe"
        if name in probe_sources:
            lines.append(f"V{tag}{name} {tag}_{name}_source {s} 0")
            s = f"{tag}_{name}_source"
        if widths and name in widths:
            rest = [f"w={widths[name]}" if item.lower().startswith("w=") else item for item in rest]
        lines.append(" ".join([f"X{tag}{name}", d, g, s, b, *rest]))
    if not lines:
        raise SimulationError(f"{cell}: no device found")
    return "\n".join(lines) + "\n"
