import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"


def flow(tmp_path, **env):
    """The block flow up to its first error, with its inputs overridden; its output and exit status."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    done = subprocess.run(["openroad", "-no_init", "-exit", "block/flow.tcl"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, BLOCK_OUT=str(tmp_path / "out"), **env))
    return done.returncode, done.stdout + done.stderr


def test_missing_cell_lef_stops_the_flow(tmp_path):
    lef = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", lef)
    (lef / "and2_x1.lef").unlink()
    status, log = flow(tmp_path, BLOCK_LEF=str(lef))
    assert status != 0
    assert f"block: {lef}/and2_x1.lef is missing" in log
    assert "STEP read" not in log


def test_unknown_cell_in_the_netlist_stops_the_flow(tmp_path):
    # The block's own netlist with one buf_x1 renamed to a cell that the library does not have
    text = (ROOT / "block" / "dustack_block.v").read_text()
    assert "    buf_x1 buf_gt " in text
    netlist = tmp_path / "unknown_cell.v"
    netlist.write_text(text.replace("    buf_x1 buf_gt ", "    nocell_x1 buf_gt ", 1))
    status, log = flow(tmp_path, BLOCK_NETLIST=str(netlist))
    assert status != 0
    assert f"block: {netlist} names cell nocell_x1, which the library does not have" in log
    assert "STEP read" not in log


def test_block_function_over_every_input_state(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    models = sorted(str(path) for path in (ROOT / "cells").glob("*/*.v"))
    build = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(CASES / "comparator_tb.v"),
                            str(ROOT / "block" / "dustack_block.v"), *models], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert "states = 16" in run.stdout
    assert "mismatches = 0" in run.stdout, run.stdout
