import math
from pathlib import Path

import pytest

from lipwend import classe, corners, post, stagebench, stagesize
from lipwend.classe import SizingError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pa35.limits.toml"
SIZING = ROOT / "design" / "pa35" / "sizing.toml"
SCHEMATIC = ROOT / "design" / "pa35" / "pa35_switch.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pa35_switch.spice"


def corner(name):
    return next(item for item in corners.load_corners(LIMITS) if item.name == name)


# IDEAL SWITCH AGAINST THE EQUATIONS
# The network of the committed sizing, with the bench's voltage-controlled switch and no knee, so the
# equations give P = K Vdd^2 / R_E, Idc and the peak from the same normalised solution at the full supply.

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    sizing = stagesize.read_sizing(SIZING)
    network = sizing["network"]
    tt = corner("tt")
    [result] = stagebench.run(sizing, None, [tt], tmp_path_factory.mktemp("ideal"), periods=80)
    shape = classe.Shape(network["q_loaded"], network["feed_ratio"], network["match_q"],
                         2 * math.pi * network["f0_hz"] * network["route_h"] / network["r_e_ohm"])
    figures = classe.figures(classe.solve(shape))
    return result, figures, network["r_e_ohm"], tt.vdd


def test_ideal_switch_power_current_and_peak(ideal):
    result, figures, r_e, vdd = ideal
    assert result.pout_w == pytest.approx(figures.k_load * vdd**2 / r_e, rel=0.01)
    assert result.idc_a == pytest.approx(figures.idc * vdd / r_e, rel=0.01)
    assert result.vds_peak_v == pytest.approx(figures.vds_peak * vdd, rel=0.01)
    assert result.drain_eff_pct > 98
    assert abs(result.knee_v) < 0.01


def test_ideal_switch_turns_on_at_zero_voltage_and_slope(ideal):
    result, _, _, _ = ideal
    assert abs(result.v_on_v) < 0.01 * result.vds_peak_v
    # a sine of the same peak falls by 2 pi times its peak per period
    assert abs(result.slope_v_per_period) < 0.05 * 2 * math.pi * result.vds_peak_v


def test_conduction_loss_against_an_ideal_switch_with_ron(ideal, tmp_path):
    # 0.5 ohm on: the engine's first-order loss is ron_loss 0.5 / R_E of the output power
    result, figures, r_e, _ = ideal
    sizing = stagesize.read_sizing(SIZING)
    [lossy] = stagebench.run(sizing, None, [corner("tt")], tmp_path, periods=80, ideal_ron=0.5)
    drop = result.drain_eff_pct - lossy.drain_eff_pct
    assert drop == pytest.approx(100 * figures.ron_loss * 0.5 / r_e, abs=0.5)


# EXTRACTED SWITCH IN THE SAME NETWORK

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; `make extract` writes it from the committed sizing")
    sizing = stagesize.read_sizing(SIZING)
    [result] = stagebench.run(sizing, EXTRACTED, [corner("tt")], tmp_path_factory.mktemp("extracted"))
    return result, sizing["network"]


@pytest.mark.xfail(strict=True, reason="listed miss: the optimiser's 900 um switch gives 10.80 dBm at tt against the "
                   "engine's 9.62 dBm, 1.18 dB above it, because its knee (0.07 V on the stage bench) is under the "
                   "0.15 V that the engine assumes; the 560 um switch of the Ron-budget sizing stayed within 1 dB")
def test_extracted_switch_power_current_and_peak(extracted):
    result, network = extracted
    assert result.pout_dbm == pytest.approx(10 * math.log10(network["pout_w"] / 1e-3), abs=1.0)
    assert result.idc_a == pytest.approx(network["idc_a"], rel=0.15)
    assert result.vds_peak_v == pytest.approx(network["vds_peak_v"], rel=0.10)


def test_extracted_switch_knee_within_the_assumed(extracted):
    result, network = extracted
    assert 0 <= result.knee_v <= network["knee_v"]


@pytest.mark.xfail(strict=True, reason="listed miss: the drawn switch turns on with 0.647 V on the drain at tt "
                   "(the ideal switch 0.000 V, tools/design_tables.py at 8f66377); doc/classe_stage.rst")
def test_extracted_switch_turns_on_near_zero_voltage(extracted):
    result, _ = extracted
    assert result.v_on_v < 0.1 * result.vds_peak_v


# DRAIN EFFICIENCY WITH THE IDEAL GATE DRIVE
# The ideal pulse pushes part of its power into the drain through Cgd, which the supply's power leaves out.

