"""laygo2 technology module of kauri-gate on IHP SG13G2.

It holds what laygo2 needs to place and route on this kit:

- the templates: every cell of the template library (build/layout/templates.gds, drawn from the
  kit's SG13_dev PCells by kauri_gate.layout.templates) as a laygo2 NativeInstanceTemplate with
  its bounding box and pins, read from the JSON that the template run writes;
- the grids: a placement grid, and routing grids for Metal1 to Metal3, the gate poly to Metal1 and
  Metal5 to TopMetal1, with the via templates that join their layers;
- the layer map from laygo2's (name, purpose) pairs to GDS numbers, used by the merge.

Coordinates are integers in nm (laygo2 scale 1e-9), the database unit of the template GDS.
"""

import numpy as np

import laygo2.object.grid as grid
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

LIBNAME = "kauri_templates"
SCALE = 1e-9  # laygo2 unit: 1 nm
RESOLUTION = 5  # nm, the kit's manufacturing grid; every grid below is on it

# (layer, purpose) -> (GDS layer, datatype). Purposes: drawing 0, pin 2, label (text) 25.
LAYERS = {}
for _name, _number in {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
                       "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "NWell": 31, "nBuLay": 32, "pSD": 14,
                       "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "MIM": 36}.items():
    LAYERS[(_name, "drawing")] = (_number, 0)
    LAYERS[(_name, "pin")] = (_number, 2)
    LAYERS[(_name, "label")] = (_number, 25)

# Wires of the routing grids, in nm: width (M1.a 0.16, Mn.a 0.20; Metal2 straps wider), and the
# extension past a wire's end point, which covers the via pad centred there.
WIRES = {
    "GatPoly": {"width": 300, "extension": 150},
    "Metal1": {"width": 160, "extension": 105},  # via1's Metal1 pad is 0.29 x 0.21
    "Metal1h": {"layer": "Metal1", "width": 160, "extension": 130},  # a horizontal Metal1 over poly contacts (pad 0.26 wide)
    "Metal2": {"width": 300, "extension": 145},
    "Metal3": {"width": 200, "extension": 100},
    "Metal5": {"width": 700, "extension": 305},  # the pads of a 2 x 2 via stack are 0.70 x 0.61
    "TopMetal1": {"width": 1640, "extension": 820},  # TM1.a
}


def load_templates(table):
    """{name: NativeInstanceTemplate} from the template run's JSON (the dict under "templates")."""
    templates = {}
    for name, entry in table["templates"].items():
        pins = {pin_name: Pin(xy=np.array(pin["xy"]), layer=[pin["layer"], "drawing"], netname=pin_name, name=pin_name)
                for pin_name, pin in entry["pins"].items()}
        template = NativeInstanceTemplate(libname=LIBNAME, cellname=name, bbox=np.array(entry["bbox"]), pins=pins)
        template.marks = {layer: np.array(boxes) for layer, boxes in entry.get("marks", {}).items()}
        templates[name] = template
    return templates


def _line(name):
    return grid.OneDimGrid(name=name, scope=[0, RESOLUTION], elements=[0])


def placement_grid():
    """Instances are placed on the manufacturing grid; generators space them from template geometry."""
    return grid.PlacementGrid(name="placement_basic", vgrid=_line("placement_x"), hgrid=_line("placement_y"))


def routing_grid(name, vertical, horizontal, via, primary="vertical"):
    """A two-layer routing grid with tracks on the 5 nm grid: vertical wires on one layer, horizontal on
    the other, and the via template that joins them at every crossing."""
    v, h = WIRES[vertical], WIRES[horizontal]
    vlayer, hlayer = v.get("layer", vertical), h.get("layer", horizontal)
    return grid.RoutingGrid(
        name=name, vgrid=_line(name + "_x"), hgrid=_line(name + "_y"),
        vwidth=CM([v["width"]]), hwidth=CM([h["width"]]),
        vextension=CM([v["extension"]]), hextension=CM([h["extension"]]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object), hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object), pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=[[via]], dtype=object), primary_grid=primary,
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        vextension0=CM([v["extension"]]), hextension0=CM([h["extension"]]))


def load_grids(templates):
    """The grid set: placement_basic, routing_12 (Metal1 vertical, Metal2 horizontal, via1),
    routing_23 (Metal3 vertical, Metal2 horizontal, via2) and routing_g1 (gate poly vertical,
    Metal1 horizontal, pcont); routing_5t (Metal5 vertical, TopMetal1 horizontal, topvia1) when the
    library has the topvia1 template."""
    for name in ("pcont", "via1", "via2"):
        if name not in templates:
            raise KeyError(f"the template library has no via template '{name}'")
    grids = {
        "placement_basic": placement_grid(),
        "routing_12": routing_grid("routing_12", "Metal1", "Metal2", templates["via1"], primary="vertical"),
        "routing_23": routing_grid("routing_23", "Metal3", "Metal2", templates["via2"], primary="horizontal"),
        "routing_g1": routing_grid("routing_g1", "GatPoly", "Metal1h", templates["pcont"], primary="horizontal"),
    }
    if "topvia1" in templates:
        grids["routing_5t"] = routing_grid("routing_5t", "Metal5", "TopMetal1", templates["topvia1"], primary="horizontal")
    return grids


def gds_layer(layer):
    """GDS (layer, datatype) of a laygo2 layer pair such as ['Metal2', 'pin']."""
    key = (str(layer[0]), str(layer[1]))
    if key not in LAYERS:
        raise KeyError(f"layer {key} is not in the technology's layer map")
    return LAYERS[key]
