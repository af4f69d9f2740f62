import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from lipwend import classe, corners, spec, stageopt, stagesize
from lipwend.devices import DeviceFit, Line

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pa35.limits.toml"
SIZING = stagesize.read_sizing(ROOT / "design" / "pa35" / "sizing.toml")
PA35 = spec.load(ROOT / "specs" / "pa35.toml")
CORNERS = corners.load_corners(LIMITS)


def committed_point():
    """The optimiser's point that the committed sizing was made from."""
    return dict(SIZING["point"])


# the power-based shape of specs/pa35.toml, Q_L 2 and a feed of twice R_E
POWER_SHAPE = {"switch_w_um": 560.0, "q_loaded": 2.0, "feed_ratio": 2.0, "coil_q_min": 12.0}


def fits_from_sizing():
    def line(slope):
        return Line(slope, 0.0, 0.0)
    return {name: DeviceFit(corner=name, vdd=0.7, vgs_on=2.5, l_um=0.45, conductance=line(1 / values["ron_w_ohm_um"]),
                            cd_zero=line(values["cd_zero_ff_um"]), cd_vdd=line(values["cd_vdd_ff_um"]),
                            cgg=line(values["cgg_ff_um"]))
            for name, values in SIZING["device"].items()}


# NETWORK AT A GIVEN R_E

@pytest.mark.parametrize("r_e", [20.0, 42.2659, 45.0])
def test_network_has_the_point_r_e(r_e):
    network = stageopt.network_for(PA35, POWER_SHAPE | {"r_e_ohm": r_e})
    assert network.r_e_ohm == pytest.approx(r_e, rel=1e-6)


# The shape that sets the point's power forms omega L_route / R_E from route_nh in nH, where 1 nH would read
# alike with L_route and 1 / L_route, so the route is moved off 1 nH here.
@pytest.mark.parametrize("route_nh", [2.0, 3.0])
@pytest.mark.parametrize("r_e", [20.0, 42.2659])
def test_network_has_the_point_r_e_on_a_longer_route(r_e, route_nh):
    routed = replace(PA35, design=replace(PA35.design, route_nh=route_nh))
    network = stageopt.network_for(routed, POWER_SHAPE | {"r_e_ohm": r_e})
    assert network.route_h == pytest.approx(route_nh * 1e-9, rel=1e-12)
    assert network.r_e_ohm == pytest.approx(r_e, rel=1e-6)


# On a 0.5 nH route the engine's R_E has a second fixed point just under 42.2659 ohm, and the settling, which
# starts from the bare stage's 31 ohm, stops there at 42.017 ohm.
@pytest.mark.xfail(strict=True, reason="listed miss: network_at settles on the lower of two fixed points of R_E, 0.6 % under "
                                       "the point's, on a 0.5 nH route")
def test_network_has_the_point_r_e_on_a_shorter_route():
    routed = replace(PA35, design=replace(PA35.design, route_nh=0.5))
    network = stageopt.network_for(routed, POWER_SHAPE | {"r_e_ohm": 42.2659})
    assert network.r_e_ohm == pytest.approx(42.2659, rel=1e-6)


@pytest.mark.parametrize("r_e, message", [(50.0, "equals the load 50 ohm"),
                                           (0.0, "r_e_ohm 0.0 is not a positive number"),
                                           (math.nan, "r_e_ohm nan is not a positive number")])
def test_r_e_at_the_load_or_garbled_refused(r_e, message):
    with pytest.raises(classe.SizingError, match=message):
        stageopt.network_for(PA35, POWER_SHAPE | {"r_e_ohm": r_e})


# Above the load the match steps up; at 80 ohm and a feed ratio of 2 the route resonates with the decap
# near f0 (PA35 keeps the decap at ten times the feed), and no class-E solution exists.
def test_r_e_above_the_load_steps_up():
    network = stageopt.network_for(PA35, POWER_SHAPE | {"r_e_ohm": 60.0})
    assert network.match_form == "up" and network.r_e_ohm == pytest.approx(60.0, rel=1e-6)
    with pytest.raises(classe.SizingError, match="no class-E solution"):
        stageopt.network_for(PA35, POWER_SHAPE | {"r_e_ohm": 80.0})


