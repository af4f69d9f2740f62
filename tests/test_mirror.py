import klayout.db as db
import pytest

from lipwend.layout import tech
from lipwend.layout.mirror import DUMMY, MirrorError, centroid_offset, centroid_rows, draw_mirror


def count(pattern, label):
    return sum(units.count(label) for units in pattern)


# PATTERN
@pytest.mark.parametrize("counts, rows, offsets", [
    ({"R": 4, "C": 40}, 2, {"R": (0, 0), "C": (0, 0)}),
    ({"R": 4, "C": 40}, 1, {"R": (0, 0), "C": (0, 0)}),
    ({"R": 2, "C": 60}, 2, {"R": (0, 0), "C": (0, 0)}),
    ({"R": 3, "C": 12}, 1, {"R": (0, 0), "C": (0, 0)}),  # 15 slots: R's odd unit takes the centre slot
    ({"R": 1, "C": 30}, 2, {"R": (-0.5, -0.5), "C": (0, 0)}),  # 2 by 16: no slot at the centre
    ({"R": 5, "C": 20}, 2, {"R": (0, -0.1), "C": (0, 0)}),  # R's odd unit and a filler share a pair
    ({"R": 3, "C": 31}, 2, {"R": (0, -1 / 6), "C": (0, 1 / 62)}),
])
def test_centroids(counts, rows, offsets):
    pattern = centroid_rows(counts, rows)
    assert len(pattern) == rows
    assert len({len(units) for units in pattern}) == 1
    for label, wanted in offsets.items():
        assert count(pattern, label) == counts[label]
        assert centroid_offset(pattern, label) == pytest.approx(wanted, abs=1e-9)


@pytest.mark.parametrize("counts, rows", [({"R": 4, "C": 40}, 2), ({"R": 4, "C": 40}, 1), ({"R": 1, "C": 30}, 2),
                                          ({"R": 7, "C": 30}, 3)])
def test_a_dummy_at_each_end_of_each_row(counts, rows):
    for units in centroid_rows(counts, rows):
        assert units[0] == units[-1] == DUMMY


@pytest.mark.parametrize("counts, rows", [({"R": 4, "C": 40}, 2), ({"R": 4, "C": 40}, 1), ({"R": 2, "C": 60}, 2)])
def test_reference_units_spread(counts, rows):
    pattern = centroid_rows(counts, rows)
    for units in pattern:
        places = [index for index, label in enumerate(units) if label == "R"]
        assert places
        assert all(b - a > 2 for a, b in zip(places, places[1:]))
        assert places[0] > 2 and places[-1] < len(units) - 3


def test_odd_counts_in_both_orders():
    # 15 slots: the smallest odd count takes the centre, the other two share the pair nearest it
    for counts in ({"A": 3, "B": 5, "C": 7}, {"C": 7, "B": 5, "A": 3}):
        pattern = centroid_rows(counts, 1)
        assert pattern[0][8] == "A"
        assert centroid_offset(pattern, "A") == (0, 0)
        assert abs(centroid_offset(pattern, "B")[0]) == pytest.approx(1 / 5)
        assert abs(centroid_offset(pattern, "C")[0]) == pytest.approx(1 / 7)
    assert centroid_rows({"A": 3, "B": 5, "C": 7}, 1) == centroid_rows({"C": 7, "B": 5, "A": 3}, 1)


def test_rows_up_to_the_unit_count():
    assert len(centroid_rows({"R": 1, "C": 2}, 3)) == 3
    with pytest.raises(MirrorError, match="rows: 4 rows for 3 units"):
        centroid_rows({"R": 1, "C": 2}, 4)


@pytest.mark.parametrize("counts, rows, message", [
    ({"R": 0, "C": 40}, 2, "R: 0"),
    ({"R": 4, "C": True}, 2, "C: True"),
    ({"R": 4, "C": 4.0}, 2, "C: 4.0"),
    ({"R": 4, DUMMY: 4}, 2, "dummies' label"),
    ({"R": 4, "C": 40}, 0, "rows: 0"),
    ({}, 1, "no units"),
])
def test_bad_counts_refused(counts, rows, message):
    with pytest.raises(MirrorError, match=message):
        centroid_rows(counts, rows)


