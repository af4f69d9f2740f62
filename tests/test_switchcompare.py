import tomllib
from pathlib import Path

import pytest

from lipwend import switchcompare

CASES = Path(__file__).parent / "cases" / "switchcompare"
F0 = 3.5e9


@pytest.fixture
def sizing():
    return tomllib.loads((CASES / "sizing.toml").read_text())


@pytest.fixture
def values():
    return switchcompare.read_values(CASES / "values.csv", F0)


def verdicts(sizing, values):
    return {(item.row, item.corner): item.verdict for item in switchcompare.compare(sizing, values)}


def printed(sizing, values, row, corner):
    """The words of the row's printed line from lipwend compare."""
    lines = switchcompare.table(switchcompare.compare(sizing, values)).splitlines()
    return next(line.split() for line in lines if line.split()[:2] == [row, corner])


def test_schematic_and_other_rows_are_left_out(values):
    assert values[("switch_cd0_ff", "tt")] == 330.0
    assert ("switch_idle_ma", "tt") not in values


# the table also holds ss_hot at 3.3 GHz, 999 fF; only f0 is compared
def test_values_at_another_frequency_are_left_out(values):
    assert values[("switch_cd0_ff", "ss_hot")] == 340.0
    at_edge = switchcompare.read_values(CASES / "values.csv", 3.3e9)
    assert at_edge == {("switch_cd0_ff", "ss_hot"): 999.0}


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
    with pytest.raises(switchcompare.CompareError, match="no extracted switch_cd0_ff at ss_hot"):
        switchcompare.compare(sizing, values)


@pytest.mark.parametrize("name, message", [("garbled.csv", "not a number"), ("no_netlist.csv", "not a values table"),
                                           ("absent.csv", "cannot read"), ("no_freq.csv", "names no freq"),
                                           ("bad_condition.csv", "unparsed condition 'freq'")])
def test_garbled_tables_fail(name, message):
    with pytest.raises(switchcompare.CompareError, match=message):
        switchcompare.read_values(CASES / name, F0)


def test_sizing_without_limits_fails(values):
    with pytest.raises(switchcompare.CompareError, match="no 'limits'"):
        switchcompare.compare({"predicted": {"tt": {}}}, values)


# A width set by the optimiser leaves ron_max - predicted for wiring: 3.5 - 2.0 = 1.5 ohm at tt and
# 0.5 ohm at ss_hot, where the Ron-budget sizing leaves 0.35 ohm at both.
@pytest.mark.parametrize("corner, measured, ok", [("tt", 3.49, True), ("tt", 3.51, False),
                                                  ("ss_hot", 3.49, True), ("ss_hot", 3.51, False),
                                                  ("tt", 2.0, True), ("tt", 1.999, False),
                                                  ("ss_hot", 3.0, True), ("ss_hot", 2.999, False)])
def test_point_sizing_leaves_the_rest_of_the_limit(sizing, values, corner, measured, ok):
    values[("switch_ron_ohm", corner)] = measured
    by_point = verdicts(sizing | {"point": {"r_e_ohm": 25.0}}, values)
    assert (by_point[("switch_ron_ohm", corner)] == "ok") == ok
    budget_ok = 0 <= measured - {"tt": 2.0, "ss_hot": 3.0}[corner] <= 0.35
    assert (verdicts(sizing, values)[("switch_ron_ohm", corner)] == "ok") == budget_ok


# PRINTED ROWS: DIFFERENCE, WINDOW AND VERDICT

