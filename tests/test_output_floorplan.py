import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from conftest import load_case
from lipwend import cells, corners, ownextract, spiral, stagesize
from lipwend.layout import output, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = load_case(ROOT / "tests" / "cases" / "floorplan" / "cells.py", "floorplan_cells")
TYPICAL = next(corner for corner in corners.load_corners(ROOT / "signoff" / "pa35.limits.toml") if corner.name == "tt")
NAMES = {"feed": "XLFEED", "series": "XLSERIES", "match": "XLMATCH"}


@pytest.fixture(scope="module")
def no_room():
    return output.floorplan(CASES.no_room())


@pytest.fixture(scope="module")
def step_up():
    return output.floorplan(CASES.step_up())


def texts(layout, cell, layer):
    shapes = cell.shapes(layout.layer(*tech.LAYERS[layer]))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


# ROOM BESIDE THE SWITCH

def test_coil_pitch_leaves_no_room_for_c0():
    cell = CASES.no_room()
    pitch, _ = output.coil_pitch(cell.feed, cell.series)
    with pytest.raises(output.RoomError, match="no room for C0") as error:
        output.draw_output(replace(cell, pitch_um=pitch))
    assert error.value.part == "C0" and error.value.field == "pitch_um" and error.value.extra_um > 1


def test_floorplan_gives_c0_room_at_the_least_pitch(no_room):
    output.draw_output(no_room)
    assert no_room.pitch_um > output.coil_pitch(no_room.feed, no_room.series)[0]
    with pytest.raises(output.RoomError, match="no room for C0") as error:
        output.draw_output(replace(no_room, pitch_um=no_room.pitch_um - output.PITCH_STEP))
    assert 0 < error.value.extra_um <= output.PITCH_STEP


def test_committed_sizing_is_placed_at_its_own_pitch():
    cell = stagesize.output_cell(stagesize.read_sizing(ROOT / "design" / "pa35" / "sizing.toml"))
    assert output.floorplan(replace(cell, pitch_um=0.0)) == cell


# COUPLING RULE

def test_three_coils_give_three_pairs_within_the_rule(step_up):
    table = output.couplings(step_up)
    assert set(table) == {("feed", "series"), ("feed", "match"), ("series", "match")}
    assert all(abs(k) <= output.COUPLING_MAX for k in table.values())


@pytest.mark.parametrize("field, pair", [("pitch_um", ("feed", "series")), ("match_pitch_um", ("series", "match"))])
def test_one_um_closer_breaks_the_rule(step_up, field, pair):
    assert abs(output.couplings(step_up)[pair]) <= output.COUPLING_MAX
    closer = replace(step_up, **{field: getattr(step_up, field) - output.PITCH_STEP})
    assert abs(output.couplings(closer)[pair]) > output.COUPLING_MAX


def test_couplings_follow_the_drawn_centres(step_up):
    # the feed and match coils are two pitches apart, the series and match coils one
    feed, series, match = step_up.feed, step_up.series, step_up.match
    lift = (match.outer - feed.outer) / 2
    far = spiral.coupling(feed, 0, 0, match, step_up.pitch_um + step_up.match_pitch_um, lift)
    near = spiral.coupling(series, 0, (series.outer - feed.outer) / 2, match, step_up.match_pitch_um, lift)
    table = output.couplings(step_up)
    assert table["feed", "match"] == pytest.approx(far, rel=1e-9)
    assert table["series", "match"] == pytest.approx(near, rel=1e-9)


@pytest.mark.parametrize("values", [([0.03, 0.01], [0.01, 0.03]), ([0.01, 0.03], [0.03, 0.01])])
def test_least_pitch_waits_for_the_worst_pair(values):
    # either pair may be the one over the rule; the pitch is where both meet it
    table = {10.0: values[0], 11.0: values[1], 12.0: [0.02, -0.02]}
    assert output.least_pitch(10, lambda pitch: table[pitch], "two pairs")[0] == 12.0


