import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARALLEL = ("size", "driver", "bias", "stage", "output", "predistort", "optimize")


def dry_run(*targets, jobs="3"):
    done = subprocess.run(["make", "-n", "-B", f"JOBS={jobs}", *targets], cwd=ROOT, capture_output=True, text=True,
                          check=True)
    return done.stdout.splitlines()


def test_jobs_reaches_every_parallel_step():
    lines = dry_run("pa35", "stage", "optimize", "specs")
    seen = set()
    for line in lines:
        command = re.search(r"-m lipwend (\w+)", line)
        if command and command[1] in PARALLEL:
            assert "--workers 3" in line, line
            seen.add(command[1])
        if "-m lipwend.specs" in line:
            assert "--workers 3" in line, line
            seen.add("specs")
        signoff = re.match(r"signoff (run|extract)\b", line)
        if signoff:
            assert " -j 3 " in line, line
            seen.add(f"signoff {signoff[1]}")
    assert seen == set(PARALLEL) | {"specs", "signoff run", "signoff extract"}


def test_jobs_is_exported_to_the_package():
    done = subprocess.run(["make", "-s", "--eval", "shown: ; @echo $$LIPWEND_JOBS", "shown", "JOBS=3"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "3"


def test_every_target_runs_the_project_environment():
    for line in dry_run("pa35", "test"):
        assert not re.match(r"python3? -m (lipwend|pytest)", line), line
    assert any(line.startswith(".venv/bin/python -m pytest") for line in dry_run("test"))
