import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_case

from lipwend import cells, cli, ownextract
from lipwend.layout import bias, mos, tech
from lipwend.layout.mirror import DUMMY

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "bias" / "representative.py"
PINS = {"IBIAS": "TopMetal1", "VB": "TopMetal1", "G": "TopMetal2", "VDD": "TopMetal2", "VSS": "Metal5"}
PROBES = {"X": "Metal2", "VC": "Metal1"}


@pytest.fixture(scope="module")
def cell():
    return load_case(CASE).representative()


@pytest.fixture(scope="module")
def drawn(cell):
    layout, report = bias.build(cell)
    return layout, layout.cell(cell.name), report


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def texts(layout, top):
    found = {}
    for name, pair in tech.LAYERS.items():
        if name.endswith(".text"):
            for shape in top.shapes(layout.layer(*pair)).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append((name[:-5], shape.text))
    return found


# PORTS AND LABELS
def test_every_port_has_a_pin_on_its_metal_and_every_probe_a_label(drawn):
    layout, top, _ = drawn
    labels = texts(layout, top)
    for name, metal in PINS.items():
        assert [layer for layer, _ in labels[name]] == [metal]
        pins = region(layout, top, f"{metal}.pin")
        text = labels[name][0][1]
        assert pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1
    for name, metal in PROBES.items():
        assert [layer for layer, _ in labels[name]] == [metal]
    assert set(labels) == set(PINS) | set(PROBES)


def test_labels_name_the_nets_they_sit_on(drawn):
    layout, top, _ = drawn
    points = {name: (layer, db.Point(text.x, text.y)) for name, ((layer, text),) in texts(layout, top).items()}
    assert ownextract.label_nets(layout, top, points, poly=True) == {name: name for name in points}


def test_units_on_their_nets(drawn):
    """Gate poly and drain strip of every unit: R on IBIAS, C gate on VC and drain on X, dummies on VSS."""
    layout, top, report = drawn
    wanted = {"R": ("IBIAS", "IBIAS"), "C": ("VC", "X"), DUMMY: ("VSS", "VSS")}
    points = {}
    for label, units in report.units.items():
        for index, unit in enumerate(units):
            middle = unit.center()
            gate = next(box for box in report.gates[label] if unit.contains(box.center()))
            points[label, index, "gate"] = ("GatPoly", gate.center())
            points[label, index, "drain"] = ("Metal1", db.Point(middle.x, unit.top - 100))
    names = ownextract.label_nets(layout, top, points, poly=True)
    for (label, _, terminal), net in names.items():
        assert net == wanted[label][terminal == "drain"], (label, terminal)


def test_a_dummy_at_each_end_of_each_row(drawn, cell):
    _, _, report = drawn
    assert len(report.pattern) == cell.rows
    assert all(units[0] == units[-1] == DUMMY for units in report.pattern)
    ends = sorted(report.units[DUMMY], key=lambda box: (box.bottom, box.left))
    rows = sorted(report.units["R"] + report.units["C"], key=lambda box: (box.bottom, box.left))
    for index in range(cell.rows):
        row = [box for box in rows if box.bottom == ends[2 * index].bottom]
        assert ends[2 * index].right <= min(box.left for box in row)
        assert ends[2 * index + 1].left >= max(box.right for box in row)


def test_common_centroid(drawn):
    _, _, report = drawn
    assert report.offsets == {"R": (0, 0), "C": (0, 0)}
    for label in ("R", "C"):
        centres = [box.center() for box in report.units[label]]
        everything = report.units["R"] + report.units["C"] + report.units[DUMMY]
        middle = (min(box.left for box in everything) + max(box.right for box in everything)) / 2
        height = (min(box.bottom for box in everything) + max(box.top for box in everything)) / 2
        assert sum(point.x for point in centres) / len(centres) == pytest.approx(middle, abs=1)
        assert sum(point.y for point in centres) / len(centres) == pytest.approx(height, abs=1)


def test_guard_ring_closed_round_the_array(drawn):
    layout, top, report = drawn
    for name in ("Activ", "Metal1"):
        ring = [polygon for polygon in region(layout, top, name).each()
                if polygon.holes() == 1 and polygon.bbox() == report.ring]
        assert len(ring) == 1
        hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
        for units in report.units.values():
            assert (db.Region(units) - hole).is_empty()


