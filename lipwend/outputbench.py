"""The output-stage bench on our extracted netlist, with and without the coils' K line, at every corner."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_table, ngspice, post, stagesize
from .ownextract import COIL_INDUCTOR

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "output.sp"
LIB = ROOT / "models" / "spiral.lib"
PRINTED = ("pout_dbm", "drain_eff_pct", "gate_mw", "vds_peak_v", "idc_ma", "freq_hz", "vdd_v")
RUN_LOG = "run.log"  # signoff's name for the deck's output
DUT = "XDUT"  # the bench's instance of the cell
CELL = "pa35_output"  # as the bench names it


class OutputBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    corner: str
    coupled: bool
    pout_dbm: float
    drain_eff_pct: float
    gate_mw: float  # from the bench's ideal gate source
    vds_peak_v: float
    idc_ma: float
    freq_hz: float  # as the deck ran
    vdd_v: float
    drive_eff_pct: float  # Pout over the supply's and the gate source's power
    failure: str = ""  # why the drain efficiency fails, "" where it holds


def k_lines(table: Path) -> list[str]:
    """K elements at the top level of the bench: ngspice couples inductors inside instances only there."""
    try:
        text = Path(table).read_text()
    except OSError as error:
        raise OutputBenchError(f"cannot read the coupling table {table}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines()):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            first, second, k = words[0], words[1], float(words[2])
        except (IndexError, ValueError):
            raise OutputBenchError(f"{table}: unparsed coupling line {line!r}") from None
        if len(words) != 3 or not -1 < k < 1:
            raise OutputBenchError(f"{table}: unparsed coupling line {line!r}")
        lines.append(f"K{number} L.{DUT}.{first}.{COIL_INDUCTOR} L.{DUT}.{second}.{COIL_INDUCTOR} {k:.6g}")
    return lines


def output_cell_name(sizing: dict) -> str:
    """The output cell of a sizing: its own name where it gives one, else the switch's with _output."""
    output = sizing.get("output", {})
    if isinstance(output, dict) and isinstance(output.get("name"), str):
        return output["name"]
    switch = sizing.get("switch", {}).get("name") if isinstance(sizing.get("switch"), dict) else None
    if not isinstance(switch, str) or not switch.endswith("_switch"):
        raise OutputBenchError(f"the sizing names no output cell and its switch name {switch!r} has no _switch")
    return switch.removesuffix("_switch") + "_output"


def bench_lines(bench: Path, cell: str) -> list[str]:
    """The lines of a bench whose one DUT line instantiates CELL, with `cell` in its place."""
    body = Path(bench).read_text().splitlines(keepends=True)
    instance = [number for number, line in enumerate(body) if line.split()[:1] == [DUT]]
    if len(instance) != 1 or body[instance[0]].split()[-1] != CELL:
        raise OutputBenchError(f"{bench} must hold one {DUT} line that ends in {CELL}")
    line = body[instance[0]].split()
    body[instance[0]] = " ".join(line[:-1] + [cell]) + "\n"
    return body


def deck(corner, netlist: Path, freq_hz: float, params: str, couplings=(), cell=CELL) -> str:
    """The bench as signoff runs it: the corner's header with freq, spiral models, the sizing's bench
    values, the cell, and K lines where given."""
    body = bench_lines(BENCH, cell)
    head = (corner_table.header(corner) + f".param freq={freq_hz:.9g}\n.include {LIB}\n" + params
            + f".include {Path(netlist).resolve()}\n" + "".join(line + "\n" for line in couplings))
    return body[0] + head + "".join(body[1:])


def run(sizing: dict, netlist: Path, table: Path, corner_list, root: Path, workers=1, only=None) -> list[Result]:
    """At f0 of the sizing; a sizing that does not fit the corners is refused before any run.

    only names the corners to run, in the limits file's order; every name must be one of its corners."""
    conditions = stagesize.run_conditions(sizing, corner_list)
    if only is not None:
        names = [corner.name for corner in corner_list]
        if not only or any(name not in names for name in only):
            raise OutputBenchError(f"corners {', '.join(only) or '(none)'} asked, the limits file has "
                                   f"{', '.join(names)}")
        corner_list = [corner for corner in corner_list if corner.name in only]
    params = stagesize.bench_param_text(sizing)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise OutputBenchError(f"netlist {netlist} not found")
    couplings = k_lines(table)
    cell = output_cell_name(sizing)
    jobs = []
    for corner in corner_list:
        jobs.append(ngspice.Job(f"{corner.name}_plain", deck(corner, netlist, conditions["freq"], params, cell=cell),
                                PRINTED))
        jobs.append(ngspice.Job(f"{corner.name}_coupled",
                                deck(corner, netlist, conditions["freq"], params, couplings, cell), PRINTED))
    results = []
    for job, found in zip(jobs, ngspice.run_many(jobs, root, workers)):
        name = job.name.rsplit("_", 1)[0]
        coupled = job.name.endswith("_coupled")
        figures, failure = efficiency(found, f"{name} {'with' if coupled else 'without'} K lines")
        results.append(Result(name, coupled, **{key: found[key] for key in PRINTED},
                              drive_eff_pct=figures["drive_eff_pct"], failure=failure))
    return results


def efficiency(found: dict, where="") -> tuple[dict, str]:
    """The stand-in drive's figures of one run from what the deck printed."""
    missing = [key for key in ("pout_dbm", "idc_ma", "vdd_v", "gate_mw") if key not in found]
    if missing:
        raise OutputBenchError(f"the output bench printed no {missing[0]}")
    return post.efficiency(1e-3 * 10 ** (found["pout_dbm"] / 10), found["vdd_v"] * found["idc_ma"] * 1e-3,
                           found["gate_mw"] * 1e-3, where)


def table(results: list[Result]) -> str:
    lines = ["corner    K line  Pout dBm  drain eff %  gate mW  eff with gate %  peak Vds V  Idc mA",
             "--------  ------  --------  -----------  -------  ---------------  ----------  ------"]
    for result in results:
        drain = f"{result.drain_eff_pct:5.1f} fail" if result.failure else f"{result.drain_eff_pct:11.1f}"
        lines.append(f"{result.corner:<8}  {'yes' if result.coupled else 'no':<6}  {result.pout_dbm:8.2f}  "
                     f"{drain:>11}  {result.gate_mw:7.2f}  {result.drive_eff_pct:15.1f}  {result.vds_peak_v:10.3f}  "
                     f"{result.idc_ma:6.2f}")
    return "\n".join(lines)


# POST STEP UNDER SIGNOFF

def post_figures(folder) -> dict[str, float]:
    path = Path(folder) / RUN_LOG
    try:
        log = path.read_text(errors="replace")
    except OSError:
        raise OutputBenchError(f"{path}: no ngspice output") from None
    try:
        found = ngspice.parse(log, Path(folder))
    except ngspice.NgspiceError as error:
        raise OutputBenchError(str(error).splitlines()[0]) from None
    figures, failure = efficiency(found, os.environ.get("SIGNOFF_CORNER", ""))
    if failure:
        raise OutputBenchError(failure)
    return {"drive_eff_pct": figures["drive_eff_pct"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["post"]:
        print("usage: python3 -m lipwend.outputbench post", file=sys.stderr)
        return 2
    return post.run("outputbench", (OutputBenchError, post.StandInError), post_figures)


if __name__ == "__main__":
    sys.exit(main())
