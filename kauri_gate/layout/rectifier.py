"""Generator of the rectifier cell: an array of replica units with the output capacitors C_OM on vrec."""

from . import unit
from .templates import LayoutError

NAME = "rectifier"
PORTS = ("rf_p", "rf_n", "vrec", "vss")


def sizing_of(record):
    """The unit from the record's replica entry, and the unit count and caps from its rectifier
    entry, whose devices must be exactly that many units."""
    replica = unit.replica_sizing(record)
    if "rectifier" not in record:
        raise LayoutError("the sizing record has no 'rectifier' entry")
    entry = record["rectifier"]
    missing = [key for key in ("units", "nmos", "pmos", "caps") if key not in entry]
    if missing:
        raise LayoutError(f"the sizing record's rectifier entry lacks {', '.join(missing)}")
    units = unit.whole(entry["units"])
    if not isinstance(units, int) or units < 1:
        raise LayoutError(f"the rectifier's units must be a whole number of at least 1, not {units!r}")
    for kind, device in (("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")):
        main = unit.mos_sizing(entry[kind], device, f"rectifier {kind}")
        one = replica[kind]
        if (main["l_um"], main["finger_w_um"]) != (one["l_um"], one["finger_w_um"]) \
                or main["fingers"] != units * one["fingers"]:
            raise LayoutError(f"the rectifier {kind} ({main['fingers']} fingers of {main['finger_w_um']} um, "
                              f"l {main['l_um']} um) is not {units} units of the replica's "
                              f"({one['fingers']} of {one['finger_w_um']} um, l {one['l_um']} um)")
    caps = entry["caps"]
    if not isinstance(caps, list) or not caps:
        raise LayoutError("the sizing record's rectifier caps must be a list of at least one cap")
    caps = [unit.cap_sizing(cap, f"rectifier cap {k + 1}") for k, cap in enumerate(caps)]
    return {"nmos": replica["nmos"], "pmos": replica["pmos"], "units": units, "caps": caps}


def template_entries(sizing):
    return unit.template_entries(sizing, sizing["units"], sizing["caps"])


def generate(sizing, templates, grids):
    return unit.generate(NAME, "vrec", sizing, sizing["units"], sizing["caps"], templates, grids)
