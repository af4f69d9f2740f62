import math
import shutil
from pathlib import Path

import pytest

from lipwend import driver, spec as spec_reader

ROOT = Path(__file__).resolve().parents[1]
OMEGA_ONE = 1 / (2 * math.pi)  # f0 at which omega is 1 rad/s
SHEET = {"rsh_tm2": 0.011, "rsh_tm1": 0.021, "temp": 27.0, "f0": 3.5e9}


# L-MATCH CLOSED FORMS, SOLVED ON PAPER WITH OMEGA = 1

def test_lmatch_high_load_puts_the_shunt_at_the_gate():
    # 200 ohm: Q = sqrt(3), series 50 Q = 86.60 ohm, shunt Q / 200 = 8.660 mS
    forms = driver.lmatch(1 / 200 + 0j, OMEGA_ONE)
    assert [form[0] for form in forms] == ["G"]
    node, inductance, capacitance = forms[0]
    assert inductance == pytest.approx(50 * math.sqrt(3), rel=1e-9)
    assert capacitance == pytest.approx(math.sqrt(3) / 200, rel=1e-9)


def test_lmatch_low_load_puts_the_shunt_at_rfin():
    # 10 ohm: Q = 2, series 20 ohm, shunt Q / 50 = 40 mS
    forms = driver.lmatch(1 / 10 + 0j, OMEGA_ONE)
    assert [form[0] for form in forms] == ["RFIN"]
    assert forms[0][1] == pytest.approx(20, rel=1e-9)
    assert forms[0][2] == pytest.approx(0.04, rel=1e-9)


def test_lmatch_refuses_a_load_with_no_real_part():
    assert driver.lmatch(0.0 + 0.01j, OMEGA_ONE) == []
    assert driver.lmatch(-0.001 + 0.01j, OMEGA_ONE) == []


def test_solved_match_is_exact_at_f0_with_a_lossy_coil():
    y_gate = 2e-4 + 0.009j
    match = driver.matches_for(300.0, y_gate, 3.5e9, 11.35)[0]
    solved = driver.solve_lc(match, y_gate, 3.5e9, SHEET)
    assert abs(driver.reflection(driver.input_impedance(solved, y_gate, 3.5e9, SHEET))) < 1e-6
    # the closed form ignores the coil's loss, so it sits off the exact pair
    assert abs(driver.reflection(driver.input_impedance(match, y_gate, 3.5e9, SHEET))) > 1e-3


def test_input_impedance_of_a_plain_network_by_hand():
    # bias resistor alone at node G, decap a short, no coil loss: 100 ohm + j omega L
    match = driver.Match(r_bias_ohm=100.0, c_bias_f=1.0, l_h=1e-9, c_f=0.0, node="G", coil_q=1e30)
    z = driver.input_impedance(match, 0j, 1e9, SHEET)
    assert z.real == pytest.approx(100.0, rel=1e-6)
    assert z.imag == pytest.approx(2 * math.pi * 1e9 * 1e-9, rel=1e-6)


def test_a_match_that_cannot_hold_the_band_is_refused():
    frequencies = driver.band(3.3e9, 3.8e9)
    y_band = [1e-5 + 2j * math.pi * freq * 5e-12 for freq in frequencies]  # 5 pF gate
    with pytest.raises(driver.DriverError, match="band edges"):
        driver.choose_match(y_band, frequencies, 3.5e9, SHEET, 11.35, -12.0)


# PICKS

def test_weakest_corner_in_both_orders():
    tables = {"ss_hot": [1.0] * 32, "ff_cold": [2.0] * 32}
    assert driver.weakest(tables, 0.8)[0] == "ss_hot"
    tables = {"ss_hot": [2.0] * 32, "ff_cold": [1.0] * 32}
    assert driver.weakest(tables, 0.8)[0] == "ff_cold"
    assert driver.weakest({"b": [1.0] * 32, "a": [1.0] * 32}, 0.8)[0] == "a"


def test_density_outside_the_sweep_is_refused():
    with pytest.raises(driver.DriverError, match="outside the swept"):
        driver.density_at([1.0] * 32, 1.65)


def _candidate(fingers, deliverable):
    return fingers, (deliverable, "tt", 0.0, 0.0, 0.0, None, None, None), None


def test_pick_width_takes_the_first_that_delivers():
    candidates = [_candidate(20, 0.01), _candidate(24, 0.03), _candidate(28, 0.05)]
    assert driver.pick_width(candidates, 0.025)[0] == 24


