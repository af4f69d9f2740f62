import os
import time
import tomllib
from pathlib import Path

import pytest

from conftest import load_case
from lipwend.outputbench import Result
from lipwend.stagebench import StageResult

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "design_tables"
CORNERS = ["tt", "ss_hot"]

tables = load_case(ROOT / "tools" / "design_tables.py", "design_tables")


@pytest.fixture
def sizing():
    return tomllib.loads((CASES / "sizing.toml").read_text())


@pytest.fixture
def values():
    return tables.read_values(CASES / "values.csv")


@pytest.fixture
def limits():
    return tables.spec_limits(CASES / "signoff.toml")


@pytest.fixture
def benches():
    return tomllib.loads((CASES / "benches.toml").read_text())


def stage_results(benches):
    return [StageResult(corner=name, **figures) for name, figures in benches["stage"].items()]


def output_results(benches):
    return [Result(corner=name.rsplit("_", 1)[0], coupled=name.endswith("_coupled"), **figures)
            for name, figures in benches["output"].items()]


def row(text, first, second=None):
    lines = [line.split() for line in text.splitlines()]
    return next(words for words in lines if words[:1] == [first] and (second is None or words[1] == second))


# SWITCH

def test_switch_bench_by_hand(sizing, values, limits):
    text = tables.switch_bench_table(sizing, values, limits, CORNERS)
    assert row(text, "tt") == ["tt", "2.300", "2.000", "0.300", "310.0", "300.0", "335.0", "330.0"]
    assert row(text, "ss_hot")[1:4] == ["3.400", "3.000", "0.400"]
    assert row(text, "limit") == ["limit", "3.500", "max", "395.0-545.0", "620.0", "max"]


def test_schematic_and_mismatch_rows_are_left_out(values):
    assert values[("switch_cd0_ff", "tt")] == 335.0
    assert not any(row == "switch_idle_ma_mismatch" for row, _ in values)


def test_missing_value_fails(sizing, limits):
    values = tables.read_values(CASES / "values_missing.csv")
    with pytest.raises(tables.TableError, match="no switch_ron_ohm at ss_hot"):
        tables.switch_bench_table(sizing, values, limits, CORNERS)


def test_garbled_value_fails():
    with pytest.raises(tables.TableError, match="'n/a' is not a number"):
        tables.read_values(CASES / "values_garbled.csv")


