import math
from pathlib import Path

import pytest

from lipwend import classe, corners, ngspice, spec, spiral, stagesize
from lipwend.corners import Corner
from lipwend.layout import output

ROOT = Path(__file__).resolve().parents[1]
SERIES = spiral.Coil(9.5, 2, 62.82, 6)
FEED = spiral.Coil(10, 2, 78.44, 5)
OMEGA = 2 * math.pi * 3.5e9


# the power-based network of specs/pa35.toml (R_E 42.27 ohm), for which the refused cases below were made;
# the committed design is the optimiser's and may move
@pytest.fixture(scope="module")
def network():
    stage, _, error = stagesize.networks(spec.load(ROOT / "specs" / "pa35.toml"))
    assert error is None
    return stage.as_dict()


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# RETUNE

def test_retune_without_parasitics_keeps_the_sized_values(network, monkeypatch):
    # no oxide capacitance, no loss and the sized inductance: C0 and the L-match MIM come back unchanged
    monkeypatch.setattr(spiral, "oxide_capacitance", lambda coil: 0.0)
    monkeypatch.setattr(spiral, "inductance", lambda coil: network["l_series_h"])
    c0, c_match = stagesize.retune(network, SERIES, 50.0, 0.0)
    assert c0 == near(network["c0_f"], rel=1e-6)
    assert c_match == near(network["c_match_f"], rel=1e-6)


RETUNE_DECK = """* drain impedance of the retuned series branch
VIN d 0 dc 0 ac 1
C0 d x {c0:.9g}
CX x 0 {half:.9g}
RCOIL x m {coil_ohm:.9g}
LCOIL m out {inductance:.9g}
CM out 0 {shunt:.9g}
RL out 0 50
.ac lin 1 3.5e9 3.5e9
.control
set numdgt=10
run
let z = -v(d) / i(vin)
let z_real = real(z)
let z_imag = imag(z)
print z_real z_imag
.endc
.end
"""


def test_retuned_branch_in_ngspice(network, tmp_path):
    # a second solution of the same branch: ngspice .ac of C0, the coil's X-end capacitance, its R and L,
    # and the L-match MIM with the coil's RFOUT-end capacitance, against the sized drain impedance
    coil_ohm = 3.0
    c0, c_match = stagesize.retune(network, SERIES, 50.0, coil_ohm)
    half = spiral.oxide_capacitance(SERIES) / 2
    deck = RETUNE_DECK.format(c0=c0, half=half, coil_ohm=coil_ohm, inductance=spiral.inductance(SERIES),
                              shunt=c_match + half)
    values = ngspice.run(deck, tmp_path / "retune", ("z_real", "z_imag"))
    wanted = (1j * OMEGA * network["l_series_h"] + 1 / (1j * OMEGA * network["c0_f"])
              + 1 / (1 / 50 + 1j * OMEGA * network["c_match_f"]))
    assert values["z_real"] == near(wanted.real, rel=1e-3)
    assert values["z_imag"] == near(wanted.imag, rel=1e-3)


def test_retune_refuses_a_coil_whose_capacitance_leaves_no_match(network, monkeypatch):
    monkeypatch.setattr(spiral, "oxide_capacitance", lambda coil: 2e-12)
    with pytest.raises(classe.SizingError, match="leaves no L-match"):
        stagesize.retune(network, SERIES, 50.0, 0.0)


def test_retune_refuses_a_coil_too_small_for_c0(network):
    with pytest.raises(classe.SizingError, match="wrong sign"):
        stagesize.retune(network, spiral.Coil(12, 2, 800, 1), 50.0, 0.0)


# MOST RESISTIVE CORNER

def corner(name, rsh_tm2, temp):
    return Corner(name=name, process="tt", vdd=0.7, temp=temp, params={"rsh_tm2": rsh_tm2, "rsh_tm1": 0.018})


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_most_resistive_corner_in_either_order(order):
    cases = [corner("cool", 0.0145, 27), corner("hot", 0.0145, 125), corner("thin", 0.0075, 125)]
    assert stagesize.most_resistive([cases[index] for index in order]).name == "hot"


def test_most_resistive_of_the_locked_corners():
    assert stagesize.most_resistive(corners.load_corners(ROOT / "signoff" / "pa35.limits.toml")).name == "ss_hot"


# COILS AND PLACEMENT

def test_q_floor_just_past_the_best_is_refused(network):
    pa35 = spec.load(ROOT / "specs" / "pa35.toml")
    hot = stagesize.most_resistive(corners.load_corners(ROOT / "signoff" / "pa35.limits.toml"))
    with pytest.raises(classe.SizingError, match="best Q"):
        stagesize.design_coils(spec.Spec(**{**pa35.__dict__, "design": pa35.design.__class__(
            **{**pa35.design.__dict__, "coil_q_min": 40.0})}), network, [hot])


def test_coils_are_drawn_as_sized(network):
    pa35 = spec.load(ROOT / "specs" / "pa35.toml")
    coils = stagesize.design_coils(pa35, network, corners.load_corners(ROOT / "signoff" / "pa35.limits.toml"))
    for name, key in (("feed", "l_feed_h"), ("series", "l_series_h")):
        assert spiral.inductance(coils[name]) == near(network[key], rel=2e-3)
        assert round(coils[name].d * 100) == coils[name].d * 100  # on the generator's 10 nm grid


def test_pitch_is_the_least_at_the_coupling_rule():
    pitch, k = output.coil_pitch(FEED, SERIES)
    assert abs(k) <= output.COUPLING_MAX
    (xa, ya), (xb, yb) = output.coil_centres(FEED, SERIES, 2.0, pitch - output.PITCH_STEP)
    assert abs(spiral.coupling(FEED, xa, ya, SERIES, xb, yb)) > output.COUPLING_MAX


# DRAWING

def test_drawn_cell_labels_every_port_and_probe():
    from dataclasses import replace

    import klayout.db as db

    cell = stagesize.output_cell(stagesize.read_sizing(ROOT / "design" / "pa35" / "sizing.toml"))
    layout = output.draw_output(cell)
    top = layout.cell(cell.name)
    texts = set()
    for index in layout.layer_indexes():
        texts |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert {"G", "VDD", "RFOUT", "VSS", "D", "X"} <= texts
    with pytest.raises(ValueError, match="overlaps the IND regions"):
        output.draw_output(replace(cell, pitch_um=(cell.feed.outer + cell.series.outer) / 2))
