"""Common-centroid rows of thin-oxide NMOS units with their rails, spines and substrate ring."""

import math
from dataclasses import dataclass

import klayout.db as db

from .mos import SD, STRAP, STRIP_THIN, substrate_ring
from .tech import (CONT, CONT_IN_ACT, CONT_IN_POLY, CONT_SPACE, GATE_L_LV, GRID, M1_AREA, M1_END, M1_SPACE_WIDE, MN_END,
                   POLY_ENDCAP, VIA, VIA_SPACE, VIA_SPACE_ARRAY, Canvas, cuts, row, snap)

DUMMY = "D"

RAIL = 400  # Metal2 rail height unless widened
SPINE = 600  # Metal1 spine width unless widened
STUB = 300  # Metal1 gate stub from the unit's pad to its rail
RAIL_SPACE = 300  # between Metal2 rails, and from the gate pads to the first rail
DRAIN_GAP = 500  # active to the first drain rail
ROW_GAP = 400  # top rail of a row to the bottom rail of the next
BAR = 1000  # greatest height of the source bar over a row's active
MARGIN = 700  # row content to the ring's inner edge
SPINE_SPACE = 400  # ring to spine, spine to spine


class MirrorError(ValueError):
    pass


# PATTERN
def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MirrorError(f"{name}: {value!r}; a whole number of at least {least}")
    return value