def test_ind_regions_one_um_closer_than_tm2_b(step_up):
    least = output.ind_pitch(step_up.series, step_up.match, step_up.ind_margin_um)
    output.draw_output(replace(step_up, match_pitch_um=float(least)))
    with pytest.raises(output.RoomError, match="overlaps the IND regions") as error:
        output.draw_output(replace(step_up, match_pitch_um=least - output.PITCH_STEP))
    assert error.value.field == "match_pitch_um"


def searched_and_printed(start):
    tried = []

    def stuck(pitch):
        tried.append(pitch)
        return [0.5]

    with pytest.raises(output.FloorplanError) as error:
        output.least_pitch(start, stuck, "a stuck pair")
    found = re.fullmatch(r"no pitch from (\S+) to (\S+) um in steps of (\S+) um brings a stuck pair to \|k\| <= 0\.02",
                         str(error.value))
    assert found, str(error.value)
    return tried, [float(value) for value in found.groups()]


def test_no_coupling_within_the_search_fails():
    tried, printed = searched_and_printed(10)
    assert len(tried) == output.PITCH_STEPS
    assert printed == [min(tried), max(tried), output.PITCH_STEP] == [10.0, 2009.0, 1.0]


# a step other than 1 um and a short search, so that a range formed from the wrong terms shows
@pytest.mark.parametrize("start", [10, 12.5])
def test_refusal_prints_the_range_searched(monkeypatch, start):
    monkeypatch.setattr(output, "PITCH_STEP", 0.25)
    monkeypatch.setattr(output, "PITCH_STEPS", 7)
    tried, printed = searched_and_printed(start)
    assert tried == [start + 0.25 * step for step in range(7)]
    assert printed == [start, start + 1.5, 0.25]


def test_part_never_given_room_is_named(monkeypatch):
    def short(cell):
        raise output.RoomError("stand-in", "C0", "pitch_um", 0.5)

    monkeypatch.setattr(output, "draw_output", short)
    with pytest.raises(output.FloorplanError, match="the C0 has no room after"):
        output.floorplan(CASES.no_room())


def vss_plates(cell):
    """MIM plates of the top cell over the Metal5 that the VSS pin is on."""
    layout = output.draw_output(cell)
    top = layout.cell(cell.name)
    metal5 = db.Region(top.shapes(layout.layer(*tech.LAYERS["Metal5"]))).merged()
    pin = texts(layout, top, "Metal5.text")["VSS"]
    rail = metal5.interacting(db.Region(db.Box(pin.x - 1, pin.y - 1, pin.x + 1, pin.y + 1)))
    return db.Region(top.shapes(layout.layer(*tech.LAYERS["MIM"]))).interacting(rail).count()


def test_vss_rail_passes_under_a_deep_c0(no_room):
    # C0 deeper than the decap and the L-match MIM: its bottom plate (X) must stay off the rail
    deep = replace(no_room, decap=(2, 10.0), c_match=(1, 10.0))
    assert vss_plates(deep) == 3


# STEP-UP DRAWING

def test_step_up_labels_m_and_moves_rfout(step_up):
    # RFOUT lands under the match coil's LB lead, right of the coil's centre
    layout = output.draw_output(step_up)
    top = layout.cell(step_up.name)
    assert "M" in texts(layout, top, "TopMetal2.text")
    rfout = texts(layout, top, "TopMetal1.text")["RFOUT"]
    centres = top.shapes(layout.layer(*tech.LAYERS["TEXT"])).each()
    match_x = max(shape.text_pos.x for shape in centres if shape.is_text() and shape.text_string == "inductor2")
    assert match_x < rfout.x < match_x + tech.nm(step_up.match.s + step_up.match.w)


