import math

import pytest

from kauri_gate.control import ControlError
from kauri_gate.control.supply import lowest_supply

SWEEP = {"tt": {0.46: 0, 0.48: 1, 0.50: 1, 0.70: 1}, "ss_cold": {0.52: 0, 0.54: 1, 0.70: 1}}
LOWEST = {"tt": 0.48, "ss_cold": 0.54}


def test_lowest_supply_of_each_corner():
    assert lowest_supply(SWEEP) == LOWEST


@pytest.mark.parametrize("descending", [False, True])
def test_lowest_supply_with_the_points_in_both_orders(descending):
    points = {vdd: SWEEP["tt"][vdd] for vdd in sorted(SWEEP["tt"], reverse=descending)}
    assert lowest_supply({"tt": points}) == {"tt": 0.48}


def test_a_failure_above_a_working_supply_moves_the_lowest_up():
    assert lowest_supply({"tt": {0.44: 1, 0.46: 0, 0.48: 1, 0.70: 1}}) == {"tt": 0.48}


@pytest.mark.parametrize("sweep", [{}, {"tt": {}}, {"tt": {0.5: 2}}, {"tt": {"0.5": 1}}, {"tt": {math.nan: 1}},
                                   {"tt": {0.5: 1, 0.7: 0}}])
def test_garbled_or_failing_sweeps_are_refused(sweep):
    with pytest.raises(ControlError):
        lowest_supply(sweep)
