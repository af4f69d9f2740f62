import math
from pathlib import Path

import pytest

from lipwend import chain, classe, classf, cli, corners, interstage, predistort, spiral, stagesize

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pa35.limits.toml"
SIZING = ROOT / "design" / "pa35" / "sizing.toml"
F0 = 3.5e9


def corner(name):
    return next(item for item in corners.load_corners(LIMITS) if item.name == name)


# DRIVE TARGETS
# 2.5 V high at 1.25 V of bias is 1.25 V of gate amplitude; 4/pi (0.7 - 0.15) = 0.70028 V at the drain, so a
# lift of 1.78500; 3 mW at that swing is 2 * 3e-3 / 0.70028^2 = 12.235 mS.

def test_drive_targets_by_hand():
    gate, drain, conductance = interstage.drive_targets(stagesize.read_sizing(SIZING))
    assert gate == pytest.approx(1.25)
    assert drain == pytest.approx(0.700282, rel=1e-5)
    assert gate / drain == pytest.approx(1.78500, rel=1e-4)
    assert conductance == pytest.approx(12.235e-3, rel=1e-4)


def test_drive_targets_refuse_a_gate_without_swing():
    sizing = stagesize.read_sizing(SIZING)
    sizing = sizing | {"switch": sizing["switch"] | {"gate_bias_v": 2.5}}
    with pytest.raises(classe.SizingError, match="gate amplitude 0 V"):
        interstage.drive_targets(sizing)


# SMALL-SIGNAL MEASUREMENT OF THE STUDY DRIVER, ON KNOWN ELEMENTS
# 100 ohm beside 1 pF at 3.5 GHz: Y = 0.01 + j0.021991 S, so Z = 17.132 - j37.676 ohm.

def test_drain_impedance_measured_by_hand(tmp_path):
    found = chain._impedance(corner("tt"), "RX d 0 100\nCX d 0 1p\n", F0, tmp_path)
    assert found == pytest.approx(1 / (0.01 + 2j * math.pi * F0 * 1e-12), rel=1e-6)


def test_study_driver_feed_is_tuned_with_its_drain(tmp_path):
    traps = chain.size_driver(chain.StudyDriver(), corner("tt"), F0, tmp_path)
    omega = 2 * math.pi * F0
    assert 10e-15 < traps.c_extra_f < 100e-15
    assert omega**2 * traps.l_feed_h * (traps.c_eq_f + traps.c_extra_f) == pytest.approx(1.0, rel=1e-9)
    z_out = chain.output_impedance(chain.StudyDriver(), traps, corner("tt"), tmp_path)
    # tuned, so nearly real: the device's output resistance beside the feed's loss
    assert z_out.real > 100 and abs(z_out.imag) < 0.2 * z_out.real


# CHAIN TEXT

def test_chain_with_the_thevenin_drive():
    network = {key: 1e-9 for key in ("route_h", "c_decap_f", "l_feed_h", "l_series_h", "c0_f", "c_match_f")}
    text = chain.chain_text("* interstage\n", "* switch\n", network, 6e-14, Path("lib.spice"),
                            drive=predistort.drive_text(400 - 20j, F0))
    assert ".subckt chain in out vdd\nRIN in 0 1e6\nESOURCE s 0 in 0 1\nRDRV s sr 400\n" in text
    assert "study_driver" not in text
    assert text.index("* switch") < text.index("* interstage") < text.index(".subckt chain")


def test_chain_with_the_study_driver():
    network = {key: 1e-9 for key in ("route_h", "c_decap_f", "l_feed_h", "l_series_h", "c0_f", "c_match_f")}
    traps = classf.traps(F0, 1e-9, c_extra_f=30e-15)
    text = chain.chain_text("* interstage\n", "* switch\n", network, 6e-14, Path("lib.spice"), chain.StudyDriver(), traps)
    assert "XDRV in a vdd study_driver" in text
    assert "XMD d g 0 0 sg13_lv_nmos w=48u l=0.13u ng=12" in text
    assert " m=" not in text


# COILS OF THE GRID

def test_lookup_refuses_a_missing_coil():
    coil_for = interstage.lookup({(1e-9, 12.0): None})
    with pytest.raises(spiral.SpiralError, match="no coil of 1 nH at Q 12"):
        coil_for(1e-9, 12.0)
    with pytest.raises(spiral.SpiralError):
        coil_for(2e-9, 12.0)


def test_grid_coil_is_drawn_with_its_loss():
    tt = interstage._sheet(corner("tt"))
    coil, inductance, resistance, capacitance = interstage._coil((1.25e-9, 14.0, F0, tt, tt, 16.0))
    assert inductance == pytest.approx(1.25e-9, rel=2e-3)
    assert 2 * math.pi * F0 * inductance / resistance >= 14.0
    assert capacitance == pytest.approx(spiral.oxide_capacitance(coil) / 2)


