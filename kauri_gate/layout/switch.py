"""Generator of the switch cell: the PMOS power switch with its n-well tied to vload.

Drawn from the sizing record's "switch" entry (device, l_um, finger_w_um, fingers, w_um):

    gate   ── Metal1 strap over one poly contact per finger, on a poly bar that joins the fingers
    PMOS   ── the kit's pmos PCell, ng fingers; Metal1 columns SD0..SDn (even: source, odd: drain)
    vrec   ── Metal2 strap, Via1 on every drain column
    vload  ── Metal2 strap, Via1 on every source column, over the ntap1's Metal1
    ntap1  ── as wide as the device and 0.3 um more on each side, one NWell over both

laygo2 places the instances on the placement grid and draws every wire, via and pin on the
routing grids of kauri_gate.layout.tech. The only shapes given as plain laygo2 rectangles are the
poly bar and the NWell that joins the device's well to the tap's (doc/layout.rst).
"""

import numpy as np

import laygo2.object.database
from laygo2.object.physical import Pin, Rect

from . import templates as tlib
from .templates import LayoutError

NAME = "switch"
PORTS = ("vrec", "vload", "gate")
TAP_OVERHANG = 300  # nm of ntap1 beyond the device's Activ on each side

# Kit rules used to space the straps (nm).
M1_SPACE = 180  # M1.b
M2_SPACE = 210  # Mn.b
CONT_POLY_TO_ACTIV = 140  # Cnt.e
ACTIV_SPACE = 210  # Act.b
PSD_TO_NACTIV = 30  # pSD.d1
VIA_BELOW_DEVICE = 450  # centre of the drain strap below the lowest of Activ and the Metal1 columns


def sizing_of(record):
    """The switch entry of a sizing record, checked."""
    if "switch" not in record:
        raise LayoutError("the sizing record has no 'switch' entry")
    entry = record["switch"]
    missing = [key for key in ("device", "l_um", "finger_w_um", "fingers", "w_um") if key not in entry]
    if missing:
        raise LayoutError(f"the sizing record's switch entry lacks {', '.join(missing)}")
    fingers = entry["fingers"]
    if isinstance(fingers, float) and fingers.is_integer():
        fingers = int(fingers)
    sizing = dict(entry, fingers=fingers)
    tlib.check_mos(sizing["device"], sizing["l_um"], sizing["finger_w_um"], fingers)
    if sizing["device"] != "sg13_lv_pmos":
        raise LayoutError(f"the switch is a sg13_lv_pmos, not {sizing['device']}")
    if abs(sizing["finger_w_um"] * fingers - sizing["w_um"]) > 1e-6:
        raise LayoutError(f"w_um {sizing['w_um']} is not finger_w_um x fingers "
                          f"({sizing['finger_w_um']} x {fingers})")
    return sizing


def template_entries(sizing):
    """The templates this cell needs: the PMOS at the record's size, its ntap1, and the vias."""
    width = tlib.mos_activ_width_nm(sizing["l_um"], sizing["fingers"])
    return [
        tlib.mos("switch_pmos", sizing["device"], sizing["l_um"], sizing["finger_w_um"], sizing["fingers"]),
        tlib.tap("switch_ntap", "ntap1", width + 2 * TAP_OVERHANG),
        *tlib.VIAS,
    ]


def _box(xy):
    xy = np.asarray(xy)
    return int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())


def _mark(template, layer, offset):
    """The bounding box of a template's merged shapes on one layer, moved to the instance's place."""
    boxes = template.marks[layer]
    x0, y0 = boxes[:, 0, 0].min(), boxes[:, 0, 1].min()
    x1, y1 = boxes[:, 1, 0].max(), boxes[:, 1, 1].max()
    return int(x0 + offset[0]), int(y0 + offset[1]), int(x1 + offset[0]), int(y1 + offset[1])