def test_drawn_gate_width_is_the_schematics(drawn, cell):
    layout, top, report = drawn
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    netlist = cells.bias_netlist(cell, "test")
    for label, prefix in (("R", "XR"), ("C", "XC")):
        drawn_um = sum(polygon.bbox().height() for polygon in (gates & db.Region(report.units[label])).each()) / 1000
        schematic_um = sum(float(width) for width in re.findall(rf"^{prefix}\d+_\d+ .* w=([0-9.]+)u", netlist,
                                                                re.MULTILINE))
        assert drawn_um == pytest.approx(schematic_um)
    assert schematic_um == pytest.approx(cell.clamp_w_um)


def test_area_reported(drawn):
    _, top, report = drawn
    assert report.box == top.bbox()
    assert report.area_um2 == pytest.approx(top.bbox().width() * top.bbox().height() / 1e6)


# REFUSALS
@pytest.mark.parametrize("changes, message", [
    ({"clamp_r": cells.BiasResistor(1.0, 0.495)}, r"XRC: rppd length 495 nm is under the 500 nm of Rppd.e"),
    ({"driver_r": cells.BiasResistor(0.45, 20.0)}, r"XRB: rppd width 450 nm is under the 500 nm of Rppd.a"),
    ({"cascode_l_um": 0.4}, r"XK: sg13_hv_nmos 48 x 5.0 um at 0.4 um: .*Gat.a3"),
    ({"l_um": 0.12}, r"mirror: gate length 120 nm is under the 130 nm of Gat.a1"),
    ({"finger_w_um": 0.32}, r"mirror: finger width 320 nm leaves its source strips too short"),
    ({"finger_w_um": 2.0025}, r"mirror: 2.0025 um is not on the 5 nm grid"),
    ({"clamp_c": (2, 1.13)}, r"XCC: plates of 1.13 um are under the 1.14 um of MIM.a"),
    ({"clamp_c": (2, 25.002)}, r"XCC: 25.002 um is not on the 5 nm grid"),
])
def test_undrawable_cell_refused_with_its_part(cell, changes, message):
    with pytest.raises(bias.BiasLayoutError, match=message):
        bias.build(replace(cell, **changes))


def test_least_resistor_drawn(cell):
    bias.build(replace(cell, clamp_r=cells.BiasResistor(1.0, 0.5), driver_r=cells.BiasResistor(0.5, 20.0)))


def test_zero_units_refused(cell):
    with pytest.raises(ValueError, match="reference_units must be at least 1"):
        replace(cell, reference_units=0)


# CLAMP MIM
def test_clamp_plates_drawn_with_the_cells_count_and_side(drawn, cell):
    layout, top, _ = drawn
    plates, side_um = cell.clamp_c
    mims = list(region(layout, top, "MIM").each())
    assert plates == 2 and len(mims) == plates
    for mim in mims:
        assert mim.is_box()
        assert (mim.bbox().width(), mim.bbox().height()) == (tech.nm(side_um), tech.nm(side_um))


def test_clamp_plates_between_vc_and_vss(drawn):
    """Top plate on VC through TopMetal1, bottom plate on VSS through Metal5, probed at each MIM's centre."""
    layout, top, _ = drawn
    points = {}
    for index, mim in enumerate(region(layout, top, "MIM").each()):
        points[index, "top"] = ("TopMetal1", mim.bbox().center())
        points[index, "bottom"] = ("Metal5", mim.bbox().center())
    names = ownextract.label_nets(layout, top, points, poly=True)
    assert len(names) == 4
    for (_, plate), net in names.items():
        assert net == {"top": "VC", "bottom": "VSS"}[plate], plate


def test_no_plates_no_mim(cell):
    layout, report = bias.build(replace(cell, clamp_c=(0, 0.0)))
    top = layout.cell(cell.name)
    for name in ("MIM", "Vmim"):
        assert region(layout, top, name).is_empty()
    assert report.area_um2 < bias.build(cell)[1].area_um2


def test_least_plate_drawn(cell):
    layout, _ = bias.build(replace(cell, clamp_c=(1, 1.14)))
    mims = list(region(layout, layout.cell(cell.name), "MIM").each())
    assert [(mim.bbox().width(), mim.bbox().height()) for mim in mims] == [(1140, 1140)]


@pytest.mark.parametrize("frame, columns", [
    (db.Box(0, 0, 10000, 200000), 1),  # tall cell: the plates stacked beside it
    (db.Box(0, 0, 200000, 10000), 3),  # flat cell: the plates in one row
])
def test_clamp_rows_give_the_least_cell(frame, columns):
    assert bias._clamp_columns((3, 10.0), frame, -5000, 0) == columns


