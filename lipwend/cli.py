import argparse
import os
import sys
from pathlib import Path

from . import classe, coilcheck, magicrun, ngspice, spec as spec_reader, spiral


def command_size(args):
    from . import size, stagesize
    spec = spec_reader.load(args.spec)
    build = Path(args.build) if args.build else Path(args.out) / "build"
    point = stagesize.read_sizing(args.point).get("point") if args.point else None
    if args.point and not isinstance(point, dict):
        raise ValueError(f"{args.point} has no [point] table")
    result = size.run(spec, args.limits, Path(args.out), args.workers, build, point)
    switch = result["switch"]
    network = result["network"]
    print(f"R_E {network['r_e_ohm']:.2f} ohm, shunt {network['c_shunt_f'] * 1e15:.1f} fF, "
          f"L0 {network['l0_h'] * 1e9:.3f} nH, C0 {network['c0_f'] * 1e15:.1f} fF")
    chosen = result.get("choice")
    if chosen:
        print(f"chosen of {chosen['candidates']} candidates ({chosen['drawn']} drawn): feed ratio "
              f"{chosen['feed_ratio']:g}, coil Q floor {chosen['coil_q_min']:g}, step-{chosen['match_form']} match, "
              f"{chosen['loss_db']:.2f} dB of predicted worst-corner loss, box {chosen['area_um2']:,.0f} um2")
    role = "trim" if switch["mim_trim"] else "shunt"
    print(f"switch {switch['fingers']} x {switch['finger_w_um']:g} um, wiring {switch['wiring_ff']:.1f} fF, "
          f"MIM {switch['mim_units']} x {switch['mim_unit_um']:g} um ({switch['mim_ff']:.1f} fF, {role})")
    print(f"sizing in {args.out}, work files in {build}")


def command_limits(args):
    from . import corners, limits
    spec = spec_reader.load(args.spec)
    path = limits.write_limits(Path(args.out), spec, Path(args.locked))
    supplies = ", ".join(f"{corner.name} {corner.vdd:g} V" for corner in corners.load_corners(path))
    print(f"corners of {args.locked} at the supply of {args.spec}: {supplies}")
    print(f"written {path}")


def command_draw(args):
    from . import stagesize
    from .layout import output, switch
    result = stagesize.read_sizing(args.sizing)
    try:
        cell = stagesize.switch_cell(result)
        stage = stagesize.output_cell(result)
    except KeyError as error:
        raise ValueError(f"{args.sizing} has no value {error}") from None
    print(switch.write(cell, Path(args.out)))
    print(output.write(stage, Path(args.out)))

    # the driver is sized after the output stage, into driver.toml beside the sizing
    driver_toml = Path(args.sizing).with_name("driver.toml")
    if driver_toml.is_file():
        from . import driver as driver_sizing
        from .layout import driver as driver_layout
        values = stagesize.read_sizing(driver_toml).get("driver")
        if not isinstance(values, dict):
            raise ValueError(f"{driver_toml} has no [driver] table")
        try:
            driver_cell = driver_sizing.driver_cell(values)
        except KeyError as error:
            raise ValueError(f"{driver_toml} has no value {error}") from None
        print(driver_layout.write(driver_cell, Path(args.out)))

    bias_toml = Path(args.sizing).with_name("bias.toml")
    if bias_toml.is_file():
        from .layout import bias
        try:
            bias_cell = bias.bias_cell(stagesize.read_sizing(bias_toml).get("bias"))
        except bias.BiasLayoutError as error:
            raise ValueError(f"{bias_toml}: {error}") from None
        print(bias.write(bias_cell, Path(args.out)))


def command_compare(args):
    from . import switchcompare
    table, misses = switchcompare.run(Path(args.sizing), Path(args.values))
    print(table)
    if misses:
        raise switchcompare.CompareError(f"{misses} figures differ from the sizing's prediction")


def command_stage(args):
    from . import corners, post, stagebench, stagesize
    sizing = stagesize.read_sizing(args.sizing)
    netlist = None if args.switch == "ideal" else Path(args.switch)
    corner_list = corners.load_corners(args.limits)
    results = stagebench.run(sizing, netlist, corner_list, Path(args.root), args.workers, args.periods,
                             ideal_ron=args.ideal_ron, only=args.corner)
    switch = f"ideal, {args.ideal_ron:g} ohm on" if netlist is None else args.switch
    print(f"class-E stage at {sizing['network']['f0_hz'] / 1e9:g} GHz, switch {switch}, "
          f"{args.periods} periods; ideal passives, ideal gate drive, no spiral model")
    print(stagebench.table(results))
    post.check(results)


