import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_case

from lipwend import magicrun, ngspice, ownextract
from lipwend.cells import BiasResistor
from lipwend.layout import tech
from lipwend.layout.rppd import draw_rppd, least_ohm, rppd_for, rppd_ohm

CHECKS = Path(__file__).parent / "cases" / "lvcheck" / "draw.py"
STEP_UM = 0.005


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def canvas():
    layout = tech.new_layout()
    return tech.Canvas(layout, layout.create_cell("r"))


# VALUE AGAINST THE KIT'S SUBCIRCUIT

def dc_deck(w_um, l_um):
    return f"""rppd at 10 mV
.lib cornerRES.lib res_typ
V1 a 0 dc 0.01
XR a 0 0 rppd w={w_um}u l={l_um}u b=0 m=1
.control
op
let r = -0.01/i(V1)
set numdgt=12
print r
.endc
.end
"""


@pytest.mark.parametrize("w_um, l_um", [(0.5, 1.695), (2.0, 20.0)])
def test_value_against_ngspice(tmp_path, w_um, l_um):
    simulated = ngspice.run(dc_deck(w_um, l_um), tmp_path, expect=("r",))["r"]
    assert rppd_ohm(BiasResistor(w_um, l_um)) == pytest.approx(simulated, rel=0.005)


def test_least_rppd_by_hand():
    # 260 ohm/sq over 0.5 um / 0.512 um, and two heads of 35 ohm um / 0.5 um
    assert rppd_ohm(BiasResistor(0.5, 0.5)) == pytest.approx(260 * 0.5 / 0.512 + 140)
    assert rppd_ohm(BiasResistor(0.5, 0.5), rsh_ohm=286) == pytest.approx(286 * 0.5 / 0.512 + 140)


# LENGTH FOR A VALUE

@pytest.mark.parametrize("ohm, w_um", [(1000, 0.5), (150, 2.0), (2000, 1.0)])
def test_round_trip(ohm, w_um):
    resistor = rppd_for(ohm, w_um)
    assert resistor.w_um == w_um
    assert tech.nm(resistor.l_um) % tech.GRID == 0
    error = abs(rppd_ohm(resistor) - ohm)
    for neighbour in (resistor.l_um - STEP_UM, resistor.l_um + STEP_UM):
        assert error <= abs(rppd_ohm(BiasResistor(w_um, neighbour)) - ohm)


@pytest.mark.parametrize("fraction, steps", [(0.4, 0), (0.6, 1)])
def test_nearest_grid_step_either_side(fraction, steps):
    below = rppd_ohm(BiasResistor(1.0, 3.0))
    above = rppd_ohm(BiasResistor(1.0, 3.0 + STEP_UM))
    resistor = rppd_for(below + fraction * (above - below), 1.0)
    assert resistor.l_um == pytest.approx(3.0 + steps * STEP_UM)


def test_least_value_is_the_least_length():
    least = rppd_ohm(BiasResistor(2.0, 0.5))
    assert rppd_for(least, 2.0).l_um == 0.5
    with pytest.raises(ValueError, match=r"99\.\d+ ohm is below the 99\.\d+ ohm .* 0\.5 um"):
        rppd_for(least * (1 - 1e-6), 2.0)


def test_width_under_rppd_a_is_refused():
    assert rppd_for(2000, 0.5).w_um == 0.5
    with pytest.raises(ValueError, match="Rppd.a"):
        rppd_for(2000, 0.495)
    with pytest.raises(ValueError, match="grid"):
        rppd_for(2000, 0.5012)


@pytest.mark.parametrize("ohm", [-500, 0, "1k", None, math.nan, math.inf, True])
def test_garbled_value_is_refused(ohm):
    with pytest.raises(ValueError, match="positive number"):
        rppd_for(ohm, 1.0)


@pytest.mark.parametrize("w_um", [-1.0, 0, "1u", None])
def test_garbled_width_is_refused(w_um):
    with pytest.raises(ValueError, match="positive number"):
        rppd_for(1000, w_um)


def test_garbled_sheet_resistance_is_refused():
    with pytest.raises(ValueError, match="rsh_ohm"):
        rppd_ohm(BiasResistor(1.0, 2.0), rsh_ohm=0)
    with pytest.raises(ValueError, match="rsh_ohm"):
        rppd_for(1000, 1.0, rsh_ohm="260")


# DRAWN GEOMETRY

