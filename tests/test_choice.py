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


def network_by_hand(**fields):
    values = dict(f0_hz=3.5e9, ifeed_f0_a=0.01, l_feed_h=5e-9, pout_w=0.01, q_loaded=2.0, match_q=1.0,
                  ron_loss=1.8) | fields
    return types.SimpleNamespace(**values)


# The supply falls from 0.55 to 0.515 V of swing (0.5711 dB), and the coils at Q 12 lose
# 3.549779 / 12 = 0.295815 of the power: 0.5711 - 10 log10(1 - 0.295815) = 2.0942 dB.
def test_loss_without_fits_by_hand(shipped):
    assert choice.loss_db(shipped, network_by_hand(), None, 12.0) == pytest.approx(2.09424, abs=1e-5)
    assert choice.loss_db(shipped, network_by_hand(), None, 9.0) == pytest.approx(2.74939, abs=1e-5)


# Ron ratio 0.1 at tt is 0.1498 at ss_hot (2494.4 / 1665.2), over 0.9 of the budget's limit
# (1 - 10^-0.03 (1 - 0.18)) / 1.8 = 0.130406, so the width holds 0.117366: 1.8 x 0.117366 = 0.211258 of the power.
def test_loss_with_the_switch_by_hand(shipped):
    assert choice.ron_fraction(shipped, network_by_hand(), GOOD) == pytest.approx(0.211258, rel=1e-5)
    assert choice.loss_db(shipped, network_by_hand(), GOOD, 12.0) == pytest.approx(3.64329, abs=1e-5)


# with equal fits the Ron ratio of tt stands, under the limit: 1.8 x 0.1
def test_switch_loss_from_the_ron_ratio_where_it_binds_first(shipped):
    even = {"tt": device_fit("tt", 1665.2, 0.3), "ss_hot": device_fit("ss_hot", 1665.2, 0.3)}
    assert choice.ron_fraction(shipped, network_by_hand(), even) == pytest.approx(0.18, rel=1e-9)


def test_coils_that_lose_all_the_power_are_refused(shipped):
    network = network_by_hand(q_loaded=5.0, match_q=3.4503)  # share 9.00008
    assert choice.loss_db(shipped, network_by_hand(q_loaded=5.0, match_q=3.4501), None, 9.0) > 30
    with pytest.raises(choice.Refusal, match="lose all the power") as caught:
        choice.loss_db(shipped, network, None, 9.0)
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
    assert "lower supply.vdd_v to about" in str(caught.value) and "supply.tolerance_pct" in str(caught.value)
    assert "feed ratio" not in str(caught.value)


# Every feed ratio of the grid peaks past the rating at 1.0 V; the refusal gives the supply keys, not the feed ratio
# that the sizing itself stepped through.
def test_rating_refusal_of_the_grid_names_the_supply_keys(shipped):
    found = []
    for feed_ratio in (choice.FEED_RATIOS[0], choice.FEED_RATIOS[-1]):
        try:
            choice.powered(edited(shipped, vdd_v=1.0), None, feed_ratio, 12.0)
        except choice.Refusal as refusal:
            found.append(choice.Candidate(feed_ratio, 12.0, limit=refusal.limit, reason=str(refusal)))
    assert [item.limit for item in found] == ["rating", "rating"]
    with pytest.raises(choice.Refusal, match="stops at rating: peak drain voltage") as caught:
        choice.pick(found)
    assert "lower supply.vdd_v to about" in str(caught.value)
    assert "raise the feed ratio" not in str(caught.value)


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

# PA35's 3.5 dB of margin on top of the predicted loss does not settle below a floor of 10 at a feed ratio
# of 2, because more power means a lower R_E, a steeper match and more loss; the cases carry 2 dB.
def test_lower_floor_raises_the_power_and_draws(shipped, corner_list):
    lean = edited(shipped, design={"loss_margin_db": 2.0})
    best, found = choice.choose(lean, GOOD, SCALE, corner_list, 1.0, grid=[(5.0, 12.0), (5.0, 10.0)])
    top, low = found
    assert top.built and low.built
    assert low.loss_db > top.loss_db + 0.3
    assert low.r_e_ohm < top.r_e_ohm  # more power, lower R_E
    assert best is min(found, key=lambda item: item.area_um2)
    sized = choice.chosen_spec(lean, best)
    assert sized.design.loss_margin_db == pytest.approx(2.0 + best.loss_db)
    assert math.isfinite(best.area_um2) and best.area_um2 > 0


# At 1 dBm the stage steps up at a feed ratio of 1.5 and steps down at 3, where the feed lowers R_E under the
# load; the step-up stage's third coil makes it the larger box, so the sizing takes the larger feed ratio.
def test_both_match_forms_drawn_and_the_smaller_kept(shipped, corner_list):
    low = edited(shipped, pout_dbm=1.0, design={"loss_margin_db": 2.0, "coil_w_max_um": 20.0})
    best, found = choice.choose(low, GOOD, SCALE, corner_list, 1.0, grid=[(1.5, 11.0), (3.0, 8.0)])
    up, down = found
    assert up.built and up.form == "up" and up.r_e_ohm > 50
    assert down.built and down.form == "down" and down.r_e_ohm < 50
    assert down.area_um2 < up.area_um2 and best is down