def command_extract(args):
    from . import corners, ownextract
    typical = [corner for corner in corners.load_corners(args.limits) if corner.name == "tt"]
    if not typical:
        raise ValueError(f"{args.limits} holds no tt corner, whose sheet resistances the coil check uses")
    result = ownextract.extract_cell(Path(args.gds or f"build/gds/{args.cell}.gds"), args.cell,
                                     Path(args.schematic or f"design/pa35/{args.cell}.spice"), Path(args.out),
                                     typical[0], probed=tuple(args.probe))
    for placed in result.placed:
        print(f"coil check {placed.name}: {placed.verdict.reason}")
    failed = 0
    for instance, coil, agrees in result.geometry:
        drawn = f"w {coil.w:g} s {coil.s:g} d {coil.d:g} nr_r {coil.turns}"
        wanted = f"w {instance.coil.w:g} s {instance.coil.s:g} d {instance.coil.d:g} nr_r {instance.coil.turns}"
        print(f"geometry check {instance.name}: {'pass' if agrees else 'FAIL'}, drawn {drawn}, schematic {wanted}")
        failed += not agrees
    for line in result.coupling.read_text().splitlines()[1:]:
        print(f"coupling {line}")
    print(result.netlist)
    if failed:
        print(f"{failed} coils were drawn unlike their schematic instance; the netlist carries the drawn values")


def command_output(args):
    from . import corners, outputbench, ownextract, post, stagesize
    sizing = stagesize.read_sizing(args.sizing)
    corner_list = corners.load_corners(args.limits)
    netlist = Path(args.netlist)
    coupling = Path(args.coupling) if args.coupling else netlist.with_suffix(".coupling")
    results = outputbench.run(sizing, netlist, coupling, corner_list, Path(args.root), args.workers)
    params = stagesize.bench_params(sizing)
    print(f"{outputbench.output_cell_name(sizing)} on {netlist} at {sizing['network']['f0_hz'] / 1e9:g} GHz from "
          f"{args.sizing}, ideal 0 to {params['gate_high']:g} V gate drive, {params['route_h'] * 1e9:g} nH on VDD, "
          f"with and without the K lines of {coupling}")
    if not outputbench.k_lines(coupling):
        print(f"{coupling} lists no coil pair (none reached |k| >= {ownextract.K_MIN:g}), so the runs with K lines "
              "carry none and repeat those without")
    print(outputbench.table(results))
    post.check(results)


def command_predistort(args):
    from . import corners, interstage, stagesize
    sizing = stagesize.read_sizing(args.sizing)
    corner_list = corners.load_corners(args.limits)
    conditions = stagesize.run_conditions(sizing, corner_list)
    corner = next((item for item in corner_list if item.name == args.corner), None)
    if corner is None:
        raise ValueError(f"no corner {args.corner} in {args.limits}")
    switch = Path(args.switch)
    if not switch.is_file():
        raise ValueError(f"switch netlist {switch} not found")
    design = spec_reader.load(args.spec).design
    # L6 holds its floor at the study's corner; at the most resistive one no coil under 2 nH reaches Q 12
    study = interstage.run(sizing, switch, corner, corner, design.coil_q_min, design.coil_w_max_um, Path(args.root),
                           args.workers)
    header = f"generated by lipwend predistort from {args.sizing} and {args.switch} at {corner.name}, do not edit"
    table = stagesize.to_toml(interstage.sizing_table(study, str(args.sizing)), header)
    stagesize.write_atomic({"interstage.toml": table}, Path(args.out))
    print(f"interstage of {sizing['spec'].get('name', 'the sizing')} at {conditions['freq'] / 1e9:g} GHz, "
          f"switch {switch}; schematic chain, ideal passives but L6, ideal supply")
    print(interstage.report(study))
    print(f"written {Path(args.out) / 'interstage.toml'}")


def command_optimize(args):
    from . import corners, optimize, size, stageopt, stagesize
    spec = spec_reader.load(args.spec)
    corner_list = corners.load_corners(args.limits)
    size.check_supply(spec, corner_list)
    optimize.check_budget(args.budget, len(corner_list))
    optimize.check_seed(args.seed)
    root = Path(args.root)
    fits = stageopt.device_fits(spec, corner_list, root / "devices", args.workers)
    wiring = stageopt.wiring_per_finger(spec, root / "wiring")
    result = stageopt.run(spec, fits, corner_list, root / args.search, args.workers, args.budget, args.seed, wiring,
                          args.search)
    header = (f"generated by lipwend optimize from {args.spec} ({args.search}, seed {args.seed}, "
              f"{args.budget} simulations), do not edit")
    name = "optimized.toml" if args.search == "optimize" else "random.toml"
    table = stagesize.to_toml(stageopt.record(result, args.search, args.seed, args.budget), header)
    stagesize.write_atomic({name: table}, Path(args.out))
    best = result.best
    print(f"{args.search}: {result.simulations} simulations, {len(result.evaluations)} points; least box "
          f"{best.objective:.0f} um2 at " + ", ".join(f"{key} {value:.4g}" for key, value in best.point.items()))
    print(stageopt.row_table(best))
    print(f"written {Path(args.out) / name}")


