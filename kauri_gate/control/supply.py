import math

from . import ControlError

RELEASE_MAX_V = 0.6
HYSTERESIS_MIN_V = 0.03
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


def highest_lowest_supply(lowest):
    """Corner whose lowest working supply is the highest, and that supply."""
    if not lowest:
        raise ControlError("no lowest working supply given")
    corner = max(lowest, key=lambda name: lowest[name])
    return corner, lowest[corner]


def check_release(release, engage, lowest, release_max=RELEASE_MAX_V, hysteresis_min=HYSTERESIS_MIN_V):
    """Refuses a detector that releases at or above release_max, at or below the comparator's lowest
    working supply, or with less hysteresis than hysteresis_min, at any corner."""
    if not lowest:
        raise ControlError("no lowest working supply given")
    for corner, floor in lowest.items():
        if corner not in release or corner not in engage:
            raise ControlError(f"no release or take-back level of the supply-good detector at {corner}")
        up, down = release[corner], engage[corner]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (up, down)):
            raise ControlError(f"supply-good levels at {corner} are not voltages")
        if up >= release_max:
            raise ControlError(f"supply-good detector releases at {up:.3f} V at {corner}, not below "
                               f"{release_max:g} V")
        if up <= floor:
            raise ControlError(f"supply-good detector releases at {up:.3f} V at {corner}, not above the "
                               f"comparator's lowest working supply of {floor:.2f} V")
        if up - down < hysteresis_min:
            raise ControlError(f"supply-good hysteresis {(up - down) * 1e3:.1f} mV at {corner} is under "
                               f"{hysteresis_min * 1e3:g} mV")
