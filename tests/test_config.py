import re
import tomllib
from pathlib import Path

import pytest

from lipwend import spec

ROOT = Path(__file__).resolve().parents[1]


def rows():
    config = tomllib.loads((ROOT / "signoff" / "pa35.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def test_switch_rows_no_looser_than_sizing():
    limits = tomllib.loads((ROOT / "design" / "pa35" / "sizing.toml").read_text())["limits"]
    table = rows()
    pairs = [("switch_ron_ohm", "max", "ron_max_ohm"), ("switch_cdvdd_ff", "min", "cdvdd_min_ff"),
             ("switch_cdvdd_ff", "max", "cdvdd_max_ff"), ("switch_cd0_ff", "max", "cd0_max_ff")]
    for row, side, key in pairs:
        value = table[row][side]
        assert value == pytest.approx(limits[key], rel=1e-3), row
        assert (value <= limits[key]) if side == "max" else (value >= limits[key]), row


def test_bench_gate_levels_follow_spec():
    design = spec.load(ROOT / "specs" / "pa35.toml").design
    deck = (ROOT / "benches" / "switch.sp").read_text()
    assert float(re.search(r"^\.param vg_on = (\S+)", deck, re.M)[1]) == design.gate_high_v
    assert float(re.search(r"^\.param vg_bias = (\S+)", deck, re.M)[1]) == design.gate_bias_v