def command_driver(args):
    from . import driver
    spec = spec_reader.load(args.spec)
    sized = driver.run(spec, Path(args.sizing), Path(args.interstage), Path(args.limits), Path(args.out),
                       Path(args.root), args.workers)
    values = sized.values
    print(f"driver {values['fingers']} x {values['finger_w_um']:g} um at {values['bias_v']:g} V bias, gate "
          f"amplitude {values['gate_amplitude_v']:.3f} V, peak current {values['deliverable_peak_ma']:.1f} mA at "
          f"{values['weakest_corner']} against {values['drain_peak_ma']:.1f} mA for "
          f"{values['drive_power_mw']:.2f} mW of drive")
    if not values["drive_met"]:
        print("driver: the interstage's drive is not met at the weakest corner; this width delivers the most")
    print(f"traps {values['l1_nh']:.3f} nH / {values['c1_ff']:.1f} fF and {values['l2_nh']:.3f} nH / "
          f"{values['c2_ff']:.1f} fF, feed {values['l_feed_nh']:.3f} nH, decap {values['decap_ff'] / 1e3:.2f} pF")
    print(f"input match: {values['match_l_nh']:.3f} nH, {values['match_c_ff']:.1f} fF at {values['match_node']}, "
          f"rppd {values['r_bias_drawn_ohm']:.1f} ohm; worst S11 {values['s11_worst_db']:.2f} dB at "
          f"{values['s11_worst_hz'] / 1e9:.3f} GHz (schematic estimate)")
    print(f"written {Path(args.out) / 'driver.toml'}, {sized.cell.name}.spice and driver_load.spice")


