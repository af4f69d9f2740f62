import tomllib
from pathlib import Path

import pytest

from lipwend import compare

CASES = Path(__file__).parent / "cases" / "compare"


@pytest.fixture
def sizing():
    return tomllib.loads((CASES / "sizing.toml").read_text())


@pytest.fixture
def values():
    return compare.read_values(CASES / "values.csv")


def verdicts(sizing, values):
    return {(row, corner): verdict for row, corner, _, _, verdict in compare.compare(sizing, values)}


def test_schematic_and_other_rows_are_left_out(values):
    assert values[("switch_cd0_ff", "tt")] == 330.0
    assert ("switch_idle_ma", "tt") not in values


def test_case_within_bounds(sizing, values):
    assert set(verdicts(sizing, values).values()) == {"ok"}


# 5 % of 300 fF is 15 fF; the check must hold on both sides
@pytest.mark.parametrize("measured, ok", [(314.9, True), (315.1, False), (285.1, True), (284.9, False)])
def test_capacitance_just_past_the_tolerance(sizing, values, measured, ok):
    values[("switch_cdvdd_ff", "tt")] = measured
    assert (verdicts(sizing, values)[("switch_cdvdd_ff", "tt")] == "ok") is ok


# the bench may add up to 0.35 ohm of wiring, never take any away
@pytest.mark.parametrize("measured, ok", [(2.349, True), (2.351, False), (2.0, True), (1.999, False)])
def test_resistance_just_past_the_wiring_allowance(sizing, values, measured, ok):
    values[("switch_ron_ohm", "tt")] = measured
    assert (verdicts(sizing, values)[("switch_ron_ohm", "tt")] == "ok") is ok


def test_missing_corner_fails(sizing, values):
    del values[("switch_cd0_ff", "ss_hot")]
    with pytest.raises(compare.CompareError, match="no extracted switch_cd0_ff at ss_hot"):
        compare.compare(sizing, values)


@pytest.mark.parametrize("name, message", [("garbled.csv", "not a number"), ("no_netlist.csv", "not a values table"),
                                           ("absent.csv", "cannot read")])
def test_garbled_tables_fail(name, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_values(CASES / name)


def test_sizing_without_limits_fails(values):
    with pytest.raises(compare.CompareError, match="no 'limits'"):
        compare.compare({"predicted": {"tt": {}}}, values)
