"""Class-F harmonic traps on the driver drain: two series LC traps with a pole between them."""

import math
import numbers
from dataclasses import dataclass, asdict


class TrapError(ValueError):
    pass


@dataclass(frozen=True)
class TrapPair:
    f0_hz: float
    l1_h: float
    c1_f: float
    l2_h: float
    c2_f: float
    trap_a_hz: float  # trap 1, series resonance
    trap_b_hz: float  # trap 2, series resonance
    pole_hz: float  # of the pair, or of the whole drain with drain_pole
    x_f0_ohm: float  # negative, the pair is capacitive at f0
    c_eq_f: float
    c_extra_f: float
    l_feed_h: float
    b_f0_s: float = 0.0  # susceptance at D beyond C_extra, at f0, that the feed resonates too
    b_pole_s: float = 0.0  # the same elements' susceptance at the pole

    def as_dict(self):
        return asdict(self)


def _number(name, value, unit=""):
    # bool is an int to Python, but never a valid frequency or inductance
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrapError(f"{name} {value!r}{unit} must be a finite number")
    return float(value)


def _positive(name, value, unit=""):
    value = _number(name, value, unit)
    if not value > 0:
        raise TrapError(f"{name} {value}{unit} must be positive")
    return value


def traps(f0_hz, l1_h, trap_a=2.0, trap_b=4.0, pole=3.0, c_extra_f=0.0, drain_pole=False, b_f0_s=0.0,
          b_pole_s=0.0) -> TrapPair:
    """Trap pair from L1. With drain_pole, the pole is placed on the whole drain (feed and C_extra
    across the pair) instead of on the pair alone, which moves L2 (4/7 L1 for 2, 3, 4 and no C_extra).

    b_f0_s and b_pole_s are the susceptance at f0 and at the pole of what else hangs on D (the load and
    the drawn cell's wiring); the feed resonates b_f0_s with the rest at f0, and the pole is placed with
    b_pole_s. Both need drain_pole.
    """
    f0_hz = _positive("f0", f0_hz, " Hz")
    l1_h = _positive("L1", l1_h, " H")
    trap_a = _positive("trap_a harmonic", trap_a)
    trap_b = _positive("trap_b harmonic", trap_b)
    pole = _positive("pole harmonic", pole)
    c_extra_f = _number("C_extra", c_extra_f, " F")
    if c_extra_f < 0:
        raise TrapError(f"C_extra {c_extra_f} F must not be negative")
    b_f0_s = _number("B at f0", b_f0_s, " S")
    b_pole_s = _number("B at the pole", b_pole_s, " S")
    if (b_f0_s or b_pole_s) and not drain_pole:
        raise TrapError("a susceptance on D needs the pole placed on the whole drain (drain_pole)")

    # CHECKS
    if not trap_a < pole < trap_b:
        raise TrapError(f"pole harmonic {pole} must lie between trap_a {trap_a} and trap_b {trap_b}")
    if not trap_a > 1:
        raise TrapError(f"trap_a harmonic {trap_a} must be above 1, or the pair is not capacitive at f0")

    # TRAPS
    omega0 = 2 * math.pi * f0_hz
    if drain_pole:
        l2_h = _drain_pole_l2(omega0, l1_h, trap_a, trap_b, pole, c_extra_f, b_f0_s, b_pole_s)
    else:
        l2_h = (1 - trap_a**2 / pole**2) / (trap_b**2 / pole**2 - 1) * l1_h
    c1_f = 1 / ((trap_a * omega0) ** 2 * l1_h)
    c2_f = 1 / ((trap_b * omega0) ** 2 * l2_h)

    # REACTANCE AT F0
    x1 = omega0 * l1_h * (1 - trap_a**2)
    x2 = omega0 * l2_h * (1 - trap_b**2)
    x_f0 = x1 * x2 / (x1 + x2)
    c_eq = -1 / (omega0 * x_f0)
    tuned = omega0 * (c_eq + c_extra_f) + b_f0_s
    if not tuned > 0:
        raise TrapError(f"the drain is inductive at f0 ({tuned:.4g} S) before the feed, so no feed coil tunes it")
    l_feed = 1 / (omega0 * tuned)

    return TrapPair(
        f0_hz=f0_hz, l1_h=l1_h, c1_f=c1_f, l2_h=l2_h, c2_f=c2_f,
        trap_a_hz=trap_a * f0_hz, trap_b_hz=trap_b * f0_hz, pole_hz=pole * f0_hz,
        x_f0_ohm=x_f0, c_eq_f=c_eq, c_extra_f=c_extra_f, l_feed_h=l_feed, b_f0_s=b_f0_s, b_pole_s=b_pole_s,
    )


def _drain_pole_l2(omega0, l1_h, trap_a, trap_b, pole, c_extra_f, b_f0_s=0.0, b_pole_s=0.0):
    # With the feed tuned to f0, Y(p f0) = 0 is linear in 1/L2:
    # w0 C_extra (p - 1/p) + (B_pole - B_f0 / p) + beta_a / (w0 L1) + beta_b / (w0 L2) = 0
    def beta(harmonic):
        return -pole / (pole**2 - harmonic**2) - 1 / (pole * (harmonic**2 - 1))

    extra = omega0**2 * c_extra_f * (pole - 1 / pole) + omega0 * (b_pole_s - b_f0_s / pole)
    inverse = -(beta(trap_a) / l1_h + extra) / beta(trap_b)
    if not inverse > 0:
        largest = -beta(trap_a) / extra if extra > 0 else math.inf
        raise TrapError(f"the drain's other elements ({extra / omega0**2 / (pole - 1 / pole) * 1e15:.4g} fF as a "
                        f"capacitance from f0 to the pole) are too large for a drain pole at harmonic {pole} with "
                        f"L1 {l1_h * 1e9:.4g} nH; L1 must lie below {largest * 1e9:.4g} nH")
    return 1 / inverse


def drain_impedance(pair: TrapPair, f_hz) -> complex:
    """Impedance of the whole drain: the pair, the feed and C_extra in parallel."""
    f_hz = _positive("frequency", f_hz, " Hz")
    if pair.b_f0_s or pair.b_pole_s:
        raise TrapError("the drain's susceptances are known at f0 and the pole only, so no impedance follows "
                        "at other frequencies")
    omega = 2 * math.pi * f_hz
    pair_z = impedance(pair, f_hz)
    if pair_z == 0:
        return 0j
    admittance = 1 / (1j * omega * pair.l_feed_h) + 1j * omega * pair.c_extra_f + 1 / pair_z
    if admittance == 0:
        return complex(0.0, math.inf)
    return 1 / admittance


def impedance(pair: TrapPair, f_hz) -> complex:
    """Impedance of the two traps in parallel, ideal L and C."""
    f_hz = _positive("frequency", f_hz, " Hz")
    omega = 2 * math.pi * f_hz
    z1 = 1j * (omega * pair.l1_h - 1 / (omega * pair.c1_f))
    z2 = 1j * (omega * pair.l2_h - 1 / (omega * pair.c2_f))

    # Exactly on the pole the sum can round to zero; return an open rather than divide by it.
    total = z1 + z2
    if total == 0:
        return complex(0.0, math.inf)
    return z1 * z2 / total