def centroid_rows(counts: dict, rows: int, dummy: str = DUMMY) -> list[list[str]]:
    """Labels of every unit, row by row, with a dummy at each end of each row.

    Every slot is paired with its point reflection through the array's centre and both take the same label, so a
    label of even count has its centroid exactly at the centre. One unit of each odd count is left over: the
    smallest such count takes the centre slot where there is one, and the others share the pairs nearest the
    centre. Rows are filled to equal length with dummies, which take the pairs at the row ends.
    """
    if not isinstance(counts, dict) or not counts:
        raise MirrorError("no units to place")
    for label, count in counts.items():
        if label == dummy:
            raise MirrorError(f"{label}: is the dummies' label")
        _count(label, count, 1)
    _count("rows", rows, 1)
    total = sum(counts.values())
    if rows > total:
        raise MirrorError(f"rows: {rows} rows for {total} units")

    columns = -(-total // rows)
    slots = rows * columns
    half = slots // 2
    grid = [None] * slots
    middle = ((rows - 1) / 2, (columns - 1) / 2)

    def distance(index):
        return math.hypot(index // columns - middle[0], index % columns - middle[1])

    def put(index, first, second):
        grid[index], grid[slots - 1 - index] = first, second

    # LEFT-OVER UNITS: THE CENTRE, THEN SHARED PAIRS NEAREST IT
    labels = sorted(counts, key=lambda label: (counts[label], label))
    filler = slots - total
    singles = [label for label in labels if counts[label] % 2] + [dummy] * (filler % 2)
    free = list(range(half))
    if slots % 2:
        grid[half] = singles.pop(0)
    for first, second in zip(singles[::2], singles[1::2]):
        index = min(free, key=lambda item: (distance(item), item))
        free.remove(index)
        put(index, first, second)

    # FILLER DUMMIES AT THE ROW ENDS, THEN EACH LABEL SPREAD OVER WHAT IS LEFT, FEWEST FIRST
    for _ in range(filler // 2):
        put(free.pop(0), dummy, dummy)
    for label in labels[:-1]:
        pairs = counts[label] // 2
        if not pairs:
            continue
        # an odd count keeps one unit at or near the centre, so its pairs space out around it
        share = 2 * pairs + counts[label] % 2
        picks = [free[(2 * step + 1) * len(free) // share] for step in range(pairs)]
        assert len(set(picks)) == pairs
        for index in picks:
            free.remove(index)
            put(index, label, label)
    assert len(free) == counts[labels[-1]] // 2
    for index in free:
        put(index, labels[-1], labels[-1])
    return [[dummy] + grid[index * columns:(index + 1) * columns] + [dummy] for index in range(rows)]


def centroid_offset(pattern, label) -> tuple:
    """Centroid of a label less the array's centre, in unit pitches along the rows and in row pitches."""
    places = [(x, y) for y, units in enumerate(pattern) for x, name in enumerate(units) if name == label]
    if not places:
        raise MirrorError(f"{label}: not in the pattern")
    width = max(len(units) for units in pattern)
    return (sum(x for x, _ in places) / len(places) - (width - 1) / 2,
            sum(y for _, y in places) / len(places) - (len(pattern) - 1) / 2)


# DRAWING
@dataclass(frozen=True)
class MirrorPorts:
    spines: dict  # net to its Metal1 spine outside the ring
    rails: dict  # net to its Metal2 rails, one a row in its channel
    ring: db.Box  # outer edge of the substrate ring, on the source net
    ring_width: int
    units: dict  # label to the Activ span of each of its units
    gates: dict  # label to the GatPoly over Activ of its units


def _via1(canvas, box, side=MN_END):
    """Via1 array in a crossing; side is the enclosure across a strip that runs on past the crossing."""
    cuts(canvas, "Via1", box.left + side, box.bottom + MN_END, box.right - side, box.top - MN_END, VIA,
         VIA_SPACE, array_space=VIA_SPACE_ARRAY, array_min=3)


def _nets_of(pattern, nets, source, dummy):
    nets = dict(nets)
    nets.setdefault(dummy, (source, source))
    used = []
    for units in pattern:
        for label in units:
            if label not in nets:
                raise MirrorError(f"{label}: no gate and drain nets given")
            if label not in used:
                used.append(label)
    gate_nets, drain_nets = [], []
    for label in nets:
        if label in used:
            gate, drain = nets[label]
            if gate not in gate_nets:
                gate_nets.append(gate)
            if drain != source and drain not in drain_nets:
                drain_nets.append(drain)
    return nets, gate_nets, drain_nets


def draw_mirror(canvas: Canvas, pattern, nets: dict, finger_w: int, gate_l: int, unit_fingers: int,
                source: str = "VSS", right=(), widths=None, ring_width: int = 1000,
                dummy: str = DUMMY) -> MirrorPorts:
    """Rows of `pattern` from the origin up, in nm.

    Each unit has unit_fingers gates over one active per row, its drains in the unit and its sources at both ends,
    shared with the next unit. nets gives each label's (gate, drain); the dummies tie both to source. A source bar
    on Metal2 crosses each row, the gates drop on Metal1 stubs to rails below the row and the drains rise to rails
    above it. Every rail leaves the ring to the Metal1 spine of its net, on the left, or on the right for the nets
    in `right` (the first nearest the ring); the source's rails end on the ring.
    """
    widths = widths or {}
    _count("unit_fingers", unit_fingers, 2)
    if unit_fingers % 2:
        raise MirrorError(f"unit_fingers: {unit_fingers}; units need an even count to share their sources")
    if gate_l < GATE_L_LV:
        raise MirrorError(f"gate length {gate_l} nm is under the {GATE_L_LV} nm of Gat.a1")
    if not pattern or any(not units for units in pattern):
        raise MirrorError("an empty row")
    nets, gate_nets, drain_nets = _nets_of(pattern, nets, source, dummy)

    pitch = gate_l + SD
    unit_pitch = unit_fingers * pitch
    length = max(len(units) for units in pattern)
    width = length * unit_pitch + SD

    # ROW SECTION: STRAP AND PADS BELOW THE ACTIVE, SOURCE BAR OVER IT, RAILS BELOW AND ABOVE
    strap = (-POLY_ENDCAP - STRAP, -POLY_ENDCAP)
    contact_middle = (strap[0] + strap[1]) // 2
    pad = (contact_middle - CONT // 2 - M1_END, contact_middle + CONT // 2 + M1_END)
    try:
        contact_y = row(CONT, CONT_SPACE, CONT_IN_ACT, finger_w - CONT_IN_ACT)
    except ValueError:
        raise MirrorError(f"finger width {finger_w} nm holds no contact") from None
    # on narrow fingers the strip is lengthened about its contacts to hold a via and to meet M1.d
    reach = max(contact_y[-1] + CONT - contact_y[0] + 2 * M1_END, VIA + 2 * MN_END,
                GRID * math.ceil(M1_AREA / STRIP_THIN / GRID))
    strip_low = snap((contact_y[0] + contact_y[-1] + CONT - reach) / 2)
    strip = (strip_low, strip_low + reach)
    if strip[0] - pad[1] < M1_SPACE_WIDE:
        raise MirrorError(f"finger width {finger_w} nm leaves its source strips too short for Via1 and M1.d")
    bar_height = min(BAR, reach)
    bar_low = snap((strip[0] + strip[1] - bar_height) / 2)
    bar = (bar_low, bar_low + bar_height)

    gate_rails, top = {}, pad[0] - RAIL_SPACE
    for net in gate_nets:
        height = widths.get(net, RAIL)
        gate_rails[net] = (top - height, top)
        top -= height + RAIL_SPACE
    drain_rails, bottom = {}, finger_w + DRAIN_GAP
    for net in drain_nets:
        height = widths.get(net, RAIL)
        drain_rails[net] = (bottom, bottom + height)
        bottom += height + RAIL_SPACE
    low = min([low for low, _ in gate_rails.values()] + [pad[0]])
    high = max([high for _, high in drain_rails.values()] + [finger_w + POLY_ENDCAP])
    row_pitch = high - low + ROW_GAP

    # RING FIRST, SO THAT THE SOURCE RAILS KNOW ITS EDGES
    content = db.Box(0, 0, width, len(pattern) * row_pitch - ROW_GAP)
    ring, _ = substrate_ring(canvas, content.enlarged(MARGIN, MARGIN), width=ring_width, source=False)
    ring_sides = [db.Box(ring.left, ring.bottom, ring.left + ring_width, ring.top),
                  db.Box(ring.right - ring_width, ring.bottom, ring.right, ring.top)]

    # SPINES
    spine_x = {}
    edge = {"left": ring.left - SPINE_SPACE, "right": ring.right + SPINE_SPACE}
    used = [net for net in gate_nets + drain_nets if net != source]
    for net in [net for net in used if net not in right] + [net for net in right if net in used]:
        if net in spine_x:
            continue
        spine = widths.get(net, SPINE)
        if net in right:
            spine_x[net] = (edge["right"], edge["right"] + spine)
            edge["right"] += spine + SPINE_SPACE
        else:
            spine_x[net] = (edge["left"] - spine, edge["left"])
            edge["left"] -= spine + SPINE_SPACE

    rails, units, gates = {}, {}, {}

    def rail(net, y_low, y_high):
        if net == source:
            left, right_edge = ring.left, ring.right
        elif net not in spine_x:
            raise MirrorError(f"{net}: no spine")
        elif net in right:
            left, right_edge = 0, spine_x[net][1]
        else:
            left, right_edge = spine_x[net][0], width
        box = canvas.box("Metal2", left, y_low, right_edge, y_high)
        rails.setdefault(net, []).append(box)
        if net == source:
            for side in ring_sides:
                _via1(canvas, box & side)
        return box

    for index, labels in enumerate(pattern):
        base = index * row_pitch - low

        # ACTIVE, SOURCE BAR AND RAILS
        canvas.box("Activ", 0, base, len(labels) * unit_pitch + SD, base + finger_w)
        bar_box = rail(source, base + bar[0], base + bar[1])
        gate_boxes = {net: rail(net, base + y_low, base + y_high) for net, (y_low, y_high) in gate_rails.items()}
        drain_boxes = {net: rail(net, base + y_low, base + y_high) for net, (y_low, y_high) in drain_rails.items()}

        for position, label in enumerate(labels):
            gate_net, drain_net = nets[label]
            first = position * unit_fingers
            lefts = [SD + (first + finger) * pitch for finger in range(unit_fingers)]
            centres = [(first + strip_index) * pitch + SD // 2 for strip_index in range(unit_fingers + 1)]
            units.setdefault(label, []).append(db.Box(centres[0], base, centres[-1], base + finger_w))

            # GATES AND THEIR STRAP, ONE CONTACT OVER EACH
            for left in lefts:
                gate = canvas.box("GatPoly", left, base + strap[0], left + gate_l, base + finger_w + POLY_ENDCAP)
                gates.setdefault(label, []).append(gate & db.Box(gate.left, base, gate.right, base + finger_w))
            xs = [left + gate_l // 2 for left in lefts]
            strap_left = min(lefts[0], xs[0] - CONT // 2 - CONT_IN_POLY)
            strap_right = max(lefts[-1] + gate_l, xs[-1] + CONT // 2 + CONT_IN_POLY)
            canvas.box("GatPoly", strap_left, base + strap[0], strap_right, base + strap[1])
            for x in xs:
                canvas.box("Cont", x - CONT // 2, base + contact_middle - CONT // 2, x + CONT // 2,
                           base + contact_middle + CONT // 2)
            canvas.box("Metal1", xs[0] - CONT // 2 - M1_END, base + pad[0], xs[-1] + CONT // 2 + M1_END,
                       base + pad[1])

            # GATE STUB DOWN TO ITS RAIL
            middle = centres[unit_fingers // 2]
            target = gate_boxes[gate_net]
            stub = canvas.box("Metal1", middle - STUB // 2, target.bottom, middle + STUB // 2, base + pad[0])
            _via1(canvas, stub & target)

            # DIFFUSION STRIPS: SOURCES AND THE DUMMIES' DRAINS ON THE BAR, DRAINS UP TO THEIR RAIL
            for strip_index, x in enumerate(centres):
                if strip_index == 0 and position:
                    continue  # shared with the unit before
                drain = strip_index % 2 == 1
                for y in contact_y:
                    canvas.box("Cont", x - CONT // 2, base + y, x + CONT // 2, base + y + CONT)
                if drain and drain_net != source:
                    target = drain_boxes[drain_net]
                    line = canvas.box("Metal1", x - STRIP_THIN // 2, base + strip[0], x + STRIP_THIN // 2,
                                      target.top)
                    _via1(canvas, line & target, (STRIP_THIN - VIA) // 2)
                else:
                    line = canvas.box("Metal1", x - STRIP_THIN // 2, base + strip[0], x + STRIP_THIN // 2,
                                      base + strip[1])
                    _via1(canvas, line & bar_box, (STRIP_THIN - VIA) // 2)

    # SPINES ACROSS THEIR RAILS
    spines = {}
    for net, (left, right_edge) in spine_x.items():
        boxes = rails[net]
        spine = canvas.box("Metal1", left, min(box.bottom for box in boxes), right_edge,
                           max(box.top for box in boxes))
        for box in boxes:
            _via1(canvas, box & spine)
        spines[net] = spine
    return MirrorPorts(spines=spines, rails=rails, ring=ring, ring_width=ring_width, units=units, gates=gates)
