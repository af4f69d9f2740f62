"""pa35_output: the switch cell, the feed coil and its decap, the series coil with C0, the L-match MIM and coil."""

import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from .. import spiral
from ..cells import OutputCell
from .coil import draw_coil, via_rows
from .mim import draw_mim, plate_pitch
from .switch import draw_switch
from .tech import M5_OVER_MIM, TM1_OVER_TV2, TM1_SPACE, TM1_SPACE_MIM, TM2_SPACE, Canvas, new_layout, nm, snap, stack

ROUTE = 5000  # TopMetal2 route width, under the 5 um of TM2.bR
LEAD = 4000  # coil lead stub below the IND edge
PAD = 3000  # TopMetal1 landing beyond a route, for its TopVia2 array
RAIL = 6000  # Metal5 VSS rail
GAP = 6000  # between blocks of the bottom strip


COUPLING_MAX = 0.02  # |k| of any pair of coils, the placer's rule
PITCH_STEP = 1.0  # um
PITCH_STEPS = 2000  # coupling search, steps of PITCH_STEP
FLOORPLAN_DRAWS = 8


class RoomError(ValueError):
    """A part without room at the drawn pitch; `extra_um` more of `field` (a pitch of OutputCell) gives it room."""

    def __init__(self, message, part, field, extra_um):
        super().__init__(message)
        self.part, self.field, self.extra_um = part, field, extra_um


class FloorplanError(ValueError):
    pass


def coil_centres(feed, series, margin_um, pitch_um):
    """Centres of the two coils, relative to the feed's, as draw_output places them: IND bottoms level."""
    lift = (series.outer - feed.outer) / 2
    return (0.0, 0.0), (pitch_um, lift)


def ind_pitch(first, second, margin_um):
    """Least whole-um pitch that keeps two IND regions TM2.b apart."""
    return math.ceil((first.outer + second.outer) / 2 + 2 * margin_um + TM2_SPACE / 1000)


def least_pitch(start, coupled, what):
    """Least pitch from `start` on the PITCH_STEP grid at which every |k| that coupled(pitch) gives meets the rule."""
    pitch = float(start)
    for _ in range(PITCH_STEPS):
        try:
            values = coupled(pitch)
        except spiral.SpiralError as error:
            raise FloorplanError(f"{what} at {pitch:g} um: {error}") from None
        if all(abs(k) <= COUPLING_MAX for k in values):
            return pitch, values
        pitch += PITCH_STEP
    last = float(start) + (PITCH_STEPS - 1) * PITCH_STEP
    raise FloorplanError(f"no pitch from {float(start):g} to {last:g} um in steps of {PITCH_STEP:g} um brings {what} "
                         f"to |k| <= {COUPLING_MAX}")


def coil_pitch(feed, series, margin_um=2.0):
    """Least centre pitch, on a 1 um step, that keeps the IND regions apart and |k| at the coupling rule."""
    def coupled(pitch):
        (xa, ya), (xb, yb) = coil_centres(feed, series, margin_um, pitch)
        return [spiral.coupling(feed, xa, ya, series, xb, yb)]

    pitch, (k,) = least_pitch(ind_pitch(feed, series, margin_um), coupled, "the feed and series coils")
    return pitch, k


def placed_coils(cell: OutputCell) -> dict:
    """Every coil of the cell with its centre, um, relative to the feed's, as draw_output places them."""
    checked(cell)
    feed = cell.feed
    placed = {"feed": (feed, 0.0, 0.0),
              "series": (cell.series, cell.pitch_um, (cell.series.outer - feed.outer) / 2)}
    if cell.match is not None:
        placed["match"] = (cell.match, cell.pitch_um + cell.match_pitch_um, (cell.match.outer - feed.outer) / 2)
    return placed


def couplings(cell: OutputCell) -> dict:
    """k of every coil pair as placed, keyed by the coils' names in the order feed, series, match."""
    placed = list(placed_coils(cell).items())
    table = {}
    for index, (first, (coil_a, xa, ya)) in enumerate(placed):
        for second, (coil_b, xb, yb) in placed[index + 1:]:
            table[first, second] = spiral.coupling(coil_a, xa, ya, coil_b, xb, yb)
    return table


def checked(cell: OutputCell) -> OutputCell:
    """The cell if its pitches can be drawn; a match coil without a positive pitch is refused."""
    if not isinstance(cell, OutputCell):
        raise ValueError(f"an output cell must be an OutputCell, not {type(cell).__name__}")
    if not cell.pitch_um > 0:
        raise ValueError(f"{cell.name}: pitch_um is {cell.pitch_um} um; floorplan sets it")
    if cell.match is not None and not cell.match_pitch_um > 0:
        raise ValueError(f"{cell.name}: the match coil needs a positive match_pitch_um, not {cell.match_pitch_um} "
                         "um; floorplan sets it")
    return cell


