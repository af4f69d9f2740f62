import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_case

from lipwend import cells, coilcheck, ownextract, spiral
from lipwend.layout import driver, tech
from lipwend.layout.coil import draw_coil
from lipwend.layout.output import COUPLING_MAX

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "driver" / "representative.py"
PORTS = {"RFIN", "VB", "D", "VDD", "VSS"}
PROBES = {"D", "G", "RFIN", "VB", "VDD"}


@pytest.fixture(scope="module")
def cell():
    return load_case(CASE).representative()


@pytest.fixture(scope="module")
def drawn(cell):
    layout, result = driver.build(cell)
    return layout, layout.cell(cell.name), result


def texts_on(layout, top, suffix):
    found = {}
    for name, pair in tech.LAYERS.items():
        if name.endswith(suffix):
            for shape in top.shapes(layout.layer(*pair)).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append((name, shape.text))
    return found


def mim_nets(layout, top):
    """Net of every MIM's top plate with the coils cut out, as the sides of its plates in um."""
    layout = layout.dup()
    top = layout.cell(top.name)
    ownextract.strip_coils(layout, top, coilcheck.sites(layout, top))
    points = {}
    for index, polygon in enumerate(db.Region(top.shapes(layout.layer(*tech.LAYERS["MIM"]))).each()):
        box = polygon.bbox()
        points[index] = ("TopMetal1", box.center())
    names = ownextract.label_nets(layout, top, points)
    sides = {}
    for index, polygon in enumerate(db.Region(top.shapes(layout.layer(*tech.LAYERS["MIM"]))).each()):
        sides.setdefault(names[index], set()).add(polygon.bbox().width() / 1000)
    return sides


# PORTS AND LABELS
def test_every_port_has_a_pin_and_every_probe_a_label(drawn):
    layout, top, _ = drawn
    labels = texts_on(layout, top, ".text")
    assert PORTS | PROBES <= set(labels)
    pinned = set()
    for name, pair in tech.LAYERS.items():
        if name.endswith(".pin") and not name.startswith("IND"):
            boxes = db.Region(top.shapes(layout.layer(*pair)))
            for text in labels.values():
                for layer, label in text:
                    if layer == name.replace(".pin", ".text") and boxes.interacting(
                            db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))).count():
                        pinned.add(label.string)
    assert pinned == PORTS


def test_probed_and_trap_nets_are_connected_as_named(drawn):
    layout, top, _ = drawn
    assert mim_nets(layout, top) == {"VDD": {19.95}, "VB": {18.2}, "TA": {18.57}, "TB": {10.9}, "G": {14.09}}


def test_match_mim_moves_to_rfin(cell):
    layout = driver.draw_driver(replace(cell, match_node="RFIN"))
    assert mim_nets(layout, layout.cell(cell.name))["RFIN"] == {14.09}


# COILS
def test_four_coils_meet_the_coupling_rule_on_their_drawn_centres(drawn):
    layout, top, result = drawn
    sites = coilcheck.sites(layout, top)
    assert len(sites) == 4
    placed = []
    for site in sites:
        coil = coilcheck.measure(site)
        placed.append((coil, ownextract.centre_of_turns(site, coil)))
    table = [spiral.coupling(a, *ca, b, *cb) for index, (a, ca) in enumerate(placed) for b, cb in placed[index + 1:]]
    assert len(table) == 6
    assert max(abs(k) for k in table) <= COUPLING_MAX
    assert sorted(table) == pytest.approx(sorted(k for _, _, k in result.coupling), abs=1e-6)


def test_schematic_coils_are_the_drawn_coils(cell, drawn):
    layout, top, result = drawn
    schematic = {item.name: item.coil for item in ownextract.schematic_coils(cells.driver_netlist(cell, "test"))}
    assert set(schematic) == set(result.coils)
    for site in coilcheck.sites(layout, top):
        name = next(name for name, coil in result.coils.items() if coil.ind.contains(site.centre))
        measured, wanted = coilcheck.measure(site), schematic[name]
        assert measured.turns == wanted.turns
        for key in ("w", "s", "d"):
            assert getattr(measured, key) == pytest.approx(getattr(wanted, key), rel=1e-3)


