"""Octagonal TopMetal2 coils: geometry, inductance, loss and coupling."""

import math
from dataclasses import dataclass

import numpy as np

TAN_OCT = math.tan(math.pi / 8)  # side over flat-to-flat diameter of a regular octagon


class SpiralError(ValueError):
    pass


# GEOMETRY
@dataclass(frozen=True)
class Coil:
    """A symmetric octagonal coil, sides on the axes, sizes in um.

    d is the kit's: flat to flat across the inside edge of the inner turn.
    """
    w: float
    s: float
    d: float
    turns: int
    tm1_under: bool = False  # TopMetal1 strapped under the turns

    def __post_init__(self):
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SpiralError(f"coil {name} must be a positive number of um, got {value!r}")
        if isinstance(self.turns, bool) or not isinstance(self.turns, int) or self.turns < 1:
            raise SpiralError(f"coil turns must be a whole number from 1, got {self.turns!r}")

    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def mean(self):
        return (self.outer + self.d) / 2

    @property
    def fill(self):
        return (self.outer - self.d) / (self.outer + self.d)

    def centre_diameter(self, turn):
        """Flat-to-flat diameter of the centre line of a turn; turn 0 is the outer one."""
        if not 0 <= turn < self.turns:
            raise SpiralError(f"turn {turn} of a {self.turns}-turn coil")
        return self.outer - self.w - 2 * turn * (self.w + self.s)


def octagon(diameter, x=0.0, y=0.0):
    """Corners of a regular octagon, flat to flat `diameter`, sides on the axes, anticlockwise from the bottom right."""
    half = diameter / 2
    side = diameter * TAN_OCT / 2
    corners = [(side, -half), (half, -side), (half, side), (side, half),
               (-side, half), (-half, side), (-half, -side), (-side, -half)]
    return [(x + cx, y + cy) for cx, cy in corners]


# PROCESS DATA
MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_OXIDE = 4.1  # relative, gives 12.96 aF/um2 over TILTM2 against CATOPMET2 13 aF/um2
T_NOMINAL = 27.0  # C, sheet resistances are given here

TC_TM1 = 3700e-6  # per K, TC1RSTM1, SG13G2 Process Specification, section 2.13
TC_TM2 = 3800e-6  # per K, TC1RSTM2, SG13G2 Process Specification, section 2.13
THICK_TM1 = 2.0  # um, TTM1, SG13G2 Process Specification, section 2.16
THICK_TM2 = 3.0  # um, TTM2, SG13G2 Process Specification, section 2.16
ISOLATOR_TM1_TM2 = 2.8  # um, TILTM2, SG13G2 Process Specification, section 2.16

# Oxide from the silicon under the field trench up to the bottom of TopMetal1 and TopMetal2. The
# trench is counted because no Activ may lie under a coil.
STACK = {  # um, SG13G2 Process Specification, section 2.16
    "TSTI": 0.40, "TILD0": 0.64, "TMET1": 0.42, "TILD1": 0.54, "TMET2": 0.49, "TILD2": 0.54,
    "TMET3": 0.49, "TILD3": 0.54, "TMET4": 0.49, "TILD4": 0.54, "TMET5": 0.49, "TILDTM1": 0.85,
}
HEIGHT_TM1 = sum(STACK.values())  # 6.43 um
HEIGHT_TM2 = HEIGHT_TM1 + THICK_TM1 + ISOLATOR_TM1_TM2  # 11.23 um

RTV2 = 1.1  # ohm per TopVia2, SG13G2 Process Specification, section 2.14
TV2_SIZE, TV2_SPACE, TV2_ENCLOSURE = 0.90, 1.06, 0.50  # um, TV2.a, TV2.b, TV2.c and TV2.d, SG13G2 Layout Rules, section 5.24

# Edge term of a strip over a ground plane, per edge and per unit of eps: Sakurai and Tamaru, "Simple
# formulas for two- and three-dimensional capacitances", eq. (1), 2.80 (t/h)^0.222 for both edges.
FRINGE_COEFFICIENT, FRINGE_EXPONENT = 1.40, 0.222

