"""Class-E stage bench: a switch in the sized load network, at the corners of the limits file."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_table, ngspice, post, stagesize
from .classe import SizingError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "classe_stage.sp"
PERIODS = 40
DECK_KEYS = ("r_load_ohm", "route_h", "l_feed_h", "c_decap_f", "l_series_h", "c0_f", "c_match_f", "c_shunt_f")
NETWORK_KEYS = ("f0_hz", "r_e_ohm", "k_load") + DECK_KEYS
PRINTED = ("idc_a", "pout_w", "pout_dbm", "ptotal_w", "gate_w", "drain_eff_pct", "vds_peak_v", "v_on_v",
           "slope_v_per_period")

# Bench only: a voltage-controlled switch at mid-swing of the drive, with the class-E shunt.
IDEAL_SWITCH = """.subckt stage_switch d g s
S1 d s g s ideal_sw
CSHUNT d s {{c_shunt_f}}
.model ideal_sw sw vt={{gate_high / 2}} vh=0 ron={ron:.6g} roff=1e12
.ends
"""
IDEAL_RON = 1e-3

WRAPPED_SWITCH = """.subckt stage_switch d g s
X1 d g s {cell}
.ends
"""


@dataclass(frozen=True)
class StageResult:
    corner: str
    idc_a: float
    pout_w: float
    pout_dbm: float
    ptotal_w: float
    gate_w: float  # from the ideal gate source, part of it reaches the drain through Cgd
    drain_eff_pct: float
    vds_peak_v: float
    v_on_v: float
    slope_v_per_period: float
    knee_v: float  # supply less the swing that gives this power in the engine's equation
    drive_eff_pct: float  # Pout over the supply's and the gate source's power
    failure: str = ""  # why the drain efficiency fails, "" where it holds


def network_values(sizing: dict) -> dict:
    network = sizing.get("network")
    if not isinstance(network, dict):
        raise SizingError("sizing has no [network] table")
    values = {}
    for key in NETWORK_KEYS:
        value = network.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"[network] {key} missing or not a number: {value!r}")
        if key != "c_match_f" and not value > 0:
            raise SizingError(f"[network] {key} must be positive, got {value!r}")
        values[key] = float(value)
    return values


def deck(corner: corner_table.Corner, network: dict, switch_text: str, gate_high_v: float,
         periods=PERIODS, coil_f=0.0) -> str:
    lines = BENCH.read_text().splitlines(keepends=True)
    params = (f".param f0_hz={network['f0_hz']:.9g} gate_high={gate_high_v:.6g} periods={periods:d}"
              f" c_coil_f={coil_f:.6g}\n"
              + "".join(f".param {key}={network[key]:.9g}\n" for key in DECK_KEYS))
    return lines[0] + corner_table.header(corner) + params + switch_text + "".join(lines[1:])


def switch_text(netlist: Path | None, cell="pa35_switch", ideal_ron=IDEAL_RON) -> str:
    if netlist is None:
        if isinstance(ideal_ron, bool) or not isinstance(ideal_ron, (int, float)) or not ideal_ron > 0:
            raise SizingError(f"on-resistance of the ideal switch must be positive, got {ideal_ron!r}")
        return IDEAL_SWITCH.format(ron=ideal_ron)
    path = Path(netlist)
    if not path.is_file():
        raise SizingError(f"switch netlist {path} not found")
    return f".include {path.resolve()}\n" + WRAPPED_SWITCH.format(cell=cell)


def knee_v(network: dict, vdd_v, pout_w):
    """Knee voltage that the engine's power equation needs to give pout_w at vdd_v."""
    return vdd_v - math.sqrt(pout_w * network["r_e_ohm"] / network["k_load"])


def run(sizing: dict, netlist: Path | None, corner_list, root: Path, workers=1, periods=PERIODS,
        gate_high_v=None, ideal_ron=IDEAL_RON, only=None) -> list[StageResult]:
    """At f0 of the sizing and each corner's supply; only names a subset of the corners, which must all be
    there. A sizing that does not fit the corners is refused before any run."""
    network = network_values(sizing)
    stagesize.run_conditions(sizing, corner_list)
    if only:
        missing = sorted(set(only) - {corner.name for corner in corner_list})
        if missing:
            raise SizingError(f"no corner {missing[0]} among the corners of the limits file")
        corner_list = [corner for corner in corner_list if corner.name in only]
    if gate_high_v is None:
        gate_high_v = sizing.get("switch", {}).get("gate_high_v")
        if isinstance(gate_high_v, bool) or not isinstance(gate_high_v, (int, float)) or not gate_high_v > 0:
            raise SizingError(f"[switch] gate_high_v missing or not positive: {gate_high_v!r}")
    text = switch_text(netlist, ideal_ron=ideal_ron)
    # the ideal switch carries the whole shunt; a drawn one leaves the feed coil's share to the coil
    coil_f = 0.0 if netlist is None else sizing.get("switch", {}).get("coil_ff", 0.0) * 1e-15
    jobs = [ngspice.Job(corner.name, deck(corner, network, text, gate_high_v, periods, coil_f), PRINTED)
            for corner in corner_list]
    results = []
    for corner, values in zip(corner_list, ngspice.run_many(jobs, root, workers)):
        figures, failure = post.efficiency(values["pout_w"], corner.vdd * values["idc_a"], values["gate_w"],
                                           corner.name)
        results.append(StageResult(corner=corner.name, **{key: values[key] for key in PRINTED},
                                   knee_v=knee_v(network, corner.vdd, values["pout_w"]),
                                   drive_eff_pct=figures["drive_eff_pct"], failure=failure))
    return results


def table(results: list[StageResult]) -> str:
    lines = ["corner    Pout dBm  drain eff %  gate mW  eff with gate %  peak Vds V  Idc mA  Vds at turn-on V  knee V",
             "--------  --------  -----------  -------  ---------------  ----------  ------  ----------------  ------"]
    for result in results:
        drain = f"{result.drain_eff_pct:5.1f} fail" if result.failure else f"{result.drain_eff_pct:11.1f}"
        lines.append(f"{result.corner:<8}  {result.pout_dbm:8.2f}  {drain:>11}  {1e3 * result.gate_w:7.2f}  "
                     f"{result.drive_eff_pct:15.1f}  {result.vds_peak_v:10.3f}  {1e3 * result.idc_a:6.2f}  "
                     f"{result.v_on_v:16.3f}  {result.knee_v:6.3f}")
    return "\n".join(lines)
