import dataclasses
import hashlib
import math
import os
from pathlib import Path

import pytest

from lipwend import cells, classe, spec, stagesize
from lipwend.corners import Corner
from conftest import device_fit

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"tt": 1.0, "ss_hot": 1.1}


fit = device_fit


@pytest.fixture(scope="module")
def pa35():
    return spec.load(ROOT / "tests" / "cases" / "size" / "pa35_q5.toml")


# R_E 44.9415 ohm and a shunt of 481.698 fF at 8.5 dBm, 0.55 V of swing, Q_L 5, feed 2 R_E, 1 nH route
# and an L-match to 50 ohm (tests/test_classe.py holds the network). Its conduction loss factor is 2.46813, so
# 0.3 dB over a Ron/R_E of 0.1 allows 0.120368 R_E, 5.40953 ohm. The worst Ron*W, 2494.4 ohm*um, must sit at
# 0.9 of that: 512.3 um, so 52 fingers of 10 um.
def test_width_from_the_worst_corner(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = stagesize.size(pa35, fits, SCALE, wiring_ff=50.0)
    assert result["network"]["r_e_ohm"] == pytest.approx(44.9415, rel=1e-4)
    assert result["limits"]["ron_max_ohm"] == pytest.approx(5.40953, rel=1e-4)
    assert result["switch"]["fingers"] == 52
    assert result["predicted"]["ss_hot"]["ron_ohm"] == pytest.approx(2494.4 / 520)


@pytest.mark.parametrize("worst", ["ss_hot", "ss_cold"])
@pytest.mark.parametrize("order", [("tt", "ss_hot", "ss_cold"), ("ss_cold", "ss_hot", "tt")])
def test_worst_corner_in_either_order(pa35, order, worst):
    values = {"tt": 1665.2, "ss_hot": 2000.0, "ss_cold": 2000.0} | {worst: 2494.4}
    fits = {name: fit(name, values[name], 0.3) for name in order}
    result = stagesize.size(pa35, fits, SCALE | {"ss_cold": 1.1})
    assert result["switch"]["fingers"] == 52
    assert result["predicted"][worst]["ron_ohm"] == pytest.approx(2494.4 / 520)


# 520 um at 0.3 fF/um is 156 fF, with 50 fF of wiring 206 fF: the MIM makes up 275.70 fF.
def test_mim_fills_the_shunt(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = stagesize.size(pa35, fits, SCALE, wiring_ff=50.0)
    switch = result["switch"]
    assert not switch["mim_trim"]
    assert switch["drawn_target_ff"] == pytest.approx(481.698 - 206.0, abs=0.01)
    assert switch["mim_ff"] == pytest.approx(275.70, abs=0.5)
    assert switch["mim_unit_um"] <= 11.29  # the largest plate beside a ring of 10 um fingers
    assert result["predicted"]["tt"]["cdvdd_ff"] == pytest.approx(481.70, abs=0.5)
    mim_hot = switch["mim_units"] * cells.cmim_ff(switch["mim_unit_um"], 1.1)
    assert result["predicted"]["ss_hot"]["cdvdd_ff"] == pytest.approx(206.0 + mim_hot)


def test_full_shunt_keeps_one_trim_plate(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3625), "ss_hot": fit("ss_hot", 2494.4, 0.3625)}
    switch = stagesize.size(pa35, fits, SCALE, wiring_ff=330.0)["switch"]
    assert switch["mim_trim"]
    assert switch["mim_units"] == 1
    assert switch["mim_unit_um"] == pytest.approx(cells.CMIM_MIN_UM)


# The window is 1.15 times the shunt, 553.953 fF; the device gives 156 fF.
def test_drain_capacitance_just_past_the_window(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    stagesize.size(pa35, fits, SCALE, wiring_ff=397.9)
    with pytest.raises(classe.SizingError, match="by more than 15%"):
        stagesize.size(pa35, fits, SCALE, wiring_ff=398.0)


# The widest switch that fits the window at 0.3 fF/um is 1846.51 um; its Ron must stay below 0.9 of
# 5.40953 ohm, so the worst Ron*W may reach 8989.9 ohm*um.
def test_on_resistance_just_past_what_the_shunt_allows(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 8999.0, 0.3)}
    with pytest.raises(classe.SizingError, match="switch Ron x Cd"):
        stagesize.size(pa35, fits, SCALE)
    fits["ss_hot"] = fit("ss_hot", 8500.0, 0.3)
    assert stagesize.size(pa35, fits, SCALE)["switch"]["fingers"] == 176


@pytest.mark.parametrize("wiring", [-0.1, math.nan, math.inf])
def test_garbled_wiring_is_refused(pa35, wiring):
    fits = {"tt": fit("tt", 1665.2, 0.3)}
    with pytest.raises(classe.SizingError, match="wiring capacitance"):
        stagesize.size(pa35, fits, {"tt": 1.0}, wiring_ff=wiring)


def test_ron_limit_by_hand():
    # Raab's factor: kept 0.933254 (1 - 0.1365) = 0.805865, limit (1 - 0.805865) / 1.365 = 0.142223
    assert stagesize.ron_ratio_limit(0.1, 1.365) == pytest.approx(0.142223, rel=1e-5)
    with pytest.raises(classe.SizingError, match="loses all the power"):
        stagesize.ron_ratio_limit(0.5, 2.0)


def test_fits_without_tt_are_refused(pa35):
    with pytest.raises(classe.SizingError, match="no tt corner"):
        stagesize.size(pa35, {"ss_hot": fit("ss_hot", 2494.4, 0.3)}, SCALE)


# REFUSED SPECIFICATIONS WRITE NOTHING

def variant(tmp_path, *edits):
    text = (ROOT / "specs" / "pa35.toml").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def size_command(tmp_path, spec_path):
    from lipwend import cli
    return cli.main(["size", str(spec_path), "--out", str(tmp_path / "design"), "--build", str(tmp_path / "work"),
                     "--limits", str(ROOT / "signoff" / "pa35.limits.toml"), "--workers", "4"])


# Rating and supply are refused before any sweep; Ron x Cd and the coils after the sweeps, whose work
# files stay in the build folder.
@pytest.mark.parametrize("edits, message, swept", [
    ([("vds_max_v = 3.0", "vds_max_v = 2.5")],
     "peak drain voltage 2.692 V at supply 0.735 V (3.662 times the supply) exceeds the rating 2.500 V less its "
     "0.15 V margin", False),
    ([("vdd_v = 0.700", "vdd_v = 1.000")],
     "peak drain voltage 3.864 V at supply 1.050 V (3.680 times the supply) exceeds the rating 3.000 V", False),
    ([("vdd_v = 0.700", "vdd_v = 0.738")], "supply 0.738 V of the specification differs from the tt corner's 0.7 V; "
     "write a limits file at its supply with `lipwend limits", False),
    ([("f_high_hz = 3.8e9\nf0_hz = 3.5e9", "f_high_hz = 14e9\nf0_hz = 13.9e9")], "switch Ron x Cd", True),
    ([("coil_w_max_um = 16", "coil_w_max_um = 2.5")], "stops at coil_q", True),
])
def test_refused_specification_writes_nothing(tmp_path, capsys, edits, message, swept):
    assert size_command(tmp_path, variant(tmp_path, *edits)) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.splitlines()) == 1
    assert "raise the feed ratio" not in error
    if "exceeds the rating" in message:
        assert "lower supply.vdd_v to about" in error and "supply.tolerance_pct" in error
    assert not (tmp_path / "design").exists()
    assert (tmp_path / "work").exists() == swept


