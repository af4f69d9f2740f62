"""Class-E load network: exact periodic solution of the switched network, and the sized stage."""

import math
from dataclasses import asdict, dataclass, replace

import numpy as np

# Raab, ideal class-E at 50 % duty (Q_L and feed infinite)
K_LOAD = 8 / (math.pi**2 + 4)  # R_E = K (Vdd - Vk)^2 / P, 0.576801
K_SHUNT = 8 / (math.pi * (math.pi**2 + 4))  # omega C R_E, 0.183601
K_EXCESS = math.pi * (math.pi**2 - 4) / 16  # X / R_E of the load's excess reactance, 1.152495
K_VPEAK = 3.562  # peak drain voltage over (Vdd - Vk)
K_IPEAK = 2.862  # peak switch current over Idc
K_RON_LOSS = 1.365  # switch conduction loss over Pout, per Ron / R_E (Raab's limit only)

Q_L_MIN = 1.7879  # below it no series-tuned class-E solution exists at 50 % duty
FEED_RATIO_MIN = 0.7  # omega L_feed / R_E; near the parallel-circuit point the excess reactance reaches zero
DECAP_RATIO = 10  # feed decap admittance over feed admittance at f0
INFINITE = 1e4  # Q_L or feed ratio that stands for infinity in the solver
MATCH_TOLERANCE = 1e-6  # R_E this close to the load, relative, would need no L-match

STEPS = 256  # samples per half period of the waveforms
NEWTON_STEPS = 40
NEWTON_TOLERANCE = 1e-11
SETTLE_STEPS = 40  # solutions while R_E, the match and the route settle
SETTLE_TOLERANCE = 1e-10  # relative change of R_E


class SizingError(ValueError):
    pass


def dbm_to_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


# MATRIX EXPONENTIAL

