import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "solver"))
import check_solver  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
GENERATOR = ROOT / "build" / "generator" / "dustack-gen"
CASES = ROOT / "tests" / "cases" / "generator"


def generate(tmp_path, cdl, cell, problem_only=False):
    """The problem file and, unless asked for the problem alone, z3's record of a test case."""
    if not GENERATOR.is_file():
        pytest.fail(f"{GENERATOR} is not built; make generator first")
    command = [str(GENERATOR), "--cell", cell, "--cdl", str(CASES / cdl), "--template", str(ROOT / "template" / "dustack.toml"),
               "--kit", str(KIT), "--gds", str(tmp_path / f"{cell}.gds"), "--lef", str(tmp_path / f"{cell}.lef"),
               "--solver", str(tmp_path), "--rlimit", "200000000", "--seed", "1"]
    if problem_only:
        command += ["--problem-only", "yes"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return tmp_path / f"{cell}.problem.json", tmp_path / f"{cell}.z3.json"


def edit(path, change):
    doc = json.loads(path.read_text())
    change(doc)
    path.write_text(json.dumps(doc))


# AGREEMENT

def test_one_finger_least_width_by_hand(tmp_path):
    # One NMOS finger of L = 0.45 um spans two columns: with its closing column and an edge column on each
    # side it takes 5 sites, the least width of the placement with the cut, and z3 gives the same
    problem_path, record_path = generate(tmp_path, "one_finger.cdl", "one")
    problem = check_solver.read_problem(problem_path)
    outcome = check_solver.least_placement_width(problem, 60.0)
    assert outcome.status == "OPTIMAL" and outcome.values["width"] == 5
    findings, spent = check_solver.check_cell(problem_path, record_path, 60.0)
    assert findings == []
    assert spent >= 0


def test_cut_rejects_the_crowded_placement(tmp_path):
    # Eight gate nets each have a finger at both ends of the row, G1 to G8 and again G1 to G8 from column 1,
    # sharing their VSS columns: the middle column would need 8 free tracks of 7, so the cut rejects it, while
    # another order of the same fingers fits the 35 sites of the span bound
    problem_path, _ = generate(tmp_path, "crowded.cdl", "crowded", problem_only=True)
    problem = check_solver.read_problem(problem_path)
    assert problem.min_width == 35
    model, _, x, flip = check_solver.placement_model(problem, (35, 35))
    for i in range(len(problem.fingers)):
        model.Add(x[i] == 1 + 2 * i)
        model.Add(flip[i] == 0)
    assert check_solver.run(model, 60.0).status == "INFEASIBLE"
    assert check_solver.least_placement_width(problem, 60.0).values["width"] == 35


@pytest.mark.parametrize("cdl, cell, width", [("star.cdl", "star", 11), ("two_level.cdl", "two_level", 11),
                                               ("unequal_widths.cdl", "two", 9), ("crowded.cdl", "crowded", 35)])
def test_island_bounds_cut_no_placement(tmp_path, cdl, cell, width):
    # The island count and the odd ends are implied by the finger constraints, so the least width is the same
    # with and without them; the star needs them least, as its two islands come from parity alone
    problem_path, _ = generate(tmp_path, cdl, cell, problem_only=True)
    problem = check_solver.read_problem(problem_path)
    for implied in (True, False):
        outcome = check_solver.least_placement_width(problem, 60.0, implied=implied)
        assert outcome.status == "OPTIMAL" and outcome.values["width"] == width, implied


def test_star_is_two_columns_past_its_span_bound(tmp_path):
    # Three fingers meet at N with a port on each other side: N and the ports are odd, so two islands and one
    # break of two columns, 11 sites where the spans give 9; 10 is just short
    problem_path, _ = generate(tmp_path, "star.cdl", "star", problem_only=True)
    problem = check_solver.read_problem(problem_path)
    assert problem.min_width == 9
    assert check_solver.placement_at(problem, 10, (), 60.0).status == "INFEASIBLE"
    assert check_solver.placement_at(problem, 11, (), 60.0).status == "OPTIMAL"


def test_islands_bound_the_fingers_apart(tmp_path):
    # The star's fingers each apart take 3 x 2 columns and two breaks of 2: 13 sites hold them, 12 do not
    problem_path, _ = generate(tmp_path, "star.cdl", "star", problem_only=True)
    problem = check_solver.read_problem(problem_path)
    for width, status in ((12, "INFEASIBLE"), (13, "OPTIMAL")):
        model, _, x, _ = check_solver.placement_model(problem, (width, width))
        model.Add(x[1] >= x[0] + 4)
        model.Add(x[2] >= x[1] + 4)
        assert check_solver.run(model, 60.0).status == status, width


def test_just_past_the_deterministic_limit_fails(tmp_path):
    problem_path, record_path = generate(tmp_path, "two_level.cdl", "two_level")
    problem = check_solver.read_problem(problem_path)
    needed = check_solver.least_placement_width(problem, 60.0).deterministic_time
    assert needed > 0
    findings, _ = check_solver.check_cell(problem_path, record_path, needed / 2)
    assert findings and "ended" in findings[0]


@pytest.mark.parametrize("z3_width, bound", [(16, 17), (17, 16)])
def test_unequal_widths_fail_in_either_order(z3_width, bound):
    for least in ("span", "cut"):
        findings = check_solver.width_findings("cell", least, z3_width, bound, 16)
        assert any("least placement width" in line for line in findings)
    assert check_solver.width_findings("cell", "cut", 17, 17, 15) == []


def test_exclusion_needs_a_bound_below_the_width():
    assert check_solver.width_findings("cell", "exclusion", 17, 16, 15) == []
    assert check_solver.width_findings("cell", "exclusion", 17, 17, 15)


# REFUSALS

def test_broken_net_in_the_kept_routing_fails(tmp_path):
    problem_path, record_path = generate(tmp_path, "two_level.cdl", "two_level")
    doc = json.loads(record_path.read_text())
    # Take away one node of the net with the most nodes on the channel tracks, neither a pin nor a contact
    keep = {(p["column"], p["track"]) for p in doc["pins"]} | {(p["gate_column"], p["gate_track"]) for p in doc["place"]}
    counts = {}
    for c, column in enumerate(doc["routing"][0]):
        for t in range(7, 12):
            if column[t] >= 0 and (c, t) not in keep:
                counts.setdefault(column[t], []).append((c, t))
    assert counts, "no routed node on the channel to take away"
    net = max(counts, key=lambda k: (len(counts[k]), -k))
    c, t = counts[net][0]
    doc["routing"][0][c][t] = -1
    record_path.write_text(json.dumps(doc))
    findings, _ = check_solver.check_cell(problem_path, record_path, 60.0)
    assert any("kept routing does not meet" in line for line in findings)


def test_open_proof_fails(tmp_path):
    problem_path, record_path = generate(tmp_path, "one_finger.cdl", "one")
    edit(record_path, lambda doc: doc["proof"].update({"least": "open", "open": "a placement was not decided"}))
    findings, _ = check_solver.check_cell(problem_path, record_path, 60.0)
    assert findings == ["one: z3's proof is open: a placement was not decided"]


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    problem_path, record_path = generate(tmp_path, "one_finger.cdl", "one")
    record_path.unlink()
    assert check_solver.main(["--solver", str(tmp_path), "one"]) == 1
    assert "z3 record" in capsys.readouterr().out
    problem_path.write_text('{"cell": "one", "tracks": ')
    assert check_solver.main(["--solver", str(tmp_path), "one"]) == 1
    assert "is garbled" in capsys.readouterr().out


def test_problem_without_a_key_fails(tmp_path):
    problem_path, record_path = generate(tmp_path, "one_finger.cdl", "one")
    edit(problem_path, lambda doc: doc.pop("split_track"))
    with pytest.raises(check_solver.CheckError, match="split_track"):
        check_solver.check_cell(problem_path, record_path, 60.0)