def test_drain_routes_are_short_and_as_wide_as_the_leads(cell, drawn):
    _, _, result = drawn
    assert result.d_widths_um == {"XLTA": cell.trap_a.w, "XLTB": cell.trap_b.w, "XLFEED": cell.feed.w}
    assert max(result.d_routes_um["XLTA"], result.d_routes_um["XLTB"]) < 40


def test_no_coil_over_the_band(drawn):
    layout, top, result = drawn
    guard = db.Region([coil.ind for coil in result.coils.values()])
    for name in ("Activ", "GatPoly", "MIM", "Metal5"):
        assert (db.Region(top.shapes(layout.layer(*tech.LAYERS[name]))) & guard).is_empty()


# CORNERS AND REFUSALS
def test_more_decap_raises_the_top_only(cell, drawn):
    box = drawn[2].box
    units, side = cell.decap
    _, grown = driver.build(replace(cell, decap=(3 * units, side)))
    assert grown.box.top > box.top
    assert (grown.box.left, grown.box.bottom, grown.box.right) == (box.left, box.bottom, box.right)


def widest_plate_um(width_um):
    low, high = 115, round(width_um * 100)  # 10 nm steps
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if driver.columns_in(round(width_um * 1000), middle * 10, 1) else (low, middle)
    return low / 100


def test_decap_plate_just_wider_than_its_corner_is_refused(cell, drawn):
    side = widest_plate_um(drawn[2].corner_widths_um["decap"])
    driver.build(replace(cell, decap=(1, side)))
    with pytest.raises(driver.DriverLayoutError, match="^decap: a plate of"):
        driver.build(replace(cell, decap=(1, round(side + 0.01, 2))))


def test_bias_decap_plate_wider_than_its_corner_is_refused(cell, drawn):
    side = drawn[2].corner_widths_um["bias decap"] + 1
    with pytest.raises(driver.DriverLayoutError, match="^bias decap: a plate of"):
        driver.build(replace(cell, bias_c=(1, side)))


def test_coil_that_cannot_be_drawn_is_named(cell):
    with pytest.raises(driver.DriverLayoutError, match="^XLTB: coil inner diameter"):
        driver.draw_driver(replace(cell, trap_b=spiral.Coil(7, 2, 20, 4)))


@pytest.mark.parametrize("plates, message", [((0, 10.9), "a MIM of 0 plates"), ((1.0, 10.9), "a MIM of 1.0 plates"),
                                             ((1, 10.903), "not on the 5 nm grid"), ((1, 1.1), "MIM.a")])
def test_garbled_mim_is_named(cell, plates, message):
    with pytest.raises(driver.DriverLayoutError, match=f"^trap B MIM: .*{message}"):
        driver.draw_driver(replace(cell, trap_b_c=plates))


# COILS TURNED: THE EXTRACTION'S GEOMETRY AND CENTRE
@pytest.mark.parametrize("facing", sorted(driver.FACING))
def test_turned_coil_measures_and_centres_as_drawn(facing):
    coil = spiral.Coil(7, 2, 68.34, 2)
    layout = tech.new_layout()
    top = layout.create_cell("turned")
    part = layout.create_cell("coil")
    draw_coil(tech.Canvas(layout, part), coil, 0, 0, 4.0)
    top.insert(db.CellInstArray(part.cell_index(), db.Trans(driver.FACING[facing], db.Vector(30000, -20000))))
    site, = coilcheck.sites(layout, top)
    measured = coilcheck.measure(site)
    assert (measured.w, measured.s, measured.turns) == (coil.w, coil.s, coil.turns)
    assert measured.d == pytest.approx(coil.d, abs=0.01)
    assert ownextract.centre_of_turns(site, measured) == pytest.approx((30.0, -20.0), abs=0.01)
    assert math.isclose(coilcheck.check(site, spiral.dc_resistance(coil, 0.011, 0.018, 27), 0.011, 0.018).model_ohm,
                        spiral.dc_resistance(coil, 0.011, 0.018, 27))