def floorplan(cell: OutputCell) -> OutputCell:
    """The cell at the least pitches on the PITCH_STEP grid that meet the coupling rule and give every part room.

    The pitches given in the cell are not read. A draw that finds a part short raises RoomError with the
    extra um, which becomes a floor for that pitch, and the couplings are searched again from the floors.
    """
    if not isinstance(cell, OutputCell):
        raise ValueError(f"an output cell must be an OutputCell, not {type(cell).__name__}")

    def series_pairs(pitch):
        return couplings(replace(cell, pitch_um=pitch, match=None, match_pitch_um=0.0)).values()

    def match_pairs(placed, pitch):
        table = couplings(replace(placed, match_pitch_um=pitch))
        return [k for pair, k in table.items() if "match" in pair]

    margin = cell.ind_margin_um
    floors = {"pitch_um": ind_pitch(cell.feed, cell.series, margin)}
    if cell.match is not None:
        floors["match_pitch_um"] = ind_pitch(cell.series, cell.match, margin)
    short = None
    for _ in range(FLOORPLAN_DRAWS):
        pitch, _ = least_pitch(floors["pitch_um"], series_pairs, "the feed and series coils")
        placed = replace(cell, pitch_um=pitch, match_pitch_um=0.0)
        if cell.match is not None:
            match_pitch, _ = least_pitch(floors["match_pitch_um"], lambda value: match_pairs(placed, value),
                                         "the match coil and the others")
            placed = replace(placed, match_pitch_um=match_pitch)
        try:
            draw_output(placed)
        except RoomError as error:
            steps = math.ceil(error.extra_um / PITCH_STEP - 1e-9)
            floors[error.field] = getattr(placed, error.field) + PITCH_STEP * max(steps, 1)
            short = error
            continue
        return placed
    raise FloorplanError(f"{cell.name}: the {short.part} has no room after {FLOORPLAN_DRAWS} draws ({short})")


def tv2_array(canvas, box):
    vias = via_rows(box)
    if not vias:
        raise ValueError(f"no TopVia2 fits in {box}")
    for via in vias:
        canvas.box("TopVia2", via.left, via.bottom, via.right, via.top)


def landing(canvas, box):
    """TopMetal2 onto TopMetal1 over one box, both drawn."""
    canvas.box("TopMetal1", box.left, box.bottom, box.right, box.top)
    canvas.box("TopMetal2", box.left, box.bottom, box.right, box.top)
    tv2_array(canvas, box)


