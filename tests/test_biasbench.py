import re
from pathlib import Path

import pytest

from conftest import load_case, run_post

from lipwend import biasbench, corners
from lipwend.biasbench import BiasBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "biasbench"
LIMITS = ROOT / "signoff" / "pa35.limits.toml"
DESIGN = ROOT / "design" / "pa35"
ISET_A = 4e-6
RATIO = 6.75


def corner(name):
    return next(item for item in corners.load_corners(LIMITS) if item.name == name)


# HAND-MADE OPERATING POINTS

def point(**changes):
    values = {"ibias_v": 0.42, "ibias_a": 10e-6, "driver_a": 95e-6, "switch_a": 2e-6, "cell_a": 1e-9,
              "macro_a": 97.001e-6, "gate_v": -0.5e-3, "vb_v": 0.41, "ratio": 9.0}
    return values | changes


def data_text(values, names=None):
    names = list(values) if names is None else names
    return (" " + "  ".join(["pref", *names]) + "\n"
            + " " + "  ".join(["3.1e-01", *(f"{values[name]:.12e}" for name in names)]) + "\n")


def test_figures_of_a_hand_made_point():
    result = biasbench.bias_figures(point())
    assert result["mirror_error_pct"] == pytest.approx(100 * (95 / 90 - 1), abs=1e-9)
    assert result["mirror_error_pct"] == pytest.approx(5.556, abs=1e-3)
    assert result["ibias_ua"] == pytest.approx(10.0)
    assert result["driver_iq_ma"] == pytest.approx(0.095)
    assert result["switch_idle_ma"] == pytest.approx(0.002)
    assert result["vdd_idle_ma"] == pytest.approx(0.097001)
    assert result["gate_dc_mv"] == pytest.approx(-0.5)
    assert (result["ibias_v"], result["vb_v"]) == (0.42, 0.41)


@pytest.mark.parametrize("driver_a, error_pct", [(95e-6, 5.556), (85e-6, -5.556)])
def test_mirror_error_in_both_signs(driver_a, error_pct):
    values = point(driver_a=driver_a, macro_a=driver_a + 2e-6 + 1e-9)
    assert biasbench.bias_figures(values)["mirror_error_pct"] == pytest.approx(error_pct, abs=1e-3)


@pytest.mark.parametrize("ratio", [0.0, -9.0])
def test_ratio_that_is_not_positive_is_refused(ratio):
    with pytest.raises(BiasBenchError, match="bias_ratio"):
        biasbench.bias_figures(point(ratio=ratio))


def test_least_positive_ratio_is_taken():
    assert biasbench.bias_figures(point(ratio=1e-6))["mirror_error_pct"] > 0


@pytest.mark.parametrize("ibias_a", [0.0, -1e-9])
def test_reference_without_current_is_refused(ibias_a):
    with pytest.raises(BiasBenchError, match="no reference"):
        biasbench.bias_figures(point(ibias_a=ibias_a))


# the branches of the hand-made point add up to 97.001 uA
@pytest.mark.parametrize("gap_a, refused", [(1.1e-9, True), (-1.1e-9, True), (0.9e-9, False), (-0.9e-9, False)])
def test_branch_sum_just_past_the_limit(gap_a, refused):
    values = point(macro_a=97.001e-6 + gap_a)
    if refused:
        with pytest.raises(BiasBenchError, match="its driver, switch and bias cell draw"):
            biasbench.bias_figures(values)
    else:
        biasbench.bias_figures(values)


# DATA FILE

def test_data_file_is_read(tmp_path):
    (tmp_path / biasbench.DATA).write_text(data_text(point()))
    assert biasbench.figures(tmp_path) == biasbench.bias_figures(point())


@pytest.mark.parametrize("text, message", [
    (None, "no data file"),
    ("", "0 data rows"),
    (" pref ibias_v\n", "0 data rows"),
    (data_text(point()) + " 3.1e-01" + " 0" * 9 + "\n", "2 data rows"),
    (data_text(point(), [name for name in biasbench.COLUMNS if name != "driver_a"]), "values missing: driver_a"),
    (data_text(point()).replace(" 9.000000000000e+00", ""), "9 values under 10 names"),
    (data_text(point()).replace("9.500000000000e-05", "9.5e-05x"), "driver_a is not a number"),
    (data_text(point()).replace("9.500000000000e-05", "nan"), "driver_a is not finite"),
    (data_text(point()).replace("9.500000000000e-05", "inf"), "driver_a is not finite"),
    (data_text(point(), [*biasbench.COLUMNS, "ratio"]), "written twice: ratio"),
])
def test_missing_or_garbled_data_is_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / biasbench.DATA).write_text(text)
    with pytest.raises(BiasBenchError, match=message):
        biasbench.figures(tmp_path)


# POST STEP AS SIGNOFF CALLS IT

