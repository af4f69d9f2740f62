#!/usr/bin/env python3
"""The optimiser's bench on our extracted pa35_output, against the rows that it predicted on the schematic."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lipwend import corners, ngspice, spec as spec_reader, stageopt, stagesize  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="specs/pa35.toml")
    parser.add_argument("--limits", default="signoff/pa35.limits.toml")
    parser.add_argument("--sizing", default="design/pa35/sizing.toml")
    parser.add_argument("--optimized", default="design/pa35/optimized.toml")
    parser.add_argument("--netlist", default="build/own/pa35_output.spice")
    parser.add_argument("--root", required=True)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"

    spec = spec_reader.load(args.spec)
    corner_list = corners.load_corners(args.limits)
    sizing = stagesize.read_sizing(args.sizing)
    predicted = stagesize.read_sizing(args.optimized)["rows"]
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"no netlist {netlist}; `make extract` writes it", file=sys.stderr)
        return 2
    network = sizing["network"]
    text = f".include {netlist.resolve()}\n"
    jobs = [ngspice.Job(corner.name, stageopt.deck(corner, text, sizing["output"]["k"], network["f0_hz"],
                                                   network["route_h"], spec.design.gate_high_v), stageopt.PRINTED)
            for corner in corner_list]
    results = ngspice.run_many(jobs, Path(args.root), args.workers)

    print("row                        schematic  extracted   moved")
    for corner, values in zip(corner_list, results):
        for row in stageopt.rows(spec, corner.name, values):
            key = row.name.replace("@", "_at_")
            print(f"{row.name:<25}  {predicted[key]:9.3f}  {row.value:9.3f}  {row.value - predicted[key]:+7.3f}"
                  f"{'' if row.margin >= 0 else '  misses ' + format(row.limit, 'g')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
