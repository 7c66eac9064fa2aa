import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def planned(target, cores=None, **variables):
    """The commands that make would run for a target, on the given cores, with variables on its command line."""
    def pin():
        if cores is not None:
            os.sched_setaffinity(0, cores)

    # -B plans every command of a built tree too, and the caller's make variables are kept out
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "JOBS")}
    done = subprocess.run(["make", "-n", "-B", "--no-print-directory", target]
                          + [f"{name}={value}" for name, value in variables.items()],
                          cwd=ROOT, capture_output=True, text=True, timeout=60, preexec_fn=pin,
                          env=dict(environment, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    return done.stdout


def workers(text):
    found = {int(n) for n in re.findall(r"pytest -q -n (\d+)", text)}
    found |= {int(n) for n in re.findall(r"--build \S+ -j (\d+)", text)}
    return found


def test_workers_follow_the_cores_of_the_process():
    cores = sorted(os.sched_getaffinity(0))
    assert workers(planned("unit", cores=cores[:1])) == {1}
    if len(cores) >= 3:
        assert workers(planned("unit", cores=cores[:3])) == {3}


def test_jobs_on_the_command_line_overrides_the_cores():
    cores = sorted(os.sched_getaffinity(0))
    assert workers(planned("unit", cores=cores[:1], JOBS=5)) == {5}
    assert "make -j5 " in planned("check", cores=cores[:1], JOBS=5)


def test_characteriser_and_block_take_the_same_workers():
    text = planned("char", JOBS=3) + planned("block", JOBS=3)
    assert "characterise.py --jobs 3 " in text
    assert "BLOCK_THREADS=3 openroad" in text
