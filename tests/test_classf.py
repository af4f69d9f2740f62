import math

import pytest

from lipwend import classf
from lipwend.ngspice import run


# RULE

def test_hand_solved_traps_at_2_and_4():
    # f0 3.5 GHz, L1 1 nH, traps at 7 and 14 GHz, pole at 10.5 GHz
    pair = classf.traps(3.5e9, 1e-9)
    omega0 = 2 * math.pi * 3.5e9
    l2 = 5 / 7 * 1e-9

    assert pair.l2_h == pytest.approx(l2, rel=1e-12)
    assert pair.c1_f == pytest.approx(1 / ((2 * math.pi * 7e9) ** 2 * 1e-9), rel=1e-12)
    assert pair.c2_f == pytest.approx(1 / ((2 * math.pi * 14e9) ** 2 * l2), rel=1e-12)
    assert (pair.trap_a_hz, pair.pole_hz, pair.trap_b_hz) == (7e9, 10.5e9, 14e9)

    x1 = -3 * omega0 * 1e-9
    x2 = -15 * omega0 * l2
    x_f0 = x1 * x2 / (x1 + x2)
    assert x_f0 == pytest.approx(-51.5418, rel=1e-5)  # -75/32 w0 L1
    assert pair.x_f0_ohm == pytest.approx(x_f0, rel=1e-12)
    assert pair.c_eq_f == pytest.approx(882.25e-15, rel=1e-5)
    assert pair.l_feed_h == pytest.approx(75 / 32 * 1e-9, rel=1e-12)


def test_feed_absorbs_extra_drain_capacitance():
    pair = classf.traps(3.5e9, 1e-9, c_extra_f=0.5e-12)
    omega0 = 2 * math.pi * 3.5e9
    assert pair.c_extra_f == 0.5e-12
    assert pair.l_feed_h == pytest.approx(1 / (omega0**2 * (882.25e-15 + 0.5e-12)), rel=1e-5)

    # the feed resonates the whole drain at f0
    susceptance = omega0 * (pair.c_eq_f + pair.c_extra_f) - 1 / (omega0 * pair.l_feed_h)
    assert susceptance == pytest.approx(0, abs=1e-12)


def test_pair_reactance_at_f0_matches_impedance():
    pair = classf.traps(3.5e9, 1e-9)
    z = classf.impedance(pair, 3.5e9)
    assert z.real == 0
    assert z.imag == pytest.approx(pair.x_f0_ohm, rel=1e-12)


def test_general_harmonics_place_zeros_and_pole():
    pair = classf.traps(2.4e9, 0.8e-9, trap_a=2.0, trap_b=5.0, pole=3.5)
    assert pair.l2_h == pytest.approx(0.8e-9 * 8.25 / 12.75, rel=1e-12)
    assert (pair.trap_a_hz, pair.pole_hz, pair.trap_b_hz) == (4.8e9, 8.4e9, 12e9)

    assert abs(classf.impedance(pair, 4.8e9)) < 1e-6
    assert abs(classf.impedance(pair, 12e9)) < 1e-6
    assert abs(classf.impedance(pair, 8.4e9)) > 1e9

    # inductive just below the pole, capacitive just above
    assert classf.impedance(pair, 8.4e9 * 0.999).imag > 0
    assert classf.impedance(pair, 8.4e9 * 1.001).imag < 0
    assert pair.x_f0_ohm < 0


def test_as_dict_holds_every_field():
    values = classf.traps(3.5e9, 1e-9).as_dict()
    assert values["l_feed_h"] == pytest.approx(2.34375e-9)
    assert set(values) >= {"l1_h", "c1_f", "l2_h", "c2_f", "pole_hz", "x_f0_ohm", "c_eq_f"}


# REFUSALS

@pytest.mark.parametrize("arguments, word", [
    (dict(pole=2.0), "pole harmonic"),
    (dict(pole=4.0), "pole harmonic"),
    (dict(trap_a=4.0, trap_b=2.0), "pole harmonic"),
    (dict(trap_a=1.0), "trap_a harmonic 1.0"),
    (dict(trap_a=0.5, pole=0.8, trap_b=4.0), "trap_a harmonic"),
    (dict(f0_hz=0.0), "f0"),
    (dict(f0_hz=-3.5e9), "f0"),
    (dict(f0_hz=math.nan), "f0"),
    (dict(f0_hz=math.inf), "f0"),
    (dict(f0_hz="3.5e9"), "f0"),
    (dict(f0_hz=True), "f0"),
    (dict(l1_h=0.0), "L1"),
    (dict(l1_h=-1e-9), "L1"),
    (dict(l1_h="1n"), "L1"),
    (dict(trap_b=math.nan), "trap_b"),
    (dict(trap_a=-2.0), "trap_a"),
    (dict(pole=None), "pole"),
    (dict(c_extra_f=-1e-15), "C_extra"),
    (dict(c_extra_f=math.nan), "C_extra"),
    (dict(c_extra_f="0"), "C_extra"),
])
def test_bad_inputs_refused(arguments, word):
    full = dict(f0_hz=3.5e9, l1_h=1e-9) | arguments
    with pytest.raises(classf.TrapError, match=word):
        classf.traps(**full)