@pytest.mark.parametrize("corner, measured, difference, verdict", [
    ("tt", 2.349, "+0.349", "ok"), ("tt", 2.351, "+0.351", "miss"),
    ("tt", 2.0, "+0.000", "ok"), ("tt", 1.999, "-0.001", "miss"),
    ("ss_hot", 3.349, "+0.349", "ok"), ("ss_hot", 3.351, "+0.351", "miss"),
    ("ss_hot", 3.0, "+0.000", "ok"), ("ss_hot", 2.999, "-0.001", "miss"),
])
def test_resistance_row_shows_the_wiring_window(sizing, values, corner, measured, difference, verdict):
    values[("switch_ron_ohm", corner)] = measured
    assert printed(sizing, values, "switch_ron_ohm", corner)[4:] == [difference, "ohm", "0", "to", "+0.350", "ohm",
                                                                       verdict]


@pytest.mark.parametrize("corner, measured, window, verdict", [
    ("tt", 3.49, "+1.500", "ok"), ("tt", 3.51, "+1.500", "miss"), ("tt", 1.999, "+1.500", "miss"),
    ("ss_hot", 3.49, "+0.500", "ok"), ("ss_hot", 3.51, "+0.500", "miss"), ("ss_hot", 2.999, "+0.500", "miss"),
])
def test_point_resistance_row_shows_the_room_to_the_limit(sizing, values, corner, measured, window, verdict):
    values[("switch_ron_ohm", corner)] = measured
    words = printed(sizing | {"point": {"r_e_ohm": 25.0}}, values, "switch_ron_ohm", corner)
    assert words[6:] == ["0", "to", window, "ohm", verdict]


# 5 % of 300 fF at tt and of 340 fF at ss_hot, on both sides of each
@pytest.mark.parametrize("row, corner, measured, difference, verdict", [
    ("switch_cdvdd_ff", "tt", 314.9, "+4.97", "ok"), ("switch_cdvdd_ff", "tt", 315.1, "+5.03", "miss"),
    ("switch_cdvdd_ff", "tt", 285.1, "-4.97", "ok"), ("switch_cdvdd_ff", "tt", 284.9, "-5.03", "miss"),
    ("switch_cd0_ff", "ss_hot", 356.9, "+4.97", "ok"), ("switch_cd0_ff", "ss_hot", 357.1, "+5.03", "miss"),
    ("switch_cd0_ff", "ss_hot", 323.1, "-4.97", "ok"), ("switch_cd0_ff", "ss_hot", 322.9, "-5.03", "miss"),
])
def test_capacitance_row_shows_its_tolerance(sizing, values, row, corner, measured, difference, verdict):
    values[(row, corner)] = measured
    assert printed(sizing, values, row, corner)[4:] == [difference, "%", "+/-", "5", "%", verdict]


def test_command_prints_every_row_with_its_window_and_the_rules():
    text, misses = switchcompare.run(CASES / "sizing.toml", CASES / "values.csv")
    lines = text.splitlines()
    assert lines[0].split() == ["row", "corner", "predicted", "extracted", "difference", "window", "verdict"]
    assert len(lines) == 1 + 6 + 1 and misses == 0
    assert lines[1].split() == ["switch_ron_ohm", "tt", "2", "2.3", "+0.300", "ohm", "0", "to", "+0.350", "ohm", "ok"]
    assert all(line.split()[-1] == "ok" and ("ohm" in line or "+/- 5 %" in line) for line in lines[1:7])
    assert lines[-1] == ("Ron may rise by the 0.350 ohm that the sizing left for wiring (10 % of its 3.500 ohm limit), "
                         "and never fall. Each capacitance may lie 5 % either side of its prediction.")


def test_command_counts_the_misses(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("switch_ron_ohm,tt freq=3500000000.0,2.3",
                                                                 "switch_ron_ohm,tt freq=3500000000.0,2.4"))
    text, misses = switchcompare.run(CASES / "sizing.toml", values)
    assert misses == 1
    assert text.splitlines()[1].split()[4:] == ["+0.400", "ohm", "0", "to", "+0.350", "ohm", "miss"]


def test_point_rules_name_the_limit():
    assert switchcompare.windows({"limits": {"ron_max_ohm": 3.5}, "point": {}}).startswith(
        "Ron may rise from its prediction up to its 3.500 ohm limit")