# FIRST LIMIT BROKEN, IN ORDER: RATING, RON X CD, MATCH

@pytest.fixture(scope="module")
def shipped():
    return spec.load(ROOT / "specs" / "pa35.toml")


def edited(base, design=None, **fields):
    if design:
        fields["design"] = dataclasses.replace(base.design, **design)
    return dataclasses.replace(base, **fields)


RESISTIVE = {"tt": fit("tt", 9e5, 0.3), "ss_hot": fit("ss_hot", 9e5, 0.3)}
GOOD = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}


# At 2 dBm and a feed ratio of 6 the stage alone steps up from 50.0 ohm, and the step-up match and the route
# pull R_E back under the load, so no form settles.
CROSSING = {"pout_dbm": 2.0}
CROSSING_DESIGN = {"feed_ratio": 6.0, "route_resonance": 0.5}


@pytest.mark.parametrize("rating, ron_cd, network, message", [
    (True, True, True, "exceeds the rating"),
    (False, True, True, "switch Ron x Cd"),
    (False, False, True, "crossed the load"),
    (True, False, False, "exceeds the rating"),
    (False, True, False, "switch Ron x Cd"),
])
def test_first_broken_limit_is_named(shipped, rating, ron_cd, network, message):
    design = (CROSSING_DESIGN if network else {}) | ({"vds_max_v": 2.5} if rating else {})
    broken = edited(shipped, design=design or None, **(CROSSING if network else {}))
    with pytest.raises(classe.SizingError, match=message):
        stagesize.screen(broken, RESISTIVE if ron_cd else GOOD)


