"""Output cells for the floorplan tests; `python3 tests/cases/floorplan/cells.py step_up` floorplans one, draws it to
build/gds and writes its schematic and the switch's to design/pa35."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from lipwend import cells, spiral  # noqa: E402

# pa35's switch and decap at commit 3704621
SWITCH = cells.SwitchCell(l_um=0.45, finger_w_um=10, fingers=90, mim_unit_um=9.59, mim_units=1)
FEED = spiral.Coil(w=11.5, s=2, d=119.93, turns=5)
DECAP = (6, 19.82)


def step_up():
    """Series coil to M, L-match MIM at M, match coil from M to RFOUT.

    The match coil's d is the least that the generator draws at 2 turns of 10 um (70.04 um), not 60 um.
    """
    return cells.OutputCell(switch=SWITCH, feed=FEED, series=spiral.Coil(w=11.5, s=2, d=80, turns=3), decap=DECAP,
                            c0=(3, 16.0), c_match=(2, 15.0), pitch_um=0.0,
                            match=spiral.Coil(w=10, s=2, d=70.1, turns=2))


def no_room():
    """Small coils and a large C0: coil_pitch's pitch leaves C0 no room beside the switch.

    Both d are the least that the generator draws at 3 turns (57.75 and 70.06 um), not 40 um.
    """
    return cells.OutputCell(switch=SWITCH, feed=spiral.Coil(w=8, s=2, d=58, turns=3),
                            series=spiral.Coil(w=10, s=2, d=70.1, turns=3), decap=DECAP, c0=(3, 20.0),
                            c_match=(3, 16.98), pitch_um=0.0)


if __name__ == "__main__":
    from lipwend.layout import output

    cell = output.floorplan({"step_up": step_up, "no_room": no_room}[sys.argv[1]]())
    print(f"pitch {cell.pitch_um:g} um, match pitch {cell.match_pitch_um:g} um")
    for pair, k in output.couplings(cell).items():
        print(f"k {' '.join(pair)} {k:.5f}")
    print(output.write(cell, ROOT / "build" / "gds"))
    source = f"tests/cases/floorplan/cells.py {sys.argv[1]}"
    for name, text in ((cell.name, cells.output_netlist(cell, source)),
                       (cell.switch.name, cells.switch_netlist(cell.switch, source))):
        schematic = ROOT / "design" / "pa35" / f"{name}.spice"
        schematic.write_text(text)
        print(schematic)
