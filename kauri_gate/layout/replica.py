"""Generator of the replica cell: one rectifier unit with its output capacitor C_OR on vrep."""

from . import unit

NAME = "replica"
PORTS = ("rf_p", "rf_n", "vrep", "vss")


def sizing_of(record):
    """The replica entry of a sizing record, checked: nmos, pmos and cap."""
    return unit.replica_sizing(record)


def template_entries(sizing):
    return unit.template_entries(sizing, 1, [sizing["cap"]])


def generate(sizing, templates, grids):
    return unit.generate(NAME, "vrep", sizing, 1, [sizing["cap"]], templates, grids)