# Without the decap raised for the route, 1 dBm at a feed ratio of 2 puts R_E near 10 omega L_route / 2,
# where the route resonates with the decap at f0 and no class-E solution exists.
def test_low_power_steps_up(shipped):
    with pytest.raises(classe.SizingError, match="no class-E solution"):
        stagesize.screen(edited(shipped, pout_dbm=1.0), GOOD)
    network = stagesize.screen(edited(shipped, pout_dbm=1.0, design={"route_resonance": 0.5}), GOOD)
    assert network.match_form == "up" and network.r_e_ohm > shipped.load_ohm
    assert network.c_decap_f == pytest.approx(4 / ((2 * math.pi * 3.5e9) ** 2 * 1e-9), rel=1e-9)


def test_no_limit_broken(shipped):
    assert stagesize.screen(shipped, GOOD).r_e_ohm == pytest.approx(42.27, abs=0.01)


# The matched stage peaks at 3.66 to 3.67 times the supply, so 2.85 V at the top of the 5 % tolerance is
# reached between 0.738 and 0.7395 V.
def test_supply_just_inside_the_rating_passes_it(shipped):
    inside = edited(shipped, vdd_v=0.738)
    peak = stagesize.check_rating(inside, stagesize.screen(inside))
    assert 2.84 < peak <= 3.0 - stagesize.RATING_MARGIN_V
    with pytest.raises(classe.SizingError, match="exceeds the rating 3.000 V less its 0.15 V margin"):
        stagesize.screen(edited(shipped, vdd_v=0.7395))


# The advice holds the rating's margin: the tolerance it gives passes and 0.01 % more is refused; the supply it
# gives is only about right, because the peak ratio moves with the supply.
def test_rating_refusal_gives_a_tolerance_that_passes(shipped):
    high = edited(shipped, vdd_v=0.7395)
    with pytest.raises(classe.SizingError, match="exceeds the rating") as caught:
        stagesize.screen(high)
    message = str(caught.value)
    assert message.endswith("; lower supply.vdd_v to about 0.739 V or supply.tolerance_pct to 4.98 % in the "
                            "specification")
    assert "feed ratio" not in message
    assert stagesize.screen(edited(high, tolerance_pct=4.98)).r_e_ohm > 0
    with pytest.raises(classe.SizingError, match="tolerance_pct to 4.98 %"):
        stagesize.screen(edited(high, tolerance_pct=4.99))
    assert stagesize.screen(edited(shipped, vdd_v=0.739)).r_e_ohm > 0


