"""cap_cmim plates drawn from layers: MIM over a shared Metal5 bottom plate, Vmim under a TopMetal1 top plate."""

from dataclasses import dataclass

import klayout.db as db

from .tech import (M5_OVER_MIM, MIM_OVER_TV1, MIM_SPACE, MIM_WIDTH, TM1_OVER_TV1, TM1_SPACE, TM1_WIDTH, TV1,
                   VMIM_PITCH, Canvas, row)


@dataclass(frozen=True)
class MimPorts:
    plates: list  # TopMetal1 over each MIM
    mims: list
    bottom: db.Box  # Metal5 around every plate


def plate_pitch(side):
    top = top_plate(db.Box(0, 0, side, side))
    return max(side + MIM_SPACE, top.width() + TM1_SPACE)


def top_plate(mim: db.Box):
    """TopMetal1 over a MIM: the plate itself, grown where the Vmim array needs TV1.d."""
    cuts = vmim_cuts(mim)
    plate = db.Box(mim)
    for x, y in cuts:
        plate += db.Box(x, y, x + TV1, y + TV1).enlarged(TM1_OVER_TV1, TM1_OVER_TV1)
    if plate.width() < TM1_WIDTH or plate.height() < TM1_WIDTH:
        grow_x = -(-max(0, TM1_WIDTH - plate.width()) // 10) * 5
        grow_y = -(-max(0, TM1_WIDTH - plate.height()) // 10) * 5
        plate = plate.enlarged(grow_x, grow_y)
    return plate


def vmim_cuts(mim: db.Box):
    space = VMIM_PITCH - TV1
    xs = row(TV1, space, mim.left + MIM_OVER_TV1, mim.right - MIM_OVER_TV1)
    ys = row(TV1, space, mim.bottom + MIM_OVER_TV1, mim.top - MIM_OVER_TV1)
    return [(x, y) for x in xs for y in ys]


def draw_mim(canvas: Canvas, left: int, bottom: int, side: int, units: int) -> MimPorts:
    """units square plates of `side` in one row, lower left MIM corner at (left, bottom)."""
    if units < 1:
        raise ValueError(f"a MIM array needs at least one plate, not {units}")
    if side < MIM_WIDTH:
        raise ValueError(f"MIM side {side} nm is under the {MIM_WIDTH} nm of MIM.a")
    pitch = plate_pitch(side)
    plates, mims = [], []
    for index in range(units):
        x = left + index * pitch
        mim = canvas.box("MIM", x, bottom, x + side, bottom + side)
        for cut_x, cut_y in vmim_cuts(mim):
            canvas.box("Vmim", cut_x, cut_y, cut_x + TV1, cut_y + TV1)
        top = top_plate(mim)
        plates.append(canvas.box("TopMetal1", top.left, top.bottom, top.right, top.top))
        mims.append(mim)
    outline = db.Box(left, bottom, mims[-1].right, bottom + side).enlarged(M5_OVER_MIM, M5_OVER_MIM)
    bottom_plate = canvas.box("Metal5", outline.left, outline.bottom, outline.right, outline.top)
    return MimPorts(plates=plates, mims=mims, bottom=bottom_plate)
