import re
from pathlib import Path

from .rectifier import mim_capacitance

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")


class ExtractionError(ValueError):
    pass


def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def _value(text, line):
    match = VALUE.match(text)
    if not match:
        raise ExtractionError(f"cannot read the value of: {line}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def net_capacitance(path, net):
    """MIM and wiring capacitance from one net to every other, in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"extracted netlist {path} does not exist")
    mim = wiring = 0.0
    found = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise ExtractionError(f"capacitor line too short: {line}")
            a, b = on_net(fields[1], net), on_net(fields[2], net)
            found |= a or b
            if a != b:
                wiring += _value(fields[3], line)
        elif kind == "X" and "cap_cmim" in fields:
            nodes = fields[1:fields.index("cap_cmim")]
            if len(nodes) != 2:
                raise ExtractionError(f"cap_cmim without two plates: {line}")
            a, b = on_net(nodes[0], net), on_net(nodes[1], net)
            found |= a or b
            if a != b:
                size = dict(SIZE.findall(line))
                if set(size) != {"w", "l"}:
                    raise ExtractionError(f"cap_cmim without w and l in um: {line}")
                mim += mim_capacitance(float(size["w"]), float(size["l"]))
        elif kind not in "RXVM":
            raise ExtractionError(f"unexpected element: {line}")
    if not found:
        raise ExtractionError(f"net {net} has no capacitance in {path}")
    return mim, wiring