# Where the nominal supply alone peaks past the rating, no tolerance helps and only vdd_v is lowered.
@pytest.mark.parametrize("fields, design, advice", [
    ({"vdd_v": 1.0}, None, "lower supply.vdd_v to about 0.737 V in the specification, at its 5 % supply.tolerance_pct"),
    ({}, {"vds_max_v": 2.5}, "lower supply.vdd_v to about 0.611 V in the specification, at its 5 % "
                             "supply.tolerance_pct"),
])
def test_rating_refusal_past_the_nominal_supply_lowers_it(shipped, fields, design, advice):
    with pytest.raises(classe.SizingError) as caught:
        stagesize.screen(edited(shipped, design=design, **fields))
    assert str(caught.value).endswith(advice)
    assert "feed ratio" not in str(caught.value)


def test_one_volt_is_refused_for_the_rating_not_the_match(shipped):
    high = edited(shipped, vdd_v=1.0)
    stage, bare, error = stagesize.networks(high)
    assert bare.r_e_ohm > high.load_ohm  # a step-up match
    with pytest.raises(classe.SizingError, match=r"peak drain voltage 3\.864 V at supply 1\.050 V"):
        stagesize.screen(high)


# RUNS STAY IN THEIR FOLDERS

def tree_sums(folder):
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def test_sizing_elsewhere_leaves_the_project_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    before = {name: tree_sums(ROOT / name) for name in ("build", "design")}
    # PA35's 3.5 dB of allowance over the predicted loss does not settle at 2.4 GHz, so the variant carries the
    # 2 dB of the case set
    spec_path = variant(tmp_path, ("f_low_hz = 3.3e9", "f_low_hz = 2.2e9"), ("f_high_hz = 3.8e9", "f_high_hz = 2.6e9"),
                        ("f0_hz = 3.5e9", "f0_hz = 2.4e9"), ("loss_margin_db = 3.5", "loss_margin_db = 2.0"))
    assert size_command(tmp_path, spec_path) == 0
    assert {name: tree_sums(ROOT / name) for name in ("build", "design")} == before
    assert sorted(path.name for path in (tmp_path / "design").iterdir()) == [
        "bench_params.spice", "pa35_output.spice", "pa35_switch.spice", "sizing.toml"]
    sizing = stagesize.read_sizing(tmp_path / "design" / "sizing.toml")
    assert sizing["network"]["f0_hz"] == 2.4e9
    assert (sizing["spec"]["f_low_hz"], sizing["spec"]["f_high_hz"]) == (2.2e9, 2.6e9)
    assert (tmp_path / "work" / "devices").is_dir() and (tmp_path / "work" / "wiring").is_dir()
    assert {path.stat().st_mode & 0o7777 for path in (tmp_path / "design").iterdir()} == {0o644}


# FILES WRITTEN

@pytest.mark.parametrize("umask", [0o077, 0o022, 0o000])
def test_written_files_are_0644_whatever_the_umask(tmp_path, umask):
    (tmp_path / "a.toml").write_text("a = 0\n")
    (tmp_path / "a.toml").chmod(0o600)
    kept = os.umask(umask)
    try:
        stagesize.write_atomic({"a.toml": "a = 1\n", "b.spice": "* b\n"}, tmp_path)
    finally:
        os.umask(kept)
    assert {path.name: path.stat().st_mode & 0o7777 for path in tmp_path.iterdir()} == {"a.toml": 0o644,
                                                                                       "b.spice": 0o644}
    assert (tmp_path / "a.toml").read_text() == "a = 1\n"


