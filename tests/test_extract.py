import subprocess
import sys
from pathlib import Path

import pytest

from lipwend import extract

CASES = Path(__file__).parent / "cases" / "extract"


def test_pairs_are_summed_in_farads():
    pairs = extract.parse_caps((CASES / "pairs.spice").read_text())
    assert pairs[("D", "G")] == pytest.approx(1.5e-15)
    assert pairs[("D", "VSS")] == pytest.approx(2.5e-15)
    assert extract.net_total(pairs, "D") == pytest.approx(4.0e-15)
    assert extract.net_total(pairs, "VSS") == pytest.approx(5.5e-15)


def test_garbled_line_fails():
    with pytest.raises(extract.ExtractError, match="unparsed capacitor line"):
        extract.parse_caps((CASES / "garbled.spice").read_text())


def test_unlabelled_net_fails():
    pairs = extract.parse_caps((CASES / "pairs.spice").read_text())
    with pytest.raises(extract.ExtractError, match="net OUT holds no wiring"):
        extract.net_total(pairs, "OUT")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.wiring(tmp_path / "none.gds", "none", tmp_path / "run")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="did not extract"):
        extract.wiring(tmp_path / "none.gds", "none", tmp_path / "run")


# Kit coefficients of Metal1 over substrate: 35.015 aF/um2 of area and 39.585 aF/um of edge,
# so a 10 um square holds 3.5015 + 1.5834 = 5.0849 fF.
def test_plate_against_the_hand_figure(tmp_path):
    gds = tmp_path / "plate.gds"
    subprocess.run([sys.executable, str(CASES / "plate.py"), str(gds)], check=True)
    pairs = extract.wiring(gds, "plate", tmp_path / "run")
    assert extract.net_total(pairs, "A") == pytest.approx(5.0849e-15, rel=1e-3)
