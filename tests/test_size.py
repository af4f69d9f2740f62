import math
from pathlib import Path

import pytest

from lipwend import cells, classe, size, spec
from lipwend.devices import DeviceFit, Line

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"tt": 1.0, "ss_hot": 1.1}


def fit(corner, ron_w, cd_vdd, cd_zero=None):
    def line(slope):
        return Line(slope, 0.0, 0.0)
    return DeviceFit(corner=corner, vdd=0.7, vgs_on=2.5, l_um=0.45, conductance=line(1 / ron_w),
                     cd_zero=line(cd_zero or 1.1 * cd_vdd), cd_vdd=line(cd_vdd), cgg=line(2.0))


@pytest.fixture(scope="module")
def pa35():
    return spec.load(ROOT / "tests" / "cases" / "size" / "pa35_q5.toml")


# R_E 44.9415 ohm and a shunt of 481.698 fF at 8.5 dBm, 0.55 V of swing, Q_L 5, feed 2 R_E, 1 nH route
# and an L-match to 50 ohm (tests/test_classe.py holds the network). Its conduction loss factor is 2.46813, so
# 0.3 dB over a Ron/R_E of 0.1 allows 0.120368 R_E, 5.40953 ohm. The worst Ron*W, 2494.4 ohm*um, must sit at
# 0.9 of that: 512.3 um, so 52 fingers of 10 um.
def test_width_from_the_worst_corner(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = size.size(pa35, fits, SCALE, wiring_ff=50.0)
    assert result["network"]["r_e_ohm"] == pytest.approx(44.9415, rel=1e-4)
    assert result["limits"]["ron_max_ohm"] == pytest.approx(5.40953, rel=1e-4)
    assert result["switch"]["fingers"] == 52
    assert result["predicted"]["ss_hot"]["ron_ohm"] == pytest.approx(2494.4 / 520)


@pytest.mark.parametrize("worst", ["ss_hot", "ss_cold"])
@pytest.mark.parametrize("order", [("tt", "ss_hot", "ss_cold"), ("ss_cold", "ss_hot", "tt")])
def test_worst_corner_in_either_order(pa35, order, worst):
    values = {"tt": 1665.2, "ss_hot": 2000.0, "ss_cold": 2000.0} | {worst: 2494.4}
    fits = {name: fit(name, values[name], 0.3) for name in order}
    result = size.size(pa35, fits, SCALE | {"ss_cold": 1.1})
    assert result["switch"]["fingers"] == 52
    assert result["predicted"][worst]["ron_ohm"] == pytest.approx(2494.4 / 520)


# 520 um at 0.3 fF/um is 156 fF, with 50 fF of wiring 206 fF: the MIM makes up 275.70 fF.
def test_mim_fills_the_shunt(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = size.size(pa35, fits, SCALE, wiring_ff=50.0)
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
    switch = size.size(pa35, fits, SCALE, wiring_ff=330.0)["switch"]
    assert switch["mim_trim"]
    assert switch["mim_units"] == 1
    assert switch["mim_unit_um"] == pytest.approx(cells.CMIM_MIN_UM)


# The window is 1.15 times the shunt, 553.953 fF; the device gives 156 fF.
def test_drain_capacitance_just_past_the_window(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    size.size(pa35, fits, SCALE, wiring_ff=397.9)
    with pytest.raises(classe.SizingError, match="by more than 15%"):
        size.size(pa35, fits, SCALE, wiring_ff=398.0)


# The widest switch that fits the window at 0.3 fF/um is 1846.51 um; its Ron must stay below 0.9 of
# 5.40953 ohm, so the worst Ron*W may reach 8989.9 ohm*um.
def test_on_resistance_just_past_what_the_shunt_allows(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 8999.0, 0.3)}
    with pytest.raises(classe.SizingError, match="switch on-resistance"):
        size.size(pa35, fits, SCALE)
    fits["ss_hot"] = fit("ss_hot", 8500.0, 0.3)
    assert size.size(pa35, fits, SCALE)["switch"]["fingers"] == 176


@pytest.mark.parametrize("wiring", [-0.1, math.nan, math.inf])
def test_garbled_wiring_is_refused(pa35, wiring):
    fits = {"tt": fit("tt", 1665.2, 0.3)}
    with pytest.raises(classe.SizingError, match="wiring capacitance"):
        size.size(pa35, fits, {"tt": 1.0}, wiring_ff=wiring)


def test_ron_limit_by_hand():
    # Raab's factor: kept 0.933254 (1 - 0.1365) = 0.805865, limit (1 - 0.805865) / 1.365 = 0.142223
    assert size.ron_ratio_limit(0.1, 1.365) == pytest.approx(0.142223, rel=1e-5)
    with pytest.raises(classe.SizingError, match="loses all the power"):
        size.ron_ratio_limit(0.5, 2.0)


def test_fits_without_tt_are_refused(pa35):
    with pytest.raises(classe.SizingError, match="no tt corner"):
        size.size(pa35, {"ss_hot": fit("ss_hot", 2494.4, 0.3)}, SCALE)


# REFUSED SPECIFICATIONS WRITE NOTHING

@pytest.mark.parametrize("old, new, message", [
    ("vds_max_v = 3.0", "vds_max_v = 2.5", "peak drain voltage 2.692 V at supply 0.735 V exceeds the rating"),
    ("f_high_hz = 3.8e9\nf0_hz = 3.5e9", "f_high_hz = 15e9\nf0_hz = 14e9", "switch on-resistance"),
    ("pout_dbm = 5 ", "pout_dbm = 1 ", "is not below the load 50 ohm"),
])
def test_refused_specification_writes_nothing(tmp_path, monkeypatch, capsys, old, new, message):
    from lipwend import cli
    text = (ROOT / "specs" / "pa35.toml").read_text()
    assert old in text
    spec_path = tmp_path / "spec.toml"
    spec_path.write_text(text.replace(old, new))
    monkeypatch.chdir(tmp_path)
    status = cli.main(["size", str(spec_path), "--out", "design", "--limits",
                       str(ROOT / "signoff" / "pa35.limits.toml"), "--workers", "4"])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "design").exists()
    assert not (tmp_path / "build" / "gds").exists()
