import math
from dataclasses import asdict, dataclass

from .spec import UNITS, SpecError

DEVICE = "sg13_lv_pmos"
ON_VSD = 0.05


class SizingError(RuntimeError):
    pass


@dataclass
class SwitchSize:
    device: str
    l_um: float
    finger_w_um: float
    fingers: int
    w_um: float
    w_min_um: float
    w_max_um: float
    ron_corner: str
    leakage_corner: str
    ron_kohm: dict
    reverse_na: dict

    def record(self):
        return asdict(self)


def row_limit(limits, name):
    row = limits.row(name)
    if row.max is None:
        raise SpecError(f"row '{name}' has no upper bound")
    if row.unit not in UNITS:
        raise SpecError(f"row '{name}': unknown unit '{row.unit}'")
    return row.max * UNITS[row.unit]


def finger_conductance(table, vdd, l, finger_w):
    # triode conductance at zero drop from the lowest VSD point, exact for a square law
    current = table.lookup("id", vgs=vdd, vds=ON_VSD, vsb=0.0, l=l, finger_w=finger_w)
    output = table.lookup("gds", vgs=vdd, vds=ON_VSD, vsb=0.0, l=l, finger_w=finger_w)
    return 2.0 * current / ON_VSD - output


def finger_leakage(table, vdd, l, finger_w):
    return table.lookup("id", vgs=0.0, vds=vdd, vsb=0.0, l=l, finger_w=finger_w)


def window(tables, corners, l, finger_w, ron_max, leakage_max):
    """Finger-count bounds of one length and finger width over every corner."""
    need = {}
    allow = {}
    for corner in corners:
        table = tables[corner.name]
        need[corner.name] = 1.0 / (finger_conductance(table, corner.vdd, l, finger_w) * ron_max)
        allow[corner.name] = leakage_max / finger_leakage(table, corner.vdd, l, finger_w)
    ron_corner = max(need, key=need.get)
    leakage_corner = min(allow, key=allow.get)
    return need[ron_corner], allow[leakage_corner], ron_corner, leakage_corner


def size_switch(spec, tables):
    limits = spec.limits
    ron_max = row_limit(limits, "switch_on_resistance")
    leakage_max = row_limit(limits, "switch_reverse_current")
    corners = [corner for corner in limits.corners if corner.name in tables]
    if len(corners) != len(limits.corners):
        missing = [corner.name for corner in limits.corners if corner.name not in tables]
        raise SizingError(f"switch: no device table for corner {', '.join(missing)}")

    best = None
    for l in spec["devices.lengths"]:
        for finger_w in spec["devices.finger_widths"]:
            low, high, ron_corner, leakage_corner = window(tables, corners, l, finger_w,
                                                           ron_max, leakage_max)
            fewest = max(1, math.ceil(low))
            most = math.floor(high)
            if fewest > most:
                continue
            ratio = high / low
            if best is None or ratio > best[0]:
                best = (ratio, l, finger_w, low, high, fewest, most, ron_corner, leakage_corner)

    if best is None:
        raise SizingError(
            f"switch: no width meets both the on-resistance limit ({ron_max / 1e3:g} kOhm) "
            f"and the reverse-current limit ({leakage_max * 1e9:g} nA) at any allowed "
            "length and finger width")

    _, l, finger_w, low, high, fewest, most, ron_corner, leakage_corner = best
    fingers = min(most, max(fewest, round(math.sqrt(low * high))))
    ron = {}
    reverse = {}
    for corner in corners:
        table = tables[corner.name]
        ron[corner.name] = 1.0 / (fingers * finger_conductance(table, corner.vdd, l, finger_w)) / 1e3
        reverse[corner.name] = fingers * finger_leakage(table, corner.vdd, l, finger_w) * 1e9
    return SwitchSize(device=DEVICE, l_um=round(l * 1e6, 4), finger_w_um=round(finger_w * 1e6, 4),
                      fingers=fingers, w_um=round(fingers * finger_w * 1e6, 4),
                      w_min_um=low * finger_w * 1e6, w_max_um=high * finger_w * 1e6,
                      ron_corner=ron_corner, leakage_corner=leakage_corner,
                      ron_kohm=ron, reverse_na=reverse)