def _expm(matrix):
    """Scaling and squaring with a Taylor series; the state matrices here are small and well scaled."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


# NORMALISED NETWORK
# omega = 1, R_E = 1, supply swing = 1. The supply reaches the cold end of the feed through a route
# inductance, and the decap holds the cold end at RF. States: feed current, drain voltage, series
# current, C0 voltage, then the output voltage with a step-down L-match, or the voltage on the shunt C
# at M and the match coil's current with a step-up one, then route current and cold-end voltage with
# a route.

@dataclass(frozen=True)
class Shape:
    q_loaded: float
    feed_ratio: float  # omega L_feed / R_E
    match_q: float = 0.0  # Q of the output L-match, 0 without one
    route_ratio: float = 0.0  # omega L_route / R_E, 0 for a supply at the cold end
    decap_ratio: float = DECAP_RATIO  # decap admittance over feed admittance at f0
    match_up: bool = False  # L-match raises the load to R_E, with its shunt C at M and its own coil


@dataclass(frozen=True)
class Normalised:
    shape: Shape
    shunt: float  # omega C_shunt R_E
    excess: float  # X / R_E, series L reactance less Q_L less C0 reactance


def _indices(shape: Shape):
    names = ["feed", "drain", "series", "c0"]
    if shape.match_q > 0:
        names += ["mid", "match"] if shape.match_up else ["out"]
    if shape.route_ratio > 0:
        names += ["route", "cold"]
    return {name: index for index, name in enumerate(names)}


def _load_ratio(shape: Shape):
    """Load resistance over R_E."""
    if not shape.match_q > 0:
        return 1.0
    if shape.match_up:
        return 1 / (1 + shape.match_q**2)
    return 1 + shape.match_q**2


def _matrices(net: Normalised, switch_on: bool):
    shape = net.shape
    at = _indices(shape)
    size = len(at)
    a = np.zeros((size, size))
    b = np.zeros(size)
    feed, drain, series, c0 = at["feed"], at["drain"], at["series"], at["c0"]

    # supply, route and decap
    l_feed = shape.feed_ratio
    if "route" in at:
        route, cold = at["route"], at["cold"]
        c_decap = shape.decap_ratio / shape.feed_ratio
        a[route, cold] = -1 / shape.route_ratio
        b[route] = 1 / shape.route_ratio
        a[cold, route] = 1 / c_decap
        a[cold, feed] = -1 / c_decap
        a[feed, cold] = 1 / l_feed
    else:
        b[feed] = 1 / l_feed
    a[feed, drain] = -1 / l_feed

    # drain node, held at 0 while the switch is on
    if not switch_on:
        a[drain, feed] = 1 / net.shunt
        a[drain, series] = -1 / net.shunt

    # series coil, C0 and load; a step-down L-match's inductance joins the series coil
    load = _load_ratio(shape)
    l_series = shape.q_loaded + (shape.match_q if "out" in at else 0.0)
    a[series, drain] = 1 / l_series
    a[series, c0] = -1 / l_series
    a[c0, series] = shape.q_loaded - net.excess
    if "out" in at:
        out = at["out"]
        c_match = shape.match_q / load
        a[series, out] = -1 / l_series
        a[out, series] = 1 / c_match
        a[out, out] = -1 / (load * c_match)
    elif "mid" in at:
        mid, match = at["mid"], at["match"]
        c_match = shape.match_q
        l_match = shape.match_q * load
        a[series, mid] = -1 / l_series
        a[mid, series] = 1 / c_match
        a[mid, match] = -1 / c_match
        a[match, mid] = 1 / l_match
        a[match, match] = -load / l_match
    else:
        a[series, series] = -1 / l_series
    return a, b


def _propagator(a, b, duration):
    size = len(a)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * duration
    augmented[:size, size] = b * duration
    step = _expm(augmented)
    return step[:size, :size], step[:size, size]


def _power(step, count):
    phi, g = np.eye(len(step[1])), np.zeros(len(step[1]))
    for _ in range(count):
        phi, g = step[0] @ phi, step[0] @ g + step[1]
    return phi, g


def _periodic_start(net: Normalised, steps=1):
    """State at switch turn-on, at the start of the on half, in periodic steady state.

    The drain is set to 0 at turn-on, which is what the switch does to the shunt capacitor.
    """
    on = _propagator(*_matrices(net, True), math.pi / steps)
    off = _propagator(*_matrices(net, False), math.pi / steps)
    phi_on, g_on = _power(on, steps)
    phi_off, g_off = _power(off, steps)
    size = len(g_on)
    clamp = np.eye(size)
    drain = _indices(net.shape)["drain"]
    clamp[drain, drain] = 0
    system = np.eye(size) - clamp @ phi_off @ phi_on
    rhs = clamp @ (phi_off @ g_on + g_off)
    start = np.linalg.solve(system, rhs)
    end = phi_off @ (phi_on @ start + g_on) + g_off
    return start, end, on, off


def _residual(net: Normalised):
    _, end, _, _ = _periodic_start(net)
    at = _indices(net.shape)
    # zero voltage and zero slope at turn-on
    return np.array([end[at["drain"]], end[at["feed"]] - end[at["series"]]])


def _newton(shape: Shape, shunt, excess) -> Normalised:
    guess = np.array([math.log(shunt), excess])
    for _ in range(NEWTON_STEPS):
        residual = _residual(Normalised(shape, math.exp(guess[0]), guess[1]))
        if np.max(np.abs(residual)) < NEWTON_TOLERANCE:
            return Normalised(shape, float(math.exp(guess[0])), float(guess[1]))
        jacobian = np.zeros((2, 2))
        for column in range(2):
            shifted = guess.copy()
            shifted[column] += 1e-6
            jacobian[:, column] = (_residual(Normalised(shape, math.exp(shifted[0]), shifted[1])) - residual) / 1e-6
        step = np.linalg.solve(jacobian, -residual)
        # damped, so a far start does not jump to another branch
        guess = guess + step * min(1.0, 0.3 / np.max(np.abs(step)))
        if not (guess[1] < shape.q_loaded and np.all(np.isfinite(guess))):
            break
    form = "step-up" if shape.match_up else "step-down"
    raise SizingError(f"no class-E solution at Q_L {shape.q_loaded:g}, feed ratio {shape.feed_ratio:g}, "
                      f"{form} L-match Q {shape.match_q:g}, route ratio {shape.route_ratio:g}")


def _path(target, points):
    """Values from INFINITE down to target, evenly spaced in 1/x."""
    if target >= INFINITE:
        return [INFINITE]
    return [1 / (1 / INFINITE + (1 / target - 1 / INFINITE) * k / points) for k in range(1, points + 1)]


def solve(shape: Shape, start: Normalised | None = None) -> Normalised:
    """Shunt and excess reactance for zero-voltage and zero-slope switching, by continuation from Raab.

    A start close to the answer (the solution of a nearby shape) skips the continuation.
    """
    _check_shape(shape)
    if start is not None:
        try:
            return _newton(shape, start.shunt, start.excess)
        except SizingError:
            pass
    net = _newton(Shape(INFINITE, INFINITE), K_SHUNT, K_EXCESS)
    for value in _path(shape.q_loaded, 8):
        net = _newton(Shape(value, INFINITE), net.shunt, net.excess)
    for value in _path(shape.feed_ratio, 16):
        net = _newton(Shape(shape.q_loaded, value), net.shunt, net.excess)
    for k in range(1, 5 if shape.match_q > 0 else 1):
        net = _newton(Shape(shape.q_loaded, shape.feed_ratio, shape.match_q * k / 4, match_up=shape.match_up),
                      net.shunt, net.excess)
    for k in range(1, 5 if shape.route_ratio > 0 else 1):
        net = _newton(replace(shape, route_ratio=shape.route_ratio * k / 4), net.shunt, net.excess)
    return net


def _check_shape(shape: Shape):
    for name, value in (("Q_L", shape.q_loaded), ("feed ratio", shape.feed_ratio),
                        ("L-match Q", shape.match_q), ("route ratio", shape.route_ratio),
                        ("decap ratio", shape.decap_ratio)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} must be a finite number, got {value!r}")
    if not shape.q_loaded > Q_L_MIN:
        raise SizingError(f"Q_L {shape.q_loaded} must exceed {Q_L_MIN}, below which no class-E tuning exists")
    if not shape.feed_ratio >= FEED_RATIO_MIN:
        raise SizingError(f"feed ratio omega L_feed / R_E {shape.feed_ratio} must be {FEED_RATIO_MIN} or more")
    if not shape.match_q >= 0:
        raise SizingError(f"L-match Q {shape.match_q} must be 0 or more")
    if not isinstance(shape.match_up, bool):
        raise SizingError(f"L-match direction must be True (step-up) or False (step-down), got {shape.match_up!r}")
    if not shape.route_ratio >= 0:
        raise SizingError(f"route ratio {shape.route_ratio} must be 0 or more")
    if not shape.decap_ratio > 0:
        raise SizingError(f"decap ratio {shape.decap_ratio} must be positive")


# WAVEFORMS

@dataclass(frozen=True)
class Waveforms:
    """One period from switch turn-on, normalised (omega 1, R_E 1, swing 1)."""
    phase: np.ndarray
    vds: np.ndarray
    i_switch: np.ndarray
    i_feed: np.ndarray
    i_series: np.ndarray
    v_out: np.ndarray  # across the load
    load: float  # load resistance over R_E


def waveforms(net: Normalised, steps=STEPS) -> Waveforms:
    start, _, on, off = _periodic_start(net, steps)
    states = [start]
    state = start
    for _ in range(steps):
        state = on[0] @ state + on[1]
        states.append(state)
    for _ in range(steps):
        state = off[0] @ state + off[1]
        states.append(state)
    states = np.array(states)
    phase = np.linspace(0, 2 * math.pi, 2 * steps + 1)
    switch_on = phase < math.pi
    switch_on[steps] = True  # both ends of the on half belong to it
    at = _indices(net.shape)
    feed, series = states[:, at["feed"]], states[:, at["series"]]
    i_switch = np.where(switch_on, feed - series, 0.0)
    load = _load_ratio(net.shape)
    if "out" in at:
        v_out = states[:, at["out"]]
    elif "match" in at:
        v_out = load * states[:, at["match"]]
    else:
        v_out = series
    return Waveforms(phase, states[:, at["drain"]], i_switch, feed, series, v_out, load)


def _mean(samples):
    # trapezoid over one period of equal steps
    return (np.sum(samples) - 0.5 * (samples[0] + samples[-1])) / (len(samples) - 1)


def harmonic(samples, phase, order):
    """Complex amplitude of one harmonic of a sampled period."""
    return 2 * _mean(samples * np.exp(-1j * order * phase))


@dataclass(frozen=True)
class Figures:
    """Normalised figures of a solved network."""
    k_load: float  # fundamental power into the load, over swing^2 / R_E
    k_total: float  # total power into the load, same scale
    idc: float  # over swing / R_E
    vds_peak: float  # over swing
    isw_peak: float  # over swing / R_E
    ifeed_f0: float  # amplitude at f0 over swing / R_E
    ron_loss: float  # switch conduction loss over fundamental power, per Ron / R_E, to first order
    efficiency: float  # ideal switch, so 1 within the solver's error


def figures(net: Normalised, steps=STEPS) -> Figures:
    wave = waveforms(net, steps)
    fundamental = abs(harmonic(wave.v_out, wave.phase, 1))
    k_load = fundamental**2 / (2 * wave.load)
    k_total = _mean(wave.v_out**2) / wave.load
    idc = _mean(wave.i_feed)
    return Figures(
        k_load=k_load, k_total=k_total, idc=idc, vds_peak=float(np.max(wave.vds)),
        isw_peak=float(np.max(wave.i_switch)), ifeed_f0=abs(harmonic(wave.i_feed, wave.phase, 1)),
        ron_loss=_mean(wave.i_switch**2) / k_load, efficiency=k_total / idc,
    )


# SIZED STAGE

@dataclass(frozen=True)
class LoadNetwork:
    f0_hz: float
    vdd_v: float
    knee_v: float
    pout_w: float
    q_loaded: float
    feed_ratio: float
    route_h: float  # supply inductance up to the decap, outside the stage
    r_e_ohm: float
    r_load_ohm: float
    idc_a: float
    c_shunt_f: float
    l0_h: float  # class-E series inductance, Q_L R_E / omega
    l_match_h: float  # L-match series inductance, in the series coil (down) or a coil of its own (up)
    l_series_h: float  # the series coil, L0 plus the L-match share when down
    c0_f: float
    c_match_f: float  # L-match shunt MIM, at RFOUT (down) or at M between the two coils (up)
    l_feed_h: float
    c_decap_f: float  # at the cold end of the feed
    vds_peak_v: float
    isw_peak_a: float
    ifeed_f0_a: float  # feed current amplitude at f0
    k_load: float
    ron_loss: float  # switch conduction loss over Pout, per Ron / R_E
    shunt: float  # omega C_shunt R_E
    excess: float  # X / R_E
    match_q: float
    match_form: str  # "down", "up", or "none" with R_E as the load

    def as_dict(self):
        return asdict(self)


def load_network(vdd_v, knee_v, pout_w, f0_hz, q_loaded, feed_ratio=INFINITE, r_load_ohm=None,
                 route_h=0.0, route_resonance=0.0) -> LoadNetwork:
    """Class-E stage for fundamental power pout_w into r_load_ohm (R_E itself when None).

    route_h is the supply's inductance up to the feed decap, outside the stage. The L-match steps down
    where the stage without it gives R_E below the load and up where above, and keeps that form while R_E,
    the match and the route settle. A route_resonance above 0 raises the decap where needed so that it
    resonates with the route at that fraction of f0 or below; 0 keeps it at DECAP_RATIO.
    """
    for name, value in (("supply", vdd_v), ("knee voltage", knee_v), ("output power", pout_w),
                        ("f0", f0_hz), ("route inductance", route_h)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name} must be a finite number, got {value!r}")
    if not vdd_v > 0:
        raise SizingError(f"supply {vdd_v} V must be positive")
    if not 0 <= knee_v < vdd_v:
        raise SizingError(f"knee voltage {knee_v} V must lie between 0 and the supply {vdd_v} V")
    if not pout_w > 0:
        raise SizingError(f"output power {pout_w} W must be positive")
    if not f0_hz > 0:
        raise SizingError(f"f0 {f0_hz} Hz must be positive")
    if not route_h >= 0:
        raise SizingError(f"route inductance {route_h} H must be 0 or more")
    if isinstance(route_resonance, bool) or not isinstance(route_resonance, (int, float)) \
            or not 0 <= route_resonance < 1:
        raise SizingError(f"route resonance {route_resonance!r} must lie from 0 to below 1 (a fraction of f0)")
    _check_shape(Shape(q_loaded, feed_ratio))
    if r_load_ohm is not None and (isinstance(r_load_ohm, bool) or not isinstance(r_load_ohm, (int, float))
                                   or not r_load_ohm > 0):
        raise SizingError(f"load resistance {r_load_ohm!r} ohm must be a positive number")

    swing = vdd_v - knee_v
    omega = 2 * math.pi * f0_hz

    # R_E, L-match and route settle together, because each moves K a little
    shape = Shape(q_loaded, feed_ratio)
    net = None
    form, bare_r_e = "none", None
    dbm = 10 * math.log10(pout_w / 1e-3)
    built, tried = None, []  # R_E the shape was built for; (built, solved) pairs
    for _ in range(SETTLE_STEPS):
        net = solve(shape, net)
        result = figures(net)
        r_e = result.k_load * swing**2 / pout_w
        if r_load_ohm is not None:
            try:
                side = match_form(r_e, r_load_ohm)
            except SizingError:
                raise SizingError(
                    f"R_E {r_e:.4f} ohm for {dbm:.2f} dBm equals the load {r_load_ohm:g} ohm, where no L-match "
                    "would be drawn; move the power or the supply a little") from None
            if bare_r_e is None:
                form, bare_r_e = side, r_e
            elif side != form:
                raise SizingError(
                    f"R_E {r_e:.2f} ohm for {dbm:.2f} dBm crossed the load {r_load_ohm:g} ohm once the "
                    f"step-{form} L-match and the route were added (the stage without them gave {bare_r_e:.2f} "
                    "ohm), so neither match form settles; move the power or the supply")
        if built is None and r_load_ohm is None and route_h == 0:
            break
        if built is not None:
            if abs(r_e - built) <= SETTLE_TOLERANCE * r_e:
                break
            tried.append((built, r_e))
        # Plain fixed-point steps oscillate near Q_L_MIN, where the match moves K almost as fast as R_E,
        # so a secant step is taken wherever it stays on the match's side of the load.
        built = _next_r_e(tried, r_e, r_load_ohm, form)
        shape = replace(shape, route_ratio=omega * route_h / built,
                        decap_ratio=route_decap_ratio(feed_ratio, omega * route_h / built, route_resonance))
        if r_load_ohm is not None:
            shape = replace(shape, match_q=_match_q(built, r_load_ohm), match_up=form == "up")
    else:
        raise SizingError(f"R_E, the L-match and the route did not settle in {SETTLE_STEPS} steps")

    match_q = shape.match_q
    r_load = r_load_ohm if r_load_ohm is not None else r_e
    l_match_h, c_match_f = l_match(r_e, r_load_ohm, f0_hz) if r_load_ohm is not None else (0.0, 0.0)
    l_feed = feed_ratio * r_e / omega
    l0_h = q_loaded * r_e / omega
    values = dict(
        f0_hz=f0_hz, vdd_v=vdd_v, knee_v=knee_v, pout_w=pout_w, q_loaded=q_loaded, feed_ratio=feed_ratio,
        route_h=route_h, r_e_ohm=r_e, r_load_ohm=r_load, idc_a=result.idc * swing / r_e,
        c_shunt_f=net.shunt / (omega * r_e),
        l0_h=l0_h, l_match_h=l_match_h, l_series_h=l0_h + (l_match_h if form == "down" else 0.0),
        c0_f=1 / (omega * r_e * (q_loaded - net.excess)),
        c_match_f=c_match_f,
        l_feed_h=l_feed, c_decap_f=decap_f(l_feed, f0_hz, shape.decap_ratio),
        vds_peak_v=knee_v + result.vds_peak * swing, isw_peak_a=result.isw_peak * swing / r_e,
        ifeed_f0_a=result.ifeed_f0 * swing / r_e,
        k_load=result.k_load, ron_loss=result.ron_loss, shunt=net.shunt, excess=net.excess, match_q=match_q,
    )
    return LoadNetwork(**{key: float(value) for key, value in values.items()}, match_form=form)


def _next_r_e(tried, r_e, r_load_ohm, form):
    """R_E to build the next shape for: a secant step on the solved less the built R_E, or the solved R_E
    itself where the secant has too few points or leaves the match's side of the load."""
    if len(tried) < 2:
        return r_e
    (x0, g0), (x1, g1) = tried[-2], tried[-1]
    slope = (g1 - x1) - (g0 - x0)
    if slope == 0:
        return r_e
    aim = x1 - (g1 - x1) * (x1 - x0) / slope
    if not aim > 0:
        return r_e
    if r_load_ohm is not None:
        margin = 2 * MATCH_TOLERANCE * r_load_ohm
        inside = aim > r_load_ohm + margin if form == "up" else aim < r_load_ohm - margin
        if not inside:
            return r_e
    return aim


