import math
import os
import sys
from pathlib import Path

from . import corners as corner_table

SPIRAL_LIB = Path(__file__).resolve().parents[1] / "models" / "spiral.lib"


def run(tool, error_type, compute) -> int:
    """Figures of compute(SIGNOFF_DIR) printed as `name = value` for signoff; 2 without the folder, 1 on error_type."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = compute(folder)
    except error_type as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def direct_deck(bench, corner, params: dict, includes, load, load_include, error_type) -> str:
    """A bench deck with the header that signoff would write, the load include pointed at `load`."""
    lines = Path(bench).read_text().splitlines(keepends=True)
    body = "".join(lines[1:])
    if load_include not in body:
        raise error_type(f"{bench}: no include of {load_include}")
    head = corner_table.header(corner)
    if params:
        head += ".param " + " ".join(f"{key}={value:.12g}" for key, value in params.items()) + "\n"
    head += "".join(f".include {Path(path).resolve()}\n" for path in (SPIRAL_LIB, *includes))
    return lines[0] + head + body.replace(load_include, str(Path(load).resolve()))


# STAND-IN DRIVE

class StandInError(RuntimeError):
    pass


def efficiency(pout_w, supply_w, drive_w, where="") -> tuple[dict[str, float], str]:
    """Drain efficiency and the efficiency with the ideal gate drive counted, of a stage whose gate a bench
    source stands in for, and why the drain efficiency fails ("" where it does not). Above 100 % the bench
    cannot give the stage's drain efficiency."""
    at = f" at {where}" if where else ""
    for name, value in (("Pout", pout_w), ("supply power", supply_w), ("gate drive power", drive_w)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StandInError(f"{name}{at} is not a number: {value!r}")
    if not supply_w > 0:
        raise StandInError(f"supply power{at} is {supply_w * 1e3:.4g} mW, so the stage has no drain efficiency")
    figures = {"drain_eff_pct": 100 * pout_w / supply_w, "drive_eff_pct": 100 * pout_w / (supply_w + max(drive_w, 0.0))}
    if figures["drain_eff_pct"] <= 100:
        return figures, ""
    if drive_w > 0:
        cause = (f"the ideal gate source delivers {drive_w * 1e3:.3g} mW and part of it reaches the load through "
                 "the switch's gate-drain capacitance")
    else:
        cause = f"the gate source delivers {drive_w * 1e3:.3g} mW, so no drive explains it and the run is wrong"
    return figures, (f"drain efficiency{at} {figures['drain_eff_pct']:.1f} % is above 100 % ({pout_w * 1e3:.3g} mW "
                     f"out of {supply_w * 1e3:.3g} mW from VDD): {cause}; this bench gives no drain efficiency of "
                     "the stage")


def drain_efficiency(pout_w, supply_w, drive_w, where="") -> dict[str, float]:
    """efficiency(), failing where the drain efficiency does."""
    figures, failure = efficiency(pout_w, supply_w, drive_w, where)
    if failure:
        raise StandInError(failure)
    return figures


def check(results):
    """Every run among results whose drain efficiency fails, one line each."""
    failed = [result.failure for result in results if result.failure]
    if failed:
        raise StandInError("\n".join(failed))
