import math

import pytest

from kauri_gate.control import ControlError
from kauri_gate.control.supply import check_release, highest_lowest_supply, lowest_supply

SWEEP = {"tt": {0.46: 0, 0.48: 1, 0.50: 1, 0.70: 1}, "ss_cold": {0.52: 0, 0.54: 1, 0.70: 1}}
LOWEST = {"tt": 0.48, "ss_cold": 0.54}


def test_lowest_supply_of_each_corner():
    assert lowest_supply(SWEEP) == LOWEST


def test_a_failure_above_a_working_supply_moves_the_lowest_up():
    assert lowest_supply({"tt": {0.44: 1, 0.46: 0, 0.48: 1, 0.70: 1}}) == {"tt": 0.48}


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_highest_lowest_supply_in_both_orders(order):
    assert highest_lowest_supply({name: LOWEST[name] for name in order}) == ("ss_cold", 0.54)


@pytest.mark.parametrize("sweep", [{}, {"tt": {}}, {"tt": {0.5: 2}}, {"tt": {"0.5": 1}}, {"tt": {math.nan: 1}},
                                   {"tt": {0.5: 1, 0.7: 0}}])
def test_garbled_or_failing_sweeps_are_refused(sweep):
    with pytest.raises(ControlError):
        lowest_supply(sweep)


def test_release_just_under_the_bound_passes():
    check_release({"tt": 0.599, "ss_cold": 0.59}, {"tt": 0.55, "ss_cold": 0.55}, LOWEST)


def test_release_just_past_the_bound_at_one_corner_is_refused():
    with pytest.raises(ControlError, match="ss_cold"):
        check_release({"tt": 0.55, "ss_cold": 0.601}, {"tt": 0.50, "ss_cold": 0.55}, LOWEST)


def test_release_at_the_lowest_working_supply_is_refused():
    with pytest.raises(ControlError, match="lowest working supply"):
        check_release({"tt": 0.48, "ss_cold": 0.58}, {"tt": 0.40, "ss_cold": 0.50}, LOWEST)


def test_hysteresis_just_under_30_mv_is_refused():
    with pytest.raises(ControlError, match="hysteresis"):
        check_release({"tt": 0.55, "ss_cold": 0.58}, {"tt": 0.5201, "ss_cold": 0.50}, LOWEST)


@pytest.mark.parametrize("release, engage", [({"tt": 0.55}, {"tt": 0.5, "ss_cold": 0.5}),
                                             ({"tt": 0.55, "ss_cold": None}, {"tt": 0.5, "ss_cold": 0.5})])
def test_missing_or_garbled_levels_are_refused(release, engage):
    with pytest.raises(ControlError):
        check_release(release, engage, LOWEST)