def test_point_without_a_variable_refused():
    point = POWER_SHAPE | {"r_e_ohm": 30.0}
    del point["feed_ratio"]
    with pytest.raises(classe.SizingError, match="has no feed_ratio"):
        stagesize.at_point(PA35, point)


# THE COMMITTED DESIGN AS A POINT
# The committed sizing is rebuilt from its own variables; its box must be that of the drawn pa35_output,
# measured on the GDS that `make draw` writes.

@pytest.fixture(scope="module")
def committed():
    wiring = SIZING["switch"]["wiring_ff"] / SIZING["switch"]["fingers"]
    return stageopt.build(PA35, fits_from_sizing(), CORNERS, committed_point(), wiring)


def test_committed_point_rebuilds_the_committed_coils(committed):
    for name in ("feed", "series"):
        for key in ("w_um", "s_um", "d_um", "turns"):
            assert committed["output"][f"{name}_{key}"] == SIZING["output"][f"{name}_{key}"], (name, key)
    assert committed["switch"]["fingers"] == SIZING["switch"]["fingers"]
    assert committed["switch"]["mim_units"] == SIZING["switch"]["mim_units"]


def test_box_is_the_drawn_cells(committed):
    gds = ROOT / "build" / "gds" / "pa35_output.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; `make draw` writes it")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("pa35_output").dbbox()
    assert committed["area_um2"] == pytest.approx(box.width() * box.height(), rel=1e-9)


def test_unbuildable_point_runs_no_simulation(tmp_path):
    evaluator = stageopt.Evaluator(PA35, fits_from_sizing(), CORNERS, tmp_path, 1, 1.0)
    [found] = evaluator([committed_point() | {"coil_q_min": 40.0}])
    assert found.objective is None and found.simulations == 0
    assert "Q 40" in found.reason
    assert not any(tmp_path.iterdir())


# ROWS

def values(pout=7.0, eff=60.0, vds=2.0, gate_low=-0.2):
    return {"pout_dbm": pout, "drain_eff_pct": eff, "vds_peak_v": vds, "gate_low_v": gate_low}


def margins(**changes):
    return {row.name.split("@")[0]: row.margin for row in stageopt.rows(PA35, "tt", values(**changes))}


def test_limits_by_hand():
    found = {row.name: row.limit for row in stageopt.rows(PA35, "tt", values())}
    assert found["pout_dbm@tt"] == 6.0
    assert found["vds_peak_v@tt"] == pytest.approx(2.85)
    assert found["vgd_peak_v@tt"] == pytest.approx(2.9)
    # 21 % PAE over the main stage's 11 of 17.9 mW
    assert found["drain_eff_pct@tt"] == pytest.approx(34.1727, rel=1e-5)


@pytest.mark.parametrize("change, row, sign", [
    ({"pout": 5.99}, "pout_dbm", -1), ({"pout": 6.01}, "pout_dbm", 1),
    ({"vds": 2.86, "gate_low": 0.0}, "vds_peak_v", -1), ({"vds": 2.84, "gate_low": 0.0}, "vds_peak_v", 1),
    ({"eff": 34.1}, "drain_eff_pct", -1), ({"eff": 34.3}, "drain_eff_pct", 1),
])
def test_rows_just_past_each_limit(change, row, sign):
    assert math.copysign(1, margins(**change)[row]) == sign


def test_gate_depth_adds_to_the_drain_peak():
    # 2.7 V of drain peak with the gate 0.25 V below VSS is 2.95 V, past 2.9 V; with the gate never below
    # VSS it is the drain peak alone
    assert margins(vds=2.7, gate_low=-0.25)["vgd_peak_v"] == pytest.approx(-0.5)
    assert margins(vds=2.7, gate_low=0.1)["vgd_peak_v"] == pytest.approx(2.0)


def test_deck_has_the_sine_drive_and_the_k_line():
    text = stageopt.deck(CORNERS[0], ".subckt pa35_output G VDD RFOUT VSS\n.ends\n", -0.0197, 3.5e9, 1e-9, 2.5)
    assert "gate_low=-0.2 gate_high=2.5" in text
    assert "K1 L.XDUT.XLFEED.L1 L.XDUT.XLSERIES.L1 -0.0197" in text
    assert "pulse(" not in text and "sin(" in text
    assert text.splitlines()[0].startswith("* pa35_output for the optimiser")
