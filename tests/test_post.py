import math

import pytest

from lipwend import post


def test_drain_efficiency_just_under_and_just_past_100_percent():
    figures, failure = post.efficiency(0.9999e-3, 1e-3, 0.0)
    assert failure == "" and figures["drain_eff_pct"] == pytest.approx(99.99)
    _, failure = post.efficiency(1.0001e-3, 1e-3, 0.5e-3, "tt")
    assert "drain efficiency at tt 100.0 % is above 100 %" in failure


def test_drive_is_counted_beside_the_supply():
    figures = post.drain_efficiency(5e-3, 10e-3, 10e-3)
    assert figures == {"drain_eff_pct": pytest.approx(50.0), "drive_eff_pct": pytest.approx(25.0)}


def test_cause_names_the_gate_source_only_where_it_delivers():
    _, failure = post.efficiency(12e-3, 10e-3, 3e-3)
    assert "delivers 3 mW" in failure and "gate-drain capacitance" in failure
    _, failure = post.efficiency(12e-3, 10e-3, -1e-3)
    assert "no drive explains it" in failure


def test_failing_efficiency_raises():
    with pytest.raises(post.StandInError, match="above 100 %"):
        post.drain_efficiency(11e-3, 10e-3, 2e-3, "ss_hot")


@pytest.mark.parametrize("pout, supply, drive", [(math.nan, 1e-3, 0.0), (1e-3, None, 0.0), (1e-3, 1e-3, math.inf),
                                                 (True, 1e-3, 0.0), (1e-3, 0.0, 0.0), (1e-3, -1e-3, 0.0)])
def test_garbled_figures_fail(pout, supply, drive):
    with pytest.raises(post.StandInError):
        post.efficiency(pout, supply, drive)