@pytest.mark.parametrize("vertical", [False, True])
def test_body_as_asked(vertical):
    target = canvas()
    resistor = BiasResistor(1.5, 4.2)
    ports = draw_rppd(target, resistor, 1000, -2000, vertical=vertical)
    layout, cell = target.layout, target.cell
    along, across = (ports.body.height(), ports.body.width()) if vertical else (ports.body.width(), ports.body.height())
    assert (along, across) == (4200, 1500)

    # the kit's decks take the body where SalBlock, pSD, EXTBlock and PolyRes meet on GatPoly
    body = region(layout, cell, "GatPoly") & region(layout, cell, "SalBlock") & region(layout, cell, "pSD")
    body &= region(layout, cell, "EXTBlock") & region(layout, cell, "PolyRes")
    assert [polygon.bbox() for polygon in body.each()] == [ports.body]
    assert region(layout, cell, "PolyRes").bbox() == ports.body
    assert (ports.outline.left, ports.outline.bottom) == (1000, -2000)
    assert ports.outline == region(layout, cell, "pSD").bbox()
    for name in ("GatPoly", "SalBlock", "Cont", "Metal1", "EXTBlock"):
        assert region(layout, cell, name).bbox().inside(ports.outline)


@pytest.mark.parametrize("vertical", [False, True])
def test_heads_on_metal1_first_at_the_low_end(vertical):
    target = canvas()
    ports = draw_rppd(target, BiasResistor(0.5, 1.0), 0, 0, vertical=vertical)
    layout, cell = target.layout, target.cell
    low, high = (ports.first.top, ports.second.bottom) if vertical else (ports.first.right, ports.second.left)
    start, end = (ports.body.bottom, ports.body.top) if vertical else (ports.body.left, ports.body.right)
    assert low < start and high > end
    contacts = region(layout, cell, "Cont")
    assert not (contacts & db.Region(ports.first)).is_empty()
    assert not (contacts & db.Region(ports.second)).is_empty()
    assert (contacts - region(layout, cell, "Metal1")).is_empty()

    # Rppd.c: every contact exactly 0.2 um from the SalBlock
    salblock = region(layout, cell, "SalBlock").bbox()
    boxes = [polygon.bbox() for polygon in contacts.each()]
    gaps = {max(salblock.left - box.right, box.left - salblock.right, salblock.bottom - box.top,
                box.bottom - salblock.top) for box in boxes}
    assert gaps == {200}


def test_drawn_sizes_under_the_rules_are_refused():
    draw_rppd(canvas(), BiasResistor(0.5, 0.5), 0, 0)
    with pytest.raises(ValueError, match="Rppd.e"):
        draw_rppd(canvas(), BiasResistor(0.5, 0.495), 0, 0)
    with pytest.raises(ValueError, match="Rppd.a"):
        draw_rppd(canvas(), BiasResistor(0.495, 1.0), 0, 0)
    with pytest.raises(ValueError, match="grid"):
        draw_rppd(canvas(), BiasResistor(0.5, 1.0021), 0, 0)


# MAGIC READS WHAT WAS DRAWN

@pytest.mark.parametrize("script", [magicrun.SCRIPT, ownextract.MAGIC_SCRIPT], ids=["wiring", "rc"])
def test_magic_extracts_rppd_and_lv_fingers(tmp_path, script):
    checks = load_case(CHECKS, "lvcheck_draw")
    name = "lvcheck_long"
    fingers, finger_w_um, l_um, resistor, _ = checks.CELLS[name]
    gds = tmp_path / f"{name}.gds"
    checks.draw(name, *checks.CELLS[name]).write(str(gds))

    output = re.search(r"ext2spice -o (\S+)", script)[1].format(cell=name)
    netlist = magicrun.run_magic(gds, name, tmp_path / "run", script, output)
    devices = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    resistors = [line for line in devices if line[4] == "rppd"]
    assert len(resistors) == 1
    sizes = dict(re.match(r"(\w+)=([\d.]+)u$", word).groups() for word in resistors[0][5:])
    assert (float(sizes["w"]), float(sizes["l"])) == (resistor.w_um, resistor.l_um)
    assert sorted(node.split(".")[0] for node in resistors[0][1:3]) == ["G", "VB"]

    mos = [line for line in devices if line[4] != "rppd"]
    assert {line[5] for line in mos} == {"sg13_lv_nmos"}
    assert len(mos) == fingers
    assert all(f"w={finger_w_um:g}u" in line and f"l={l_um:g}u" in line for line in mos)


def test_least_value_is_the_value_at_least_length():
    assert least_ohm(1.0) == pytest.approx(rppd_ohm(BiasResistor(1.0, 0.5)), rel=1e-12)
    with pytest.raises(ValueError):
        least_ohm(0)