def test_failed_write_leaves_nothing(tmp_path):
    (tmp_path / "a.toml").write_text("a = 0\n")
    with pytest.raises(UnicodeEncodeError):
        stagesize.write_atomic({"a.toml": "a = 1\n", "b.spice": "* \ud800\n"}, tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["a.toml"]
    assert (tmp_path / "a.toml").read_text() == "a = 0\n"


# RUN CONDITIONS OF OUR OWN BENCHES

def corner(name, vdd):
    return Corner(name=name, process="tt", vdd=vdd, temp=27, params={})


def sizing_at(f0=3.5e9, low=3.3e9, high=3.8e9, vdd=0.7):
    return {"spec": {"f_low_hz": low, "f_high_hz": high}, "network": {"f0_hz": f0, "vdd_v": vdd}}


TYPICAL = [corner("ss_hot", 0.665), corner("tt", 0.7)]


@pytest.mark.parametrize("f0", [3.3e9, 3.8e9])
def test_f0_at_the_band_edges_runs(f0):
    assert stagesize.run_conditions(sizing_at(f0), TYPICAL) == {"freq": f0, "vdd": 0.7}


@pytest.mark.parametrize("f0, message", [
    (3.8e9 * (1 + 1e-6), "f0 3.8 GHz of the sizing lies outside its band 3.3 to 3.8 GHz"),
    (3.3e9 * (1 - 1e-6), "f0 3.3 GHz of the sizing lies outside its band 3.3 to 3.8 GHz"),
    (2.4e9, "f0 2.4 GHz of the sizing lies outside its band 3.3 to 3.8 GHz"),
])
def test_f0_outside_the_band_is_refused(f0, message):
    with pytest.raises(classe.SizingError, match=message):
        stagesize.run_conditions(sizing_at(f0), TYPICAL)


@pytest.mark.parametrize("vdd", [0.69, 0.71])
def test_supply_other_than_tt_is_refused(vdd):
    with pytest.raises(classe.SizingError, match=f"nominal supply {vdd:g} V of the sizing differs from the tt "
                                                 "corner's 0.7 V"):
        stagesize.run_conditions(sizing_at(vdd=vdd), list(reversed(TYPICAL)))


@pytest.mark.parametrize("sizing, message", [
    ({"network": {"f0_hz": 3.5e9, "vdd_v": 0.7}}, r"\[spec\] f_low_hz missing"),
    (sizing_at() | {"network": {"f0_hz": "3.5e9", "vdd_v": 0.7}}, r"\[network\] f0_hz missing"),
    (sizing_at(vdd=math.nan), r"\[network\] vdd_v missing"),
    (sizing_at(high=-1.0), r"\[spec\] f_high_hz missing"),
    ({"spec": "x", "network": {}}, r"\[network\] f0_hz missing"),
])
def test_garbled_sizing_is_refused(sizing, message):
    with pytest.raises(classe.SizingError, match=message):
        stagesize.run_conditions(sizing, TYPICAL)


def test_corners_without_tt_are_refused():
    with pytest.raises(classe.SizingError, match="no tt corner"):
        stagesize.run_conditions(sizing_at(), [corner("ss_hot", 0.665)])


# SIZING FROM THE OPTIMISER'S POINT

@pytest.mark.parametrize("text, message", [
    ("[search]\nseed = 1\n", "has no [point] table"),
    ("[point]\nswitch_w_um = 560.0\nq_loaded = 2.0\nr_e_ohm = 42.0\ncoil_q_min = 12.0\n", "has no feed_ratio"),
    ("[point]\nswitch_w_um = 560.0\nq_loaded = 2.0\nr_e_ohm = -1.0\nfeed_ratio = 2.0\ncoil_q_min = 12.0\n",
     "r_e_ohm -1.0 is not a positive number"),
    ("[point\n", "cannot read"),
])
def test_garbled_point_refused_before_any_sweep(tmp_path, capsys, text, message):
    from lipwend import cli
    (tmp_path / "optimized.toml").write_text(text)
    status = cli.main(["size", str(ROOT / "specs" / "pa35.toml"), "--out", str(tmp_path / "design"), "--build",
                       str(tmp_path / "work"), "--limits", str(ROOT / "signoff" / "pa35.limits.toml"), "--point",
                       str(tmp_path / "optimized.toml")])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "design").exists() and not (tmp_path / "work").exists()


def test_point_sets_r_e_and_the_width(pa35):
    point = {"switch_w_um": 600.0, "q_loaded": 2.5, "r_e_ohm": 30.0, "feed_ratio": 3.0, "coil_q_min": 10.0}
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = stagesize.size(stagesize.at_point(pa35, point), fits, SCALE, point=point)
    assert result["network"]["r_e_ohm"] == pytest.approx(30.0, rel=1e-6)
    assert result["network"]["q_loaded"] == 2.5 and result["network"]["feed_ratio"] == 3.0
    assert result["switch"]["fingers"] == 60
