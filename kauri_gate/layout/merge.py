"""The merge: a laygo2 design and the template library become one GDS, with klayout.db.

Instances become references to the template cells (copied from the template library GDS),
rectangles become boxes, and every laygo2 pin becomes a box on the metal's pin purpose (2) and a
text with the net's name on its label purpose (25), in the top cell: the form in which the kit's
LVS deck (metal1_text = labels(8, 25), connected to Metal1) and signoff take port labels.
"""

from pathlib import Path

import klayout.db as db
import numpy as np

import laygo2.object.physical as physical

from . import tech
from .templates import LayoutError

# laygo2 transform -> KLayout rotation or mirror about the instance origin
TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
              "MX": db.Trans.M0, "MY": db.Trans.M90}
LABEL_SIZE = 100  # nm


def _layer(layout, layer):
    number, datatype = tech.gds_layer(layer)
    return layout.layer(number, datatype)


def _box(obj):
    xy = np.sort(np.asarray(obj.xy), axis=0)
    hext, vext = getattr(obj, "hextension", 0) or 0, getattr(obj, "vextension", 0) or 0
    return db.Box(int(xy[0, 0] - hext), int(xy[0, 1] - vext), int(xy[1, 0] + hext), int(xy[1, 1] + vext))


def write(design, library_gds, out_gds, top=None):
    """Writes design (a laygo2 Design) into out_gds with the template cells it places; returns the path.

    The designs in design.subcells, if any, are written first, each as a cell of its own name, so
    that the top design can place them like templates."""
    top = top or design.name
    layout = db.Layout()
    layout.read(str(library_gds))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"the template library's database unit is {layout.dbu} um, not 1 nm")
    for subcell in getattr(design, "subcells", []):
        if layout.has_cell(subcell.name):
            raise LayoutError(f"the template library already has a cell named {subcell.name}")
        _fill(layout, layout.create_cell(subcell.name), subcell)
    if layout.has_cell(top):
        raise LayoutError(f"the template library already has a cell named {top}")
    cell = layout.create_cell(top)
    _fill(layout, cell, design)
    # Template cells that the design does not place are left out.
    for index in [index for index in layout.each_top_cell() if index != cell.cell_index()]:
        layout.delete_cell_rec(index)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds


def _fill(layout, cell, design):
    for name, obj in design.items():
        if isinstance(obj, physical.Instance):
            master = layout.cell(obj.cellname)
            if master is None:
                raise LayoutError(f"{name} places {obj.cellname}, which the template library lacks")
            trans = db.Trans(int(obj.xy[0]), int(obj.xy[1])) * TRANSFORMS[obj.transform]
            shape = obj.shape
            if shape is None or tuple(np.asarray(shape).tolist()) == (1, 1):
                cell.insert(db.CellInstArray(master.cell_index(), trans))
            else:
                cols, rows = (int(v) for v in shape)
                pitch = np.asarray(obj.pitch, dtype=int)
                cell.insert(db.CellInstArray(master.cell_index(), trans, db.Vector(int(pitch[0]), 0),
                                             db.Vector(0, int(pitch[1])), cols, rows))
        elif isinstance(obj, physical.Pin):
            box = _box(obj)
            metal = str(obj.layer[0])
            cell.shapes(_layer(layout, [metal, "pin"])).insert(box)
            text = db.Text(obj.netname, db.Trans(box.center().x, box.center().y))
            text.size = LABEL_SIZE
            cell.shapes(_layer(layout, [metal, "label"])).insert(text)
        elif isinstance(obj, physical.Rect):
            cell.shapes(_layer(layout, obj.layer)).insert(_box(obj))
        elif isinstance(obj, physical.Text):
            cell.shapes(_layer(layout, obj.layer)).insert(db.Text(obj.text, int(obj.xy[0]), int(obj.xy[1])))
        else:
            raise LayoutError(f"the merge cannot write {name}, a {type(obj).__name__}")
