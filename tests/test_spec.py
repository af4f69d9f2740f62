import re
from pathlib import Path

import pytest

from lipwend import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "spec"
GOOD = (ROOT / "specs" / "pa35.toml").read_text()


def edited(tmp_path, old, new):
    assert re.search(old, GOOD, re.M), old
    path = tmp_path / "spec.toml"
    path.write_text(re.sub(old, new, GOOD, count=1, flags=re.M))
    return path


def test_default_spec_reads():
    value = spec.load(ROOT / "specs" / "pa35.toml")
    assert value.kit == "ihp-sg13g2"
    assert value.f0_hz == 3.5e9
    assert value.vdd_min_v == pytest.approx(0.665)
    assert value.vdd_max_v == pytest.approx(0.735)
    assert value.design.gate_high_v == 2.5


@pytest.mark.parametrize("case, message", [
    ("missing_field.toml", "missing field supply.vdd_v"),
    ("garbled_value.toml", "drive.pout_dbm: expected a number"),
    ("negative_power.toml", "pout_dbm -2 dBm is a power below 1 mW"),
    ("nokit.toml", "kit 'nokit' is not supported"),
    ("not_toml.toml", "not valid TOML"),
    ("unknown_key.toml", "unknown key vdd"),
])
def test_bad_cases(case, message):
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.load(CASES / case)


def test_missing_file():
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(CASES / "absent.toml")


def test_power_just_above_zero_reads(tmp_path):
    assert spec.load(edited(tmp_path, r"^pout_dbm = 5", "pout_dbm = 0.01")).pout_dbm == 0.01


def test_power_at_zero_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="below 1 mW"):
        spec.load(edited(tmp_path, r"^pout_dbm = 5", "pout_dbm = 0"))


def test_band_out_of_order(tmp_path):
    with pytest.raises(spec.SpecError, match="f_low_hz < f0_hz"):
        spec.load(edited(tmp_path, r"^f0_hz = 3.5e9", "f0_hz = 3.9e9"))


def test_nan_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="finite"):
        spec.load(edited(tmp_path, r"^vdd_v = 0.700", "vdd_v = nan"))


def test_q_loaded_just_past_limit(tmp_path):
    assert spec.load(edited(tmp_path, r"^q_loaded = \S+", "q_loaded = 1.79")).design.q_loaded == 1.79
    with pytest.raises(spec.SpecError, match="q_loaded"):
        spec.load(edited(tmp_path, r"^q_loaded = \S+", "q_loaded = 1.78"))


def test_gate_high_just_past_rating(tmp_path):
    assert spec.load(edited(tmp_path, r"^gate_high_v = 2.5", "gate_high_v = 2.99")).design.gate_high_v == 2.99
    with pytest.raises(spec.SpecError, match="gate_high_v"):
        spec.load(edited(tmp_path, r"^gate_high_v = 2.5", "gate_high_v = 3.0"))


def test_knee_at_lowest_supply_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="knee_v"):
        spec.load(edited(tmp_path, r"^knee_v = 0.15", "knee_v = 0.665"))


def test_network_fields_read():
    design = spec.load(ROOT / "specs" / "pa35.toml").design
    assert (design.feed_ratio, design.vds_max_v, design.route_nh) == (2, 3.0, 1.0)


def test_route_just_past_zero(tmp_path):
    assert spec.load(edited(tmp_path, r"^route_nh = 1.0", "route_nh = 0")).design.route_nh == 0
    with pytest.raises(spec.SpecError, match="route_nh must not be negative"):
        spec.load(edited(tmp_path, r"^route_nh = 1.0", "route_nh = -0.01"))


@pytest.mark.parametrize("line, word", [
    ('feed_ratio = "two"', "design.feed_ratio: expected a number"),
    ("feed_ratio = 0", "design.feed_ratio: 0 must be above 0"),
    ("vds_max_v = 0", "design.vds_max_v: 0 must be above 0"),
])
def test_garbled_network_fields(tmp_path, line, word):
    key = line.split()[0]
    with pytest.raises(spec.SpecError, match=re.escape(word)):
        spec.load(edited(tmp_path, rf"^{key} = \S+", line))