def test_own_extraction_of_the_step_up_cell(step_up, tmp_path):
    gds = output.write(step_up, tmp_path)
    schematic = tmp_path / f"{step_up.name}.spice"
    schematic.write_text(cells.output_netlist(step_up, "case"))
    found = ownextract.extract_cell(gds, step_up.name, schematic, tmp_path / "own", TYPICAL,
                                    probed=("D", "X", "M", "RFOUT", "VDD", "G"))
    assert sorted(placed.name for placed in found.placed) == ["XLFEED", "XLMATCH", "XLSERIES"]
    assert all(placed.verdict.passed for placed in found.placed)
    assert all(agrees for _, _, agrees in found.geometry)

    # the table keeps the pairs at |k| >= K_MIN, each as floorplan placed it
    rows = {frozenset(line.split()[:2]): float(line.split()[2])
            for line in found.coupling.read_text().splitlines()[1:]}
    expected = {frozenset((NAMES[a], NAMES[b])): k for (a, b), k in output.couplings(step_up).items()
                if abs(k) >= ownextract.K_MIN}
    assert rows.keys() == expected.keys() and len(rows) >= 2
    for pair, k in expected.items():
        assert rows[pair] == pytest.approx(k, abs=2e-4)


# NETLIST

def test_netlist_without_match_coil():
    cell = replace(CASES.no_room(), pitch_um=211.0)
    lines = cells.output_netlist(cell, "case").splitlines()
    assert lines[1] == ".subckt pa35_output G VDD RFOUT VSS"
    assert lines[2] == "X1 D G VSS pa35_switch"
    assert lines[4].startswith("XLSERIES X RFOUT VSS inductor2 ")
    assert not any(line.startswith("XLMATCH") for line in lines)
    assert [line.split()[1:3] for line in lines if line.startswith("XCM")] == [["RFOUT", "VSS"]] * 3


def test_netlist_with_match_coil(step_up):
    lines = cells.output_netlist(step_up, "case").splitlines()
    assert lines[1] == ".subckt pa35_output G VDD RFOUT VSS"
    assert lines[2] == "X1 D G VSS pa35_switch"
    assert lines[4].startswith("XLSERIES X M VSS inductor2 ")
    assert lines[5] == "XLMATCH M RFOUT VSS inductor2 w=10u s=2u d=70.1u nr_r=2"
    assert [line.split()[1:3] for line in lines if line.startswith("XCM")] == [["M", "VSS"]] * 2


# GARBLED CELLS

@pytest.mark.parametrize("pitch", [0.0, -3.0])
def test_match_coil_without_a_positive_pitch_is_refused(step_up, pitch):
    if pitch < 0:
        with pytest.raises(ValueError, match="match_pitch_um must be zero or more"):
            replace(step_up, match_pitch_um=pitch)
        return
    cell = replace(step_up, match_pitch_um=pitch)
    with pytest.raises(ValueError, match="needs a positive match_pitch_um"):
        output.draw_output(cell)
    with pytest.raises(ValueError, match="needs a positive match_pitch_um"):
        output.couplings(cell)


def test_unplaced_cell_is_refused():
    with pytest.raises(ValueError, match="pitch_um is 0.0 um; floorplan sets it"):
        output.draw_output(CASES.no_room())


@pytest.mark.parametrize("change, message", [
    ({"c0": (-1, 16.0)}, "c0 needs a whole number of plates from 1"),
    ({"c_match": (0, 15.0)}, "c_match needs a whole number of plates from 1"),
    ({"decap": (6,)}, "decap must be"),
    ({"c0": (3, 0.0)}, "c0 plate side must be positive"),
    ({"decap_columns": 0}, "decap_columns"),
    ({"match": "coil"}, "match must be a spiral.Coil"),
    ({"series": None}, "series must be a spiral.Coil"),
    ({"match_pitch_um": 120.0}, "no match coil"),
])
def test_garbled_cell_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        replace(CASES.no_room(), **change)


def test_floorplan_refuses_what_is_not_a_cell():
    with pytest.raises(ValueError, match="must be an OutputCell"):
        output.floorplan({"feed": None})