def _up(value, step=5):
    return -(-int(value) // step) * step


def _down(value, step=5):
    return (int(value) // step) * step


def _mn(grid, x, y):
    mn = grid.mn(np.array([x, y]))
    if not np.array_equal(grid[mn], [x, y]):
        raise LayoutError(f"({x}, {y}) nm is off the grid {grid.name}")
    return mn


def generate(sizing, templates, grids):
    """The laygo2 design of the switch cell."""
    pg, r12, rg1 = grids["placement_basic"], grids["routing_12"], grids["routing_g1"]
    fingers = sizing["fingers"]
    dsn = laygo2.object.database.Design(name=NAME, libname="kauri_gate")

    # The device, at the origin.
    t_mos, t_tap = templates["switch_pmos"], templates["switch_ntap"]
    mos = dsn.place(grid=pg, inst=t_mos.generate(name="M1"), mn=[0, 0])
    columns = [_box(mos.pins[f"SD{k}"].xy) for k in range(fingers + 1)]
    gates = [_box(mos.pins[f"G{k}"].xy) for k in range(fingers)]
    if f"SD{fingers + 1}" in mos.pins or f"G{fingers}" in mos.pins:
        raise LayoutError(f"the PMOS template has more than {fingers} fingers")
    ax0, ay0, ax1, ay1 = _mark(t_mos, "Activ", mos.xy)
    if ay1 - ay0 != tlib.nm(sizing["finger_w_um"]):
        raise LayoutError(f"the PMOS template's Activ is {ay1 - ay0} nm high, not the finger width")
    col_bottom = min(box[1] for box in columns)
    col_top = max(box[3] for box in columns)
    centre = [(box[0] + box[2]) // 2 for box in columns]

    # Drain (vrec) and source (vload) straps below the device, Via1 on every column.
    y_drain = _down(min(col_bottom, ay0) - VIA_BELOW_DEVICE)
    via1 = templates["via1"].bbox()
    via1_half = (via1[1][1] - via1[0][1]) // 2
    tie = _box(t_tap.pins()["TIE"].xy)
    tie_centre, tie_half = (tie[1] + tie[3]) // 2, (tie[3] - tie[1]) // 2
    strap = r12.hwidth[0]
    y_source = _down(min(y_drain - strap - M2_SPACE,  # Metal2 straps apart
                         y_drain - via1_half - M1_SPACE - tie_half))  # tap Metal1 clear of drain vias
    for k, x in enumerate(centre):
        end = y_source if k % 2 == 0 else y_drain
        dsn.route(grid=r12, mn=[_mn(r12, x, col_bottom), _mn(r12, x, end)], via_tag=[False, True])
    for net, y in (("vrec", y_drain), ("vload", y_source)):
        ends = [_mn(r12, centre[0], y), _mn(r12, centre[-1], y)]
        dsn.route(grid=r12, mn=ends)
        dsn.pin(name=net, grid=r12, mn=ends, netname=net)

    # The n-well tie under the source strap, its Metal1 joined to the source columns and vias.
    tap_xy = np.array([ax0 - TAP_OVERHANG, y_source - tie_centre])
    tap = dsn.place(grid=pg, inst=t_tap.generate(name="TAP"), mn=pg.mn(tap_xy))
    tx0, ty0, tx1, ty1 = _mark(t_tap, "Activ", tap.xy)
    psd_bottom = _mark(t_mos, "pSD", mos.xy)[1]
    if ty1 > min(ay0 - ACTIV_SPACE, psd_bottom - PSD_TO_NACTIV) or tx0 > ax0 or tx1 < ax1:
        raise LayoutError("the ntap1 does not fit under the device")
    if tap.xy[1] + tie[3] + M1_SPACE > y_drain - via1_half:
        raise LayoutError("the ntap1's Metal1 would touch the drain vias")

    # Gate: a poly bar over the finger ends, a poly contact on every finger, a Metal1 strap.
    gate_top = max(box[3] for box in gates)
    pcont = templates["pcont"].bbox()
    pad_half = (pcont[1][1] - pcont[0][1]) // 2
    y_gate = _up(max(gate_top + pad_half, ay1 + CONT_POLY_TO_ACTIV + 80, col_top + M1_SPACE + 80))
    g_centre = [(box[0] + box[2]) // 2 for box in gates]
    bar = [[min(gates[0][0], g_centre[0] - pad_half), gate_top],
           [max(gates[-1][2], g_centre[-1] + pad_half), y_gate + pad_half]]
    dsn.append(Rect(xy=np.array(bar), layer=["GatPoly", "drawing"], name="gate_bar"))
    dsn.via(grid=rg1, mn=[_mn(rg1, x, y_gate) for x in g_centre])
    # The strap runs over the whole device, so that one finger's strap still has Metal1's area (M1.d).
    left, right = min(g_centre[0], centre[0]), max(g_centre[-1], centre[-1])
    dsn.route(grid=rg1, mn=[_mn(rg1, left, y_gate), _mn(rg1, right, y_gate)])
    half_w, ext = rg1.hwidth[0] // 2, rg1.hextension[0]
    dsn.append(Pin(xy=np.array([[left - ext, y_gate - half_w], [right + ext, y_gate + half_w]]),
                   layer=["Metal1", "pin"], netname="gate", name="gate"))

    # One NWell over the device's and the tap's wells.
    wells = [_mark(t_mos, "NWell", mos.xy), _mark(t_tap, "NWell", tap.xy)]
    dsn.append(Rect(xy=np.array([[min(w[0] for w in wells), min(w[1] for w in wells)],
                                 [max(w[2] for w in wells), max(w[3] for w in wells)]]),
                    layer=["NWell", "drawing"], name="well"))
    return dsn
