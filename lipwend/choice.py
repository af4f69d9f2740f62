"""Feed ratio and coil Q floor of the power-based sizing: the least drawn output stage over a grid of both."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

from . import classe, spiral, stagesize
from .jobs import capped
from .layout import output as output_layout
from .spec import Spec

FEED_RATIOS = (1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 11.0, 16.0, 24.0)  # omega L_feed / R_E
Q_FLOOR_MIN = 8.0  # the optimiser's lower bound
Q_FLOOR_STEP = 1.0
ROUTE_RESONANCE = 0.5  # the supply route and the feed decap resonate at f0 / 2 or below
POWER_STEPS = 8
POWER_TOLERANCE_DB = 0.005

# the order in which a candidate meets the limits; a refusal names the furthest one reached
LIMITS = ("rating", "ron_cd", "network", "coil_loss", "coil_q", "shunt", "retune", "floorplan")


@dataclass(frozen=True)
class Candidate:
    feed_ratio: float
    coil_q_min: float
    loss_db: float = 0.0  # predicted worst-corner loss, added to the specification's margin
    area_um2: float | None = None
    form: str = ""
    r_e_ohm: float = math.nan
    limit: str = ""  # the limit that refused it, "" when drawn
    reason: str = ""

    @property
    def built(self) -> bool:
        return self.area_um2 is not None


class Refusal(classe.SizingError):
    def __init__(self, limit, message):
        super().__init__(message)
        self.limit = limit


def floors(spec: Spec) -> tuple:
    """From the specification's floor, the highest tried, down to Q_FLOOR_MIN."""
    top = spec.design.coil_q_min
    values = [top]
    while values[-1] - Q_FLOOR_STEP >= Q_FLOOR_MIN - 1e-9:
        values.append(round(values[-1] - Q_FLOOR_STEP, 9))
    return tuple(values)


def loss_share(network: classe.LoadNetwork) -> float:
    """Coil loss over Pout times the coils' Q, each coil at the same Q.

    The series coil carries the current of R_E, omega L_series / R_E = Q_L + Q_match in the step-down form;
    in the step-up form L0 gives Q_L and the match coil, at the load's current, omega L_match / R_load =
    Q_match. The feed adds its f0 current. Its DC loss is left out: skin effect and crowding put R at f0 at
    several times R at DC.
    """
    omega = 2 * math.pi * network.f0_hz
    feed = network.ifeed_f0_a**2 * omega * network.l_feed_h / (2 * network.pout_w)
    return network.q_loaded + network.match_q + feed


def ron_fraction(spec: Spec, network: classe.LoadNetwork, fits: dict) -> float:
    """Conduction loss over Pout at the most resistive corner, with the width that lipwend.size draws:
    Ron / R_E is the Ron ratio scaled to the worst corner, or 0.9 of the budget's limit where that binds."""
    tt = fits["tt"].ron_w_ohm_um
    worst = max(fit.ron_w_ohm_um for fit in fits.values())
    limit = stagesize.RON_EXTRACTION_MARGIN * stagesize.ron_ratio_limit(spec.design.ron_ratio, network.ron_loss)
    return network.ron_loss * min(spec.design.ron_ratio * worst / tt, limit)


def loss_db(spec: Spec, network: classe.LoadNetwork, fits: dict | None, floor: float) -> float:
    """Power that the stage loses at its worst corner against the sized network, in dB: the lowest supply's
    swing, the switch at its most resistive corner (left out without fits) and the coils at the floor, which
    they hold at the most resistive corner."""
    swing = spec.vdd_v - spec.design.knee_v
    low = spec.vdd_min_v - spec.design.knee_v
    coils = loss_share(network) / floor
    switch = ron_fraction(spec, network, fits) if fits is not None else 0.0
    if not coils + switch < 1:
        raise Refusal("coil_loss", f"the coils at Q {floor:g} (loss share {loss_share(network):.3f}) and the switch "
                                   f"lose all the power")
    return 20 * math.log10(swing / low) - 10 * math.log10(1 - coils - switch)


def powered(spec: Spec, fits: dict | None, feed_ratio: float, floor: float):
    """The specification at this feed ratio and floor, its margin raised by the predicted worst-corner loss,
    and its sized network; refuses in the order of LIMITS."""
    base = spec.design
    extra = 0.0
    for _ in range(POWER_STEPS):
        trial = replace(spec, design=replace(base, feed_ratio=feed_ratio, coil_q_min=floor,
                                             loss_margin_db=base.loss_margin_db + extra,
                                             route_resonance=ROUTE_RESONANCE))
        stage, bare, error = stagesize.networks(trial)
        network = stage if stage is not None else bare
        _limit("rating", stagesize.check_rating, trial, network)
        if fits is not None:
            _limit("ron_cd", stagesize.check_ron_cd, trial, network, fits)
        if error is not None:
            raise Refusal("network", str(error))
        wanted = loss_db(trial, stage, fits, floor)
        if abs(wanted - extra) < POWER_TOLERANCE_DB:
            return trial, stage, extra
        extra = wanted
    raise Refusal("coil_loss", f"more power lowers R_E and steepens the match, so the coils and the switch lose more "
                               f"than it gains: at feed ratio {feed_ratio:g} and Q floor {floor:g} the predicted "
                               f"worst-corner loss reached {extra:.2f} dB without settling in {POWER_STEPS} steps")


