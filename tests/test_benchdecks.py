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


# GATE DRIVE POWER OF THE OUTPUT BENCH
# A 1 V sine into 2 ohm and 1 pF in series takes omega^2 C^2 V^2 R / 2, within 0.2 % at omega R C = 0.044.

def test_gate_power_against_a_series_rc_by_hand(tmp_path):
    sizing = stagesize.read_sizing(SIZING)
    deck = outputbench.deck(corner("tt"), CASES / "gate_rc_output.spice", 3.5e9, stagesize.bench_param_text(sizing))
    lines = deck.splitlines()
    [drive] = [number for number, line in enumerate(lines) if line.split()[:1] == ["VG"]]
    lines[drive] = "VG g 0 dc 0 sin(0 1 {f_drive})"
    values = ngspice.run("\n".join(lines) + "\n", tmp_path, expect=("gate_mw",))
    omega = 2 * math.pi * 3.5e9
    assert values["gate_mw"] == pytest.approx(1e3 * omega**2 * (1e-12) ** 2 * 1.0**2 * 2 / 2, rel=0.05)


def test_output_command_names_the_sizing_cell_and_an_empty_pair_table(tmp_path, capsys):
    from lipwend import cli
    sizing = stagesize.read_sizing(SIZING)
    sizing["output"] = sizing["output"] | {"name": "other_output"}
    path = tmp_path / "sizing.toml"
    path.write_text(stagesize.to_toml(sizing, "test copy of the committed sizing with another output cell"))
    status = cli.main(["output", str(path), "--netlist", str(CASES / "other_output.spice"), "--coupling",
                       str(CASES / "no_pairs.coupling"), "--limits", str(LIMITS), "--root", str(tmp_path / "runs"),
                       "--workers", "2"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines()[0].startswith("other_output on ")
    assert "pa35_output" not in out
    assert "lists no coil pair (none reached |k| >= 0.005)" in out
    assert "gate mW" in out


# POST STEP OF THE OUTPUT BENCH UNDER SIGNOFF

def post_folder(tmp_path, **values):
    found = {"pout_dbm": 7.0, "drain_eff_pct": 55.0, "gate_mw": 20.0, "vds_peak_v": 1.9, "idc_ma": 13.0,
             "freq_hz": 3.5e9, "vdd_v": 0.7} | values
    (tmp_path / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in found.items()
                                              if value is not None))
    return tmp_path


def test_post_step_prints_the_efficiency_with_the_gate_counted(tmp_path):
    # 5.012 mW out of 9.1 mW from VDD and 20 mW from the gate source
    figures = outputbench.post_figures(post_folder(tmp_path))
    assert figures["drive_eff_pct"] == pytest.approx(100 * 10 ** 0.7 / (9.1 + 20.0), rel=1e-6)


@pytest.mark.parametrize("idc_ma, fails", [(10 ** 0.7 / 0.7 * 1.001, False), (10 ** 0.7 / 0.7 * 0.999, True)])
def test_post_step_fails_just_past_100_percent(tmp_path, idc_ma, fails):
    folder = post_folder(tmp_path, idc_ma=idc_ma)
    if fails:
        with pytest.raises(outputbench.OutputBenchError, match="above 100 %.*gate-drain capacitance"):
            outputbench.post_figures(folder)
    else:
        assert outputbench.post_figures(folder)["drive_eff_pct"] < 100


@pytest.mark.parametrize("edit, message", [({"gate_mw": None}, "printed no gate_mw"),
                                           ({"idc_ma": "x"}, "not a number")])
def test_post_step_fails_on_a_missing_or_garbled_figure(tmp_path, edit, message):
    folder = post_folder(tmp_path, **edit)
    with pytest.raises(outputbench.OutputBenchError, match=message):
        outputbench.post_figures(folder)


def test_post_step_without_a_run_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert outputbench.main(["post"]) == 1
    assert "no ngspice output" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert outputbench.main(["post"]) == 2
