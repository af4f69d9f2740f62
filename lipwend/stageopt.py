"""The class-E output stage as the optimiser sees it: a point of five variables built by the closed forms,
placed by the generator that draws pa35_output, and simulated at every corner."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import cells, classe, corners as corner_table, ngspice, optimize, outputbench, spiral, stagesize
from .jobs import capped
from .layout import output as output_layout, switch as switch_layout
from .optimize import Evaluation, Row, Variable
from .spec import Spec

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "optimize.sp"
LIB = ROOT / "models" / "spiral.lib"
PRINTED = ("pout_dbm", "drain_eff_pct", "vds_peak_v", "gate_low_v", "idc_ma", "freq_hz", "vdd_v")
PERIODS = 25  # at the committed design 25 and 40 periods give Pout within 0.01 dB at tt and ss_hot

VARIABLES = (
    Variable("switch_w_um", 200.0, 1600.0),
    Variable("q_loaded", 1.8, 5.0),
    Variable("r_e_ohm", 10.0, 48.0),
    Variable("feed_ratio", 0.8, 8.0),  # omega L_feed / R_E
    Variable("coil_q_min", 8.0, 16.0),
)

# ROWS
# Margins for extraction from the plan: Pout 1 dB over the specification, peak Vds 0.15 V and peak Vgd
# 0.1 V under the 3.0 V rating. The main stage's drain efficiency must carry its share of the PAE budget:
# 18 % PAE plus 3 points of margin, over the main stage's 11 of the 17.9 mW of DC at tt.
POUT_MARGIN_DB = 1.0
VDS_MARGIN_V = 0.15
VGD_MARGIN_V = 0.1
GATE_LOW_V = -0.2  # planned depth of the gate's negative peak
PAE_MIN = 0.18 + 0.03
DC_SHARE = 11.0 / 17.9


def network_for(spec: Spec, point: dict) -> classe.LoadNetwork:
    return stagesize.network_at(stagesize.at_point(spec, point), point["r_e_ohm"])


def build(spec: Spec, fits: dict, corner_list, point: dict, wiring_ff_per_finger: float) -> dict:
    """Sizing of the point, as lipwend.size writes it, and the drawn stage's bounding box in um2.

    The switch's wiring is scaled from a Magic run per finger, because a run per point costs more than
    the simulations do. Raises SizingError where the closed forms refuse the point.
    """
    spec = stagesize.at_point(spec, point)
    design = spec.design
    network = stagesize.network_at(spec, point["r_e_ohm"])
    stagesize.check_rating(spec, network)

    # SWITCH AND SHUNT
    fingers = 2 * max(1, math.ceil(point["switch_w_um"] / design.finger_w_um / 2))
    width = fingers * design.finger_w_um
    shunt_ff = network.c_shunt_f * 1e15
    wiring_ff = wiring_ff_per_finger * fingers
    device_ff = fits["tt"].cd_vdd_ff_um * width
    device = cells.SwitchCell(l_um=design.switch_l_um, finger_w_um=design.finger_w_um, fingers=fingers,
                              mim_unit_um=cells.CMIM_MIN_UM, mim_units=0, name=f"{spec.name}_switch")
    result = {"network": network.as_dict(), "switch": {}}
    coils = stagesize.design_coils(spec, result["network"], corner_list)
    coil_ff = stagesize.coil_drain_ff(coils)
    own_ff = device_ff + wiring_ff + coil_ff
    if own_ff > (1 + stagesize.CD_WINDOW) * shunt_ff:
        raise classe.SizingError(f"switch, wiring and coil capacitance {own_ff:.0f} fF exceed the shunt "
                                 f"{shunt_ff:.0f} fF by more than {stagesize.CD_WINDOW:.0%}")
    trim = own_ff > shunt_ff - cells.cmim_ff(cells.CMIM_MIN_UM)
    drawn_ff = cells.cmim_ff(cells.CMIM_MIN_UM) if trim else shunt_ff - own_ff
    side_max = min(design.mim_unit_max_um, switch_layout.plate_side_max_um(device))
    units, side = cells.cmim_array(drawn_ff, side_max)
    cell = replace(device, mim_unit_um=side, mim_units=units)
    result["switch"] = cell.as_dict() | {"w_um": width, "wiring_ff": wiring_ff, "coil_ff": coil_ff,
                                         "gate_high_v": design.gate_high_v, "gate_bias_v": design.gate_bias_v}

    # COILS, MIM ARRAYS AND PLACEMENT
    result["output"] = stagesize.output_values(spec, result, coils, corner_list)
    stage = stagesize.output_cell(result)
    layout = output_layout.draw_output(stage)
    box = layout.top_cell().dbbox()
    result["area_um2"] = box.width() * box.height()
    result["cell"] = stage
    return result


COIL_INSTANCES = {"k": ("XLFEED", "XLSERIES"), "k_feed_match": ("XLFEED", "XLMATCH"),
                  "k_series_match": ("XLSERIES", "XLMATCH")}


def coupling_lines(k) -> list:
    """(first, second, k) for each coil pair: a plain k is the feed and series pair, a dict holds the
    output values' k, k_feed_match and k_series_match."""
    if not isinstance(k, dict):
        k = {"k": k}
    return [(*COIL_INSTANCES[key], k[key]) for key in COIL_INSTANCES if key in k]


