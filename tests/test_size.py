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
    return spec.load(ROOT / "specs" / "pa35.toml")


# R_E 24.6463 ohm and a shunt of 338.838 fF at 8.5 dBm, 0.55 V of swing and 3.5 GHz.
# The worst Ron*W, 2494.4 ohm*um, must sit at 0.9 of 3.50528 ohm: 790.7 um, so 80 fingers of 10 um.
def test_width_from_the_worst_corner(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = size.size(pa35, fits, SCALE, wiring_ff=50.0)
    assert result["network"]["r_e_ohm"] == pytest.approx(24.6463, rel=1e-4)
    assert result["limits"]["ron_max_ohm"] == pytest.approx(3.50528, rel=1e-4)
    assert result["switch"]["fingers"] == 80
    assert result["predicted"]["ss_hot"]["ron_ohm"] == pytest.approx(2494.4 / 800)


@pytest.mark.parametrize("worst", ["ss_hot", "ss_cold"])
@pytest.mark.parametrize("order", [("tt", "ss_hot", "ss_cold"), ("ss_cold", "ss_hot", "tt")])
def test_worst_corner_in_either_order(pa35, order, worst):
    values = {"tt": 1665.2, "ss_hot": 2000.0, "ss_cold": 2000.0} | {worst: 2494.4}
    fits = {name: fit(name, values[name], 0.3) for name in order}
    result = size.size(pa35, fits, SCALE | {"ss_cold": 1.1})
    assert result["switch"]["fingers"] == 80
    assert result["predicted"][worst]["ron_ohm"] == pytest.approx(2494.4 / 800)


# 800 um at 0.3 fF/um is 240 fF, with 50 fF of wiring 290 fF: the MIM makes up 48.84 fF.
def test_mim_fills_the_shunt(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    result = size.size(pa35, fits, SCALE, wiring_ff=50.0)
    switch = result["switch"]
    assert not switch["mim_trim"]
    assert switch["drawn_target_ff"] == pytest.approx(338.838 - 290.0, abs=0.01)
    assert switch["mim_ff"] == pytest.approx(48.84, abs=0.2)
    assert result["predicted"]["tt"]["cdvdd_ff"] == pytest.approx(338.84, abs=0.2)
    mim_hot = switch["mim_units"] * cells.cmim_ff(switch["mim_unit_um"], 1.1)
    assert result["predicted"]["ss_hot"]["cdvdd_ff"] == pytest.approx(290.0 + mim_hot)


def test_full_shunt_keeps_one_trim_plate(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3625), "ss_hot": fit("ss_hot", 2494.4, 0.3625)}
    switch = size.size(pa35, fits, SCALE, wiring_ff=83.0)["switch"]
    assert switch["mim_trim"]
    assert switch["mim_units"] == 1
    assert switch["mim_unit_um"] == pytest.approx(cells.CMIM_MIN_UM)


# The window is 1.15 times the shunt, 389.664 fF; the device gives 240 fF.
def test_drain_capacitance_just_past_the_window(pa35):
    fits = {"tt": fit("tt", 1665.2, 0.3), "ss_hot": fit("ss_hot", 2494.4, 0.3)}
    size.size(pa35, fits, SCALE, wiring_ff=149.65)
    with pytest.raises(classe.SizingError, match="by more than 15%"):
        size.size(pa35, fits, SCALE, wiring_ff=149.68)


@pytest.mark.parametrize("wiring", [-0.1, math.nan, math.inf])
def test_garbled_wiring_is_refused(pa35, wiring):
    fits = {"tt": fit("tt", 1665.2, 0.3)}
    with pytest.raises(classe.SizingError, match="wiring capacitance"):
        size.size(pa35, fits, {"tt": 1.0}, wiring_ff=wiring)


def test_fits_without_tt_are_refused(pa35):
    with pytest.raises(classe.SizingError, match="no tt corner"):
        size.size(pa35, {"ss_hot": fit("ss_hot", 2494.4, 0.3)}, SCALE)
