import math

from . import ControlError

# supplies of the gating sweep that finds the comparator's lowest working supply
SWEEP_V = tuple(round(0.40 + 0.02 * step, 2) for step in range(16))


def lowest_supply(decisions):
    """Lowest supply of each corner from which the gating bench decides correctly at every higher
    supply of the sweep, from {corner: {vdd: decision_ok}}."""
    if not decisions:
        raise ControlError("no corner in the gating sweep")
    lowest = {}
    for corner, points in decisions.items():
        if not points:
            raise ControlError(f"gating sweep at {corner} holds no supply")
        for vdd, ok in points.items():
            if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
                raise ControlError(f"gating sweep at {corner}: supply {vdd!r} is not a voltage")
            if ok not in (0, 1):
                raise ControlError(f"gating sweep at {corner}: decision {ok!r} at {vdd:g} V is neither 0 nor 1")
        working = None
        for vdd in sorted(points, reverse=True):
            if points[vdd] != 1:
                break
            working = vdd
        if working is None:
            raise ControlError(f"the comparator does not decide at the highest supply of the sweep at {corner}")
        lowest[corner] = working
    return lowest

