"""The switch bench on the extracted cell against the sizing's prediction, corner by corner."""

import csv
import math
from pathlib import Path
from typing import NamedTuple

from .classe import SizingError
from .stagesize import RON_EXTRACTION_MARGIN, read_sizing

CD_TOLERANCE = 0.05  # extracted over predicted, either way
ROWS = {"switch_ron_ohm": "ron_ohm", "switch_cdvdd_ff": "cdvdd_ff", "switch_cd0_ff": "cd0_ff"}


class CompareError(ValueError):
    pass


def where(text: str, path, number):
    """Corner and the row's conditions of a values.csv 'where' cell, such as 'tt freq=3500000000.0'."""
    words = text.split()
    if not words:
        raise CompareError(f"{path}:{number}: empty 'where'")
    conditions = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        try:
            conditions[key] = float(value)
        except ValueError:
            raise CompareError(f"{path}:{number}: unparsed condition {word!r}") from None
        if not equals:
            raise CompareError(f"{path}:{number}: unparsed condition {word!r}")
    return words[0], conditions


def layout_lines(path: Path):
    """(line number, fields) of each line of signoff's values.csv taken on the layout netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise CompareError(f"{path} is not a values table (row, where, value, netlist)")
    return [(number, line) for number, line in enumerate(reader, start=2) if line["netlist"] == "layout"]


def read_values(path: Path, freq_hz: float):
    """{(row, corner): value} of the layout netlist at freq_hz, from signoff's values.csv; every line must
    parse, and each compared row must name its freq, because the prediction holds at f0 only."""
    values = {}
    for number, line in layout_lines(path):
        if line["row"] not in ROWS:
            continue
        corner, conditions = where(line["where"] or "", path, number)
        if "freq" not in conditions:
            raise CompareError(f"{path}:{number}: {line['row']} at {corner} names no freq")
        if not math.isclose(conditions["freq"], freq_hz, rel_tol=1e-9):
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise CompareError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: value {line['value']!r} is not finite")
        if (line["row"], corner) in values:
            raise CompareError(f"{path}:{number}: {line['row']} at {corner} appears twice at {freq_hz:g} Hz")
        values[(line["row"], corner)] = value
    return values


class Row(NamedTuple):
    row: str
    corner: str
    predicted: float
    extracted: float
    difference: str  # in the window's terms
    window: str
    verdict: str  # "ok" or "miss"


def compare(sizing: dict, values: dict) -> list[Row]:
    """Every row against its window; Ron may only rise, by the wiring that the sizing left room for, and each
    capacitance may lie CD_TOLERANCE either side of its prediction."""
    try:
        predicted = sizing["predicted"]
        ron_max = sizing["limits"]["ron_max_ohm"]
    except KeyError as error:
        raise CompareError(f"the sizing file has no {error}") from None
    # A Ron-budget sizing leaves a tenth of the limit for wiring. A width set by the optimiser leaves
    # whatever lies between its corner's Ron and the limit.
    by_point = "point" in sizing
    if not predicted:
        raise CompareError("the sizing file predicts no corner")

    result = []
    for corner, figures in predicted.items():
        for row, key in ROWS.items():
            if (row, corner) not in values:
                raise CompareError(f"no extracted {row} at {corner}")
            expected, measured = figures[key], values[(row, corner)]
            if row == "switch_ron_ohm":
                # the bench adds the wiring that the sizing left room for
                wiring_ohm = ron_max - expected if by_point else (1 - RON_EXTRACTION_MARGIN) * ron_max
                excess = measured - expected
                ok = 0 <= excess <= wiring_ohm
                difference, window = f"{excess:+.3f} ohm", f"0 to {wiring_ohm:+.3f} ohm"
            else:
                ratio = measured / expected
                ok = abs(ratio - 1) <= CD_TOLERANCE
                difference, window = f"{(ratio - 1) * 100:+.2f} %", f"+/- {CD_TOLERANCE * 100:g} %"
            result.append(Row(row, corner, expected, measured, difference, window, "ok" if ok else "miss"))
    return result


def table(rows: list[Row]) -> str:
    lines = [f"{'row':<18}{'corner':<9}{'predicted':>11}{'extracted':>11}{'difference':>14}  {'window':<18}verdict"]
    lines += [f"{item.row:<18}{item.corner:<9}{item.predicted:>11.4g}{item.extracted:>11.4g}{item.difference:>14}  "
              f"{item.window:<18}{item.verdict}" for item in rows]
    return "\n".join(lines)


def run(sizing_path: Path, values_path: Path):
    try:
        sizing = read_sizing(sizing_path)
    except SizingError as error:
        raise CompareError(str(error)) from None
    try:
        freq_hz = float(sizing["network"]["f0_hz"])
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"{sizing_path} has no [network] f0_hz") from None
    rows = compare(sizing, read_values(values_path, freq_hz))
    misses = sum(item.verdict != "ok" for item in rows)
    return table(rows) + "\n" + windows(sizing), misses


def windows(sizing: dict) -> str:
    ron_max = sizing["limits"]["ron_max_ohm"]
    if "point" in sizing:
        ron = (f"Ron may rise from its prediction up to its {ron_max:.3f} ohm limit, the room that a width set by the "
               "optimiser leaves for wiring, and never fall.")
    else:
        share = 1 - RON_EXTRACTION_MARGIN
        ron = (f"Ron may rise by the {share * ron_max:.3f} ohm that the sizing left for wiring ({share * 100:g} % of "
               f"its {ron_max:.3f} ohm limit), and never fall.")
    return f"{ron} Each capacitance may lie {CD_TOLERANCE * 100:g} % either side of its prediction."
