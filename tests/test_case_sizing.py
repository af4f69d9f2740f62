import subprocess
import sys
from pathlib import Path

from lipwend import limits as limits_file, spec

ROOT = Path(__file__).resolve().parents[1]
CASE = "wlan58_p2"
SPEC = f"tests/cases/specs/{CASE}.toml"
COMMITTED = f"tests/cases/specs/committed/{CASE}"
FILES = ["bench_params.spice", "sizing.toml", f"{CASE}_output.spice", f"{CASE}_switch.spice"]


def first_difference(written: str, committed: str) -> str:
    ours, theirs = written.splitlines(), committed.splitlines()
    for number, (line, kept) in enumerate(zip(ours, theirs), start=1):
        if line != kept:
            return f"line {number}: {line!r} where the committed file has {kept!r}"
    return f"{len(ours)} lines where the committed file has {len(theirs)}"


# SIZING WITHOUT A POINT
# The case is sized as make specs sizes it, with the choice of feed ratio and Q floor, against the PA35 corners
# moved to its 0.65 V supply. Two sizings on this machine wrote the same bytes, Magic's wiring capacitance
# included, so each file is compared as text once the folder that the schematics name is put back.

def test_case_sized_without_a_point_matches_its_committed_sizing(tmp_path):
    limits = limits_file.write_limits(tmp_path / f"{CASE}.limits.toml", spec.load(ROOT / SPEC))
    out = tmp_path / "design"
    done = subprocess.run([sys.executable, "-m", "lipwend", "size", SPEC, "--limits", str(limits), "--out", str(out),
                           "--build", str(tmp_path / "work"), "--workers", "2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    assert sorted(path.name for path in out.iterdir()) == FILES
    for name in FILES:
        written = (out / name).read_text().replace(out.as_posix(), COMMITTED)
        committed = (ROOT / COMMITTED / name).read_text()
        assert written == committed, f"{name}: {first_difference(written, committed)}"