def test_pick_width_falls_back_to_the_most_in_both_orders():
    assert driver.pick_width([_candidate(20, 0.01), _candidate(24, 0.02)], 0.1)[0] == 24
    assert driver.pick_width([_candidate(20, 0.02), _candidate(24, 0.01)], 0.1)[0] == 20
    assert driver.pick_width([_candidate(20, 0.02), _candidate(24, 0.02)], 0.1)[0] == 20


def test_pick_width_with_no_match_raises_the_last_error():
    with pytest.raises(driver.DriverError, match="second"):
        driver.pick_width([(20, None, driver.DriverError("first")), (24, None, driver.DriverError("second"))], 0.1)


# LIMITS

def test_bias_just_inside_and_past_the_model_range():
    driver.check_bias(1.599)
    driver.check_bias(0.001)
    for bias in (1.6, 1.601, 0.0, -0.1):
        with pytest.raises(driver.DriverError, match="model's range"):
            driver.check_bias(bias)


def test_gate_peak_past_vgs_max_is_refused():
    driver.check_bias(0.5, 1.099)
    with pytest.raises(driver.DriverError, match="VGS_MAX"):
        driver.check_bias(0.5, 1.101)


def test_drain_swing_just_past_the_class_f_limit():
    limit = 4 / math.pi * (0.7 - 0.15)
    conductance = 0.02
    just_inside = driver.Load(1 / conductance + 0j, 0.999 * limit**2 * conductance / 2)
    assert driver.drain_swing(just_inside, 0.7, 0.15) < limit
    just_past = driver.Load(1 / conductance + 0j, 1.001 * limit**2 * conductance / 2)
    with pytest.raises(driver.DriverError, match="class-F limit"):
        driver.drain_swing(just_past, 0.7, 0.15)


def test_finger_ladder_is_even_and_rising():
    ladder = driver.finger_ladder(spec_reader.DriverDesign())
    assert all(count % 2 == 0 for count in ladder)
    assert ladder == sorted(set(ladder)) and ladder[0] == 20


# GARBLED INPUT

def test_load_with_a_missing_or_garbled_value_is_refused():
    with pytest.raises(driver.DriverError, match="no value"):
        driver.read_load({"interstage": {"z_in_ohm_re": 20.0}, "drive": {"power_w": 1e-3}})
    with pytest.raises(driver.DriverError, match="positive number"):
        driver.read_load({"interstage": {"z_in_ohm_re": "twenty", "z_in_ohm_im": 1.0}, "drive": {"power_w": 1e-3}})
    with pytest.raises(driver.DriverError, match="positive number"):
        driver.read_load({"interstage": {"z_in_ohm_re": 20.0, "z_in_ohm_im": 1.0}, "drive": {"power_w": -1e-3}})


def test_s11_limit_must_be_one_row():
    assert driver.s11_limit({"spec": [{"name": "s11_db", "max": -10}]}) == -10
    for limits in ({"spec": []}, {"spec": [{"name": "s11_db"}]},
                   {"spec": [{"name": "s11_db", "max": -10}, {"name": "s11_db", "max": -9}]}):
        with pytest.raises(driver.DriverError, match="s11_db"):
            driver.s11_limit(limits)


def test_spec_driver_table_refuses_an_unknown_key(tmp_path):
    text = (ROOT / "specs/pa35.toml").read_text().replace("[driver]\n", "[driver]\nbias = 0.5\n")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(spec_reader.SpecError, match="driver.bias: unknown key"):
        spec_reader.load(path)


# REFUSALS WRITE NOTHING