def test_schematic_switch_run_fails_on_its_drain_efficiency(capsys, tmp_path):
    from lipwend import cli
    status = cli.main(["stage", str(SIZING), "--switch", str(SCHEMATIC), "--limits", str(LIMITS), "--corner", "tt",
                       "--root", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 2
    assert "drain efficiency at tt" in captured.err and "is above 100 %" in captured.err
    assert "gate-drain capacitance" in captured.err
    [row] = [line for line in captured.out.splitlines() if line.startswith("tt ")]
    assert "fail" in row


@pytest.fixture(scope="module")
def extracted_corners(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; `make extract` writes it from the committed sizing")
    return stagebench.run(stagesize.read_sizing(SIZING), EXTRACTED, corners.load_corners(LIMITS),
                          tmp_path_factory.mktemp("extracted_corners"), workers=5)


def test_extracted_switch_counts_its_gate_drive(extracted_corners):
    for result in extracted_corners:
        assert result.gate_w > 0
        supply_w = corner(result.corner).vdd * result.idc_a
        assert result.drive_eff_pct == pytest.approx(100 * result.pout_w / (supply_w + result.gate_w), rel=1e-9)
        assert result.drive_eff_pct < result.drain_eff_pct


@pytest.mark.xfail(strict=True, reason="listed miss: on the extracted 90-finger switch the ideal 0 to 2.5 V pulse "
                   "takes the drain efficiency to 100.2 % at ss_hot, because part of its 16 mW reaches the load "
                   "through Cgd; the tx bench with the driver in its place replaces this stand-in")
def test_extracted_switch_drain_efficiency_holds_at_every_corner(extracted_corners):
    assert [result.failure for result in extracted_corners if result.failure] == []


def test_check_names_every_failing_corner():
    rows = [stagebench.StageResult(name, 0.01, 5e-3, 7.0, 5e-3, 1e-3, 70.0, 2.0, 0.1, 0.5, 0.12, 58.0, failure)
            for name, failure in (("tt", ""), ("ss_hot", "ss_hot too high"), ("ff_cold", "ff_cold too high"))]
    with pytest.raises(post.StandInError) as raised:
        post.check(rows)
    assert str(raised.value).splitlines() == ["ss_hot too high", "ff_cold too high"]
    post.check(rows[:1])


# BAD INPUT

def test_knee_from_power_by_hand():
    # K 1, R_E 50 ohm, 0.7 V: 4.5 mW needs a swing of 0.474342 V
    network = {"r_e_ohm": 50.0, "k_load": 1.0}
    assert stagebench.knee_v(network, 0.7, 4.5e-3) == pytest.approx(0.7 - math.sqrt(0.225), rel=1e-12)


@pytest.mark.parametrize("edit, word", [
    (lambda network: network.pop("l_feed_h"), "l_feed_h missing"),
    (lambda network: network.update(c0_f="big"), "c0_f missing or not a number"),
    (lambda network: network.update(route_h=0.0), "route_h must be positive"),
    (lambda network: network.update(r_e_ohm=math.nan), "r_e_ohm missing or not a number"),
])
def test_garbled_network_fails(edit, word):
    network = dict(stagesize.read_sizing(SIZING)["network"])
    edit(network)
    with pytest.raises(SizingError, match=word):
        stagebench.network_values({"network": network})


def test_missing_switch_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        stagebench.switch_text(tmp_path / "none.spice")


def test_missing_gate_drive_fails(tmp_path):
    sizing = dict(stagesize.read_sizing(SIZING))
    sizing["switch"] = {}
    with pytest.raises(SizingError, match="gate_high_v"):
        stagebench.run(sizing, None, [corner("tt")], tmp_path)


def test_table_lists_every_corner_in_order():
    rows = [stagebench.StageResult(name, 0.01, 5e-3, 7.0, 5e-3, 1e-3, 70.0, 2.0, 0.1, 0.5, 0.12, 58.0)
            for name in ("ss_hot", "tt")]
    lines = stagebench.table(rows).splitlines()
    assert [line.split()[0] for line in lines[2:]] == ["ss_hot", "tt"]


def test_unknown_corner_is_refused(capsys, tmp_path):
    from lipwend import cli
    status = cli.main(["stage", str(SIZING), "--switch", "ideal", "--limits", str(LIMITS), "--corner", "nocorner",
                       "--root", str(tmp_path / "runs")])
    assert status == 2
    assert "no corner nocorner" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("ron", [0.0, -1.0, "4.2", math.nan])
def test_ideal_switch_needs_a_positive_on_resistance(ron):
    with pytest.raises(SizingError, match="on-resistance of the ideal switch"):
        stagebench.switch_text(None, ideal_ron=ron)
