"""pa35_bias: the common-centroid mirror, the cascoded clamp of the switch gate, its MIM and the two rppd resistors."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cells import BiasCell, BiasResistor
from .driver import DriverLayoutError, Parts, mim_group, put
from .mirror import centroid_offset, centroid_rows, draw_mirror
from .mos import RING, draw_mos
from .output import tv2_array
from .rppd import draw_rppd
from .tech import MN_END, TM1_SPACE, TM2_SPACE, VIA, VIA_SPACE, VIA_SPACE_ARRAY, Canvas, cuts, new_layout, nm, stack

NETS = {"R": ("IBIAS", "IBIAS"), "C": ("VC", "X")}  # label: (gate, drain)
X_WIDTH = 1500  # X rails and spine; the clamp current of the switch gate runs here
MIRROR_RING = 1000
LANDING = 2500  # Metal1 or Metal2 to TopMetal2 under a pin
GAP = 1000
ROUTE = 600  # Metal1 from XRC to the VC spine
RPPD_GAP = 600  # between the two resistor outlines
VSS_RAIL = 2000  # Metal5 along the bottom of both rings
LINK = 500  # overlap of a Metal1 or Metal2 link onto a landing

FLOATS = ("finger_w_um", "l_um", "cascode_finger_w_um", "cascode_l_um", "driver_r_w_um", "driver_r_l_um",
          "clamp_r_w_um", "clamp_r_l_um", "clamp_c_side_um")
INTEGERS = ("unit_fingers", "reference_units", "clamp_units", "cascode_fingers", "rows", "clamp_c_plates")


class BiasLayoutError(ValueError):
    pass


def bias_cell(values: dict) -> BiasCell:
    """The cell from the [bias] table of bias.toml; a missing or wrongly typed field is refused by name."""
    if not isinstance(values, dict):
        raise BiasLayoutError(f"[bias] is not a table: {values!r}")
    for key in FLOATS + INTEGERS:
        if key not in values:
            raise BiasLayoutError(f"[bias] {key} is missing")
        value = values[key]
        if key in INTEGERS and (isinstance(value, bool) or not isinstance(value, int)):
            raise BiasLayoutError(f"[bias] {key} must be a whole number, not {value!r}")
        if key in FLOATS and (isinstance(value, bool) or not isinstance(value, (int, float))
                              or not math.isfinite(value)):
            raise BiasLayoutError(f"[bias] {key} must be a number, not {value!r}")
    try:
        return BiasCell(finger_w_um=float(values["finger_w_um"]), l_um=float(values["l_um"]),
                        unit_fingers=values["unit_fingers"], reference_units=values["reference_units"],
                        clamp_units=values["clamp_units"],
                        cascode_finger_w_um=float(values["cascode_finger_w_um"]),
                        cascode_fingers=values["cascode_fingers"], cascode_l_um=float(values["cascode_l_um"]),
                        driver_r=BiasResistor(float(values["driver_r_w_um"]), float(values["driver_r_l_um"])),
                        clamp_r=BiasResistor(float(values["clamp_r_w_um"]), float(values["clamp_r_l_um"])),
                        rows=values["rows"],
                        clamp_c=(values["clamp_c_plates"], float(values["clamp_c_side_um"])))
    except ValueError as error:
        raise BiasLayoutError(f"[bias] {error}") from None


@dataclass(frozen=True)
class BiasReport:
    pattern: list  # labels row by row, dummies included
    offsets: dict  # label to its centroid less the array's centre (unit pitches, row pitches)
    box: db.Box
    units: dict  # label to the Activ span of each unit
    gates: dict  # label to the GatPoly over Activ of its units
    ring: db.Box  # the mirror's guard ring
    ring_width: int

    @property
    def area_um2(self):
        return self.box.width() * self.box.height() / 1e6


def _via1(canvas, box):
    cuts(canvas, "Via1", box.left + MN_END, box.bottom + MN_END, box.right - MN_END, box.top - MN_END, VIA,
         VIA_SPACE, array_space=VIA_SPACE_ARRAY, array_min=3)


def _um(part, value):
    try:
        return nm(value)
    except ValueError as error:
        raise BiasLayoutError(f"{part}: {error}") from None


def _rppd_ports(part, resistor):
    """Heads and outline of the resistor drawn at the origin, to place it by."""
    layout = new_layout()
    try:
        return draw_rppd(Canvas(layout, layout.create_cell("rppd")), resistor, 0, 0)
    except ValueError as error:
        raise BiasLayoutError(f"{part}: {error}") from None


def draw_bias(cell: BiasCell) -> db.Layout:
    return build(cell)[0]


def build(cell: BiasCell):
    """The layout and its report: mirror at the origin, cascode right of it, both resistors above, the clamp's MIM
    left of everything."""
    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)
    plates = cell.clamp_c[0] > 0
    finger_w = _um("mirror", cell.finger_w_um)
    gate_l = _um("mirror", cell.l_um)

    # MIRROR, ITS IBIAS SPINE LEFT AND VC AND X RIGHT
    try:
        pattern = centroid_rows({"R": cell.reference_units, "C": cell.clamp_units}, cell.rows)
        mirror = draw_mirror(canvas, pattern, NETS, finger_w, gate_l, cell.unit_fingers, right=("VC", "X"),
                             widths={"X": X_WIDTH}, ring_width=MIRROR_RING)
    except (AssertionError, ValueError) as error:
        raise BiasLayoutError(f"mirror: {error or 'the generator refuses it'}") from None
    ring = mirror.ring
    ibias, vc, x_spine = (mirror.spines[net] for net in ("IBIAS", "VC", "X"))

    # CASCODE, MIRRORED SO THAT ITS GATE LEAVES ON THE RIGHT; RING BOTTOMS LEVEL
    part = layout.create_cell(f"{cell.name}_cascode")
    try:
        mos = draw_mos(Canvas(layout, part), cell.cascode_fingers, _um("XK", cell.cascode_finger_w_um),
                       _um("XK", cell.cascode_l_um), thick=True, tied=False)
    except (AssertionError, ValueError) as error:
        raise BiasLayoutError(f"XK: sg13_hv_nmos {cell.cascode_fingers} x {cell.cascode_finger_w_um} um at "
                              f"{cell.cascode_l_um} um: {error or 'the generator refuses it'}") from None
    trans = db.Trans(db.Trans.M90, db.Vector(x_spine.right + GAP + mos.ring.right, ring.bottom - mos.ring.bottom))
    top.insert(db.CellInstArray(part.cell_index(), trans))
    cascode_ring, source, drain, gate = (box.transformed(trans) for box in (mos.ring, mos.source, mos.drain,
                                                                             mos.gate))

    # X: THE SPINE ONTO THE CASCODE'S SOURCE BUS
    x_bar = canvas.box("Metal2", x_spine.left, source.bottom, source.center().x, source.top)
    x_spine = canvas.box("Metal1", x_spine.left, min(x_spine.bottom, x_bar.bottom), x_spine.right,
                         max(x_spine.top, x_bar.top))
    _via1(canvas, x_bar & x_spine)
    canvas.label("Metal2", "X", x_bar.center().x, x_bar.center().y)

    # G: THE CASCODE'S DRAIN BUS UP TO TOPMETAL2
    canvas.box("Metal2", drain.left, drain.bottom, drain.right, drain.top)
    try:
        _stack_to_top(canvas, drain, 2)
    except ValueError as error:
        raise BiasLayoutError(f"XK: drain bus {drain.width()} by {drain.height()} nm: {error}") from None
    canvas.pin("TopMetal2", "G", drain)

    # VDD: THE GATE STUB OUT TO A LANDING RIGHT OF THE RING
    middle = gate.center().y
    vdd_left = max(cascode_ring.right + GAP, drain.right + TM2_SPACE)
    vdd = db.Box(vdd_left, middle - LANDING // 2, vdd_left + LANDING, middle + LANDING // 2)
    canvas.box("Metal2", gate.left, gate.bottom, vdd.left + LINK, gate.top)
    _stack_to_top(canvas, vdd, 2)
    canvas.pin("TopMetal2", "VDD", vdd)

    # VSS: BOTH RINGS' BOTTOM SIDES UP TO ONE METAL5 RAIL
    for outer, width in ((ring, MIRROR_RING), (cascode_ring, RING)):
        stack(canvas, db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width), 1, 5)
    rail = canvas.box("Metal5", ring.left, ring.bottom, cascode_ring.right, ring.bottom + VSS_RAIL)
    canvas.pin("Metal5", "VSS", db.Box(rail.left, rail.bottom, rail.left + LANDING, rail.top))

    # RESISTORS ABOVE EVERYTHING, FIRST HEADS OVER THE IBIAS SPINE; XRC LOW SO THAT VC DROPS STRAIGHT DOWN
    # the channel is widened to a landing when VC has to rise to the MIM's TopMetal1
    channel = max(ring.top, cascode_ring.top, vdd.top) + GAP
    lane = LANDING if plates else ROUTE
    xrc_local = _rppd_ports("XRC", cell.clamp_r)
    xrb_local = _rppd_ports("XRB", cell.driver_r)
    left = ibias.center().x - xrc_local.first.center().x
    xrc = draw_rppd(canvas, cell.clamp_r, left, channel + lane + GAP)
    xrb_bottom = xrc.outline.top + RPPD_GAP
    left = ibias.center().x - xrb_local.first.center().x
    xrb = draw_rppd(canvas, cell.driver_r, left, xrb_bottom)

    # IBIAS: A COLUMN OVER BOTH FIRST HEADS DOWN TO THE SPINE, A LANDING LEFT OF THEM
    heads = xrc.first + xrb.first
    canvas.box("Metal1", heads.left, ibias.top - ROUTE, heads.right, heads.top)
    outlines = xrc.outline + xrb.outline
    ibias_landing = db.Box(outlines.left - GAP - LANDING, xrb.outline.bottom, outlines.left - GAP,
                           xrb.outline.bottom + LANDING)
    canvas.box("Metal1", ibias_landing.right - LINK, xrb.first.bottom, xrb.first.right, xrb.first.top)
    canvas.box("Metal1", ibias_landing.left, ibias_landing.bottom, ibias_landing.right, ibias_landing.top)
    _stack_to_top(canvas, ibias_landing, 1, top_metal=1)
    canvas.pin("TopMetal1", "IBIAS", ibias_landing)

    # VC: XRC'S SECOND HEAD DOWN TO THE CHANNEL AND OVER TO THE SPINE
    second = xrc.second
    canvas.box("Metal1", vc.left, vc.bottom, vc.right, channel + ROUTE)
    canvas.box("Metal1", min(vc.left, second.left), channel, max(vc.right, second.right), channel + ROUTE)
    canvas.box("Metal1", second.left, channel, second.right, second.top)
    canvas.label("Metal1", "VC", vc.center().x, vc.center().y)

    # VB: XRB'S SECOND HEAD OUT TO A LANDING ON ITS RIGHT
    vb = db.Box(xrb.outline.right + GAP, xrb.outline.bottom, xrb.outline.right + GAP + LANDING,
                xrb.outline.bottom + LANDING)
    canvas.box("Metal1", xrb.second.left, xrb.second.bottom, vb.left + LINK, xrb.second.top)
    canvas.box("Metal1", vb.left, vb.bottom, vb.right, vb.top)
    _stack_to_top(canvas, vb, 1, top_metal=1)
    canvas.pin("TopMetal1", "VB", vb)

    # CLAMP MIM: LEFT OF EVERYTHING, ITS BOTTOM LEVEL WITH THE VSS RAIL
    if plates:
        vc_landing = db.Box(vc.center().x - LANDING // 2, channel, vc.center().x + LANDING // 2, channel + LANDING)
        _stack_to_top(canvas, vc_landing, 1, top_metal=1)
        bar_right = top.bbox().left - TM1_SPACE - LANDING + LINK
        columns = _clamp_columns(cell.clamp_c, top.bbox(), bar_right, ring.bottom)
        parts = Parts(layout, top)
        group = mim_group(parts, cell.clamp_c, "XCC", columns)
        left = bar_right - (group.bars[0].right - group.box.left)
        bars, bottoms, _ = put(parts, group, left, ring.bottom + group.box.height())

        # VC: A TOPMETAL1 STRAP FROM THE LANDING, A RISER UP THE BLOCK'S RIGHT SIDE TO ITS TOP BAR
        riser = canvas.box("TopMetal1", bar_right - LINK, min(channel, bars[0].bottom), bar_right - LINK + LANDING,
                           max(bars[0].top, channel + LANDING))
        canvas.box("TopMetal1", riser.left, channel, vc_landing.right, channel + LANDING)

        # VSS: THE RAIL ON TO THE LOWEST BOTTOM PLATE
        canvas.box("Metal5", bottoms[-1].right - LINK, ring.bottom, ring.left + LINK, ring.bottom + VSS_RAIL)

    top.flatten(-1, True)
    offsets = {label: centroid_offset(pattern, label) for label in NETS}
    return layout, BiasReport(pattern, offsets, top.bbox(), mirror.units, mirror.gates, ring, mirror.ring_width)


def _clamp_columns(plates, frame, bar_right, bottom):
    """Plates a row of the clamp's MIM block that give the least cell; the fewest rows on a tie."""
    best = None
    for columns in range(plates[0], 0, -1):
        layout = new_layout()
        try:
            group = mim_group(Parts(layout, layout.create_cell("probe")), plates, "XCC", columns)
        except DriverLayoutError as error:
            raise BiasLayoutError(str(error)) from None
        box = group.box.moved(db.Vector(bar_right - group.bars[0].right, bottom - group.box.bottom))
        area = (frame + box).area()
        if best is None or area < best[0]:
            best = (area, columns)
    return best[1]


def _stack_to_top(canvas, box, low, top_metal=2):
    """Metal(low) up to TopMetal1, and on to TopMetal2 when top_metal is 2."""
    stack(canvas, box, low, 6)
    if top_metal == 2:
        canvas.box("TopMetal2", box.left, box.bottom, box.right, box.top)
        tv2_array(canvas, box)


def write(cell: BiasCell, folder: Path) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    draw_bias(cell).write(str(path))
    return path