def _out_folder(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    for name in ("sizing.toml", "pa35_output.spice", "pa35_switch.spice", "bench_params.spice"):
        shutil.copy(ROOT / "design/pa35" / name, out / name)
    return out


def _snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


@pytest.mark.parametrize("table, says", [
    ("trap_a = 2.0\ntrap_b = 2.0\n", "trap rule"),
    ("trap_a = 4.0\ntrap_b = 2.0\n", "trap rule"),
    ("bias_v = 1.7\n", "model's range"),
])
def test_bad_driver_design_is_refused_and_writes_nothing(tmp_path, table, says):
    text = (ROOT / "specs/pa35.toml").read_text().replace("[driver]\nbias_v = 0.5 ", "[driver]\n" + table + "#")
    spec_path = tmp_path / "spec.toml"
    spec_path.write_text(text)
    out = _out_folder(tmp_path)
    before = _snapshot(out)
    with pytest.raises(driver.DriverError, match=says):
        driver.run(spec_reader.load(spec_path), out / "sizing.toml", ROOT / "design/pa35/interstage.toml",
                   ROOT / "signoff/pa35.limits.toml", out, tmp_path / "runs")
    assert _snapshot(out) == before
    assert not (tmp_path / "runs").exists()


def test_missing_output_schematic_is_refused_before_any_run(tmp_path):
    out = _out_folder(tmp_path)
    (out / "pa35_output.spice").unlink()
    with pytest.raises(driver.DriverError, match="pa35_output.spice"):
        driver.run(spec_reader.load(ROOT / "specs/pa35.toml"), out / "sizing.toml", ROOT / "design/pa35/interstage.toml",
                   ROOT / "signoff/pa35.limits.toml", out, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_gate_variant_drops_the_match_and_the_bias_resistor():
    text = (".subckt pa35_driver RFIN VB D VDD VSS\nXLIN RFIN G VSS inductor2 w=8u\nXRB VB G VSS rppd w=1u l=1u\n"
            "XM1 D G VSS VSS sg13_lv_nmos w=2u l=0.13u\nXCIN1 G VSS cap_cmim w=9u l=9u m=1\n"
            "XCB1 VB VSS cap_cmim w=9u l=9u m=1\n.ends\n")
    variant = driver.gate_variant(text, "pa35_driver")
    assert variant.splitlines()[0] == ".subckt pa35_driver_gate G VB D VDD VSS"
    assert "XLIN" not in variant and "XRB" not in variant and "XCIN1" not in variant
    assert "XM1 D G VSS VSS" in variant and "XCB1 VB VSS" in variant


def test_worst_s11_picks_the_worst_corner_in_both_orders():
    match = driver.Match(r_bias_ohm=100.0, c_bias_f=1.0, l_h=1e-12, c_f=0.0, node="G", coil_q=1e30)
    bad, good = [0j], [0.004 + 0j]  # 100 ohm alone, then 100 ohm beside 250 ohm (71.4 ohm)
    first = driver.worst_s11(match, good, [1e9], SHEET, [(bad, SHEET)])
    second = driver.worst_s11(match, bad, [1e9], SHEET, [(good, SHEET)])
    assert first[0] == pytest.approx(second[0])
    assert first[0] == pytest.approx(20 * math.log10(50 / 150), abs=1e-6)


def test_bias_resistor_widens_below_the_heads_value():
    assert driver.bias_resistor(500.0, 1.0).w_um == 1.0
    assert driver.bias_resistor(150.0, 1.0).w_um == 2.0
    with pytest.raises(driver.DriverError, match="no rppd"):
        driver.bias_resistor(0.5, 1.0)


# INTERSTAGE SCHEMATIC

def interstage_table():
    import tomllib
    return tomllib.loads((ROOT / "design" / "pa35" / "interstage.toml").read_text())


def test_interstage_netlist_holds_c5_and_c6_as_plates():
    import re
    from lipwend import cells
    study = interstage_table()
    text = driver.interstage_netlist(study, 20, "design/pa35/interstage.toml")
    for name in ("C5", "C6"):
        sides = [float(side) for side in re.findall(rf"^X{name}_\d+ \S+ \S+ cap_cmim w=([0-9.]+)u", text, re.M)]
        total = sum(cells.cmim_ff(side) for side in sides)
        assert total == pytest.approx(study["interstage"][f"{name.lower()}_f"] * 1e15, rel=0.01)
    assert "XL6 X VSS VSS inductor2 w=15.5u s=2u d=296.54u nr_r=1" in text


def test_interstage_netlist_is_the_committed_one():
    text = driver.interstage_netlist(interstage_table(), 20, "design/pa35/interstage.toml")
    assert text == (ROOT / "design" / "pa35" / "interstage.spice").read_text()


@pytest.mark.parametrize("key, value", [("c6_f", -1e-12), ("c5_f", "x"), ("l6_d_um", None)])
def test_interstage_netlist_refuses_a_bad_value(key, value):
    study = interstage_table()
    if value is None:
        del study["interstage"][key]
    else:
        study["interstage"][key] = value
    with pytest.raises(driver.DriverError):
        driver.interstage_netlist(study, 20, "x")
