import klayout.db as db
import pytest

from lipwend.cells import SwitchCell
from lipwend.layout import tech
from lipwend.layout.mim import draw_mim
from lipwend.layout.mos import SD, draw_mos, fingers_of
from lipwend.layout.switch import LANDING, draw_switch


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(layout, cell, name):
    shapes = cell.shapes(layout.layer(*tech.LAYERS[name]))
    return {shape.text_string for shape in shapes.each() if shape.is_text()}


@pytest.fixture(scope="module")
def switch():
    cell = SwitchCell(l_um=0.45, finger_w_um=4, fingers=6, mim_unit_um=3.0, mim_units=2)
    layout = draw_switch(cell)
    return cell, layout, layout.top_cell()


# FINGERS AS EXTRACTED

def test_two_fingers_by_hand():
    # two fingers, W 10 um, SD 0.38 um: the middle drain is shared, each end source is whole
    left, right = fingers_of(2, 10000)
    assert SD == 380
    assert (left.drain_left, right.drain_left) == (False, True)
    for finger in (left, right):
        assert finger.area_d == pytest.approx(1.9e-12)
        assert finger.perim_d == pytest.approx(10.38e-6)
        assert finger.area_s == pytest.approx(3.8e-12)
        assert finger.perim_s == pytest.approx(20.76e-6)


def test_drain_area_adds_up_to_the_drawn_strips():
    fingers = fingers_of(80, 10000)
    assert sum(finger.area_d for finger in fingers) == pytest.approx(40 * 0.38 * 10 * 1e-12)
    assert sum(finger.area_s for finger in fingers) == pytest.approx(41 * 0.38 * 10 * 1e-12)


@pytest.mark.parametrize("fingers", [0, 1, 3, 81])
def test_odd_finger_counts_are_refused(fingers):
    with pytest.raises(ValueError, match="even"):
        fingers_of(fingers, 10000)
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("x"))
    with pytest.raises(ValueError, match="even"):
        draw_mos(canvas, fingers, 10000, 450)


def test_thick_gate_under_gat_a3_is_refused():
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("x"))
    draw_mos(canvas, 2, 2000, 450)
    with pytest.raises(ValueError, match="Gat.a3"):
        draw_mos(canvas, 2, 2000, 445)


# DRAWN CELL

def test_gates_as_sized(switch):
    cell, layout, top = switch
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    boxes = sorted(polygon.bbox() for polygon in gates.each())
    assert len(boxes) == cell.fingers
    assert {box.width() for box in boxes} == {450}
    assert {box.height() for box in boxes} == {4000}
    assert (gates - region(layout, top, "ThickGateOx")).is_empty()


def test_mim_plates_as_sized(switch):
    cell, layout, top = switch
    mims = list(region(layout, top, "MIM").each())
    assert len(mims) == cell.mim_units
    assert all(polygon.area() == 3000 * 3000 for polygon in mims)
    assert (region(layout, top, "Vmim") - region(layout, top, "MIM")).is_empty()


def test_ports_are_labelled_on_metal(switch):
    _, layout, top = switch
    assert labels(layout, top, "Metal2.text") == {"G", "D", "VSS"}


def test_no_mim_draws_no_mim():
    cell = SwitchCell(l_um=0.45, finger_w_um=4, fingers=2, mim_unit_um=3.0, mim_units=0)
    layout = draw_switch(cell)
    assert region(layout, layout.top_cell(), "MIM").is_empty()


def test_mim_under_mim_a_is_refused():
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("x"))
    draw_mim(canvas, 0, 0, 1140, 1)
    with pytest.raises(ValueError, match="MIM.a"):
        draw_mim(canvas, 0, 0, 1135, 1)
    with pytest.raises(ValueError, match="at least one plate"):
        draw_mim(canvas, 0, 0, 2000, 0)


def test_off_grid_sizes_are_refused():
    assert tech.nm(0.45) == 450
    with pytest.raises(ValueError, match="grid"):
        tech.nm(0.452)
    with pytest.raises(ValueError, match="grid"):
        draw_switch(SwitchCell(l_um=0.45, finger_w_um=4.001, fingers=2, mim_unit_um=3.0, mim_units=1))


# THIN OXIDE

@pytest.fixture(scope="module")
def thin():
    layout = tech.new_layout()
    cell = layout.create_cell("lv")
    ports = draw_mos(tech.Canvas(layout, cell), 8, 3000, 130, thick=False)
    return layout, cell, ports


def test_thin_gates_as_asked(thin):
    layout, cell, _ = thin
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    boxes = sorted(polygon.bbox() for polygon in gates.each())
    assert len(boxes) == 8
    assert {box.width() for box in boxes} == {130}
    assert {box.height() for box in boxes} == {3000}
    assert [boxes[index + 1].left - boxes[index].left for index in range(7)] == [130 + SD] * 7


def test_thin_device_has_no_thick_oxide(thin):
    layout, cell, _ = thin
    assert region(layout, cell, "ThickGateOx").is_empty()


def test_thin_ports_on_their_nets(thin):
    layout, cell, ports = thin
    metal2 = region(layout, cell, "Metal2")
    nets = [metal2.interacting(db.Region(box)) for box in (ports.drain, ports.source, ports.gate)]
    assert all(net.count() == 1 for net in nets)
    assert len({net.bbox() for net in nets}) == 3


def test_thin_gate_under_gat_a1_is_refused():
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("x"))
    draw_mos(canvas, 2, 2000, 130, thick=False)
    with pytest.raises(ValueError, match="Gat.a1"):
        draw_mos(canvas, 2, 2000, 125, thick=False)


@pytest.mark.parametrize("fingers", [1, 3])
def test_thin_odd_finger_counts_are_refused(fingers):
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("x"))
    with pytest.raises(ValueError, match="even"):
        draw_mos(canvas, fingers, 2000, 130, thick=False)


# SWITCH CORNERS FOUND BY THE SPECIFICATION SET

# 80 fingers with two 11.15 um plates put the MIM's VSS tap 0.145 um above the source bus on Metal2 (M2.b in
# the run of band35_p2 at commit e47488a). Closing the gap, with the tap's stack or with Metal2 alone, made
# our extraction of band35_p2_output join D, G and VSS (run of commit 448afcd), so the gap stays open.
@pytest.mark.xfail(strict=True, reason="listed miss: the switch's MIM tap leaves a Metal2 notch at 80 fingers "
                                       "with two 11.15 um plates (M2.b); band35_p2 fails drc")
def test_switch_tap_leaves_no_metal2_notch():
    cell = SwitchCell(l_um=0.45, finger_w_um=10, fingers=80, mim_unit_um=11.15, mim_units=2)
    layout = draw_switch(cell)
    metal2 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0))).merged()
    assert metal2.space_check(210).is_empty() and metal2.notch_check(210).is_empty()


# a 1.15 um trim plate left 2.4 um of TopMetal1 on the drain, where no TopVia2 lands
def test_trim_plate_keeps_a_landing():
    cell = SwitchCell(l_um=0.45, finger_w_um=10, fingers=78, mim_unit_um=1.15, mim_units=1)
    layout = draw_switch(cell)
    landing = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(126, 0))).merged().bbox()
    assert landing.width() >= LANDING and landing.height() >= LANDING
