"""A representative pa35_bias until the bias sizing lands; `python3 tests/cases/bias/representative.py`
draws it to build/gds and writes its schematic to design/pa35."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from lipwend import cells  # noqa: E402


def representative(**changes):
    values = dict(finger_w_um=2.0, l_um=0.13, unit_fingers=2, reference_units=4, clamp_units=40, rows=2,
                  cascode_finger_w_um=5.0, cascode_fingers=8, cascode_l_um=0.45,
                  driver_r=cells.BiasResistor(1.0, 20.0), clamp_r=cells.BiasResistor(1.0, 40.0))
    values.update(changes)
    return cells.BiasCell(**values)


if __name__ == "__main__":
    from lipwend.layout import bias

    cell = representative()
    print(bias.write(cell, ROOT / "build" / "gds"))
    schematic = ROOT / "design" / "pa35" / f"{cell.name}.spice"
    schematic.write_text(cells.bias_netlist(cell, "tests/cases/bias/representative.py"))
    print(schematic)
