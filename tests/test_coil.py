import klayout.db as db
import pytest

from lipwend.layout import tech
from lipwend.layout.coil import coil_layout, draw_coil
from lipwend.spiral import Coil

COILS = [
    Coil(4, 2, 30, 1),
    Coil(4, 2, 40, 2),
    Coil(8, 3, 75, 3),
    Coil(4, 2, 60, 4),
    Coil(3.1, 2.105, 47.77, 3),
    Coil(8, 2, 80, 4, tm1_under=True),
    Coil(2, 2, 30, 1, tm1_under=True),
]


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def texts(layout, name):
    shapes = layout.top_cell().shapes(layout.layer(*tech.LAYERS[name]))
    return {shape.text_string: shape.text.trans.disp for shape in shapes.each() if shape.is_text()}


def least(pairs):
    return min(pair.distance() for pair in pairs.each())


@pytest.fixture(scope="module", params=COILS, ids=str)
def drawn(request):
    layout, ports = coil_layout(request.param, "coil")
    return request.param, layout, ports


# GEOMETRY AS REPORTED
def test_report_matches_the_polygons(drawn):
    asked, layout, ports = drawn
    coil = ports.coil
    ind = region(layout, "IND")
    turns = region(layout, "TopMetal2") & ind
    w, s = round(coil.w * 1000), round(coil.s * 1000)
    assert turns.count() == coil.turns == asked.turns
    assert turns.width_check(w).is_empty() and least(turns.width_check(w + 10)) == w
    assert turns.space_check(s).is_empty() and least(turns.space_check(s + 10)) == s
    assert turns.bbox().width() == ports.outer == round(1000 * (coil.d + 2 * coil.turns * coil.w
                                                                + 2 * (coil.turns - 1) * coil.s))
    # the left and right sides are never cut, so the hole's width is d
    hole = (ind - turns - region(layout, "TopMetal1")).merged()
    centre = [piece for piece in hole.each() if piece.bbox().contains(db.Point(0, 0))]
    assert centre[0].bbox().width() == round(coil.d * 1000)
    assert abs(coil.w - asked.w) <= 0.0025 and abs(coil.s - asked.s) <= 0.0025 and abs(coil.d - asked.d) <= 0.005


def test_one_net_from_la_to_lb(drawn):
    _, layout, _ = drawn
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    metal2 = netlist.make_layer(layout.layer(*tech.LAYERS["TopMetal2"]), "metal2")
    label = netlist.make_text_layer(layout.layer(*tech.LAYERS["TopMetal2.text"]), "label")
    via = netlist.make_layer(layout.layer(*tech.LAYERS["TopVia2"]), "via")
    metal1 = netlist.make_layer(layout.layer(*tech.LAYERS["TopMetal1"]), "metal1")
    for layer in (metal2, via, metal1):
        netlist.connect(layer)
    netlist.connect(metal2, via)
    netlist.connect(via, metal1)
    netlist.connect(metal2, label)
    netlist.extract_netlist()
    nets = list(netlist.netlist().circuit_by_name("coil").each_net())
    assert len(nets) == 1
    assert set(nets[0].name.split(",")) == {"LA", "LB"}


@pytest.mark.parametrize("coil", [coil for coil in COILS if not coil.tm1_under], ids=str)
def test_underpasses_join_two_turns_each(coil):
    layout, _ = coil_layout(coil, "coil")
    metal2, via = region(layout, "TopMetal2"), region(layout, "TopVia2")
    underpasses = list(region(layout, "TopMetal1").each())
    assert len(underpasses) == coil.turns - 1
    for underpass in underpasses:
        landed = via.interacting(db.Region(underpass))
        assert metal2.interacting(landed).count() == 2


# MARKERS
def test_ind_holds_the_coil_and_the_pins_touch_its_edge(drawn):
    _, layout, ports = drawn
    ind = region(layout, "IND")
    assert list(ind.each())[0].is_box()
    assert (region(layout, "TopMetal1") - ind).is_empty()
    assert (region(layout, "TopVia2") - ind).is_empty()
    assert ((region(layout, "TopMetal2") - ind) ^ db.Region([ports.la, ports.lb])).is_empty()
    pins = region(layout, "IND.pin")
    assert pins.count() == 2
    assert (pins - region(layout, "TopMetal2")).is_empty()
    assert pins.interacting(ind.edges()).count() == 2
    labels = texts(layout, "IND.text")
    assert set(labels) == {"LA", "LB"}
    assert all(pins.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).count() == 1
               for spot in labels.values())
    assert labels["LA"].x < labels["LB"].x
    assert ind.bbox().contains(db.Point(texts(layout, "TEXT")["inductor2"]))


def test_single_turn_has_no_crossover():
    layout, _ = coil_layout(Coil(4, 2, 30, 1), "coil")
    assert region(layout, "TopMetal1").is_empty() and region(layout, "TopVia2").is_empty()


def test_placed_off_the_origin():
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("coil"))
    ports = draw_coil(canvas, Coil(4, 2, 40, 2), 100000, -50000, 5)
    assert ports.ind.center() == db.Point(100000, -50000)
    assert ports.la.bottom == ports.ind.bottom - 5000


# REFUSED
@pytest.mark.parametrize("coil, match", [
    (Coil(1.9, 2, 40, 2), "width w .* TM2.a"),
    (Coil(4, 1.99, 40, 2), "space s .* TM2.b"),
    (Coil(4, 2, 30, 3), "inner diameter d .* at least 33.18"),
    (Coil(30, 2, 20, 1), "inner diameter d"),
    ({"w": 4, "s": 2, "d": 40, "turns": 2}, "must be a Coil"),
])
def test_refused_coils(coil, match):
    with pytest.raises(ValueError, match=match):
        coil_layout(coil, "coil")


@pytest.mark.parametrize("lead, margin, match", [
    (-1, 2, "lead"), (10, float("nan"), "margin"), (10.001, 2, "grid"), (0, 2, "stub"),
])
def test_refused_leads_and_margins(lead, margin, match):
    with pytest.raises(ValueError, match=match):
        coil_layout(Coil(4, 2, 40, 2), "coil", lead_um=lead, margin_um=margin)


def test_refused_centre_off_grid():
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("coil"))
    with pytest.raises(ValueError, match="grid"):
        draw_coil(canvas, Coil(4, 2, 40, 2), 2, 0, 10)