def command_bias(args):
    from . import bias
    spec = spec_reader.load(args.spec)
    cell, values = bias.run(spec, Path(args.driver), Path(args.limits), Path(args.out), Path(args.root), args.workers)
    print(f"reference {values['reference_w_um']:g} um at {values['density_ua_um']:.4g} uA/um, IBIAS "
          f"{values['ibias_ua']:.3f} uA; IBIAS at {values['binding_corner']} "
          f"{values['pin_' + values['binding_corner'] + '_v']:.3f} V against {spec.bias.pin_max_v:g} V")
    print(f"driver ratio 1:{values['mirror_ratio']:.4g}, clamp {values['clamp_w_um']:g} um (1:{values['clamp_ratio']:.4g}) "
          f"under a {cell.cascode_w_um:g} um cascode, {values['clamp_c_ff'] / 1e3:.2f} pF on its gate")
    print(f"written {Path(args.out) / 'bias.toml'}, {cell.name}.spice and bias_load.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lipwend")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the switch and output cells from a specification")
    size.add_argument("spec")
    size.add_argument("--out", required=True, help="folder of the sizing and its schematics")
    size.add_argument("--build", help="folder of the sweeps and Magic runs (default OUT/build)")
    size.add_argument("--limits", default="signoff/pa35.limits.toml")
    size.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    size.add_argument("--point", help="the optimiser's optimized.toml, whose point replaces the power-based sizing")
    size.set_defaults(run=command_size)

    limits = commands.add_parser("limits", help="the locked corners moved to a specification's supply")
    limits.add_argument("spec")
    limits.add_argument("--out", required=True, help="limits file to write, for --limits of the other commands")
    limits.add_argument("--locked", default="signoff/pa35.limits.toml", help="limits file whose corners are moved")
    limits.set_defaults(run=command_limits)

    draw = commands.add_parser("draw", help="draw the switch, output, driver and bias cells from a sizing file")
    draw.add_argument("sizing", nargs="?", default="design/pa35/sizing.toml")
    draw.add_argument("--out", required=True, help="folder of the GDS files")
    draw.set_defaults(run=command_draw)

    check = commands.add_parser("compare", help="the extracted switch bench against the sizing's prediction")
    check.add_argument("sizing", nargs="?", default="design/pa35/sizing.toml")
    check.add_argument("values", nargs="?", default="build/signoff/pa35/spec/values.csv")
    check.set_defaults(run=command_compare)

    bench = commands.add_parser("stage", help="the class-E stage bench at the corners of the limits file")
    bench.add_argument("sizing", nargs="?", default="design/pa35/sizing.toml")
    bench.add_argument("--switch", default="design/pa35/pa35_switch.spice",
                       help="switch netlist, or 'ideal' for the bench's voltage-controlled switch")
    bench.add_argument("--limits", default="signoff/pa35.limits.toml")
    bench.add_argument("--ideal-ron", type=float, default=1e-3, help="on-resistance of the ideal switch, ohm")
    bench.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    bench.add_argument("--periods", type=int, default=40)
    bench.add_argument("--root", required=True, help="folder of the runs")
    bench.add_argument("--workers", type=int, default=min(5, os.cpu_count() or 1))
    bench.set_defaults(run=command_stage)

    own = commands.add_parser("extract", help="own extraction of a cell with coils: coil check, Magic, spiral model")
    own.add_argument("cell")
    own.add_argument("--gds")
    own.add_argument("--schematic")
    own.add_argument("--out", required=True, help="folder of the netlist, the coupling table and the Magic run")
    own.add_argument("--limits", default="signoff/pa35.limits.toml")
    own.add_argument("--probe", action="append", default=[], help="a net that a bench probes (repeatable)")
    own.set_defaults(run=command_extract)

    output = commands.add_parser("output", help="the output-stage bench on our netlist, with and without K lines")
    output.add_argument("sizing", nargs="?", default="design/pa35/sizing.toml")
    output.add_argument("--netlist", required=True, help="our extracted netlist of pa35_output")
    output.add_argument("--coupling", help="coupling table (default: the netlist's, .coupling)")
    output.add_argument("--limits", default="signoff/pa35.limits.toml")
    output.add_argument("--root", required=True, help="folder of the runs")
    output.add_argument("--workers", type=int, default=min(5, os.cpu_count() or 1))
    output.set_defaults(run=command_output)

    pre = commands.add_parser("predistort", help="interstage sized from fitted sweeps, with its two-tone check")
    pre.add_argument("sizing", nargs="?", default="design/pa35/sizing.toml")
    pre.add_argument("--spec", default="specs/pa35.toml", help="specification of the coil Q floor and width")
    pre.add_argument("--switch", required=True, help="switch netlist, extracted")
    pre.add_argument("--limits", default="signoff/pa35.limits.toml")
    pre.add_argument("--corner", default="tt")
    pre.add_argument("--out", required=True, help="folder of interstage.toml")
    pre.add_argument("--root", required=True, help="folder of the runs")
    pre.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    pre.set_defaults(run=command_predistort)

    drive = commands.add_parser("driver", help="size the class-F driver and its input match into the interstage")
    drive.add_argument("sizing", nargs="?", default="design/pa35/sizing.toml")
    drive.add_argument("--spec", default="specs/pa35.toml")
    drive.add_argument("--interstage", default="design/pa35/interstage.toml")
    drive.add_argument("--limits", default="signoff/pa35.limits.toml")
    drive.add_argument("--out", required=True, help="folder of driver.toml and the driver's schematics")
    drive.add_argument("--root", required=True, help="folder of the runs")
    drive.add_argument("--workers", type=int, default=min(5, os.cpu_count() or 1))
    drive.set_defaults(run=command_driver)

    bias = commands.add_parser("bias", help="size the mirror and the switch gate's clamp after the driver")
    bias.add_argument("driver", nargs="?", default="design/pa35/driver.toml")
    bias.add_argument("--spec", default="specs/pa35.toml")
    bias.add_argument("--limits", default="signoff/pa35.limits.toml")
    bias.add_argument("--out", required=True, help="folder of bias.toml and the bias cell's schematics")
    bias.add_argument("--root", required=True, help="folder of the runs")
    bias.add_argument("--workers", type=int, default=min(5, os.cpu_count() or 1))
    bias.set_defaults(run=command_bias)

    search = commands.add_parser("optimize", help="the output stage of least box that meets its rows at every corner")
    search.add_argument("spec", nargs="?", default="specs/pa35.toml")
    search.add_argument("--limits", default="signoff/pa35.limits.toml")
    search.add_argument("--budget", type=int, required=True, help="simulations, at most 2000")
    search.add_argument("--seed", type=int, required=True)
    search.add_argument("--search", choices=("optimize", "random"), default="optimize")
    search.add_argument("--out", required=True, help="folder of optimized.toml (random.toml for a random search)")
    search.add_argument("--root", required=True, help="folder of the runs")
    search.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    search.set_defaults(run=command_optimize)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (spec_reader.SpecError, classe.SizingError, magicrun.ExtractError, coilcheck.CoilError,
            ngspice.NgspiceError, ValueError, RuntimeError, spiral.SpiralError) as error:
        message = " ".join(str(error).split())
        print(f"lipwend {args.command}: error: {message}", file=sys.stderr)
        return 2
    return 0
