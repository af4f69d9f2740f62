import dataclasses
import math
import types
from pathlib import Path

import pytest

from conftest import device_fit
from lipwend import choice, classe, corners, spec

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"tt": 1.0, "ss_hot": 1.1}
GOOD = {"tt": device_fit("tt", 1665.2, 0.3), "ss_hot": device_fit("ss_hot", 2494.4, 0.3)}
RESISTIVE = {"tt": device_fit("tt", 9e5, 0.3), "ss_hot": device_fit("ss_hot", 9e5, 0.3)}


@pytest.fixture(scope="module")
def shipped():
    return spec.load(ROOT / "specs" / "pa35.toml")


@pytest.fixture(scope="module")
def corner_list():
    return corners.load_corners(ROOT / "signoff" / "pa35.limits.toml")


def edited(base, design=None, **fields):
    if design:
        fields["design"] = dataclasses.replace(base.design, **design)
    return dataclasses.replace(base, **fields)


# LOSS OF THE COILS

# Q_L 2 and an L-match Q of 1 in the series coil; the feed's 10 mA at f0 in 5 nH against 10 mW gives
# 1e-4 x 109.956 / 0.02 = 0.54978.
def test_loss_share_by_hand():
    network = types.SimpleNamespace(f0_hz=3.5e9, ifeed_f0_a=0.01, l_feed_h=5e-9, pout_w=0.01, q_loaded=2.0,
                                    match_q=1.0)
    assert choice.loss_share(network) == pytest.approx(3.54978, rel=1e-5)


# 3.6 / 12 = 0.3 and 3.6 / 9 = 0.4 of the power: 10 log10(0.7 / 0.6) = 0.6695 dB more
def test_extra_power_by_hand():
    assert choice.extra_db(3.6, 9.0, 12.0) == pytest.approx(0.66947, abs=1e-5)
    assert choice.extra_db(3.6, 12.0, 12.0) == 0.0
    assert choice.extra_db(3.6, 13.0, 12.0) == 0.0


def test_coils_that_lose_all_the_power_are_refused():
    assert choice.extra_db(8.999, 9.0, 12.0) > 10
    with pytest.raises(choice.Refusal, match="lose all the power") as caught:
        choice.extra_db(9.0, 9.0, 12.0)
    assert caught.value.limit == "coil_loss"


@pytest.mark.parametrize("floor, expected", [(12.0, (12.0, 11.0, 10.0, 9.0, 8.0)), (8.5, (8.5,)), (7.0, (7.0,))])
def test_floors_run_down_to_the_least(shipped, floor, expected):
    assert choice.floors(edited(shipped, design={"coil_q_min": floor})) == expected


# PICK

def built(feed, floor, area):
    return choice.Candidate(feed, floor, area_um2=area, form="down")


def refused(feed, floor, limit):
    return choice.Candidate(feed, floor, limit=limit, reason=f"broke {limit}")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_box_in_either_order(order):
    found = [built(2.0, 12.0, 2.0e5), built(3.0, 8.0, 1.5e5)]
    assert choice.pick([found[index] for index in order]).area_um2 == 1.5e5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tie_goes_to_the_higher_floor(order):
    found = [built(2.0, 9.0, 1.5e5), built(3.0, 11.0, 1.5e5)]
    assert choice.pick([found[index] for index in order]).coil_q_min == 11.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_refusal_names_the_furthest_limit_in_either_order(order):
    found = [refused(2.0, 12.0, "rating"), refused(3.0, 8.0, "shunt")]
    with pytest.raises(choice.Refusal, match="stops at shunt: broke shunt") as caught:
        choice.pick([found[index] for index in order])
    assert caught.value.limit == "shunt"
    assert "1 at rating, 1 at shunt" in str(caught.value)


def test_nothing_to_pick_is_refused():
    with pytest.raises(choice.Refusal, match="no candidate"):
        choice.pick([])


# REFUSAL ORDER ON INFEASIBLE SPECIFICATIONS

# At 1.0 V the match alone would refuse too, and resistive fits break Ron x Cd: the rating comes first.
def test_rating_before_ron_cd(shipped):
    with pytest.raises(choice.Refusal, match="exceeds the rating") as caught:
        choice.powered(edited(shipped, vdd_v=1.0), RESISTIVE, 2.0, 12.0)
    assert caught.value.limit == "rating"


def test_ron_cd_before_the_coils(shipped):
    narrow = edited(shipped, design={"coil_w_max_um": 2.5})
    with pytest.raises(choice.Refusal, match="switch Ron x Cd") as caught:
        choice.powered(narrow, RESISTIVE, 2.0, 12.0)
    assert caught.value.limit == "ron_cd"


def test_narrow_coils_refused_for_their_q(shipped, corner_list):
    narrow = edited(shipped, design={"coil_w_max_um": 2.5})
    with pytest.raises(choice.Refusal, match="stops at coil_q") as caught:
        choice.choose(narrow, GOOD, SCALE, corner_list, 1.0, grid=[(2.0, 12.0), (3.0, 8.0)])
    assert caught.value.limit == "coil_q"
    assert "reaches Q" in str(caught.value)


# A DRAWN CANDIDATE

def test_lower_floor_raises_the_power_and_draws(shipped, corner_list):
    best, found = choice.choose(shipped, GOOD, SCALE, corner_list, 1.0, grid=[(2.0, 12.0), (2.0, 9.0)])
    top, low = found
    assert top.built and low.built
    assert top.extra_db == 0.0 and low.extra_db > 0.3
    assert low.r_e_ohm < top.r_e_ohm  # more power, lower R_E
    assert best is min(found, key=lambda item: item.area_um2)
    sized = choice.chosen_spec(shipped, best)
    assert sized.design.loss_margin_db == pytest.approx(shipped.design.loss_margin_db + best.extra_db)
    assert math.isfinite(best.area_um2) and best.area_um2 > 0
