"""Template library from the kit's SG13_dev PCells, run inside KLayout.

Run as

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd spec=SPEC.json -rd gds=OUT.gds -rd pins=OUT.json -r klayout_templates.py

SPEC.json is a list of templates, each {"name", "pcell", "params", "kind"}: name is the cell name in
the library GDS, pcell the SG13_dev PCell, params its parameters exactly as the PCell's form takes
them (lengths as strings such as '2u'; via counts as integers), and kind says how the pins are
read (mos, tap, via, cmim, res). The script writes every template as a static cell into OUT.gds
and, into OUT.json, each template's bounding box, pin shapes and a few marker boxes, in nm.

This file runs in KLayout's own Python: it imports nothing from kauri_gate.
"""

import json
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# GDS layer of each kit layer name that a pin or marker can be on.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0), "Substrate": (40, 0),
    "PolyRes": (128, 0),
}


def merged(cell, name):
    """The merged shapes of one layer, as boxes of their merged polygons."""
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index))
    region.merge()
    return sorted([[[p.bbox().left, p.bbox().bottom], [p.bbox().right, p.bbox().top]] for p in region.each()])


def pin(layer, box):
    return {"layer": layer, "xy": box}


def mos_pins(cell):
    """S/D columns SD0..SDn on Metal1 (even ones are sources, odd ones drains) and gates G0.. on GatPoly."""
    pins = {f"SD{k}": pin("Metal1", box) for k, box in enumerate(merged(cell, "Metal1"))}
    pins.update({f"G{k}": pin("GatPoly", box) for k, box in enumerate(merged(cell, "GatPoly"))})
    return pins


def tap_pins(cell):
    return {"TIE": pin("Metal1", merged(cell, "Metal1")[0])}


def via_pins(cell, params):
    bottom, top = params["b_layer"], params["t_layer"]
    return {"BOT": pin(bottom, merged(cell, bottom)[0]), "TOP": pin(top, merged(cell, top)[0])}


def cmim_pins(cell):
    return {"PLUS": pin("TopMetal1", merged(cell, "TopMetal1")[0]), "MINUS": pin("Metal5", merged(cell, "Metal5")[0])}


def res_pins(cell):
    ends = sorted(merged(cell, "Metal1"), key=lambda box: box[0][1])
    return {"PLUS": pin("Metal1", ends[0]), "MINUS": pin("Metal1", ends[-1])}


def pins_of(kind, cell, params):
    if kind == "mos":
        return mos_pins(cell)
    if kind == "tap":
        return tap_pins(cell)
    if kind == "via":
        return via_pins(cell, params)
    if kind == "cmim":
        return cmim_pins(cell)
    if kind == "res":
        return res_pins(cell)
    raise ValueError(f"unknown template kind '{kind}'")


def main(spec_path, gds_path, pins_path):
    entries = json.load(open(spec_path))
    work = pya.Layout()
    work.technology_name = TECHNOLOGY
    if pya.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise RuntimeError(f"the kit's PCell library {LIBRARY} is not loaded: is KLAYOUT_PATH the kit's klayout folder?")
    out = pya.Layout()
    out.dbu = 0.001
    table = {}
    for entry in entries:
        variant = work.create_cell(entry["pcell"], LIBRARY, entry["params"])
        if variant is None:
            raise RuntimeError(f"{LIBRARY} has no PCell '{entry['pcell']}'")
        if variant.bbox().empty():
            raise RuntimeError(f"the PCell {entry['pcell']} drew nothing for {entry['params']}")
        cell = out.create_cell(entry["name"])
        cell.copy_tree(variant)
        box = cell.bbox()
        table[entry["name"]] = {
            "pcell": entry["pcell"], "params": entry["params"], "kind": entry["kind"],
            "bbox": [[box.left, box.bottom], [box.right, box.top]],
            "pins": pins_of(entry["kind"], cell, entry["params"]),
            "marks": {name: merged(cell, name) for name in ("Activ", "NWell", "pSD", "GatPoly", "nBuLay") if merged(cell, name)},
        }
    out.write(gds_path)
    with open(pins_path, "w") as handle:
        json.dump({"dbu_nm": 1, "library": LIBRARY, "gds": gds_path, "templates": table}, handle, indent=1)


try:
    main(spec, gds, pins)  # noqa: F821 -- given with klayout -rd
except Exception as error:  # KLayout goes on after a script error: make the exit code say it.
    sys.stderr.write(f"template build failed: {error}\n")
    sys.exit(1)