def post(monkeypatch, capsys, folder):
    return run_post(monkeypatch, capsys, folder, biasbench.main, ["post"])


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / biasbench.DATA).write_text(data_text(point()))
    code, printed, _ = post(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert list(printed) == ["ibias_v", "ibias_ua", "driver_iq_ma", "mirror_error_pct", "switch_idle_ma",
                             "vdd_idle_ma", "gate_dc_mv", "vb_v"]
    assert float(printed["mirror_error_pct"]) == pytest.approx(5.55556, abs=1e-5)


@pytest.mark.parametrize("text", [None, data_text(point(ratio=0.0)), data_text(point()).replace("4.2", "x.2", 1)])
def test_post_fails_and_prints_nothing(tmp_path, monkeypatch, capsys, text):
    if text is not None:
        (tmp_path / biasbench.DATA).write_text(text)
    code, printed, error = post(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert printed == {}
    assert error.startswith("biasbench: ")


def test_post_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert biasbench.main(["post"]) == 2


@pytest.mark.parametrize("argv", [[], ["tx"], ["load"], ["post", "extra"]])
def test_wrong_command_line_fails(argv):
    assert biasbench.main(argv) == 2


# REPRESENTATIVE CELL OF THE RUNS

def test_representative_ratio_is_the_driver_over_the_reference():
    module = load_case(CASES / "representative.py")
    driver = (DESIGN / "pa35_driver.spice").read_text()
    widths = [float(width) for width in re.findall(r"^XM\d+ .* sg13_lv_nmos w=([\d.]+)u", driver, re.M)]
    assert len(widths) == 54
    assert module.BIAS_RATIO == pytest.approx(sum(widths) / module.CELL.reference_w_um)


# LOAD COPIES

def instances(text):
    return sorted(line.split()[0] for line in text.splitlines() if re.match(r"^\s*[A-Za-z]", line))


def subckt_bodies(text):
    return dict(re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S))


def test_load_renames_the_cells_and_keeps_every_instance():
    driver = (DESIGN / "pa35_driver.spice").read_text()
    switch = (DESIGN / "pa35_switch.spice").read_text()
    load = biasbench.bias_load(driver, switch)
    assert load.splitlines()[0].startswith("* generated by lipwend.biasbench")

    bodies = subckt_bodies(load)
    assert set(bodies) == {"load_pa35_driver", "load_pa35_switch"}
    assert not re.search(r"^\s*\.subckt\s+pa35_(driver|switch)\b", load, re.M | re.I)
    originals = subckt_bodies(driver) | subckt_bodies(switch)
    assert instances(bodies["load_pa35_driver"]) == instances(originals["pa35_driver"])
    assert instances(bodies["load_pa35_switch"]) == instances(originals["pa35_switch"])
    assert len(instances(bodies["load_pa35_driver"])) == 84
    assert len(instances(bodies["load_pa35_switch"])) == 91
    assert bodies["load_pa35_switch"] == originals["pa35_switch"]


@pytest.mark.parametrize("driver, switch, message", [
    ("* nothing\n", ".subckt pa35_switch D G VSS\n.ends\n", "pa35_driver schematic must define"),
    (".subckt pa35_driver RFIN VB D VDD VSS\n.ends\n", ".subckt pa35_output G VDD RFOUT VSS\n.ends\n",
     "pa35_switch schematic must define"),
    (".subckt pa35_driver RFIN VB D VDD VSS\n.ends\n" * 2, ".subckt pa35_switch D G VSS\n.ends\n", "found 2"),
])
def test_load_of_a_wrong_schematic_is_refused(driver, switch, message):
    with pytest.raises(BiasBenchError, match=message):
        biasbench.bias_load(driver, switch)


# BENCH ON STAND-INS IN NGSPICE
# resistors in place of the cells, so every current and voltage has a hand value

def stand_in_run(tmp_path, corner_name, pin_v):
    load = tmp_path / biasbench.LOAD_FILE
    load.write_text(biasbench.bias_load((CASES / "stand_in_driver.spice").read_text(),
                                        (CASES / "stand_in_switch.spice").read_text()))
    params = {"bias_iset": ISET_A, "bias_ratio": RATIO, "pin_v": pin_v}
    return biasbench.run(corner(corner_name), tmp_path / "run", params, [CASES / "stand_in_bias.spice"], load)


def test_bench_against_hand_values(tmp_path):
    result = stand_in_run(tmp_path, "tt", 0.4)
    vdd = 0.7
    assert result["ibias_v"] == pytest.approx(0.4, abs=1e-9)
    assert result["vb_v"] == pytest.approx(0.4 * 30 / 40, rel=1e-6)  # RFIN kept off VB by the blocking capacitor
    assert result["driver_iq_ma"] == pytest.approx(1e3 * vdd / 7e3, rel=1e-6)
    assert result["switch_idle_ma"] == pytest.approx(1e3 * (vdd / 70e3 + vdd / 700e3), rel=1e-5)
    assert result["gate_dc_mv"] == pytest.approx(1e3 * vdd * 1e3 / 700e3, rel=1e-5)
    assert result["vdd_idle_ma"] == pytest.approx(1e3 * (vdd / 7e3 + vdd / 70e3 + vdd / 700e3 + vdd / 1e6), rel=1e-5)
    ibias_a = result["ibias_ua"] * 1e-6
    assert result["mirror_error_pct"] == pytest.approx(100 * (vdd / 7e3 / (RATIO * ibias_a) - 1), rel=1e-6)


def test_pmos_source_within_2_percent_at_tt(tmp_path):
    result = stand_in_run(tmp_path, "tt", 0.4)
    assert abs(result["ibias_ua"] * 1e-6 / ISET_A - 1) < 0.02


# the row's limit on the lowest supply
@pytest.mark.parametrize("name", ["ss_hot", "ss_cold"])
def test_pmos_source_keeps_its_current_with_the_pin_at_the_limit(tmp_path, name):
    result = stand_in_run(tmp_path, name, 0.5)
    assert result["ibias_ua"] * 1e-6 / ISET_A > 0.98


def test_bench_without_the_load_include_is_refused(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include bias_load.spice\n.end\n")
    with pytest.raises(BiasBenchError, match="no include of"):
        biasbench.deck(corner("tt"), {}, [], tmp_path / "load.spice", bench)
