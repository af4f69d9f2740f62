"""The switch bench on the extracted cell against the sizing's prediction, corner by corner."""

import csv
import math
from pathlib import Path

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


def read_values(path: Path, freq_hz: float):
    """{(row, corner): value} of the layout netlist at freq_hz, from signoff's values.csv; every line must
    parse, and each compared row must name its freq, because the prediction holds at f0 only."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise CompareError(f"{path} is not a values table (row, where, value, netlist)")
    values = {}
    for number, line in enumerate(reader, start=2):
        if line["netlist"] != "layout" or line["row"] not in ROWS:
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


def compare(sizing: dict, values: dict):
    """Rows of (row, corner, predicted, extracted, verdict); a verdict other than 'ok' is a miss."""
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
                verdict = "ok" if 0 <= excess <= wiring_ohm else (
                    f"wiring {excess:.3f} ohm outside 0 to {wiring_ohm:.3f} ohm")
            else:
                ratio = measured / expected
                verdict = "ok" if abs(ratio - 1) <= CD_TOLERANCE else (
                    f"{(ratio - 1) * 100:+.1f} % from the prediction, beyond {CD_TOLERANCE:.0%}")
            result.append((row, corner, expected, measured, verdict))
    return result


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
    lines = [f"{'row':<18}{'corner':<9}{'predicted':>11}{'extracted':>11}  verdict"]
    lines += [f"{row:<18}{corner:<9}{expected:>11.4g}{measured:>11.4g}  {verdict}"
              for row, corner, expected, measured, verdict in rows]
    misses = sum(verdict != "ok" for *_, verdict in rows)
    return "\n".join(lines), misses
