#!/usr/bin/env python3
"""Clamp study of pa35_bias inside the class-E stage, at every corner and for several clamp widths."""

import argparse
import dataclasses
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lipwend import bias, clampstudy, corners as corner_table, ngspice, spec as spec_reader, stagesize  # noqa: E402
from lipwend.jobs import capped  # noqa: E402

AMPLITUDE_V = 1.6  # through 5 ohm and C6, 2.4 to 2.5 V peak to peak at the gate, the sizing's drive
SOURCE_OHM = 5.0
SPACING_HZ = 35e6
BEAT_PERIODS = 100  # 3.5 GHz over 35 MHz
TWOTONE_PERIODS = 4 * BEAT_PERIODS
RUN_TIMEOUT_S = 3600  # 1,200 periods of the stage with the per-finger switch take 5 to 12 minutes on one core


def _run(job):
    name, deck, folder, reuse = job
    folder = Path(folder)
    data = folder / ("tone.data" if name.endswith(" tone") else "twotone.data")
    if reuse and data.is_file() and (folder / ngspice.DECK).is_file() and (folder / ngspice.DECK).read_text() == deck:
        return f"{name} (kept from an earlier run of the same deck)"
    ngspice.run(deck, folder, timeout_s=RUN_TIMEOUT_S)
    return name


def _cell(key, value, schedule):
    if value is None:
        segment = {"settle_periods": schedule.on, "down_periods": schedule.down, "up_periods": schedule.up,
                   "off_periods": schedule.off / 0.9}[key]
        return f"> {int(0.9 * segment)}"
    if key.endswith("_s"):
        return f"{value * 1e9:.1f} ns"
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", default="50,100,200", help="clamp units to try, comma separated")
    parser.add_argument("--cascode", default="", help="cascode fingers to try, comma separated (default the sizing's)")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--root", default="build/clamp_study")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--reuse", action="store_true", help="keep a run whose deck is unchanged")
    parser.add_argument("--table", help="markdown file of the rows; started afresh unless --append")
    parser.add_argument("--append", action="store_true", help="add the rows to --table")
    args = parser.parse_args(argv)

    spec = spec_reader.load(ROOT / "specs" / "pa35.toml")
    design = ROOT / "design" / "pa35"
    driver_values = stagesize.read_sizing(design / "driver.toml")["driver"]
    bias_values = stagesize.read_sizing(design / "bias.toml")["bias"]
    interstage = stagesize.read_sizing(design / "interstage.toml")["interstage"]
    corner_list = corner_table.load_corners(ROOT / "signoff" / "pa35.limits.toml")
    if args.corner:
        corner_list = [corner for corner in corner_list if corner.name in args.corner]

    drive = clampstudy.Drive(amplitude_v=AMPLITUDE_V, source_ohm=SOURCE_OHM, c6_f=float(interstage["c6_f"]),
                             freq_hz=spec.f0_hz, ibias_a=float(bias_values["ibias_ua"]) * 1e-6)
    schedule = clampstudy.Schedule(on=200, down=500, up=200, off=300)
    root = Path(args.root)

    jobs, cases = [], []
    sized = bias.bias_cell(spec.bias, driver_values, spec.design.mim_unit_max_um)
    cascodes = [int(value) for value in args.cascode.split(",")] if args.cascode else [sized.cascode_fingers]
    variants = [(int(units), cascode) for units in args.units.split(",") for cascode in cascodes]
    for units, cascode in variants:
        cell = dataclasses.replace(sized, clamp_units=units, cascode_fingers=cascode)
        label = f"{units}k{cascode}"
        for corner in corner_list:
            folder = root / f"{label}_{corner.name}"
            jobs.append((f"{label} {corner.name} tone", clampstudy.tone_deck(corner, ROOT, cell, drive, schedule),
                         str(folder / "tone"), args.reuse))
            jobs.append((f"{label} {corner.name} twotone",
                         clampstudy.twotone_deck(corner, ROOT, cell, drive, SPACING_HZ, TWOTONE_PERIODS),
                         str(folder / "twotone"), args.reuse))
            cases.append((label, corner, folder))

    with ProcessPoolExecutor(max_workers=capped(args.workers)) as pool:
        for name in pool.map(_run, jobs):
            print(f"done {name}", flush=True)

    rows = []
    for units, corner, folder in cases:
        time, data = clampstudy.read_data(folder / "tone" / "tone.data")
        tone = clampstudy.tone_figures(time, data, drive.period_s, schedule)
        time, data = clampstudy.read_data(folder / "twotone" / "twotone.data")
        two = clampstudy.twotone_figures(time, data, drive.period_s, BEAT_PERIODS, tone.gate_mean_v)
        rows.append({"units": units, "corner": corner.name, **dataclasses.asdict(tone), **dataclasses.asdict(two)})

    (root / "study.json").write_text(json.dumps(rows, indent=1))
    keys = ("pout_dbm", "supply_ma", "gate_low_v", "gate_high_v", "gate_mean_v", "x_peak_v", "vgd_peak_v", "settle_periods",
            "down_periods", "down_tau_s", "up_periods", "off_peak_ma", "off_periods", "off_end_ma", "floor_v",
            "tracking")
    header = "| units k cascode | corner | " + " | ".join(keys) + " |"
    lines = [f"| {row['units']} | {row['corner']} | " + " | ".join(_cell(key, row[key], schedule) for key in keys) + " |"
             for row in rows]
    print("\n".join([header] + lines))
    if args.table:
        table = Path(args.table)
        if args.append and table.is_file():
            text = table.read_text().rstrip("\n") + "\n"
        else:
            text = (f"<!-- generated by tools/clamp_study.py, do not edit -->\n\nClamp study of pa35_bias, every run "
                    f"per corner (doc/pa35_bias.rst). Units k cascode names the clamp units and the cascode fingers.\n\n"
                    + header + "\n" + "|---" * (len(keys) + 2) + "|\n")
        table.write_text(text + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