def _limit(name, check, *arguments):
    try:
        return check(*arguments)
    except classe.SizingError as error:
        raise Refusal(name, str(error)) from None


def evaluate(spec: Spec, fits: dict, scale: dict, corner_list, wiring_per_finger: float, feed_ratio: float,
             floor: float) -> Candidate:
    """One candidate, drawn for its box; the switch's wiring is scaled per finger from one Magic run."""
    start = Candidate(feed_ratio, floor)
    try:
        trial, network, extra = powered(spec, fits, feed_ratio, floor)
        start = replace(start, loss_db=extra, form=network.match_form, r_e_ohm=network.r_e_ohm)
        coils = _limit("coil_q", stagesize.design_coils, trial, network.as_dict(), corner_list)
        bare = _limit("shunt", stagesize.size, trial, fits, scale, 0.0, stagesize.coil_drain_ff(coils))
        wiring = wiring_per_finger * bare["switch"]["fingers"]
        result = _limit("shunt", stagesize.size, trial, fits, scale, wiring, stagesize.coil_drain_ff(coils))
        try:
            result["output"] = stagesize.output_values(trial, result, coils, corner_list)
            layout = output_layout.draw_output(stagesize.output_cell(result))
            box = layout.top_cell().dbbox()
        except classe.SizingError as error:
            raise Refusal("retune", str(error)) from None
        except ValueError as error:
            raise Refusal("floorplan", str(error)) from None
        return replace(start, area_um2=box.width() * box.height())
    except Refusal as refusal:
        return replace(start, limit=refusal.limit, reason=str(refusal))
    except spiral.SpiralError as error:
        return replace(start, limit="coil_q", reason=str(error))


def _evaluate(arguments):
    return evaluate(*arguments)


def candidates(spec: Spec) -> list:
    return [(feed, floor) for feed in FEED_RATIOS for floor in floors(spec)]


def pick(found: list) -> Candidate:
    """Least box; on a tie the higher floor, then the lower feed ratio. Refuses with the furthest limit."""
    built = [item for item in found if item.built]
    if built:
        return min(built, key=lambda item: (item.area_um2, -item.coil_q_min, item.feed_ratio))
    if not found:
        raise Refusal("network", "no candidate to size")
    furthest = max(found, key=lambda item: (LIMITS.index(item.limit), -item.feed_ratio, item.coil_q_min))
    counts = {}
    for item in found:
        counts[item.limit] = counts.get(item.limit, 0) + 1
    tally = ", ".join(f"{counts[name]} at {name}" for name in LIMITS if name in counts)
    raise Refusal(furthest.limit, f"no feed ratio from {min(i.feed_ratio for i in found):g} to "
                                  f"{max(i.feed_ratio for i in found):g} and Q floor from "
                                  f"{max(i.coil_q_min for i in found):g} to {min(i.coil_q_min for i in found):g} "
                                  f"gives a stage ({tally}); the furthest, feed ratio {furthest.feed_ratio:g} at Q "
                                  f"{furthest.coil_q_min:g}, stops at {furthest.limit}: {furthest.reason}")


def choose(spec: Spec, fits: dict, scale: dict, corner_list, wiring_per_finger: float, workers: int = 1,
           grid=None) -> tuple:
    """(chosen candidate, every candidate) over the grid of feed ratio and Q floor."""
    grid = candidates(spec) if grid is None else list(grid)
    arguments = [(spec, fits, scale, corner_list, wiring_per_finger, feed, floor) for feed, floor in grid]
    if workers > 1 and len(arguments) > 1:
        with ProcessPoolExecutor(max_workers=capped(min(workers, len(arguments)))) as pool:
            found = list(pool.map(_evaluate, arguments))
    else:
        found = [_evaluate(item) for item in arguments]
    return pick(found), found


def chosen_spec(spec: Spec, candidate: Candidate) -> Spec:
    design = replace(spec.design, feed_ratio=candidate.feed_ratio, coil_q_min=candidate.coil_q_min,
                     loss_margin_db=spec.design.loss_margin_db + candidate.loss_db, route_resonance=ROUTE_RESONANCE)
    return replace(spec, design=design)


def table(candidate: Candidate, found: list) -> dict:
    return {"feed_ratio": candidate.feed_ratio, "coil_q_min": candidate.coil_q_min, "loss_db": candidate.loss_db,
            "match_form": candidate.form, "area_um2": candidate.area_um2, "candidates": len(found),
            "drawn": sum(item.built for item in found)}
