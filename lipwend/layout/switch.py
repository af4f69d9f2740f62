"""pa35_switch: the class-E switch with its shunt MIM from drain to VSS."""

from dataclasses import replace
from pathlib import Path

import klayout.db as db

from ..cells import CMIM_MIN_UM, SwitchCell
from .mim import draw_mim
from .mos import draw_mos
from .tech import M5_OVER_MIM, MN_SPACE_WIDE, TM1_SPACE_MIM, Canvas, new_layout, nm, stack

PIN = 1000  # pin box edge
RISER = 2400  # drain stack from Metal2 to TopMetal1 beside the ring
CLEARANCE = 400  # drain pad kept clear of the MIM's top edge beyond MIM.e
LANDING = 8000  # least TopMetal1 on the drain for the TopVia2 array above it


def draw_switch(cell: SwitchCell) -> db.Layout:
    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)
    mos = draw_mos(canvas, cell.fingers, nm(cell.finger_w_um), nm(cell.l_um), thick=True)
    ring, drain, source = mos.ring, mos.drain, mos.source

    # SHUNT MIM: DRAIN OUT OVER THE RING ON METAL2, UP TO TOPMETAL1, PLATES BELOW, BOTTOM PLATE ON THE RING
    if cell.mim_units:
        riser = db.Box(ring.right + MN_SPACE_WIDE, drain.top - RISER, ring.right + MN_SPACE_WIDE + RISER, drain.top)
        canvas.box("Metal2", drain.right, riser.bottom, riser.right, riser.top)
        stack(canvas, riser, 2, 6)
        side = nm(cell.mim_unit_um)
        mim_top = riser.bottom - TM1_SPACE_MIM - CLEARANCE
        mim = draw_mim(canvas, ring.right + M5_OVER_MIM, mim_top - side, side, cell.mim_units)
        if riser.bottom - mim.bottom.top < MN_SPACE_WIDE:
            raise ValueError("the MIM's bottom plate reaches the drain riser")
        tap = db.Box(ring.right - mos.ring_width, mim.bottom.bottom, ring.right, mim.bottom.top)
        if tap.bottom < source.top:
            raise ValueError(f"{cell.mim_units} MIM plates of {cell.mim_unit_um} um do not fit beside the ring")
        stack(canvas, tap, 1, 5)
        for plate in mim.plates:
            canvas.box("TopMetal1", plate.left, plate.bottom, plate.right, riser.top)
        canvas.box("TopMetal1", riser.left, riser.bottom, mim.plates[-1].right, riser.top)
        # a trim plate leaves too little TopMetal1 for the landing, so a pad grows right and up over the riser
        if mim.plates[-1].right - riser.left < LANDING:
            canvas.box("TopMetal1", riser.left, riser.bottom, riser.left + LANDING, riser.top + LANDING - RISER)

    # PINS
    gate = mos.gate
    centre = drain.center().x
    canvas.pin("Metal2", "G", db.Box(gate.left, gate.bottom, gate.left + PIN, gate.top))
    canvas.pin("Metal2", "D", db.Box(centre - PIN // 2, drain.bottom, centre + PIN // 2, drain.top))
    canvas.pin("Metal2", "VSS", db.Box(centre - PIN // 2, source.bottom, centre + PIN // 2, source.top))
    return layout


def plate_side_max_um(cell: SwitchCell, grid_um=0.01) -> float:
    """Largest square MIM plate that fits beside the ring of this device, by drawing it."""
    def fits(side_um):
        try:
            draw_switch(replace(cell, mim_unit_um=side_um, mim_units=1))
        except ValueError as error:
            if "do not fit" not in str(error):
                raise
            return False
        return True

    low, high = round(CMIM_MIN_UM / grid_um), round(2 * cell.finger_w_um / grid_um) + 1
    if not fits(low * grid_um):
        raise ValueError(f"no MIM plate fits beside the ring of {cell.finger_w_um} um fingers")
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if fits(middle * grid_um) else (low, middle)
    return round(low * grid_um, 2)


def write(cell: SwitchCell, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    draw_switch(cell).write(str(path))
    return path