def test_twice_given_value_fails(tmp_path):
    text = (CASES / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(text + "switch_ron_ohm,tt freq=3300000000.0,2.5,ohm,layout\n")
    with pytest.raises(tables.TableError, match="switch_ron_ohm at tt appears twice"):
        tables.read_values(tmp_path / "values.csv")


def test_missing_prediction_fails(sizing, values, limits):
    del sizing["predicted"]["ss_hot"]["cd0_ff"]
    with pytest.raises(tables.TableError, match=r"\[predicted.ss_hot\] cd0_ff"):
        tables.switch_bench_table(sizing, values, limits, CORNERS)


def test_missing_limit_row_fails(sizing, values, limits):
    del limits["switch_cd0_ff"]
    with pytest.raises(tables.TableError, match="no row switch_cd0_ff"):
        tables.switch_bench_table(sizing, values, limits, CORNERS)


def test_switch_sizing_by_hand(sizing):
    text = tables.switch_sizing_table(sizing)
    assert "10 of 10.0 um at L 0.45 um" in text
    assert "2 x 9.50 um, 250.0 fF (shunt)" in text
    assert "395.0 to 545.0 fF" in text


def test_finger_count_must_be_whole(sizing):
    sizing["switch"]["fingers"] = 10.5
    with pytest.raises(tables.TableError, match=r"\[switch\] fingers"):
        tables.switch_sizing_table(sizing)


# OUTPUT STAGE

def test_elements_name_every_plate(sizing):
    text = tables.output_elements_table(sizing)
    assert row(text, "XCD1-4")[4:10] == ["4", "plates", "of", "18.00", "um", "3.000"]
    assert row(text, "XC01-2")[-2:] == ["900.0", "fF"]
    assert row(text, "XCM1-1")[4:7] == ["1", "plate", "of"]
    assert "10.0/2.0/100.00 um, 4 turns, outer 180.00 um" in text


def test_missing_coil_figure_fails(sizing):
    del sizing["output"]["series_cox_ff"]
    with pytest.raises(tables.TableError, match=r"\[output\] series_cox_ff"):
        tables.output_elements_table(sizing)


def test_output_bench_rows_in_corner_order(benches, limits):
    text = tables.output_bench_table(list(reversed(output_results(benches))), limits, CORNERS)
    lines = [line.split()[:2] for line in text.splitlines() if line.split()[:1] in (["tt"], ["ss_hot"])]
    assert lines == [["tt", "no"], ["tt", "yes"], ["ss_hot", "no"], ["ss_hot", "yes"]]
    assert row(text, "tt", "no") == ["tt", "no", "7.00", "65.1", "23.00", "16.3", "1.900", "11.00"]
    assert row(text, "limit") == ["limit", "5.00", "min", "3.000", "max"]


def test_output_bench_without_a_coupled_run_fails(benches, limits):
    results = [result for result in output_results(benches) if not (result.corner == "ss_hot" and result.coupled)]
    with pytest.raises(tables.TableError, match="no run at ss_hot with K lines"):
        tables.output_bench_table(results, limits, CORNERS)


def test_coils_by_hand(values, limits):
    text = tables.coils_table(values, limits, CORNERS)
    assert row(text, "ss_hot") == ["ss_hot", "4.000", "12.50", "3.000", "12.25"]
    assert row(text, "limit") == ["limit", "3.920-4.080", "12.000", "min", "2.940-3.060", "12.000", "min"]


# CLASS-E STAGE

def test_stage_marks_the_failing_corner(benches):
    text = tables.stage_table(stage_results(benches), CORNERS)
    assert row(text, "tt")[1:4] == ["9.78", "90.5", "12.00"]
    assert row(text, "ss_hot")[1:5] == ["9.19", "104.0", "(fails)", "11.00"]


def test_stage_without_a_corner_fails(benches):
    with pytest.raises(tables.TableError, match="no run at ff_cold"):
        tables.stage_table(stage_results(benches), CORNERS + ["ff_cold"])


def test_stage_with_a_missing_figure_fails(benches):
    benches["stage"]["tt"]["v_on_v"] = float("nan")
    with pytest.raises(tables.TableError, match="nan"):
        tables.stage_table(stage_results(benches), CORNERS)


def test_engine_by_hand(sizing):
    # swing 0.5 V: at 0.7 V with no knee the power is 1.96 times 10 mW, the current and the peak 1.4 times
    text = tables.engine_table(sizing, {"tt": 0.7, "ss_hot": 0.5})
    assert row(text, "tt") == ["tt", "0.700", "12.92", "28.00", "2.380"]
    assert row(text, "ss_hot") == ["ss_hot", "0.500", "10.00", "20.00", "1.700"]


def test_network_by_hand(sizing):
    text = tables.network_table(sizing)
    assert row(text, "Pout")[1:3] == ["10.00", "dBm"]
    assert "L0 2.000 nH and L-match 1.000 nH" in text
    assert "step-down, match Q 1.200" in text


# FILES AND INPUTS

def test_every_table_opens_with_its_generator(tmp_path):
    first = tables.header("abc1234", "python3 tools/design_tables.py --root runs --workers 2")
    tables.write({"one.rst": tables.rst_table(("A", "B"), [("x", "1")])}, tmp_path, first)
    lines = (tmp_path / "one.rst").read_text().splitlines()
    assert lines[0] == (".. generated by tools/design_tables.py at commit abc1234 (python3 tools/design_tables.py "
                        "--root runs --workers 2), do not edit")
    assert lines[2:] == ["=  =", "A  B", "=  =", "x  1", "=  ="]


def test_blank_first_cell_fails():
    with pytest.raises(tables.TableError, match="no first cell"):
        tables.rst_table(("A", "B"), [("", "1")])


def test_missing_input_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("")
    with pytest.raises(tables.TableError, match="pa35_output.spice not found"):
        tables.check_inputs([tmp_path / "pa35_output.spice"], sizing)


def test_input_older_than_the_sizing_fails(tmp_path):
    netlist, sizing = tmp_path / "pa35_output.spice", tmp_path / "sizing.toml"
    netlist.write_text("")
    sizing.write_text("")
    now = time.time()
    os.utime(netlist, (now - 60, now - 60))
    with pytest.raises(tables.TableError, match="older than"):
        tables.check_inputs([netlist], sizing)
    os.utime(netlist, (now + 60, now + 60))
    tables.check_inputs([netlist], sizing)


def test_rounded_zero_has_no_sign():
    assert tables.fixed(-0.0002, 3) == "0.000"
    assert tables.fixed(-0.002, 3) == "-0.002"
