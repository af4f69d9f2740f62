import os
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
    ("missing_field.toml", "supply.vdd_v: missing field"),
    ("garbled_value.toml", "drive.pout_dbm: expected a number"),
    ("negative_power.toml", "drive.pout_dbm: -2 dBm is not above 1 mW"),
    ("nokit.toml", "kit: 'nokit' is not supported"),
    ("not_toml.toml", "not valid TOML"),
    ("unknown_key.toml", "supply.vdd: unknown key"),
])
def test_bad_cases(case, message):
    with pytest.raises(spec.SpecError) as refused:
        spec.load(CASES / case)
    assert str(refused.value).startswith(f"{CASES / case}: ")
    assert message in str(refused.value)
    assert "\n" not in str(refused.value)


def test_missing_file():
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(CASES / "absent.toml")


def test_power_just_above_zero_reads(tmp_path):
    assert spec.load(edited(tmp_path, r"^pout_dbm = 5", "pout_dbm = 0.01")).pout_dbm == 0.01


def test_power_at_zero_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="drive.pout_dbm: 0 dBm is not above 1 mW"):
        spec.load(edited(tmp_path, r"^pout_dbm = 5", "pout_dbm = 0"))


def test_band_out_of_order(tmp_path):
    with pytest.raises(spec.SpecError, match="band.f0_hz: 3.9e9 lies outside the band 3.3e9 to 3.8e9"):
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
    with pytest.raises(spec.SpecError, match="design.route_nh: must not be negative"):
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


# ONE LINE, FILE AND KEY

def refusal(path):
    with pytest.raises(spec.SpecError) as refused:
        spec.load(path)
    message = str(refused.value)
    assert "\n" not in message
    return message


@pytest.mark.parametrize("old, new, key, words", [
    (r"^name = .*", 'name = "pa35"\nflavour = "x"', "flavour", "unknown key"),
    (r"^vdd_v = 0.700", "vdd_v = 0.700\nvdd_typ_v = 0.7", "supply.vdd_typ_v", "unknown key"),
    (r"^knee_v = 0.15", "knee_v = 0.15\nknee = 0.1", "design.knee", "unknown key"),
    (r"^f0_hz = 3.5e9", "f0_hz = 3.9e9", "band.f0_hz", "3.9e9 lies outside the band 3.3e9 to 3.8e9"),
    (r"^f0_hz = 3.5e9", "f0_hz = 3.2e9", "band.f0_hz", "3.2e9 lies outside the band 3.3e9 to 3.8e9"),
    (r"^f0_hz = 3.5e9", "f0_hz = 3.3e9", "band.f0_hz", "3.3e9 lies outside the band"),
    (r"^f_low_hz = 3.3e9", "f_low_hz = 0.9e9", "band.f_low_hz", "9e8 lies outside 1e9 to 1.4e10"),
    (r"^f_high_hz = 3.8e9", "f_high_hz = 15e9", "band.f_high_hz", "1.5e10 lies outside 1e9 to 1.4e10"),
    (r"^f_high_hz = 3.8e9", "f_high_hz = 3.2e9", "band.f_high_hz", "3.2e9 must lie above f_low_hz 3.3e9"),
    (r"^pout_dbm = 5", "pout_dbm = 21", "drive.pout_dbm", "21 dBm lies above 20 dBm"),
    (r"^vdd_v = 0.700", "vdd_v = 1.6", "supply.vdd_v", "highest supply 1.68 V lies above 1.6 V"),
    (r"^name = .*", 'name = "PA35"', "name", "lower-case identifier"),
    (r"^name = .*", 'name = "35pa"', "name", "lower-case identifier"),
    (r"^name = .*", 'name = "pa-35"', "name", "lower-case identifier"),
    (r"^name = .*", 'name = "pa35_output_stage"', "name", "at most 16 characters"),
    (r"^name = .*", "name = 35", "name", "must be a non-empty string"),
    (r"^knee_v = 0.15", "knee_v = 0.7", "design.knee_v", "0.7 V must lie between 0 and the lowest supply 0.665 V"),
])
def test_refusal_names_file_and_key(tmp_path, old, new, key, words):
    path = edited(tmp_path, old, new)
    message = refusal(path)
    assert message.startswith(f"{path}: {key}: "), message
    assert words in message, message


PORTS = r"^\[ports\]\nsource_ohm = 50\nload_ohm = 50\n"