def test_cases_just_inside_are_accepted():
    assert classf.traps(3.5e9, 1e-9, trap_a=1.001).x_f0_ohm < 0
    assert classf.traps(3.5e9, 1e-9, pole=2.001).l2_h > 0
    assert classf.traps(3.5e9, 1e-9, pole=3.999).l2_h > 0
    assert classf.traps(3.5e9, 1e-9, c_extra_f=0).l_feed_h > 0


@pytest.mark.parametrize("frequency", [0.0, -1e9, math.nan, "7e9"])
def test_impedance_refuses_bad_frequency(frequency):
    pair = classf.traps(3.5e9, 1e-9)
    with pytest.raises(classf.TrapError, match="frequency"):
        classf.impedance(pair, frequency)


# NGSPICE

@pytest.mark.parametrize("f0, harmonics", [
    (3.5e9, (2.0, 3.0, 4.0)),
    (2.4e9, (2.0, 3.5, 5.0)),
])
def test_ac_sweep_finds_zeros_and_pole(tmp_path, f0, harmonics):
    trap_a, pole, trap_b = harmonics
    pair = classf.traps(f0, 1e-9, trap_a=trap_a, trap_b=trap_b, pole=pole)

    # The traps leave the drain with no DC path, so noopac skips the operating point,
    # which would otherwise stop on a singular matrix. 2000 points a decade are 0.12 % apart.
    deck = (
        "* class-F trap pair driven by 1 A\n"
        "I1 0 d DC 0 AC 1\n"
        f"L1 d a {pair.l1_h:.12e}\n"
        f"C1 a 0 {pair.c1_f:.12e}\n"
        f"L2 d b {pair.l2_h:.12e}\n"
        f"C2 b 0 {pair.c2_f:.12e}\n"
        ".options noopac\n"
        ".control\n"
        "ac dec 2000 1g 20g\n"
        "let mag = abs(v(d))\n"
        "let reactance = imag(v(d))\n"
        "meas ac f_pole max_at mag from=1g to=20g\n"
        "meas ac f_zero_a min_at mag from=1g to=$&f_pole\n"
        "meas ac f_zero_b min_at mag from=$&f_pole to=20g\n"
        f"meas ac x_f0 find reactance at={f0:.12e}\n"
        ".endc\n"
        ".end\n"
    )
    values = run(deck, tmp_path, expect=("f_pole", "f_zero_a", "f_zero_b", "x_f0"))

    assert values["f_zero_a"] == pytest.approx(trap_a * f0, rel=1e-2)
    assert values["f_pole"] == pytest.approx(pole * f0, rel=1e-2)
    assert values["f_zero_b"] == pytest.approx(trap_b * f0, rel=1e-2)
    assert values["x_f0"] < 0
    assert values["x_f0"] == pytest.approx(pair.x_f0_ohm, rel=1e-2)


# POLE OF THE WHOLE DRAIN

def test_drain_pole_by_hand():
    # 2, 3, 4 with the feed tuned to f0 and no extra capacitance: Y(3 f0) = 0 gives
    # (128/315) / L2 = (32/45) / L1, so L2 = 4/7 L1
    pair = classf.traps(3.5e9, 1e-9, drain_pole=True)
    assert pair.l2_h == pytest.approx(4 / 7 * 1e-9, rel=1e-12)
    assert abs(classf.drain_impedance(pair, 10.5e9)) > 1e9
    assert abs(classf.drain_impedance(pair, 3.5e9)) > 1e9
    assert classf.drain_impedance(pair, 7e9) == 0


def test_pair_pole_leaves_the_drain_pole_high():
    pair = classf.traps(3.5e9, 1e-9)
    # the drain is still inductive at 3 f0, so its own pole lies above
    assert classf.drain_impedance(pair, 10.5e9).imag > 0
    assert abs(classf.drain_impedance(pair, 10.5e9)) < 200


def test_drain_pole_with_extra_capacitance_just_past():
    # 1/L2 > 0 needs C_extra < (32/45) / (8/3) / (w0^2 L1) = 551.4 fF at 1 nH and 3.5 GHz
    limit = 32 / 45 / (8 / 3) / ((2 * math.pi * 3.5e9) ** 2 * 1e-9)
    assert limit == pytest.approx(551.4e-15, rel=1e-3)
    pair = classf.traps(3.5e9, 1e-9, c_extra_f=0.999 * limit, drain_pole=True)
    assert abs(classf.drain_impedance(pair, 10.5e9)) > 1e9
    with pytest.raises(classf.TrapError, match="too large for a drain pole at harmonic 3.0 with L1 1 nH"):
        classf.traps(3.5e9, 1e-9, c_extra_f=1.001 * limit, drain_pole=True)