# LOADER
def table(cell):
    return load_case(CASE).table(cell)


def test_loader_gives_the_cell_back(cell):
    assert bias.bias_cell(table(cell)) == cell
    assert bias.bias_cell(table(cell) | {"finger_w_um": 2, "ibias_ua": 50.0}) == cell
    bare = bias.bias_cell(table(cell) | {"clamp_c_plates": 0, "clamp_c_side_um": 0.0})
    assert bare == replace(cell, clamp_c=(0, 0.0))


@pytest.mark.parametrize("key", bias.FLOATS + bias.INTEGERS)
def test_loader_refuses_a_missing_field(cell, key):
    values = table(cell)
    del values[key]
    with pytest.raises(bias.BiasLayoutError, match=rf"\[bias\] {key} is missing"):
        bias.bias_cell(values)


@pytest.mark.parametrize("key, value, message", [
    ("rows", 2.0, "rows must be a whole number, not 2.0"),
    ("clamp_units", True, "clamp_units must be a whole number, not True"),
    ("l_um", "0.13", "l_um must be a number, not '0.13'"),
    ("clamp_r_l_um", float("nan"), "clamp_r_l_um must be a number, not nan"),
    ("cascode_fingers", 7, "cascode_fingers must be even and at least 2, not 7"),
    ("reference_units", 0, "reference_units must be at least 1"),
    ("driver_r_l_um", 0.0, "rppd l_um must be positive"),
    ("clamp_c_plates", 2.0, "clamp_c_plates must be a whole number, not 2.0"),
    ("clamp_c_side_um", "25", "clamp_c_side_um must be a number, not '25'"),
    ("clamp_c_plates", -1, "clamp_c must be (plates, side um) with a positive side"),
    ("clamp_c_side_um", 0.0, "clamp_c must be (plates, side um) with a positive side"),
])
def test_loader_refuses_a_garbled_field(cell, key, value, message):
    with pytest.raises(bias.BiasLayoutError, match=re.escape(message)):
        bias.bias_cell(table(cell) | {key: value})


def test_loader_refuses_a_missing_table():
    with pytest.raises(bias.BiasLayoutError, match="not a table"):
        bias.bias_cell(None)


# LIPWEND DRAW
def bias_toml(values):
    return load_case(CASE).toml(values)


def test_draw_picks_up_bias_toml_beside_the_sizing(tmp_path, cell, capsys):
    (tmp_path / "sizing.toml").write_text((ROOT / "design" / "pa35" / "sizing.toml").read_text())
    assert cli.main(["draw", str(tmp_path / "sizing.toml"), "--out", str(tmp_path / "gds")]) == 0
    assert not (tmp_path / "gds" / "pa35_bias.gds").exists()

    (tmp_path / "bias.toml").write_text(bias_toml(table(cell)))
    assert cli.main(["draw", str(tmp_path / "sizing.toml"), "--out", str(tmp_path / "gds")]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "pa35_bias.gds"))
    assert layout.top_cell().name == "pa35_bias"

    (tmp_path / "bias.toml").write_text(bias_toml(table(cell) | {"rows": "2"}))
    capsys.readouterr()
    assert cli.main(["draw", str(tmp_path / "sizing.toml"), "--out", str(tmp_path / "gds")]) == 2
    assert "bias.toml: [bias] rows must be a whole number, not '2'" in capsys.readouterr().err


# CASCODE OFF THE RING
def test_cascode_source_bus_clear_of_its_ring():
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("cascode"))
    ports = mos.draw_mos(canvas, 8, 5000, 450, thick=True, tied=False)
    metal1 = region(layout, canvas.cell, "Metal1")
    ring = [polygon for polygon in metal1.each() if polygon.bbox() == ports.ring]
    assert len(ring) == 1 and ring[0].holes() == 1
    assert db.Region(ring[0]).interacting(db.Region(ports.source)).is_empty()
    assert ports.ring.bottom + ports.ring_width < ports.source.bottom


def test_untied_source_refused_on_the_thin_path():
    layout = tech.new_layout()
    with pytest.raises(ValueError, match="thick-oxide path only"):
        mos.draw_mos(tech.Canvas(layout, layout.create_cell("thin")), 8, 2000, 130, thick=False, tied=False)