def test_offset_of_a_missing_label_refused():
    with pytest.raises(MirrorError, match="X: not in the pattern"):
        centroid_offset(centroid_rows({"R": 2}, 1), "X")


# DRAWING
NETS = {"A": ("GA", "DA"), "B": ("GB", "DB"), "C": ("GA", "DC")}


def drawn(pattern, unit_fingers=2, finger_w=2000, gate_l=130, nets=NETS):
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("mirror"))
    ports = draw_mirror(canvas, pattern, nets, finger_w, gate_l, unit_fingers, right=("DB",))
    return layout, canvas.cell, ports


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


@pytest.mark.parametrize("unit_fingers", [2, 4])
def test_ring_closed_round_every_row(unit_fingers):
    pattern = centroid_rows({"A": 3, "B": 6, "C": 2}, 2)
    layout, cell, ports = drawn(pattern, unit_fingers)
    for name in ("Activ", "Metal1"):
        ring = [polygon for polygon in region(layout, cell, name).each() if polygon.holes() == 1]
        assert len(ring) == 1 and ring[0].bbox() == ports.ring
    hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
    rows = [polygon for polygon in region(layout, cell, "Activ").each() if polygon.holes() == 0]
    assert len(rows) == 2
    assert all((db.Region(row) - hole).is_empty() for row in rows)


@pytest.mark.parametrize("unit_fingers", [2, 4])
def test_gate_width_of_each_label(unit_fingers):
    pattern = centroid_rows({"A": 3, "B": 6, "C": 2}, 2)
    layout, cell, ports = drawn(pattern, unit_fingers)
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    for label, units in {"A": 3, "B": 6, "C": 2, DUMMY: 5}.items():  # a filler beside the four at the ends
        inside = gates & db.Region(ports.units[label])
        assert inside.count() == units * unit_fingers
        assert sum(polygon.bbox().height() for polygon in inside.each()) == units * unit_fingers * 2000
        assert {polygon.bbox().width() for polygon in inside.each()} == {130}


def test_spines_on_their_sides():
    layout, cell, ports = drawn(centroid_rows({"A": 3, "B": 6, "C": 2}, 2))
    assert set(ports.spines) == {"GA", "DA", "GB", "DB", "DC"}
    assert ports.spines["DB"].left > ports.ring.right
    assert all(ports.spines[net].right < ports.ring.left for net in ("GA", "DA", "GB", "DC"))
    assert "VSS" not in ports.spines and len(ports.rails["VSS"]) == 4  # a bar and the dummies' gate rail a row


@pytest.mark.parametrize("changes, message", [
    ({"unit_fingers": 3}, "unit_fingers: 3"),
    ({"unit_fingers": 0}, "unit_fingers: 0"),
    ({"gate_l": 125}, "125 nm is under the 130 nm of Gat.a1"),
    ({"finger_w": 250}, "finger width 250 nm holds no contact"),
    ({"finger_w": 465}, "finger width 465 nm leaves its source strips too short"),  # 470 nm is the least, below
    ({"nets": {"A": ("GA", "DA")}}, "B: no gate and drain nets"),
])
def test_undrawable_mirror_refused(changes, message):
    with pytest.raises(MirrorError, match=message):
        drawn(centroid_rows({"A": 2, "B": 2}, 1), **changes)


def test_least_finger_width_drawn():
    layout, cell, _ = drawn(centroid_rows({"A": 2, "B": 2}, 1), finger_w=470)
    strips = region(layout, cell, "Metal1").interacting(region(layout, cell, "Via1")).not_interacting(
        region(layout, cell, "Cont").interacting(region(layout, cell, "GatPoly")))
    assert min(polygon.area() for polygon in strips.each()) >= tech.M1_AREA
