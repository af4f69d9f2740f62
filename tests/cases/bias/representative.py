"""A representative pa35_bias until the bias sizing lands; `python3 tests/cases/bias/representative.py`
draws it to build/gds and writes its schematic and bias.toml to design/pa35."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from lipwend import cells  # noqa: E402


def representative(**changes):
    values = dict(finger_w_um=2.0, l_um=0.13, unit_fingers=2, reference_units=6, clamp_units=50, rows=2,
                  cascode_finger_w_um=5.0, cascode_fingers=48, cascode_l_um=0.45,
                  driver_r=cells.BiasResistor(1.0, 20.0), clamp_r=cells.BiasResistor(1.0, 20.0), clamp_c=(2, 25.0))
    values.update(changes)
    return cells.BiasCell(**values)


def table(cell):
    """The [bias] table of bias.toml that gives the cell back."""
    return {"finger_w_um": cell.finger_w_um, "l_um": cell.l_um, "unit_fingers": cell.unit_fingers,
            "reference_units": cell.reference_units, "clamp_units": cell.clamp_units, "rows": cell.rows,
            "cascode_finger_w_um": cell.cascode_finger_w_um, "cascode_fingers": cell.cascode_fingers,
            "cascode_l_um": cell.cascode_l_um, "driver_r_w_um": cell.driver_r.w_um,
            "driver_r_l_um": cell.driver_r.l_um, "clamp_r_w_um": cell.clamp_r.w_um, "clamp_r_l_um": cell.clamp_r.l_um,
            "clamp_c_plates": cell.clamp_c[0], "clamp_c_side_um": cell.clamp_c[1]}


def toml(values):
    return "[bias]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in values.items())


if __name__ == "__main__":
    from lipwend.layout import bias

    cell = representative()
    print(bias.write(cell, ROOT / "build" / "gds"))
    design = ROOT / "design" / "pa35"
    (design / f"{cell.name}.spice").write_text(cells.bias_netlist(cell, "tests/cases/bias/representative.py"))
    (design / "bias.toml").write_text(toml(table(cell)))
    print(design / f"{cell.name}.spice", design / "bias.toml")
