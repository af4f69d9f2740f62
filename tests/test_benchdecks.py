import math
from pathlib import Path

import pytest

from lipwend import corners, ngspice, outputbench, stagesize
from lipwend.classe import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "benchdecks"
LIMITS = ROOT / "signoff" / "pa35.limits.toml"
SIZING = ROOT / "design" / "pa35" / "sizing.toml"


def corner(name):
    return next(item for item in corners.load_corners(LIMITS) if item.name == name)


def sizing_at(f0, low, high, vdd=None):
    sizing = stagesize.read_sizing(SIZING)
    network = sizing["network"] | {"f0_hz": f0} | ({"vdd_v": vdd} if vdd else {})
    return sizing | {"network": network, "spec": sizing["spec"] | {"f_low_hz": low, "f_high_hz": high}}


# OUTPUT BENCH: F0 FROM THE SIZING, SUPPLY FROM THE CORNER

def test_output_bench_runs_at_the_sizing_f0_and_the_corner_supply(tmp_path):
    sizing = sizing_at(2.4e9, 2.2e9, 2.6e9)
    chosen = [corner("tt"), corner("ss_hot")]
    results = outputbench.run(sizing, CASES / "stub_output.spice", CASES / "no_pairs.coupling", chosen,
                              tmp_path, workers=4)
    assert [(result.corner, result.coupled) for result in results] == [
        ("tt", False), ("tt", True), ("ss_hot", False), ("ss_hot", True)]
    for result in results:
        assert result.freq_hz == 2.4e9
        assert result.vdd_v == pytest.approx({"tt": 0.7, "ss_hot": 0.665}[result.corner], abs=1e-9)
        assert math.isfinite(result.pout_dbm)


@pytest.mark.parametrize("sizing, message", [
    (sizing_at(2.4e9, 3.3e9, 3.8e9), "f0 2.4 GHz of the sizing lies outside its band 3.3 to 3.8 GHz"),
    (sizing_at(3.5e9, 3.3e9, 3.8e9, vdd=0.75), "nominal supply 0.75 V of the sizing differs from the tt corner's 0.7 V"),
])
def test_output_bench_refuses_before_any_run(tmp_path, sizing, message):
    with pytest.raises(SizingError, match=message):
        outputbench.run(sizing, CASES / "stub_output.spice", CASES / "no_pairs.coupling", [corner("tt")],
                        tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(outputbench.OutputBenchError, match="not found"):
        outputbench.run(stagesize.read_sizing(SIZING), tmp_path / "none.spice", CASES / "no_pairs.coupling",
                        [corner("tt")], tmp_path)


# COUPLING TABLE

def test_coupling_lines_at_the_top_level():
    assert outputbench.k_lines(CASES / "no_pairs.coupling") == []
    assert outputbench.k_lines(CASES / "near_unity.coupling") == ["K1 L.XDUT.XLFEED.L1 L.XDUT.XLSERIES.L1 -0.999"]


@pytest.mark.parametrize("name, message", [("garbled.coupling", "unparsed coupling line"),
                                           ("unity.coupling", "unparsed coupling line"),
                                           ("none.coupling", "cannot read the coupling table")])
def test_bad_coupling_table_is_refused(name, message):
    with pytest.raises(outputbench.OutputBenchError, match=message):
        outputbench.k_lines(CASES / name)


# SWITCH BENCH UNDER A SIGNOFF-LIKE HEADER
# 500 fF at 2.4 GHz is -j 132.6 ohm beside the 4 ohm; the bench must divide by the frequency it ran at.

def switch_deck(freq, corner_name):
    body = (ROOT / "benches" / "switch.sp").read_text().splitlines(keepends=True)
    head = (corners.header(corner(corner_name)) + f".param freq={freq:.9g}\n"
            + stagesize.bench_param_text(stagesize.read_sizing(SIZING)) + f".include {CASES / 'stub_switch.spice'}\n")
    return body[0] + head + "".join(body[1:])


@pytest.mark.parametrize("freq", [2.4e9, 3.8e9])
def test_switch_bench_at_the_row_frequency(tmp_path, freq):
    values = ngspice.run(switch_deck(freq, "tt"), tmp_path, ("ron_ohm", "cd0_ff", "cdvdd_ff", "freq_hz"))
    assert values["freq_hz"] == pytest.approx(freq, rel=1e-9)
    assert values["ron_ohm"] == pytest.approx(4.0, rel=1e-6)
    assert values["cd0_ff"] == pytest.approx(500.0, rel=1e-6)
    assert values["cdvdd_ff"] == pytest.approx(500.0, rel=1e-6)


def test_switch_bench_leaves_the_idle_current_to_the_bias_bench(tmp_path):
    values = ngspice.run(switch_deck(3.5e9, "ss_hot"), tmp_path, ("ron_ohm",))
    assert "idle_ma" not in values
