"""Multi-finger NMOS drawn from layers: shared diffusions, gate straps on both sides, substrate ring."""

from dataclasses import dataclass

import klayout.db as db

from .tech import (ACT_SD_EXT, CONT, CONT_ACT_POLY, CONT_IN_ACT, CONT_IN_POLY, CONT_POLY_ACT, CONT_SPACE,
                   GATE_L_HV, GATE_L_LV, M1_END, M1_OVER_VIA, M1_SPACE, M1_SPACE_WIDE, M1_WIDTH, MN_END, MN_SPACE,
                   MN_SPACE_WIDE, POLY_ENDCAP, PSD_OVER_PACT, PSD_SPACE_LVGATE, PSD_SPACE_NACT, TGO_OVER_ACT,
                   TGO_OVER_GATE, TGO_SPACE_ACT, VIA, VIA_SPACE, VIA_SPACE_ARRAY, Canvas, cuts, row, stack)

SD = CONT + 2 * CONT_ACT_POLY  # diffusion length between gates, the least that holds a contact
STRIP = M1_WIDTH  # Metal1 over a diffusion
STRAP = 300  # poly strap height
ISLAND = (300, 310)  # Metal1 under each gate via, M1.d
GATE_BUS = 310  # Metal2 gate bus height
GATE_SIDE = 400  # Metal2 gate columns beyond the diffusion ends
BUS = 3000  # drain and source buses, Metal1 and Metal2
DRAIN_OFFSET = 1000  # drain bus beyond the Metal2 gate bus, for low drain-gate coupling
DRAIN_CLEAR = 1000  # drain bus to ring, for low drain-source coupling
RING = 400  # substrate ring width on three sides; the fourth is the source bus
TGO_MARGIN = 60

CONT_SPACE_ARRAY = 200  # Cnt.b1


@dataclass(frozen=True)
class MosPorts:
    drain: db.Box  # Metal1 and Metal2 bus over the drain ends
    source: db.Box  # Metal1 and Metal2 bus, the bottom of the ring
    gate: db.Box  # Metal2 stub out of the left side
    ring: db.Box  # outer edge of the substrate ring
    ring_width: int


@dataclass(frozen=True)
class Finger:
    """One gate finger as Magic extracts it: each diffusion shared equally by the gates beside it."""

    drain_left: bool
    area_d: float  # m2
    perim_d: float  # m
    area_s: float
    perim_s: float


