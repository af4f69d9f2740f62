import math
import re

import pytest

from lipwend import bias, spec
from lipwend.bias import BiasError, density_for_pin

DENSITIES = [0.1, 0.2, 0.4, 0.8, 1.6]


def line(start, step):
    return DENSITIES, [start + step * index for index in range(len(DENSITIES))]


def test_density_hand_interpolated():
    # 0.45 V lies halfway between 0.4 and 0.5 V, so halfway in log between 0.4 and 0.8 uA/um
    reference = density_for_pin({"slow": line(0.2, 0.1)}, 0.45)
    assert reference.density_ua_um == pytest.approx(math.sqrt(0.4 * 0.8), rel=1e-9)
    assert reference.binding_corner == "slow"
    assert reference.pin_v["slow"] == pytest.approx(0.45, abs=1e-12)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_higher_corner_binds_in_either_order(order):
    curves = {"slow": line(0.3, 0.1), "fast": line(0.1, 0.1)}
    reference = density_for_pin({name: curves[name] for name in order}, 0.45)
    assert reference.binding_corner == "slow"
    assert reference.density_ua_um == pytest.approx(math.sqrt(0.2 * 0.4), rel=1e-9)
    assert reference.pin_v["slow"] == pytest.approx(0.45, abs=1e-12)
    assert reference.pin_v["fast"] == pytest.approx(0.25, abs=1e-12)


def test_limit_just_inside_and_just_past_the_first_point():
    assert density_for_pin({"c": line(0.2, 0.1)}, 0.2001).density_ua_um > 0.1
    with pytest.raises(BiasError, match="least density"):
        density_for_pin({"c": line(0.2, 0.1)}, 0.1999)


def test_corner_under_the_limit_over_the_whole_sweep_sets_no_bound():
    reference = density_for_pin({"hot": line(0.1, 0.01), "cold": line(0.2, 0.1)}, 0.45)
    assert reference.binding_corner == "cold"
    with pytest.raises(BiasError, match="no corner reaches"):
        density_for_pin({"hot": line(0.1, 0.01)}, 0.45)


@pytest.mark.parametrize("curves, message", [
    ({}, "no corner"),
    ({"c": ([0.1], [0.3])}, "two points"),
    ({"c": ([0.1, 0.2], [0.3])}, "two points"),
    ({"c": ([0.1, 0.2, 0.4], [0.3, 0.2, 0.5])}, "must rise"),
    ({"c": ([0.2, 0.1, 0.4], [0.2, 0.3, 0.5])}, "must rise"),
])
def test_garbled_sweeps_are_refused(curves, message):
    with pytest.raises(BiasError, match=message):
        density_for_pin(curves, 0.45)


def test_diode_deck_prints_every_density_after_the_runs():
    from lipwend.corners import Corner
    corner = Corner("tt", "tt", 0.7, 27, params={"rsh_tm1": 0.018, "rsh_tm2": 0.011})
    deck = bias.diode_deck(corner, 2.0, 0.13, 12, densities=(0.1, 0.2))
    lines = deck.splitlines()
    assert lines.index('echo "v_0 = $v_0"') > max(index for index, text in enumerate(lines) if text == "op")
    assert "alter IREF dc = 2.4e-06" in deck and "alter IREF dc = 4.8e-06" in deck
    assert deck.count("sg13_lv_nmos") == 12


def test_bias_cell_takes_the_driver_finger():
    cell = bias.bias_cell(spec.BiasDesign(clamp_units=50), {"finger_w_um": 2, "l_um": 0.13, "w_um": 108}, 20.0)
    assert cell.reference_w_um == 24 and cell.clamp_w_um == 200
    plates, side = cell.clamp_c
    assert plates >= 1 and plates * 1.5 * side ** 2 == pytest.approx(2000, rel=0.03)
    with pytest.raises(BiasError, match="l_um"):
        bias.bias_cell(spec.BiasDesign(), {"finger_w_um": 2}, 20.0)


def test_spec_bias_table(tmp_path):
    text = spec.Path("specs/pa35.toml").read_text()
    assert re.search(r"^clamp_units = \d+", text, re.M)
    path = tmp_path / "a.toml"
    path.write_text(re.sub(r"^clamp_units = \d+", "clamp_units = 50.5", text, flags=re.M))
    with pytest.raises(spec.SpecError, match="bias.clamp_units: must be a whole number"):
        spec.load(path)
    path.write_text(re.sub(r"^clamp_units = \d+", "clamp_unit = 50", text, flags=re.M))
    with pytest.raises(spec.SpecError, match="bias.clamp_unit: unknown key"):
        spec.load(path)


def test_missing_schematic_stops_the_step_before_any_run(tmp_path, monkeypatch):
    out = tmp_path / "design"
    out.mkdir()
    for name in ("pa35_driver.spice", "bench_params.spice"):
        (out / name).write_text("* stand-in\n")
    driver = tmp_path / "driver.toml"
    driver.write_text("[driver]\nfinger_w_um = 2\nl_um = 0.13\nw_um = 108\n")
    monkeypatch.setattr(bias, "sweep", lambda *args, **kwargs: pytest.fail("the sweep ran on missing input"))
    with pytest.raises(BiasError, match="pa35_switch.spice"):
        bias.run(spec.load("specs/pa35.toml"), driver, "signoff/pa35.limits.toml", out, tmp_path / "runs")
    assert sorted(path.name for path in out.iterdir()) == ["bench_params.spice", "pa35_driver.spice"]


def test_negative_pin_margin_is_refused(tmp_path):
    text = spec.Path("specs/pa35.toml").read_text()
    path = tmp_path / "a.toml"
    path.write_text(text.replace("[bias]\n", "[bias]\npin_margin_v = -0.01\n"))
    with pytest.raises(spec.SpecError, match="bias.pin_margin_v: must not be negative"):
        spec.load(path)
    path.write_text(text.replace("[bias]\n", "[bias]\npin_margin_v = 0.0\n"))
    assert spec.load(path).bias.pin_margin_v == 0.0