def route_decap_ratio(feed_ratio, route_ratio, resonance):
    """Decap admittance over the feed's at f0 that puts the route's resonance with the decap at
    `resonance` times f0, and at least DECAP_RATIO; DECAP_RATIO where either is 0.

    Normalised, the decap is decap_ratio / feed_ratio and the route route_ratio, so the resonance over f0
    is (route_ratio decap_ratio / feed_ratio)^-1/2.
    """
    if resonance == 0 or route_ratio == 0:
        return DECAP_RATIO
    return max(DECAP_RATIO, feed_ratio / (route_ratio * resonance**2))


def decap_f(l_feed_h, f0_hz, ratio=DECAP_RATIO):
    """Decap whose admittance at f0 is ratio times that of the feed."""
    if not (l_feed_h > 0 and f0_hz > 0 and ratio > 0):
        raise SizingError(f"decap needs a positive feed L, f0 and ratio, got {l_feed_h}, {f0_hz}, {ratio}")
    return ratio / ((2 * math.pi * f0_hz) ** 2 * l_feed_h)


def match_form(r_e_ohm, r_load_ohm):
    """"down" where the L-match lowers the load to R_E, "up" where it raises it."""
    for name, value in (("R_E", r_e_ohm), ("load", r_load_ohm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"L-match {name} {value!r} ohm must be a positive number")
    if abs(r_e_ohm - r_load_ohm) <= MATCH_TOLERANCE * r_load_ohm:
        raise SizingError(f"R_E {r_e_ohm:g} ohm equals the load {r_load_ohm:g} ohm within {MATCH_TOLERANCE:g} "
                          "of it, so no L-match form applies")
    return "down" if r_e_ohm < r_load_ohm else "up"


def _match_q(r_e_ohm, r_load_ohm):
    match_form(r_e_ohm, r_load_ohm)
    return math.sqrt(max(r_e_ohm, r_load_ohm) / min(r_e_ohm, r_load_ohm) - 1)


def l_match(r_e_ohm, r_load_ohm, f0_hz):
    """Series L and shunt C that present r_e_ohm at f0 from r_load_ohm.

    Stepping down, the shunt C sits at the load and the series L on the stage side. Stepping up, the
    shunt C sits on the stage side (node M) and the series L runs from there to the load.
    """
    if isinstance(f0_hz, bool) or not isinstance(f0_hz, (int, float)) or not math.isfinite(f0_hz) or f0_hz <= 0:
        raise SizingError(f"L-match f0 {f0_hz!r} Hz must be a positive number")
    omega = 2 * math.pi * f0_hz
    q = _match_q(r_e_ohm, r_load_ohm)
    if match_form(r_e_ohm, r_load_ohm) == "up":
        return q * r_load_ohm / omega, q / (omega * r_e_ohm)
    return q * r_e_ohm / omega, q / (omega * r_load_ohm)


def check_ratings(network: LoadNetwork, vds_max_v, vdd_max_v=None, margin_v=0.0):
    """Peak drain voltage at the highest supply against the rating less a margin; refuses with both.

    The peak is the network's peak ratio times the full supply, with no knee. The drawn switch peaks
    above the knee model (2.59 V against 2.27 V at ff_cold), because its gate kicks the drain through
    Cgd, and below this bound.
    """
    vdd = network.vdd_v if vdd_max_v is None else vdd_max_v
    ratio = peak_ratio(network)
    peak = ratio * vdd
    if not peak <= vds_max_v - margin_v:
        raise SizingError(f"peak drain voltage {peak:.3f} V at supply {vdd:.3f} V ({ratio:.3f} times the supply) "
                          f"exceeds the rating {vds_max_v:.3f} V less its {margin_v:g} V margin")
    return peak


def peak_ratio(network: LoadNetwork) -> float:
    """Peak drain voltage over the supply, knee left out."""
    return (network.vds_peak_v - network.knee_v) / (network.vdd_v - network.knee_v)


def switch_width_um(network: LoadNetwork, ron_w_ohm_um, ron_ratio):
    """Width that puts the on-resistance at ron_ratio * R_E."""
    if not ron_w_ohm_um > 0:
        raise SizingError(f"Ron*W {ron_w_ohm_um} ohm*um must be positive")
    if not 0 < ron_ratio < 1:
        raise SizingError(f"Ron/R_E ratio {ron_ratio} must lie between 0 and 1")
    return ron_w_ohm_um / (ron_ratio * network.r_e_ohm)