def test_missing_table_names_it(tmp_path):
    path = edited(tmp_path, PORTS, "")
    assert refusal(path).startswith(f"{path}: ports: missing table")


def test_table_as_a_value_names_it(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("ports = 50\n" + re.sub(PORTS, "", GOOD, flags=re.M))
    assert refusal(path).startswith(f"{path}: ports: must be a table")


# JUST INSIDE AND JUST OUTSIDE EACH BOUND

@pytest.mark.parametrize("old, inside, outside, key", [
    (r"^f_low_hz = 3.3e9", "f_low_hz = 1e9", "f_low_hz = 0.99e9", "band.f_low_hz"),
    (r"^f_high_hz = 3.8e9", "f_high_hz = 14e9", "f_high_hz = 14.01e9", "band.f_high_hz"),
    (r"^f0_hz = 3.5e9", "f0_hz = 3.7999e9", "f0_hz = 3.8e9", "band.f0_hz"),
    (r"^f0_hz = 3.5e9", "f0_hz = 3.3001e9", "f0_hz = 3.3e9", "band.f0_hz"),
    (r"^pout_dbm = 5", "pout_dbm = 20", "pout_dbm = 20.01", "drive.pout_dbm"),
    (r"^pout_dbm = 5", "pout_dbm = 0.01", "pout_dbm = 0", "drive.pout_dbm"),
    (r"^vdd_v = 0.700", "vdd_v = 1.52", "vdd_v = 1.53", "supply.vdd_v"),
    (r"^name = .*", 'name = "a234567890123456"', 'name = "a2345678901234567"', "name"),
    (r"^knee_v = 0.15", "knee_v = 0.664", "knee_v = 0.665", "design.knee_v"),
])
def test_bound_just_inside_and_outside(tmp_path, old, inside, outside, key):
    spec.load(edited(tmp_path, old, inside))
    path = edited(tmp_path, old, outside)
    assert refusal(path).startswith(f"{path}: {key}: ")


def test_frequency_bounds_on_the_band_as_a_whole(tmp_path):
    path = edited(tmp_path, r"^f_low_hz = 3.3e9\nf_high_hz = 3.8e9\nf0_hz = 3.5e9",
                  "f_low_hz = 1e9\nf_high_hz = 14e9\nf0_hz = 7e9")
    value = spec.load(path)
    assert (value.f_low_hz, value.f_high_hz) == (1e9, 14e9)


def test_supply_bound_uses_the_tolerance(tmp_path):
    path = edited(tmp_path, r"^vdd_v = 0.700\ntolerance_pct = 5", "vdd_v = 1.55\ntolerance_pct = 3")
    assert spec.load(path).vdd_max_v == pytest.approx(1.5965)
    path = edited(tmp_path, r"^vdd_v = 0.700\ntolerance_pct = 5", "vdd_v = 1.55\ntolerance_pct = 3.3")
    assert refusal(path).startswith(f"{path}: supply.vdd_v: the highest supply 1.601 V")


def test_every_table_message_starts_with_the_path(tmp_path):
    for old, new in ((r"^feed_ratio = \S+", 'feed_ratio = "two"'), (r"^bias_v = \S+", "bias_v = true"),
                     (r"^rows = \S+", "rows = 4.5"), (r"^clamp_c_pf = \S+", "clamp_c_pf = -1")):
        path = edited(tmp_path, old, new)
        assert refusal(path).startswith(f"{path}: "), new


# SOURCE OF THE SUPPLY BOUND

def kit_vds_max(model):
    """VDS_MAX of one .model card in the kit's low-voltage MOS parameter file."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    text = path.read_text()
    start = re.search(rf"^\.model\s+{model}\s", text, re.M | re.I)
    assert start, f"{path} has no .model {model}"
    rest = text[start.end():]
    end = re.search(r"^\.model\s", rest, re.M | re.I)
    found = re.search(r"\bVDS_MAX\s*=\s*([0-9.eE+-]+)", rest[:end.start() if end else len(rest)])
    assert found, f"{path}: .model {model} has no VDS_MAX"
    return float(found.group(1))


def test_supply_bound_is_the_kit_vds_max():
    assert spec.COVERAGE["supply_v"][1] == kit_vds_max("sg13g2_lv_nmos_psp")


def test_kit_vds_max_reader_refuses_a_missing_model():
    with pytest.raises(AssertionError, match="no .model nokit_nmos"):
        kit_vds_max("nokit_nmos")