def fingers_of(fingers: int, finger_w: int, sd: int = SD):
    """Per-finger drain and source area and perimeter of the drawn device, sources at both ends."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers must be even and at least 2, not {fingers}")
    area = sd * finger_w * 1e-18
    perim = 2 * (sd + finger_w) * 1e-9
    result = []
    for index in range(fingers):
        share = [1.0 if strip in (0, fingers) else 0.5 for strip in (index, index + 1)]
        drain_left = index % 2 == 1
        drain, source = (0, 1) if drain_left else (1, 0)
        result.append(Finger(drain_left=drain_left, area_d=area * share[drain], perim_d=perim * share[drain],
                             area_s=area * share[source], perim_s=perim * share[source]))
    return result


def substrate_ring(canvas: Canvas, inner: db.Box, width: int = RING, source: bool = True):
    """Substrate ring around `inner`; with source, its bottom side is the source bus on Metal1 and Metal2."""
    bottom = BUS if source else width
    outer = db.Box(inner.left - width, inner.bottom - bottom, inner.right + width, inner.top + width)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        canvas.box("Activ", side.left, side.bottom, side.right, side.top)
        canvas.box("Metal1", side.left, side.bottom, side.right, side.top)
    for side in sides[:2]:
        cuts(canvas, "Cont", side.left + CONT_IN_ACT, side.bottom + CONT_IN_ACT, side.right - CONT_IN_ACT,
             side.top - CONT_IN_ACT, CONT, CONT_SPACE, array_space=CONT_SPACE_ARRAY, array_min=4)
    for side in sides[2:]:
        cuts(canvas, "Cont", side.left + CONT_IN_ACT, side.bottom + CONT_SPACE, side.right - CONT_IN_ACT,
             side.top - CONT_SPACE, CONT, CONT_SPACE, array_space=CONT_SPACE_ARRAY, array_min=4)
    psd = db.Region(outer.enlarged(PSD_OVER_PACT, PSD_OVER_PACT))
    psd -= db.Region(inner.enlarged(-PSD_OVER_PACT, -PSD_OVER_PACT))
    canvas.cell.shapes(canvas.index["pSD"]).insert(psd)
    if source:
        stack(canvas, sides[0], 1, 2)
    return outer, sides[0]


def draw_mos(canvas: Canvas, fingers: int, finger_w: int, gate_l: int, thick=True, tied=True) -> MosPorts:
    """With tied False the sources join a bus of their own inside the ring (thick path only)."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers must be even and at least 2, not {fingers}")
    if not (thick or tied):
        raise ValueError("a source off the substrate ring is drawn on the thick-oxide path only")
    if thick and gate_l < GATE_L_HV:
        raise ValueError(f"thick-oxide gate length {gate_l} nm is under the {GATE_L_HV} nm of Gat.a3")
    if not thick:
        return _draw_thin(canvas, fingers, finger_w, gate_l)
    pitch = gate_l + SD
    width = fingers * pitch + SD
    centres = [index * pitch + SD // 2 for index in range(fingers + 1)]
    gate_left = [SD + index * pitch for index in range(fingers)]
    assert SD >= ACT_SD_EXT
    assert pitch // 2 - STRIP // 2 - ISLAND[0] // 2 >= M1_SPACE

    # ACTIVE AND GATES
    canvas.box("Activ", 0, 0, width, finger_w)
    strap_low = -POLY_ENDCAP - STRAP
    strap_high = finger_w + POLY_ENDCAP + STRAP
    for left in gate_left:
        canvas.box("GatPoly", left, strap_low, left + gate_l, strap_high)
    if thick:
        tgo_x = TGO_OVER_ACT + TGO_MARGIN
        tgo_y = max(TGO_OVER_GATE, POLY_ENDCAP + STRAP) + TGO_MARGIN
        canvas.box("ThickGateOx", -tgo_x, -tgo_y, width + tgo_x, finger_w + tgo_y)
    else:
        tgo_x = tgo_y = 0

    # GATE STRAPS, ISLANDS AND METAL2 BUSES
    assert POLY_ENDCAP + CONT_IN_POLY >= CONT_POLY_ACT
    buses = []
    for bottom in (strap_low, finger_w + POLY_ENDCAP):
        canvas.box("GatPoly", gate_left[0], bottom, gate_left[-1] + gate_l, bottom + STRAP)
        middle = bottom + STRAP // 2
        for left in gate_left:
            x = left + gate_l // 2
            canvas.box("Cont", x - CONT // 2, middle - CONT // 2, x + CONT // 2, middle + CONT // 2)
            canvas.box("Metal1", x - ISLAND[0] // 2, middle - ISLAND[1] // 2, x + ISLAND[0] // 2,
                       middle + ISLAND[1] // 2)
            canvas.box("Via1", x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2)
        if bottom < 0:
            buses.append(db.Box(0, middle + ISLAND[1] // 2 - GATE_BUS, 0, middle + ISLAND[1] // 2))
        else:
            buses.append(db.Box(0, middle - ISLAND[1] // 2, 0, middle - ISLAND[1] // 2 + GATE_BUS))
    side_left = -GATE_SIDE - tgo_x
    side_right = width + tgo_x + GATE_SIDE
    for bus in buses:
        canvas.box("Metal2", side_left, bus.bottom, side_right, bus.top)
    canvas.box("Metal2", side_left, buses[0].bottom, side_left + GATE_SIDE, buses[1].top)
    canvas.box("Metal2", side_right - GATE_SIDE, buses[0].bottom, side_right, buses[1].top)
    island_top = finger_w + POLY_ENDCAP + STRAP // 2 + ISLAND[1] // 2
    island_bottom = strap_low + STRAP // 2 - ISLAND[1] // 2

    # RING OUTLINE, THE SOURCE BUS AT THE BOTTOM
    drain_low = max(island_top + M1_SPACE_WIDE, buses[1].top + DRAIN_OFFSET)
    drain_high = drain_low + BUS
    # the ring takes Metal2 stacks later, so the gate columns keep clear of it
    inner_x = min(-tgo_x - TGO_SPACE_ACT, -PSD_SPACE_NACT - PSD_OVER_PACT, side_left - MN_SPACE_WIDE)
    inner_bottom = min(island_bottom - M1_SPACE_WIDE, -tgo_y - TGO_SPACE_ACT, buses[0].bottom - MN_SPACE_WIDE)
    inner = db.Box(inner_x, inner_bottom, width - inner_x, drain_high + DRAIN_CLEAR)
    if tied:
        outer, source = substrate_ring(canvas, inner)
    else:
        source = db.Box(centres[0] - STRIP // 2, inner_bottom - BUS, centres[-1] + STRIP // 2, inner_bottom)
        stack(canvas, source, 1, 2)
        inner = db.Box(inner.left, source.bottom - DRAIN_CLEAR, inner.right, inner.top)
        outer, _ = substrate_ring(canvas, inner, source=False)

    # DIFFUSION STRIPS: DRAINS UP TO THEIR BUS, SOURCES DOWN TO THEIR BUS
    contact_y = row(CONT, CONT_SPACE, CONT_IN_ACT, finger_w - CONT_IN_ACT)
    strip_low = contact_y[0] - M1_END
    strip_high = contact_y[-1] + CONT + M1_END
    for index, centre in enumerate(centres):
        for y in contact_y:
            canvas.box("Cont", centre - CONT // 2, y, centre + CONT // 2, y + CONT)
        if index % 2:
            canvas.box("Metal1", centre - STRIP // 2, strip_low, centre + STRIP // 2, drain_high)
        else:
            canvas.box("Metal1", centre - STRIP // 2, inner_bottom, centre + STRIP // 2, strip_high)
    drain = db.Box(centres[1] - STRIP // 2, drain_low, centres[-2] + STRIP // 2, drain_high)
    if drain.width() < BUS:
        drain = drain.enlarged((BUS - drain.width()) // 2, 0)
    stack(canvas, drain, 1, 2)

    # GATE OUT OF THE LEFT SIDE
    middle = finger_w // 2
    gate = canvas.box("Metal2", outer.left - 2 * RING, middle - GATE_BUS, side_left + GATE_SIDE, middle + GATE_BUS)
    return MosPorts(drain=drain, source=source, gate=gate, ring=outer, ring_width=RING)


# THIN OXIDE
# At the 0.51 um pitch of a 0.13 um gate no Metal1 strip passes a gate via island, so the gates join on
# Metal1 bars round the device and the diffusions leave on Metal2 strips over the bars.
STRIP_THIN = VIA + 2 * M1_OVER_VIA  # Metal1 over a diffusion, wide enough for Via1
STRIP_M2 = 280  # Metal2 over a diffusion
GATE_BAR = 400  # Metal1 gate bar height, outward from the strap's contacts
GATE_COLUMN = 700  # Metal1 gate columns beyond the diffusion ends, two vias wide


def _draw_thin(canvas: Canvas, fingers: int, finger_w: int, gate_l: int) -> MosPorts:
    if gate_l < GATE_L_LV:
        raise ValueError(f"thin-oxide gate length {gate_l} nm is under the {GATE_L_LV} nm of Gat.a1")
    pitch = gate_l + SD
    width = fingers * pitch + SD
    centres = [index * pitch + SD // 2 for index in range(fingers + 1)]
    gate_left = [SD + index * pitch for index in range(fingers)]
    gate_x = [left + gate_l // 2 for left in gate_left]
    assert pitch - STRIP_M2 >= MN_SPACE and pitch - STRIP_THIN >= M1_SPACE and pitch - CONT >= CONT_SPACE

    # ACTIVE AND GATES
    canvas.box("Activ", 0, 0, width, finger_w)
    strap_low = -POLY_ENDCAP - STRAP
    strap_high = finger_w + POLY_ENDCAP + STRAP
    for left in gate_left:
        canvas.box("GatPoly", left, strap_low, left + gate_l, strap_high)

    # GATE STRAPS, A CONTACT OVER EACH GATE, METAL1 BARS AND COLUMNS ROUND THE DEVICE
    assert POLY_ENDCAP + CONT_IN_POLY >= CONT_POLY_ACT
    column_right = centres[0] - STRIP_M2 // 2 - MN_SPACE_WIDE
    column_left = column_right - GATE_COLUMN
    strap_left = min(gate_left[0], gate_x[0] - CONT // 2 - CONT_IN_POLY)
    strap_right = max(gate_left[-1] + gate_l, gate_x[-1] + CONT // 2 + CONT_IN_POLY)
    bars = []
    for bottom in (strap_low, finger_w + POLY_ENDCAP):
        canvas.box("GatPoly", strap_left, bottom, strap_right, bottom + STRAP)
        middle = bottom + STRAP // 2
        for x in gate_x:
            canvas.box("Cont", x - CONT // 2, middle - CONT // 2, x + CONT // 2, middle + CONT // 2)
        if bottom < 0:
            bar_top = middle + CONT // 2 + M1_END
            bars.append(db.Box(column_left, bar_top - GATE_BAR, width - column_left, bar_top))
        else:
            bar_bottom = middle - CONT // 2 - M1_END
            bars.append(db.Box(column_left, bar_bottom, width - column_left, bar_bottom + GATE_BAR))
    for bar in bars:
        canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    canvas.box("Metal1", column_left, bars[0].bottom, column_right, bars[1].top)
    canvas.box("Metal1", width - column_right, bars[0].bottom, width - column_left, bars[1].top)

    # RING OUTLINE, THE SOURCE BUS AT THE BOTTOM
    drain_low = bars[1].top + DRAIN_OFFSET
    drain_high = drain_low + BUS
    inner_x = min(-PSD_SPACE_NACT - PSD_OVER_PACT, column_left - M1_SPACE_WIDE)
    inner_bottom = min(bars[0].bottom - M1_SPACE_WIDE, -PSD_SPACE_LVGATE - PSD_OVER_PACT)
    inner = db.Box(inner_x, inner_bottom, width - inner_x, drain_high + DRAIN_CLEAR)
    outer, source = substrate_ring(canvas, inner)

    # DIFFUSION STRIPS: METAL1 OVER THE ACTIVE, METAL2 TO THE DRAIN BUS OR DOWN TO THE RING
    contact_y = row(CONT, CONT_SPACE, CONT_IN_ACT, finger_w - CONT_IN_ACT)
    strip_low = contact_y[0] - M1_END
    strip_high = contact_y[-1] + CONT + M1_END
    assert bars[1].bottom - strip_high >= M1_SPACE_WIDE and strip_low - bars[0].top >= M1_SPACE_WIDE
    via_y = row(VIA, VIA_SPACE, strip_low + MN_END, strip_high - MN_END)
    for index, centre in enumerate(centres):
        for y in contact_y:
            canvas.box("Cont", centre - CONT // 2, y, centre + CONT // 2, y + CONT)
        canvas.box("Metal1", centre - STRIP_THIN // 2, strip_low, centre + STRIP_THIN // 2, strip_high)
        for y in via_y:
            canvas.box("Via1", centre - VIA // 2, y, centre + VIA // 2, y + VIA)
        if index % 2:
            canvas.box("Metal2", centre - STRIP_M2 // 2, strip_low, centre + STRIP_M2 // 2, drain_high)
        else:
            canvas.box("Metal2", centre - STRIP_M2 // 2, inner.bottom, centre + STRIP_M2 // 2, strip_high)
    drain = db.Box(centres[1] - STRIP_M2 // 2, drain_low, centres[-2] + STRIP_M2 // 2, drain_high)
    if drain.width() < BUS:
        drain = drain.enlarged((BUS - drain.width()) // 2, 0)
    stack(canvas, drain, 1, 2)

    # GATE OUT OF THE LEFT SIDE ON METAL2, THE LEFT COLUMN DOUBLED ON METAL2
    column = canvas.box("Metal2", column_left, bars[0].bottom, column_right, bars[1].top)
    cuts(canvas, "Via1", column.left + MN_END, column.bottom + MN_END, column.right - MN_END, column.top - MN_END,
         VIA, VIA_SPACE, array_space=VIA_SPACE_ARRAY, array_min=3)
    middle = finger_w // 2
    gate = canvas.box("Metal2", outer.left - 2 * RING, middle - GATE_BUS, column_right, middle + GATE_BUS)
    return MosPorts(drain=drain, source=source, gate=gate, ring=outer, ring_width=RING)