def test_floor_held_at_the_most_resistive_corner_leaves_no_small_coil():
    # at ss_hot the best 2 nH coil of widths up to 16 um reaches Q 11.56, so none is found
    hot, tt = interstage._sheet(corner("ss_hot")), interstage._sheet(corner("tt"))
    assert interstage._coil((2e-9, 12.0, F0, hot, tt, 16.0)) is None
    assert interstage._coil((3e-9, 12.0, F0, hot, tt, 16.0)) is not None


# REPORT

def study(met):
    fit = predistort.Fit(1 + 0j, 0j, -1 + 0j, 0.0, 0.0, 10, (0.02, 0.2))
    stage = predistort.Interstage(0.5e-12, 1.25e-9, 6e-12, 1.7, 4e-14)
    result = predistort.Response(1.6 + 0.9j, 0.1 + 0.2j, 50 + 40j, 52 + 60j)
    goal = -52 - 128j if not met else 50 + 60j
    solution = predistort.Solution(stage, spiral.Coil(12, 2, 144.4, 2), result, 0.05 if met else 1.56, goal, met, 63)
    check = interstage.ChainCheck("interstage", 52 + 60j, 1.56, fit, 10.8, 7.9, 2.98, 8.8, 9.5, 2.9, 10.8)
    plain = interstage.ChainCheck("plain", 2 - 27j, 0.83, fit, 13.3, 10.5, 2.9, -4.9, -5.1, 2.76, -0.8)
    traps = classf.traps(F0, 1e-9, c_extra_f=30e-15)
    return interstage.Study("tt", fit, fit, traps, 416 - 22j, 1.785, 0.0122, solution, (0.1 + 0.2j, -0.01j),
                            (check, plain), -2.76)


def test_report_says_when_the_condition_is_not_met():
    text = interstage.report(study(met=False))
    assert "PREDISTORTION CONDITION NOT MET" in text
    assert "a negative resistance" in text
    assert "two-tone -2.60 dB" in text
    assert "two-tone +14.60 dB" in text
    assert "PREDISTORTION CONDITION NOT MET" not in interstage.report(study(met=True))


def test_sizing_table_round_trips_through_toml():
    import tomllib
    table = tomllib.loads(stagesize.to_toml(interstage.sizing_table(study(met=False), "design/pa35/sizing.toml"), "x"))
    assert table["condition"]["met"] is False
    assert table["interstage"]["l6_turns"] == 2
    assert table["twotone"]["gain_db"] == pytest.approx(-2.6)
    assert table["twotone"]["driver_gain_db"] == pytest.approx(14.6)


# COMMAND LINE REFUSALS WRITE NOTHING

@pytest.mark.parametrize("edit, message", [
    (["--switch", "none.spice"], "switch netlist none.spice not found"),
    (["--corner", "nocorner"], "no corner nocorner"),
])
def test_refused_run_writes_nothing(tmp_path, capsys, monkeypatch, edit, message):
    monkeypatch.chdir(tmp_path)
    arguments = ["predistort", str(SIZING), "--switch", str(ROOT / "design" / "pa35" / "pa35_switch.spice"),
                 "--limits", str(LIMITS), "--spec", str(ROOT / "specs" / "pa35.toml"), "--corner", "tt", "--out", "out",
                 "--root", "runs"]
    for index in range(0, len(edit), 2):
        arguments[arguments.index(edit[index]) + 1] = edit[index + 1]
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


def test_sizing_off_its_band_is_refused(tmp_path, capsys):
    text = SIZING.read_text().replace("f_low_hz = 3.3e+09", "f_low_hz = 3.6e+09")
    assert text != SIZING.read_text()
    (tmp_path / "sizing.toml").write_text(text)
    status = cli.main(["predistort", str(tmp_path / "sizing.toml"), "--switch", str(SIZING.parent / "pa35_switch.spice"),
                       "--limits", str(LIMITS), "--out", str(tmp_path / "out"), "--root", str(tmp_path / "runs")])
    assert status == 2
    assert "outside its band" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_report_says_when_the_drive_budget_is_missed():
    found = study(met=False)
    solution = found.solution.__class__(**{**found.solution.__dict__, "load_conductance": 0.0245, "drive_met": False})
    text = interstage.report(found.__class__(**{**found.__dict__, "solution": solution}))
    # 3 mW at 12.2 mS is a drain swing of 0.7013 V, at which 24.5 mS takes 6.03 mW
    assert "DRIVE BUDGET NOT MET: the least load conductance at this lift is 24.50 mS (6.02 mW" in text
    assert "DRIVE BUDGET" not in interstage.report(study(met=False))
