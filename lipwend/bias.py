"""Bias of PA35: the reference density that keeps IBIAS under its limit at every corner, the mirror ratio
to the driver, and the clamp of the switch gate."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import biasbench, cells, corners as corner_table, ngspice, stagesize
from .cells import BiasCell, BiasResistor
from .layout.rppd import rppd_ohm

# reference densities tried, uA per um of gate width
DENSITIES = tuple(round(0.05 * 1.2 ** step, 6) for step in range(30))


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Reference:
    density_ua_um: float
    binding_corner: str
    pin_v: dict  # corner -> IBIAS voltage at the chosen density


def diode_deck(corner, finger_w_um, l_um, fingers, densities=DENSITIES):
    """IBIAS of the diode-connected reference at each density, as `v_K = volts` lines."""
    width = finger_w_um * fingers
    lines = [f"reference diode at {corner.name}", corner_table.header(corner, ("lv",)).rstrip("\n")]
    lines += cells.finger_instances("XR", "d", "d", "0", "0", finger_w_um, fingers, l_um, model="sg13_lv_nmos")
    lines += ["IREF 0 d dc 1u", ".control", "set numdgt=9"]
    for index, density in enumerate(densities):
        lines += [f"alter IREF dc = {density * 1e-6 * width:.9g}", "op", "let pin = v(d)",
                  f"set v_{index} = $&pin"]
    # printed after every run, so no solver note lands inside a value line
    lines += [f'echo "v_{index} = $v_{index}"' for index in range(len(densities))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def density_for_pin(curves: dict, pin_v: float) -> Reference:
    """Largest density whose IBIAS voltage stays at or under pin_v at every corner.

    curves maps a corner's name to (densities, volts), both rising. The density is interpolated in its
    logarithm between the two points around pin_v.
    """
    if not curves:
        raise BiasError("no corner to size the reference at")
    best = None
    for name, (densities, volts) in curves.items():
        if len(densities) != len(volts) or len(densities) < 2:
            raise BiasError(f"{name}: the diode sweep needs two points or more of density and voltage")
        pairs = list(zip(densities, volts))
        if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(pairs, pairs[1:])):
            raise BiasError(f"{name}: the diode's voltage must rise with its density")
        if volts[0] > pin_v:
            raise BiasError(f"{name}: the least density tried, {densities[0]:g} uA/um, already puts IBIAS at "
                            f"{volts[0]:.3f} V, above {pin_v:.3f} V")
        if volts[-1] <= pin_v:
            continue  # no bound from this corner within the sweep
        for (d0, v0), (d1, v1) in zip(pairs, pairs[1:]):
            if v0 <= pin_v <= v1:
                share = (pin_v - v0) / (v1 - v0)
                density = math.exp(math.log(d0) + share * (math.log(d1) - math.log(d0)))
                break
        if best is None or density < best[0]:
            best = (density, name)

    if best is None:
        raise BiasError(f"no corner reaches {pin_v:.3f} V within the densities tried; the sweep is too short")
    density, binding = best
    pins = {}
    for name, (densities, volts) in curves.items():
        logs = [math.log(value) for value in densities]
        target = math.log(density)
        for (l0, v0), (l1, v1) in zip(zip(logs, volts), zip(logs[1:], volts[1:])):
            if l0 <= target <= l1:
                pins[name] = v0 + (target - l0) / (l1 - l0) * (v1 - v0)
                break
    return Reference(density_ua_um=density, binding_corner=binding, pin_v=pins)


def sweep(corner_list, finger_w_um, l_um, fingers, root: Path, workers=1):
    jobs = [ngspice.Job(corner.name, diode_deck(corner, finger_w_um, l_um, fingers),
                        tuple(f"v_{index}" for index in range(len(DENSITIES))))
            for corner in corner_list]
    results = ngspice.run_many(jobs, Path(root), workers)
    return {corner.name: (list(DENSITIES), [values[f"v_{index}"] for index in range(len(DENSITIES))])
            for corner, values in zip(corner_list, results)}


def bias_cell(design, driver_values, mim_unit_max_um) -> BiasCell:
    try:
        finger_w = float(driver_values["finger_w_um"])
        l_um = float(driver_values["l_um"])
    except KeyError as error:
        raise BiasError(f"the driver sizing has no value {error}") from None
    plates, side = cells.cmim_array(design.clamp_c_pf * 1e3, mim_unit_max_um)
    return BiasCell(
        finger_w_um=finger_w, l_um=l_um, unit_fingers=design.unit_fingers,
        reference_units=design.reference_units, clamp_units=design.clamp_units,
        cascode_finger_w_um=design.cascode_finger_w_um, cascode_fingers=design.cascode_fingers,
        cascode_l_um=design.cascode_l_um,
        driver_r=BiasResistor(design.rppd_w_um, design.driver_r_l_um),
        clamp_r=BiasResistor(design.rppd_w_um, design.clamp_r_l_um),
        rows=design.rows, clamp_c=(plates, side))


def size(design, driver_values, corner_list, root: Path, workers=1, mim_unit_max_um=20.0):
    cell = bias_cell(design, driver_values, mim_unit_max_um)
    try:
        driver_w = float(driver_values["w_um"])
    except KeyError as error:
        raise BiasError(f"the driver sizing has no value {error}") from None
    pin_v = design.pin_max_v - design.pin_margin_v
    fingers = cell.reference_units * cell.unit_fingers
    curves = sweep(corner_list, cell.finger_w_um, cell.l_um, fingers, root, workers)
    reference = density_for_pin(curves, pin_v)

    ibias_a = reference.density_ua_um * 1e-6 * cell.reference_w_um
    plates, side = cell.clamp_c
    values = {
        "finger_w_um": cell.finger_w_um,
        "l_um": cell.l_um,
        "unit_fingers": cell.unit_fingers,
        "reference_units": cell.reference_units,
        "clamp_units": cell.clamp_units,
        "rows": cell.rows,
        "cascode_finger_w_um": cell.cascode_finger_w_um,
        "cascode_fingers": cell.cascode_fingers,
        "cascode_l_um": cell.cascode_l_um,
        "driver_r_w_um": cell.driver_r.w_um,
        "driver_r_l_um": cell.driver_r.l_um,
        "clamp_r_w_um": cell.clamp_r.w_um,
        "clamp_r_l_um": cell.clamp_r.l_um,
        "clamp_c_plates": plates,
        "clamp_c_side_um": side,
        "clamp_c_ff": round(plates * cells.cmim_ff(side), 2) if plates else 0.0,
        "driver_r_ohm": round(rppd_ohm(cell.driver_r), 1),
        "clamp_r_ohm": round(rppd_ohm(cell.clamp_r), 1),
        "pin_target_v": pin_v,
        "density_ua_um": round(reference.density_ua_um, 5),
        "binding_corner": reference.binding_corner,
        "ibias_ua": round(ibias_a * 1e6, 4),
        "reference_w_um": cell.reference_w_um,
        "clamp_w_um": cell.clamp_w_um,
        "driver_w_um": driver_w,
        "mirror_ratio": round(driver_w / cell.reference_w_um, 6),
        "clamp_ratio": round(cell.clamp_w_um / cell.reference_w_um, 6),
    }
    for name, volts in reference.pin_v.items():
        values[f"pin_{name}_v"] = round(volts, 5)
    return cell, values


def run(spec, driver_path: Path, limits_path: Path, out: Path, root: Path, workers=1):
    """Size the bias and write bias.toml, pa35_bias.spice, bias_load.spice and the bench values, or nothing."""
    driver_values = stagesize.read_sizing(driver_path).get("driver")
    if not driver_values:
        raise BiasError(f"{driver_path} has no [driver] table")
    corner_list = corner_table.load_corners(limits_path)

    # inputs first, so that a missing one stops the step before any run
    out = Path(out)
    texts = {}
    for name in ("pa35_driver.spice", "pa35_switch.spice", stagesize.BENCH_PARAMS):
        try:
            texts[name] = (out / name).read_text()
        except OSError as error:
            raise BiasError(f"the bias needs {out / name} from the sizing: {error.strerror}") from None

    cell, values = size(spec.bias, driver_values, corner_list, root, workers, spec.design.mim_unit_max_um)

    source = f"{Path(spec.path).as_posix()} and {Path(driver_path).as_posix()}"
    table = stagesize.to_toml({"bias": values}, f"generated by lipwend bias from {source}, do not edit")
    netlist = cells.bias_netlist(cell, f"{out.as_posix()}/bias.toml")
    load = biasbench.bias_load(texts["pa35_driver.spice"], texts["pa35_switch.spice"])
    params = texts[stagesize.BENCH_PARAMS].rstrip("\n").splitlines()
    params = [line for line in params if not line.startswith(".param bias_")]
    params.append(f".param bias_iset={values['ibias_ua'] * 1e-6:.6g} bias_ratio={values['mirror_ratio']:.6g}")
    stagesize.write_atomic({"bias.toml": table, f"{cell.name}.spice": netlist, biasbench.LOAD_FILE: load,
                              stagesize.BENCH_PARAMS: "\n".join(params) + "\n"}, out)
    return cell, values