def deck(corner, schematic: str, k, f0_hz: float, route_h: float, gate_high_v: float,
         periods=PERIODS, cell="pa35_output") -> str:
    lines = outputbench.bench_lines(BENCH, cell)
    head = (corner_table.header(corner) + f".param freq={f0_hz:.9g} periods={periods:d} route_h={route_h:.6g} "
            f"gate_low={GATE_LOW_V:g} gate_high={gate_high_v:g}\n.include {LIB}\n" + schematic
            + "".join(f"K{index + 1} L.XDUT.{first}.L1 L.XDUT.{second}.L1 {value:.6g}\n"
                      for index, (first, second, value) in enumerate(coupling_lines(k))))
    return lines[0] + head + "".join(lines[1:])


def rows(spec: Spec, corner: str, values: dict) -> tuple:
    gate_depth = max(0.0, -values["gate_low_v"])
    return (
        Row(f"pout_dbm@{corner}", values["pout_dbm"], spec.pout_dbm + POUT_MARGIN_DB, "min", 1.0),
        Row(f"vds_peak_v@{corner}", values["vds_peak_v"], spec.design.vds_max_v - VDS_MARGIN_V, "max", 0.1),
        Row(f"vgd_peak_v@{corner}", values["vds_peak_v"] + gate_depth, spec.design.vds_max_v - VGD_MARGIN_V, "max",
            0.1),
        Row(f"drain_eff_pct@{corner}", values["drain_eff_pct"], 100 * PAE_MIN / DC_SHARE, "min", 5.0),
    )


class Evaluator:
    """Builds every point of a batch, then runs the corners of the built ones together."""

    def __init__(self, spec: Spec, fits: dict, corner_list, root: Path, workers: int, wiring_ff_per_finger: float,
                 periods=PERIODS):
        self.spec, self.fits, self.corners = spec, fits, list(corner_list)
        self.root, self.workers, self.wiring = Path(root), workers, wiring_ff_per_finger
        self.periods = periods
        self.count = 0

    def __call__(self, points) -> list:
        built, jobs = [], []
        arguments = [(self.spec, self.fits, self.corners, point, self.wiring) for point in points]
        if self.workers > 1 and len(points) > 1:
            with ProcessPoolExecutor(max_workers=capped(min(self.workers, len(points)))) as pool:
                outcomes = list(pool.map(_build, arguments))
        else:
            outcomes = [_build(item) for item in arguments]
        for point, (result, reason) in zip(points, outcomes):
            self.count += 1
            if result is None:
                built.append((point, None, reason))
                continue
            schematic = (cells.switch_netlist(result["cell"].switch, "the optimiser")
                         + cells.output_netlist(result["cell"], "the optimiser"))
            network = result["network"]
            for corner in self.corners:
                jobs.append(ngspice.Job(f"p{self.count:05d}_{corner.name}",
                                        deck(corner, schematic, {key: value for key, value in result["output"].items()
                                                                 if key in COIL_INSTANCES}, network["f0_hz"],
                                             network["route_h"], self.spec.design.gate_high_v, self.periods,
                                             result["cell"].name),
                                        PRINTED))
            built.append((point, result, ""))
        values = iter(ngspice.run_many(jobs, self.root, self.workers)) if jobs else iter(())
        evaluations = []
        for point, result, reason in built:
            if result is None:
                evaluations.append(Evaluation(point, None, reason=reason))
                continue
            found = []
            for corner in self.corners:
                found.extend(rows(self.spec, corner.name, next(values)))
            evaluations.append(Evaluation(point, result["area_um2"], tuple(found), len(self.corners)))
        return evaluations



def _build(arguments):
    try:
        return build(*arguments), ""
    except (classe.SizingError, spiral.SpiralError, ValueError) as error:
        return None, str(error)


def run(spec, fits, corner_list, root, workers, budget, seed, wiring_ff_per_finger, search="optimize"):
    evaluator = Evaluator(spec, fits, corner_list, root, workers, wiring_ff_per_finger)
    method = optimize.optimize if search == "optimize" else optimize.random_search
    return method(list(VARIABLES), evaluator, budget, seed, len(corner_list))


# SET-UP AND RECORD

def wiring_per_finger(spec: Spec, root: Path, fingers=56) -> float:
    """Drain wiring capacitance of a drawn switch without MIM, per finger, from one Magic run."""
    from . import magicrun
    cell = cells.SwitchCell(l_um=spec.design.switch_l_um, finger_w_um=spec.design.finger_w_um, fingers=fingers,
                            mim_unit_um=cells.CMIM_MIN_UM, mim_units=0)
    gds = switch_layout.write(cell, Path(root))
    return magicrun.net_total(magicrun.wiring(gds, cell.name, Path(root) / "magic"), "D") * 1e15 / fingers


def device_fits(spec: Spec, corner_list, root: Path, workers: int) -> dict:
    from . import devices
    finger = spec.design.finger_w_um
    widths = tuple((finger * count, count) for count in (2, 4, 8))
    fits = devices.sweep_all(corner_list, Path(root), spec.f0_hz, vgs_on=spec.design.gate_high_v,
                             l_um=spec.design.switch_l_um, workers=workers, widths=widths)
    return {corner.name: fit for corner, fit in zip(corner_list, fits)}


def record(result: optimize.Result, search: str, seed: int, budget: int) -> dict:
    best = result.best
    table = {"search": {"method": search, "seed": seed, "budget": budget, "simulations": result.simulations,
                        "points": len(result.evaluations)},
             "point": dict(best.point), "area": {"area_um2": best.objective},
             "rows": {row.name.replace("@", "_at_"): row.value for row in best.rows}}
    return table


def row_table(best: Evaluation) -> str:
    lines = ["row                        value   limit  margin",
             "-------------------------  ------  ------  ------"]
    for row in best.rows:
        lines.append(f"{row.name:<25}  {row.value:6.3f}  {row.limit:6.2f}  {row.margin * row.scale:+6.3f}")
    return "\n".join(lines)