W_MIN = 2.0  # um, TM2.a, SG13G2 Layout Rules, section 5.25
S_MIN = 2.0  # um, TM2.b, SG13G2 Layout Rules, section 5.25
D_MIN = 15.48  # um, least inner diameter of the kit's inductor2
GRID = 0.005  # um, layout grid
GMD_FACTOR = 0.2235  # geometric mean distance of a rectangle over (w + t)

# octagon coefficients of the modified Wheeler and current-sheet expressions, Mohan, Hershenson, Boyd
# and Lee, "Simple accurate expressions for planar spiral inductances", section II
WHEELER_K1, WHEELER_K2 = 2.25, 3.55
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19


def _number(name, value, low=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiralError(f"{name} must be a finite number, got {value!r}")
    if value < low or (strict and value == low):
        raise SpiralError(f"{name} must be {'above' if strict else 'at least'} {low:g}, got {value!r}")
    return float(value)


def _coil(coil):
    if not isinstance(coil, Coil):
        raise SpiralError(f"expected a Coil, got {coil!r}")
    return coil


# INDUCTANCE

def inductance(coil):
    """Modified Wheeler formula, henry. Mohan's diameters are flat to flat, as ours."""
    coil = _coil(coil)
    return WHEELER_K1 * MU0 * coil.turns**2 * coil.mean * 1e-6 / (1 + WHEELER_K2 * coil.fill)


def current_sheet(coil):
    coil = _coil(coil)
    rho = coil.fill
    shape = math.log(SHEET_C2 / rho) + SHEET_C3 * rho + SHEET_C4 * rho**2
    return MU0 * coil.turns**2 * coil.mean * 1e-6 * SHEET_C1 / 2 * shape


# SERIES RESISTANCE
# Every turn is its own closed octagon on its centre line. Each of the n - 1 crossovers moves two
# paths across one pitch (w + s) at 45 degrees: the TopMetal1 underpass takes sqrt(2) pitch and
# removes one pitch of TopMetal2, the TopMetal2 overpass adds (sqrt(2) - 1) pitch. Leads outside
# the outer turn and the port gap are left to the route.

def lengths_um(coil):
    """TopMetal2 and TopMetal1 (crossover) centre-line lengths."""
    coil = _coil(coil)
    pitch = coil.w + coil.s
    crossovers = coil.turns - 1
    octagons = 8 * TAN_OCT * sum(coil.centre_diameter(turn) for turn in range(coil.turns))
    return octagons + crossovers * (math.sqrt(2) - 2) * pitch, crossovers * math.sqrt(2) * pitch


def length_um(coil):
    return sum(lengths_um(coil))


def landing_vias(w):
    """TopVia2 in each crossover landing: a square array of as many cuts as fit across the turn."""
    across = int((w - 2 * TV2_ENCLOSURE + TV2_SPACE) // (TV2_SIZE + TV2_SPACE) + 1e-9)
    if across < 1:
        raise SpiralError(f"no TopVia2 fits across a {w} um turn")
    return across * across


def via_resistance(coil):
    """Two landings in series at each of the n - 1 crossovers. The process specification gives no
    temperature coefficient for TopVia2, so none is applied."""
    coil = _coil(coil)
    return (coil.turns - 1) * 2 * RTV2 / landing_vias(coil.w)


def skin_factor(rsh, thickness_um, freq):
    """R_ac / R_dc of a strip with current in a skin layer on both faces.

    Yue and Wong, "Physical modeling of spiral inductors on silicon", section II, give the effective
    thickness delta (1 - exp(-t / delta)) for one face. We apply it to each face with half the thickness.
    """
    if freq == 0:
        return 1.0
    half = thickness_um * 1e-6 / 2
    delta = math.sqrt(rsh * thickness_um * 1e-6 / (math.pi * freq * MU0))
    return half / (delta * (1 - math.exp(-half / delta)))


def _resistance(coil, freq, rsh_tm2, rsh_tm1, temp_c):
    coil = _coil(coil)
    freq = _number("frequency", freq, strict=False)
    temp_c = _number("temperature", temp_c, low=-273.15)
    rsh_tm2 = _number("rsh_tm2", rsh_tm2) * (1 + TC_TM2 * (temp_c - T_NOMINAL))
    rsh_tm1 = _number("rsh_tm1", rsh_tm1) * (1 + TC_TM1 * (temp_c - T_NOMINAL))

    tm2_um, tm1_um = lengths_um(coil)
    turns = rsh_tm2 * skin_factor(rsh_tm2, THICK_TM2, freq) * tm2_um / coil.w
    cross = rsh_tm1 * skin_factor(rsh_tm1, THICK_TM1, freq) * tm1_um / coil.w
    if coil.tm1_under:
        under = rsh_tm1 * skin_factor(rsh_tm1, THICK_TM1, freq) * tm2_um / coil.w
        turns = turns * under / (turns + under)
    return turns + cross + via_resistance(coil)


def dc_resistance(coil, rsh_tm2, rsh_tm1, temp_c):
    return _resistance(coil, 0, rsh_tm2, rsh_tm1, temp_c)


def ac_resistance(coil, freq, rsh_tm2, rsh_tm1, temp_c):
    """Skin effect only, no current crowding between turns."""
    return _resistance(coil, freq, rsh_tm2, rsh_tm1, temp_c)


def quality(coil, freq, rsh_tm2, rsh_tm1, temp_c):
    return 2 * math.pi * freq * inductance(coil) / ac_resistance(coil, freq, rsh_tm2, rsh_tm1, temp_c)


# CAPACITANCE
# The turns stand 2 um apart against 11 um of oxide, so they shield each other's edges: the winding is
# taken as one plate over its whole band, gaps included, with edge terms only on its outer and inner
# outline. The underpasses add their own area at the TopMetal1 height.

def octagon_area(diameter):
    return 2 * (math.sqrt(2) - 1) * diameter**2


def oxide_capacitance(coil):
    """Total coil to substrate, farad. TopMetal1 under the turns brings the plate down to its height."""
    coil = _coil(coil)
    _, tm1_um = lengths_um(coil)
    if coil.tm1_under:
        height, thickness = HEIGHT_TM1, THICK_TM1 + ISOLATOR_TM1_TM2 + THICK_TM2
    else:
        height, thickness = HEIGHT_TM2, THICK_TM2
    band = octagon_area(coil.outer) - octagon_area(coil.d)
    outline = 8 * TAN_OCT * (coil.outer + coil.d)
    edge = FRINGE_COEFFICIENT * (thickness / height) ** FRINGE_EXPONENT
    return EPS0 * EPS_OXIDE * 1e-6 * (band / height + edge * outline + tm1_um * coil.w / HEIGHT_TM1)


def crossover_capacitance(coil):
    """Sum over the n - 1 crossovers of the underpass to overpass overlap, farad.

    The overlap is taken as sqrt(2) w^2, a 45 degree crossing; the kit's 90 degree crossing gives w^2.
    """
    coil = _coil(coil)
    overlap = math.sqrt(2) * coil.w**2
    return EPS0 * EPS_OXIDE * 1e-6 * (coil.turns - 1) * overlap / ISOLATOR_TM1_TM2


# MUTUAL INDUCTANCE
# Neumann sum over straight filaments: Gauss-Legendre along one segment, the closed form of
# the integral of 1/r along the other. Collinear and touching pairs stay finite because the
# nodes never reach a segment end.

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)


def _segments(diameters, x, y):
    starts, ends = [], []
    for diameter in diameters:
        corners = octagon(diameter, x, y)
        starts += corners
        ends += corners[1:] + corners[:1]
    as_3d = lambda points: np.column_stack([np.array(points, dtype=float), np.zeros(len(points))])
    return as_3d(starts), as_3d(ends)


def _neumann(starts_a, ends_a, starts_b, ends_b, pieces):
    """Mutual inductance of two sets of filaments (um, each set a closed path or paths), henry."""
    steps = np.linspace(0, 1, pieces + 1)
    fractions = ((steps[:-1, None] + steps[1:, None]) / 2 + np.outer(np.diff(steps), GAUSS_NODES) / 2).ravel()
    weights = np.outer(np.diff(steps), GAUSS_WEIGHTS).ravel() / 2

    along_a = ends_a - starts_a
    points = starts_a[:, None, :] + fractions[None, :, None] * along_a[:, None, :]
    length_b = np.linalg.norm(ends_b - starts_b, axis=1)
    unit_b = (ends_b - starts_b) / length_b[:, None]

    offset = points[:, :, None, :] - starts_b[None, None, :, :]
    r0 = np.linalg.norm(offset, axis=-1)
    r1 = np.linalg.norm(points[:, :, None, :] - ends_b[None, None, :, :], axis=-1)
    u0 = -np.einsum("aknd,nd->akn", offset, unit_b)
    u1 = u0 + length_b
    rho2 = np.maximum(r0**2 - u0**2, 0.0)

    # log((u1 + r1) / (u0 + r0)) in the form that does not cancel on each side of the foot point
    tiny = 1e-30 * (1 + length_b.max() ** 2)
    before = np.log(np.maximum(u1 + r1, tiny) / np.maximum(u0 + r0, tiny))
    after = np.log(np.maximum(r0 - u0, tiny) / np.maximum(r1 - u1, tiny))
    across = np.log(np.maximum((u1 + r1) * (r0 - u0), tiny) / np.maximum(rho2, tiny))
    integral = np.where(u0 >= 0, before, np.where(u1 <= 0, after, across))

    summed = np.einsum("akn,k->an", integral, weights)
    return float(MU0 / (4 * math.pi) * 1e-6 * np.sum(summed * (along_a @ unit_b.T)))


def _diameters(coil):
    return [coil.centre_diameter(turn) for turn in range(coil.turns)]


def mutual(coil_a, xa, ya, coil_b, xb, yb, segments=4):
    """Mutual inductance, henry, both coils carrying current anticlockwise; centres in um.

    Every turn is a closed octagon at its centre diameter. `segments` pieces, each with four
    Gauss-Legendre nodes, are taken along every side of coil_a.
    """
    coil_a, coil_b = _coil(coil_a), _coil(coil_b)
    for name, value in (("xa", xa), ("ya", ya), ("xb", xb), ("yb", yb)):
        _number(name, value, low=-math.inf)
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise SpiralError(f"segments must be a whole number from 1, got {segments!r}")
    # the two outlines overlap when the centre offset lies inside an octagon of the summed diameters
    reach = max(abs((xb - xa) * math.cos(angle) + (yb - ya) * math.sin(angle)) for angle in np.arange(8) * math.pi / 4)
    if reach < (coil_a.outer + coil_b.outer) / 2 - GRID:
        raise SpiralError(f"coils overlap: centres ({xa}, {ya}) and ({xb}, {yb}) um, outer diameters {coil_a.outer} and {coil_b.outer} um")
    return _neumann(*_segments(_diameters(coil_a), xa, ya), *_segments(_diameters(coil_b), xb, yb), segments)


def self_neumann(coil, segments=4):
    """Inductance by the Neumann sum, the turn's own term at the strip's geometric mean distance."""
    coil = _coil(coil)
    gmd = GMD_FACTOR * (coil.w + THICK_TM2)
    total = 0.0
    for turn, diameter in enumerate(_diameters(coil)):
        others = [other for index, other in enumerate(_diameters(coil)) if index != turn]
        total += _neumann(*_segments([diameter - gmd], 0, 0), *_segments([diameter + gmd], 0, 0), segments)
        if others:
            total += _neumann(*_segments([diameter], 0, 0), *_segments(others, 0, 0), segments)
    return total


def coupling(coil_a, xa, ya, coil_b, xb, yb, segments=4):
    """k against the model's own inductances, the value a K line needs."""
    return mutual(coil_a, xa, ya, coil_b, xb, yb, segments) / math.sqrt(inductance(coil_a) * inductance(coil_b))


# SIZING

D_MAX = 2000.0  # um, no coil of this project comes near it
BISECTION_STEPS = 60


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _solve_diameter(target, w, s, turns, tm1_under):
    """Inner diameter for the target inductance; the least diameter when even that is too much."""
    trial = lambda d: inductance(Coil(w, s, d, turns, tm1_under))
    low, high = D_MIN, 2 * D_MIN
    if trial(low) >= target:
        return low
    while trial(high) < target:
        low, high = high, 2 * high
        if low > D_MAX:
            return None
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if trial(middle) < target else (low, middle)
    return max(D_MIN, _snap((low + high) / 2))


def smallest_coil(l_henry, q_floor, freq, rsh_tm2, rsh_tm1, temp_c, w_range, s_min=S_MIN,
                  w_step=0.5, max_turns=12, tolerance=1e-3, tm1_under=False, drawable=None):
    """Coil of least outer diameter with L within `tolerance` (relative) and Q at or above the floor.

    Widths run from w_range[0] to w_range[1] in w_step, turns from 1 to max_turns, and the space
    stays at s_min because a wider space only lowers L and Q at a given outer diameter. The inner
    diameter is solved for L and snapped to the layout grid, and the snapped coil is returned.
    Ties in outer diameter go to the higher Q. drawable, when given, turns away coils that the
    generator cannot draw (crossovers and vias that do not fit the inner turn).
    """
    target = _number("inductance", l_henry)
    q_floor = _number("Q floor", q_floor, strict=False)
    freq = _number("frequency", freq)
    for name, value in (("rsh_tm2", rsh_tm2), ("rsh_tm1", rsh_tm1)):
        _number(name, value)
    _number("temperature", temp_c, low=-273.15)
    _number("tolerance", tolerance)
    try:
        w_low, w_high = (_number("width", value) for value in w_range)
    except (TypeError, ValueError) as error:
        raise SpiralError(f"w_range must be two widths in um, got {w_range!r}") from error
    if w_low < W_MIN or w_high < w_low:
        raise SpiralError(f"w_range {w_range!r} must rise from at least {W_MIN} um (TM2.a)")
    if _number("s_min", s_min) < S_MIN:
        raise SpiralError(f"s_min {s_min} um is below {S_MIN} um (TM2.b)")
    _number("w_step", w_step)
    if isinstance(max_turns, bool) or not isinstance(max_turns, int) or max_turns < 1:
        raise SpiralError(f"max_turns must be a whole number from 1, got {max_turns!r}")

    widths = [_snap(w_low + index * w_step) for index in range(int((w_high - w_low) / w_step + 1e-9) + 1)]
    space = _snap(s_min)
    best, best_q = None, None
    for turns in range(1, max_turns + 1):
        for w in widths:
            d = _solve_diameter(target, w, space, turns, tm1_under)
            if d is None:
                continue
            coil = Coil(w, space, d, turns, tm1_under)
            if abs(inductance(coil) / target - 1) > tolerance:
                continue
            if drawable is not None and not drawable(coil):
                continue
            q = quality(coil, freq, rsh_tm2, rsh_tm1, temp_c)
            best_q = q if best_q is None else max(best_q, q)
            if q >= q_floor and (best is None or (coil.outer, -q) < (best[0].outer, -best[1])):
                best = (coil, q)

    if best is None:
        if best_q is None:
            raise SpiralError(f"no coil of {target * 1e9:.4g} nH within {tolerance:.2%}: widths {w_low} to {w_high} um, "
                              f"1 to {max_turns} turns, inner diameter {D_MIN} to {D_MAX} um")
        error = SpiralError(f"no coil of {target * 1e9:.4g} nH reaches Q {q_floor:g} at {freq / 1e9:g} GHz, "
                            f"best Q {best_q:.4f}")
        error.best_q = best_q
        raise error
    return best[0]