# SUSCEPTANCES ON D

F0 = 3.5e9
W0 = 2 * math.pi * F0


def drain_admittance(pair, f_hz, other):
    omega = 2 * math.pi * f_hz
    traps = sum(1 / (1j * omega * inductance + 1 / (1j * omega * capacitance))
                for inductance, capacitance in ((pair.l1_h, pair.c1_f), (pair.l2_h, pair.c2_f)))
    return traps + 1 / (1j * omega * pair.l_feed_h) + 1j * omega * pair.c_extra_f + other(omega)


def test_susceptance_of_a_capacitor_equals_the_same_c_extra():
    extra = 0.15e-12
    by_c = classf.traps(F0, 0.5e-9, c_extra_f=0.2e-12 + extra, drain_pole=True)
    by_b = classf.traps(F0, 0.5e-9, c_extra_f=0.2e-12, drain_pole=True, b_f0_s=W0 * extra, b_pole_s=3 * W0 * extra)
    assert by_b.l2_h == pytest.approx(by_c.l2_h, rel=1e-12)
    assert by_b.l_feed_h == pytest.approx(by_c.l_feed_h, rel=1e-12)


def test_series_lc_load_is_open_at_3f0_and_tuned_at_f0():
    # 0.8 pF in series with 1 nH to VSS: capacitive at f0, inductive at 3f0 (resonant at 5.6 GHz)
    def load(omega):
        return 1 / (1j * omega * 1e-9 + 1 / (1j * omega * 0.8e-12))

    pair = classf.traps(F0, 0.5e-9, c_extra_f=0.1e-12, drain_pole=True, b_f0_s=load(W0).imag,
                        b_pole_s=load(3 * W0).imag)
    assert abs(drain_admittance(pair, F0, load)) < 1e-9
    assert abs(drain_admittance(pair, 3 * F0, load)) < 1e-9


def test_largest_l1_just_past():
    b_pole = 0.04
    with pytest.raises(classf.TrapError, match=r"L1 must lie below (\S+) nH") as refused:
        classf.traps(F0, 1e-9, drain_pole=True, b_pole_s=b_pole)
    largest = float(str(refused.value).split("below ")[1].split(" nH")[0]) * 1e-9
    assert classf.traps(F0, 0.999 * largest, drain_pole=True, b_pole_s=b_pole).l2_h > 0
    with pytest.raises(classf.TrapError):
        classf.traps(F0, 1.001 * largest, drain_pole=True, b_pole_s=b_pole)


def test_drain_inductive_at_f0_is_refused():
    with pytest.raises(classf.TrapError, match="inductive at f0"):
        classf.traps(F0, 0.5e-9, drain_pole=True, b_f0_s=-0.1, b_pole_s=-0.04)


def test_susceptance_without_the_drain_pole_is_refused():
    with pytest.raises(classf.TrapError, match="needs the pole placed on the whole drain"):
        classf.traps(F0, 0.5e-9, b_pole_s=0.01)
    with pytest.raises(classf.TrapError, match="B at f0"):
        classf.traps(F0, 0.5e-9, drain_pole=True, b_f0_s=math.nan)


def test_ac_sweep_finds_the_drain_pole(tmp_path):
    pair = classf.traps(3.5e9, 1e-9, c_extra_f=0.2e-12, drain_pole=True)
    deck = (
        "* class-F drain: trap pair, feed from an AC ground and extra capacitance, driven by 1 A\n"
        "I1 0 d DC 0 AC 1\n"
        f"L1 d a {pair.l1_h:.12e}\n"
        f"C1 a 0 {pair.c1_f:.12e}\n"
        f"L2 d b {pair.l2_h:.12e}\n"
        f"C2 b 0 {pair.c2_f:.12e}\n"
        f"LF d 0 {pair.l_feed_h:.12e}\n"
        f"CX d 0 {pair.c_extra_f:.12e}\n"
        ".control\n"
        "ac dec 2000 1g 20g\n"
        "let mag = abs(v(d))\n"
        "meas ac f_tank max_at mag from=1g to=5g\n"
        "meas ac f_zero_a min_at mag from=5g to=9g\n"
        "meas ac f_pole max_at mag from=9g to=12g\n"
        "meas ac f_zero_b min_at mag from=12g to=20g\n"
        ".endc\n"
        ".end\n"
    )
    values = run(deck, tmp_path, expect=("f_tank", "f_zero_a", "f_pole", "f_zero_b"))
    assert values["f_tank"] == pytest.approx(3.5e9, rel=1e-2)
    assert values["f_zero_a"] == pytest.approx(7e9, rel=1e-2)
    assert values["f_pole"] == pytest.approx(10.5e9, rel=1e-2)
    assert values["f_zero_b"] == pytest.approx(14e9, rel=1e-2)