def mim_block(canvas, left, top, side, units, columns):
    """units plates in rows of `columns` hanging from `top`, each row with its own Metal5 bottom plate.

    Every row's top plates are joined by a TopMetal1 bar above the row; returns (bars, bottoms).
    """
    pitch_y = side + PAD + TM1_SPACE_MIM + 2 * M5_OVER_MIM + TM1_SPACE + 1000
    bars, bottoms = [], []
    for start in range(0, units, columns):
        count = min(columns, units - start)
        row_top = top - (start // columns) * pitch_y
        bar_top = row_top
        bar_bottom = bar_top - PAD
        mim_top = bar_bottom - TM1_SPACE_MIM
        mim = draw_mim(canvas, left + M5_OVER_MIM, mim_top - side, side, count)
        for plate in mim.plates:
            canvas.box("TopMetal1", plate.left, plate.bottom, plate.right, bar_top)
        bars.append(canvas.box("TopMetal1", mim.plates[0].left, bar_bottom, mim.plates[-1].right, bar_top))
        bottoms.append(mim.bottom)
    return bars, bottoms


def room(short_nm, part, field, message):
    if short_nm > 0:
        raise RoomError(message, part, field, short_nm / 1000)


def draw_output(cell: OutputCell) -> db.Layout:
    checked(cell)
    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)

    # SWITCH AT THE ORIGIN
    switch_layout = draw_switch(cell.switch)
    switch = layout.create_cell(cell.switch.name)
    switch.copy_tree(switch_layout.top_cell())
    top.insert(db.CellInstArray(switch.cell_index(), db.Trans()))
    frame = switch.bbox()
    drain_tm1 = db.Region(switch.begin_shapes_rec(layout.layer(126, 0))).merged().bbox()
    pins = {}
    for text in switch.shapes(layout.layer(10, 25)).each():
        point = db.Point(text.text.x, text.text.y)
        boxes = [shape.box for shape in switch.shapes(layout.layer(10, 2)).each() if shape.box.contains(point)]
        if len(boxes) != 1:
            raise ValueError(f"switch pin {text.text.string} has {len(boxes)} pin boxes")
        pins[text.text.string] = boxes[0]

    # DRAIN LANDING: TopVia2 only where the switch's TopMetal1 encloses them
    drain_pad = db.Box(drain_tm1.left + 1000, drain_tm1.bottom + 1000, drain_tm1.right - 1000, drain_tm1.top - 500)
    canvas.box("TopMetal2", drain_pad.left, drain_pad.bottom, drain_pad.right, drain_pad.top)
    inside = db.Region(switch.begin_shapes_rec(layout.layer(126, 0))).merged().sized(-TM1_OVER_TV2)
    landed = [via for via in via_rows(drain_pad) if db.Region(via).not_inside(inside).is_empty()]
    if not landed:
        raise ValueError("no TopVia2 lands on the switch's drain TopMetal1")
    for via in landed:
        canvas.box("TopVia2", via.left, via.bottom, via.right, via.top)

    # DECAP LEFT OF THE SWITCH, UNDER THE FEED COIL'S VDD LEAD
    bus_bottom = frame.top + 4000
    bus_top = bus_bottom + ROUTE
    decap_units, decap_side = cell.decap
    columns = cell.decap_columns
    side = nm(decap_side)
    block_width = columns * (side + 2000) + 2 * M5_OVER_MIM
    decap_right = frame.left - GAP
    decap_left = snap(decap_right - block_width)
    bars, bottoms = mim_block(canvas, decap_left, bus_bottom - GAP, side, decap_units, columns)
    strap_x = bars[0].left + 2000
    for bar in bars[1:]:
        canvas.box("TopMetal1", strap_x, bar.bottom, strap_x + PAD, bars[0].top)

    # COILS ABOVE, LEADS DOWN: FEED LA TO THE DECAP, FEED LB AND SERIES LA ONTO THE DRAIN BUS
    feed, series = cell.feed, cell.series
    margin = nm(cell.ind_margin_um)
    feed_x = snap(bars[0].center().x + nm(feed.w) // 2 + nm(feed.s) // 2)
    feed_y = snap(bus_top + LEAD + nm(feed.outer) // 2 + margin)
    series_x = snap(feed_x + nm(cell.pitch_um))
    series_y = snap(bus_top + LEAD + nm(series.outer) // 2 + margin)
    feed_ports = draw_coil(canvas, feed, feed_x, feed_y, LEAD / 1000, cell.ind_margin_um)
    series_ports = draw_coil(canvas, series, series_x, series_y, LEAD / 1000, cell.ind_margin_um)
    room(feed_ports.ind.right + TM2_SPACE - series_ports.ind.left, "series coil", "pitch_um",
         f"coil pitch {cell.pitch_um} um overlaps the IND regions")
    room(drain_pad.right - series_ports.la.left, "series coil's drain lead", "pitch_um",
         f"coil pitch {cell.pitch_um} um puts the series coil's drain lead over the switch")

    # MATCH COIL RIGHT OF THE SERIES COIL, LEADS DOWN
    match_ports = None
    if cell.match is not None:
        match_x = snap(series_x + nm(cell.match_pitch_um))
        match_y = snap(bus_top + LEAD + nm(cell.match.outer) // 2 + margin)
        match_ports = draw_coil(canvas, cell.match, match_x, match_y, LEAD / 1000, cell.ind_margin_um)
        room(series_ports.ind.right + TM2_SPACE - match_ports.ind.left, "match coil", "match_pitch_um",
             f"match pitch {cell.match_pitch_um} um overlaps the IND regions of the series and match coils")

    # SERIES BRANCH: C0 LEFT OF THE SERIES COIL, ITS BOTTOM PLATE (X) UP TO LA, LB ONTO THE L-MATCH MIM (RFOUT OR M)
    x_lead, out_lead = series_ports.la, series_ports.lb
    c0_units, c0_side = cell.c0
    c0_width = (c0_units - 1) * plate_pitch(nm(c0_side)) + nm(c0_side) + 2 * M5_OVER_MIM
    c0_left = snap(x_lead.left - GAP - c0_width)
    c0_bars, c0_bottoms = mim_block(canvas, c0_left, bus_bottom - GAP, nm(c0_side), c0_units, c0_units)
    c0_bar, c0_plate = c0_bars[0], c0_bottoms[0]
    room(drain_pad.right + GAP - c0_bar.left, "C0", "pitch_um",
         f"coil pitch {cell.pitch_um} um leaves no room for C0 beside the switch")

    bus = canvas.box("TopMetal2", feed_ports.lb.left, bus_bottom, c0_bar.left + ROUTE, bus_top)
    canvas.box("TopMetal2", drain_pad.left, drain_pad.top - 1000, drain_pad.left + ROUTE, bus_bottom)
    canvas.label("TopMetal2", "D", drain_pad.left + ROUTE // 2, bus.center().y)
    canvas.box("TopMetal2", c0_bar.left, c0_bar.bottom, c0_bar.left + ROUTE, bus_bottom)
    tv2_array(canvas, db.Box(c0_bar.left, c0_bar.bottom, c0_bar.left + ROUTE, c0_bar.top))

    riser = db.Box(x_lead.left, c0_plate.bottom, x_lead.right, c0_plate.bottom + RAIL)
    canvas.box("Metal5", c0_plate.right - PAD, riser.bottom, riser.right, riser.top)
    stack(canvas, riser, 5, 6)
    canvas.box("TopMetal2", x_lead.left, riser.bottom, x_lead.right, x_lead.top)
    tv2_array(canvas, riser)
    canvas.label("TopMetal2", "X", x_lead.center().x, x_lead.bottom)

    vdd_lead = feed_ports.la
    drop = canvas.box("TopMetal2", vdd_lead.left, bars[0].bottom, vdd_lead.right, vdd_lead.top)
    if drop.left < bars[0].left or drop.right > bars[0].right:
        raise ValueError("the feed's VDD lead misses the decap's top-plate bar")
    tv2_array(canvas, db.Box(drop.left, bars[0].bottom, drop.right, bars[0].top))
    canvas.pin("TopMetal2", "VDD", db.Box(drop.left, drop.top - ROUTE, drop.right, drop.top))

    match_units, match_side = cell.c_match
    match_bars, match_bottoms = mim_block(canvas, out_lead.left - M5_OVER_MIM, bus_bottom - GAP, nm(match_side),
                                          match_units, match_units)
    match_bar = match_bars[0]
    canvas.box("TopMetal2", out_lead.left, match_bar.bottom, out_lead.right, out_lead.top)
    tv2_array(canvas, db.Box(out_lead.left, match_bar.bottom, out_lead.right, match_bar.top))
    if match_ports is None:
        canvas.pin("TopMetal1", "RFOUT", db.Box(match_bar.right - PAD, match_bar.bottom, match_bar.right,
                                                match_bar.top))
    else:
        step_up = canvas.box("TopMetal2", out_lead.left, bus_bottom, match_ports.la.right, bus_top)
        canvas.label("TopMetal2", "M", step_up.center().x, step_up.center().y)
        end = match_ports.lb
        pad = db.Box(end.left, bus_bottom, end.right, bus_top)
        canvas.box("TopMetal2", end.left, pad.bottom, end.right, end.top)
        canvas.box("TopMetal1", pad.left, pad.bottom, pad.right, pad.top)
        tv2_array(canvas, pad)
        canvas.pin("TopMetal1", "RFOUT", pad)

    # VSS: SOURCE BUS UP TO METAL5, ONE RAIL UNDER EVERY BOTTOM PLATE
    source = db.Region(switch.shapes(layout.layer(10, 0))).merged().interacting(db.Region(pins["VSS"])).bbox()
    tap = db.Box(source.left + 1000, source.bottom, source.right - 2000, source.top)
    stack(canvas, tap, 2, 5)
    # the rail must pass under C0 too, whose bottom plate is X
    lowest = min(box.bottom for box in bottoms + c0_bottoms + match_bottoms + [tap])
    rail = db.Box(decap_left, lowest - GAP - RAIL, match_bottoms[0].right, lowest - GAP)
    canvas.box("Metal5", rail.left, rail.bottom, rail.right, rail.top)
    for plate in bottoms + match_bottoms + [tap]:
        canvas.box("Metal5", plate.left, rail.top, min(plate.left + 2 * PAD, plate.right), plate.bottom)
    canvas.pin("Metal5", "VSS", db.Box(rail.left, rail.bottom, rail.left + RAIL, rail.top))

    # GATE
    gate = pins["G"]
    canvas.label("Metal2", "G", gate.center().x, gate.center().y)
    return layout


def write(cell: OutputCell, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    draw_output(cell).write(str(path))
    return path
