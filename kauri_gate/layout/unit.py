"""The rectifier unit, its row and its MIM capacitors, shared by the replica and rectifier generators."""

import numpy as np

import laygo2.object.database
from laygo2.object.physical import Rect
from laygo2.object.template import NativeInstanceTemplate

from . import templates as tlib
from .switch import CONT_POLY_TO_ACTIV, M1_SPACE, M2_SPACE, VIA_BELOW_DEVICE, _box, _down, _mark, _mn, _up
from .templates import LayoutError

MOS_KEYS = ("device", "l_um", "finger_w_um", "fingers", "w_um")
COLUMN_GAP = 300  # nm of field between the Activ of neighbouring devices
TAP_OVERHANG = 300  # nm of tap beyond the row's Activ on each side
MIDDLE = 800  # nm between the NMOS and PMOS gate straps, so the gate via clears both (M1.b)
STUB = 300  # nm of Metal2 beside the gate via, for Metal2's minimum area (M2.d)
PLATE_MARGIN = 600  # Metal5 bottom plate beyond the MIM (MIM.c)
CAP_GAP = 2000  # nm between MIMs, so that neighbouring top plates clear TM1.b and plates M5.f
STACK_CLEARANCE = 600  # nm of Metal5 between the output stack and the first bottom plate
PSD_TO_NACTIV = 180  # pSD.d, the ptap1's pSD to the NMOS Activ
PSD_TO_NACTIV_NWELL = 30  # pSD.d1, the PMOS pSD to the ntap1's Activ


def whole(value):
    return int(value) if isinstance(value, float) and value.is_integer() else value


def mos_sizing(entry, device, where):
    """One MOS entry of the record, checked against the kit's PCell limits."""
    if not isinstance(entry, dict):
        raise LayoutError(f"the sizing record's {where} entry is not a table")
    missing = [key for key in MOS_KEYS if key not in entry]
    if missing:
        raise LayoutError(f"the sizing record's {where} entry lacks {', '.join(missing)}")
    sizing = dict(entry, fingers=whole(entry["fingers"]))
    tlib.check_mos(sizing["device"], sizing["l_um"], sizing["finger_w_um"], sizing["fingers"])
    if sizing["device"] != device:
        raise LayoutError(f"the {where} is a {device}, not {sizing['device']}")
    if abs(sizing["finger_w_um"] * sizing["fingers"] - sizing["w_um"]) > 1e-6:
        raise LayoutError(f"the {where} w_um {sizing['w_um']} is not finger_w_um x fingers "
                          f"({sizing['finger_w_um']} x {sizing['fingers']})")
    return sizing


def cap_sizing(entry, where):
    if not isinstance(entry, dict) or "w_um" not in entry or "l_um" not in entry:
        raise LayoutError(f"the sizing record's {where} needs w_um and l_um")
    tlib.check_cmim(entry["w_um"], entry["l_um"])
    return {"w_um": entry["w_um"], "l_um": entry["l_um"]}


def replica_sizing(record):
    """The unit (nmos, pmos) and C_OR (cap) from the record's replica entry."""
    if "replica" not in record:
        raise LayoutError("the sizing record has no 'replica' entry")
    entry = record["replica"]
    missing = [key for key in ("nmos", "pmos", "cap") if key not in entry]
    if missing:
        raise LayoutError(f"the sizing record's replica entry lacks {', '.join(missing)}")
    return {"nmos": mos_sizing(entry["nmos"], "sg13_lv_nmos", "replica nmos"),
            "pmos": mos_sizing(entry["pmos"], "sg13_lv_pmos", "replica pmos"),
            "cap": cap_sizing(entry["cap"], "replica cap")}


def column_pitch(unit):
    widths = [tlib.mos_activ_width_nm(unit[kind]["l_um"], unit[kind]["fingers"]) for kind in ("nmos", "pmos")]
    return max(widths) + COLUMN_GAP


def row_width(unit, units):
    """Width of the row's Activ, from the first device's left edge to the last one's right edge."""
    return 2 * units * column_pitch(unit) - COLUMN_GAP


def cap_names(caps):
    """Template name of each cap; caps of the same size share one template."""
    sizes = []
    for cap in caps:
        if (cap["w_um"], cap["l_um"]) not in sizes:
            sizes.append((cap["w_um"], cap["l_um"]))
    return [f"cap_{sizes.index((cap['w_um'], cap['l_um']))}" for cap in caps], sizes


def template_entries(unit, units, caps):
    """The unit's two devices, the row's taps, the vias and stacks, and one cmim per cap size."""
    tap_width = row_width(unit, units) + 2 * TAP_OVERHANG
    entries = [
        tlib.mos("unit_nmos", **{key: unit["nmos"][key] for key in ("device", "l_um", "finger_w_um", "fingers")}),
        tlib.mos("unit_pmos", **{key: unit["pmos"][key] for key in ("device", "l_um", "finger_w_um", "fingers")}),
        tlib.tap("row_ptap", "ptap1", tap_width),
        tlib.tap("row_ntap", "ntap1", tap_width),
        tlib.stack("stack_vss", "Metal2", "Metal5"),
        tlib.stack("stack_out", "Metal2", "TopMetal1"),
        tlib.via("topvia1", "Metal5", "TopMetal1"),
        *tlib.VIAS,
    ]
    _, sizes = cap_names(caps)
    entries += [tlib.cmim(f"cap_{k}", w_um, l_um) for k, (w_um, l_um) in enumerate(sizes)]
    return entries


def _device(inst, template):
    """Metal1 column centres, gate boxes and Activ box of a placed MOS."""
    columns = sorted((_box(pin.xy) for name, pin in inst.pins.items() if name.startswith("SD")), key=lambda b: b[0])
    gates = sorted((_box(pin.xy) for name, pin in inst.pins.items() if name.startswith("G")), key=lambda b: b[0])
    return {"centres": [(box[0] + box[2]) // 2 for box in columns],
            "col_bottom": min(box[1] for box in columns), "col_top": max(box[3] for box in columns),
            "gates": gates, "activ": _mark(template, "Activ", inst.xy)}


def _gate(dsn, rg1, device, y_gate, pad_half, above):
    """Poly bar over the finger ends, a poly contact per finger and the Metal1 gate strap."""
    gates = device["gates"]
    g_centre = [(box[0] + box[2]) // 2 for box in gates]
    x0, x1 = min(gates[0][0], g_centre[0] - pad_half), max(gates[-1][2], g_centre[-1] + pad_half)
    if above:
        bar = [[x0, max(box[3] for box in gates)], [x1, y_gate + pad_half]]
    else:
        bar = [[x0, y_gate - pad_half], [x1, min(box[1] for box in gates)]]
    dsn.append(Rect(xy=np.array(bar), layer=["GatPoly", "drawing"]))
    dsn.via(grid=rg1, mn=[_mn(rg1, x, y_gate) for x in g_centre])
    # The strap spans the whole device, so that a one-finger strap keeps Metal1's area (M1.d).
    centres = device["centres"]
    left, right = min(g_centre[0], centres[0]), max(g_centre[-1], centres[-1])
    dsn.route(grid=rg1, mn=[_mn(rg1, left, y_gate), _mn(rg1, right, y_gate)])
    return g_centre


def _half(template, pin, axis):
    box = _box(template.pins()[pin].xy)
    return (box[axis + 2] - box[axis]) // 2


def draw_unit(name, unit, templates, grids):
    """The laygo2 design of one unit, and the frame that the row around it needs: the track heights,
    the first and last column centres, and the device boxes that place the taps."""
    pg, r12, r23, rg1 = (grids[key] for key in ("placement_basic", "routing_12", "routing_23", "routing_g1"))
    dsn = laygo2.object.database.Design(name=name, libname="kauri_gate")
    t_n, t_p, t_ptap = templates["unit_nmos"], templates["unit_pmos"], templates["row_ptap"]
    pitch = column_pitch(unit)
    strap = r12.hwidth[0]
    via1_half = _half(templates["via1"], "BOT", 1)
    pad_half = _half(templates["pcont"], "BOT", 1)
    tie_half = _half(t_ptap, "TIE", 1)

    # NMOS pair, Activ from y = 0
    n_x0, n_y0 = _mark(t_n, "Activ", (0, 0))[:2]
    nmos = [_device(dsn.place(grid=pg, inst=t_n.generate(name=f"MN{column + 1}"),
                              mn=pg.mn(np.array([column * pitch - n_x0, -n_y0]))), t_n) for column in (0, 1)]
    n_first = nmos[0]
    if len(n_first["centres"]) != unit["nmos"]["fingers"] + 1:
        raise LayoutError("the NMOS template does not have the recorded finger count")

    # NMOS tracks below: rf_p, rf_n, then vss over the ptap1
    y_rfp_low = _down(min(n_first["col_bottom"], n_first["activ"][1]) - VIA_BELOW_DEVICE)
    y_rfn_low = y_rfp_low - strap - M2_SPACE
    y_vss = _down(min(y_rfn_low - strap - M2_SPACE, y_rfn_low - via1_half - M1_SPACE - tie_half))

    # NMOS gate straps above, PMOS gate straps MIDDLE higher
    n_gate_top = max(box[3] for box in n_first["gates"])
    y_gate_n = _up(max(n_gate_top + pad_half, n_first["activ"][3] + CONT_POLY_TO_ACTIV + 80,
                       n_first["col_top"] + M1_SPACE + 80))
    y_gate_p = y_gate_n + MIDDLE

    # PMOS pair, its gate ends above the PMOS gate strap
    p_activ = _mark(t_p, "Activ", (0, 0))
    p_gate_bottom = min(box[0, 1] for box in t_p.marks["GatPoly"])
    p_col_bottom = min(_box(pin.xy)[1] for key, pin in t_p.pins().items() if key.startswith("SD"))
    y_p = _up(y_gate_p + max(pad_half - p_gate_bottom, CONT_POLY_TO_ACTIV + 80 - p_activ[1],
                             M1_SPACE + 80 - p_col_bottom))
    pmos = [_device(dsn.place(grid=pg, inst=t_p.generate(name=f"MP{column + 1}"),
                              mn=pg.mn(np.array([column * pitch - p_activ[0], y_p]))), t_p) for column in (0, 1)]
    p_first = pmos[0]

    # PMOS tracks above: rf_p, rf_n, then the output over the ntap1
    y_rfp_high = _up(max(p_first["col_top"], p_first["activ"][3]) + VIA_BELOW_DEVICE)
    y_rfn_high = y_rfp_high + strap + M2_SPACE
    y_out = _up(max(y_rfn_high + strap + M2_SPACE, y_rfn_high + via1_half + M1_SPACE + tie_half))

    # drain and source columns down to the NMOS tracks and up to the PMOS tracks
    for column, (n_dev, p_dev) in enumerate(zip(nmos, pmos)):
        y_drain_low, y_drain_high = (y_rfp_low, y_rfp_high) if column == 0 else (y_rfn_low, y_rfn_high)
        for k, x in enumerate(n_dev["centres"]):
            end = y_vss if k % 2 == 0 else y_drain_low
            dsn.route(grid=r12, mn=[_mn(r12, x, n_dev["col_bottom"]), _mn(r12, x, end)], via_tag=[False, True])
        for k, x in enumerate(p_dev["centres"]):
            end = y_out if k % 2 == 0 else y_drain_high
            dsn.route(grid=r12, mn=[_mn(r12, x, p_dev["col_top"]), _mn(r12, x, end)], via_tag=[False, True])

    # gates: a Metal1 joint between the two straps of a column, and a Metal3 riser to its rf tracks
    y_mid = (y_gate_n + y_gate_p) // 2
    for column, (n_dev, p_dev) in enumerate(zip(nmos, pmos)):
        x_joint = max(_gate(dsn, rg1, n_dev, y_gate_n, pad_half, above=True)[0],
                      _gate(dsn, rg1, p_dev, y_gate_p, pad_half, above=False)[0])
        dsn.route(grid=r12, mn=[_mn(r12, x_joint, y_gate_n), _mn(r12, x_joint, y_gate_p)])
        dsn.via(grid=r12, mn=_mn(r12, x_joint, y_mid))
        dsn.route(grid=r12, mn=[_mn(r12, x_joint, y_mid), _mn(r12, x_joint + STUB, y_mid)])
        dsn.via(grid=r23, mn=_mn(r23, x_joint, y_mid))
        low, high = (y_rfn_low, y_rfn_high) if column == 0 else (y_rfp_low, y_rfp_high)
        dsn.route(grid=r23, mn=[_mn(r23, x_joint, low), _mn(r23, x_joint, high)], via_tag=[True, True])

    frame = {"y_vss": y_vss, "y_rfp_low": y_rfp_low, "y_rfn_low": y_rfn_low, "y_rfp_high": y_rfp_high,
             "y_rfn_high": y_rfn_high, "y_out": y_out, "y_pmos": y_p, "nmos_activ": n_first["activ"],
             "left": n_first["centres"][0], "right": max(nmos[1]["centres"][-1], pmos[1]["centres"][-1])}
    return dsn, frame


def generate(name, output, unit, units, caps, templates, grids):
    """The laygo2 design of a row of units with its output caps; ports rf_p, rf_n, OUTPUT and vss.

    The unit is its own design, kept in the returned design's subcells, and is placed as one array
    instance of `units` columns, which the merge writes as a cell and an array reference."""
    pg, r12 = grids["placement_basic"], grids["routing_12"]
    t_p, t_ptap, t_ntap = templates["unit_pmos"], templates["row_ptap"], templates["row_ntap"]
    unit_pitch = 2 * column_pitch(unit)
    cell, frame = draw_unit(f"{name}_unit", unit, templates, grids)
    y_vss, y_out, y_p = frame["y_vss"], frame["y_out"], frame["y_pmos"]
    bbox = np.array([[0, y_vss], [unit_pitch, y_out]])
    t_unit = NativeInstanceTemplate(libname=cell.libname, cellname=cell.name, bbox=bbox, pins={})

    dsn = laygo2.object.database.Design(name=name, libname="kauri_gate")
    dsn.subcells = [cell]
    dsn.place(grid=pg, inst=t_unit.generate(name="UNITS", shape=np.array([units, 1]),
                                            pitch=np.array([unit_pitch, 0])), mn=[0, 0])

    # taps under the vss and output tracks, one n-well over the PMOS row and the ntap1
    tie_centre = sum(_box(t_ptap.pins()["TIE"].xy)[1::2]) // 2
    ptap = dsn.place(grid=pg, inst=t_ptap.generate(name="PTAP"),
                     mn=pg.mn(np.array([-TAP_OVERHANG - _mark(t_ptap, "Activ", (0, 0))[0], y_vss - tie_centre])))
    tie_centre = sum(_box(t_ntap.pins()["TIE"].xy)[1::2]) // 2
    ntap = dsn.place(grid=pg, inst=t_ntap.generate(name="NTAP"),
                     mn=pg.mn(np.array([-TAP_OVERHANG - _mark(t_ntap, "Activ", (0, 0))[0], y_out - tie_centre])))
    if _mark(t_ptap, "pSD", ptap.xy)[3] + PSD_TO_NACTIV > frame["nmos_activ"][1]:
        raise LayoutError("the ptap1 does not fit under the NMOS row")
    if _mark(t_ntap, "Activ", ntap.xy)[1] < _mark(t_p, "pSD", (0, y_p))[3] + PSD_TO_NACTIV_NWELL:
        raise LayoutError("the ntap1 does not fit over the PMOS row")
    p_x0 = _mark(t_p, "Activ", (0, 0))[0]
    first = _mark(t_p, "NWell", (-p_x0, y_p))
    last = _mark(t_p, "NWell", ((2 * units - 1) * column_pitch(unit) - p_x0, y_p))
    tap_well = _mark(t_ntap, "NWell", ntap.xy)
    dsn.append(Rect(xy=np.array([[min(first[0], tap_well[0]), min(first[1], tap_well[1])],
                                 [max(last[2], tap_well[2]), max(first[3], tap_well[3])]]),
                    layer=["NWell", "drawing"], name="well"))

    # caps right of the row, then the tracks and their pins
    row_right = max(_mark(t_ntap, "nBuLay", ntap.xy)[2], _mark(t_ptap, "Activ", ptap.xy)[2])
    x_stack, x_vss = _caps(dsn, templates, grids, caps, row_right, y_out, y_vss)
    left, right = frame["left"], (units - 1) * unit_pitch + frame["right"]
    tracks = (("rf_p", frame["y_rfp_low"], right), ("rf_n", frame["y_rfn_low"], right), ("vss", y_vss, x_vss),
              (output, y_out, x_stack), (None, frame["y_rfp_high"], right), (None, frame["y_rfn_high"], right))
    for net, y, end in tracks:
        dsn.route(grid=r12, mn=[_mn(r12, left, y), _mn(r12, end, y)])
        if net:
            dsn.pin(name=net, grid=r12, mn=[_mn(r12, left, y), _mn(r12, right, y)], netname=net)
    return dsn


def _caps(dsn, templates, grids, caps, row_right, y_out, y_vss):
    """Places the MIMs in a row from row_right, joins their bottom plates to the vss track and their
    top plates to the output track; returns the x of the output stack and of the last vss stack."""
    pg, r5t = grids["placement_basic"], grids["routing_5t"]
    t_out, t_vss = templates["stack_out"], templates["stack_vss"]
    band_half = r5t.hwidth[0] // 2
    vss_half = _half(t_vss, "TOP", 1)

    # output stack: Metal2 track up to TopMetal1
    x_stack = _up(row_right + _half(t_out, "TOP", 0))
    dsn.place(grid=pg, inst=t_out.generate(name="STACK_OUT"), mn=pg.mn(np.array([x_stack, y_out])))
    x_plate = x_stack + _half(t_vss, "TOP", 0) + STACK_CLEARANCE

    names, _ = cap_names(caps)
    x_vss, x_band = x_plate, x_stack
    for k, name in enumerate(names):
        template = templates[name]
        plate, top = _box(template.pins()["MINUS"].xy), _box(template.pins()["PLUS"].xy)
        # The top plate of a small MIM is under TopMetal1's minimum width, so a cover widens it.
        centre = ((top[0] + top[2]) // 2, (top[1] + top[3]) // 2)
        cover = [min(top[0], _down(centre[0] - band_half)), min(top[1], _down(centre[1] - band_half)),
                 max(top[2], _up(centre[0] + band_half)), max(top[3], _up(centre[1] + band_half))]
        # The top plate covers the band at y_out; the bottom plate reaches down to the vss stack if it can.
        low, high = y_out + band_half - cover[3], y_out - band_half - cover[1]
        y0 = min(max(low, y_vss - vss_half - plate[1]), high)
        x0 = x_plate - plate[0]
        cap = dsn.place(grid=pg, inst=template.generate(name=f"C{k + 1}"), mn=pg.mn(np.array([x0, y0])))
        if cover != list(top):
            dsn.append(Rect(xy=np.array([[x0 + cover[0], y0 + cover[1]], [x0 + cover[2], y0 + cover[3]]]),
                            layer=["TopMetal1", "drawing"]))
        x_band = x0 + (cover[0] + cover[2]) // 2

        # vss stack under the cap, with a Metal5 joint up to the plate
        x_vss = _down(x0 + (plate[0] + plate[2]) // 2)
        dsn.place(grid=pg, inst=t_vss.generate(name=f"STACK_VSS{k + 1}"), mn=pg.mn(np.array([x_vss, y_vss])))
        y_joint = _up(y0 + plate[1] + vss_half)
        if y_joint > y_vss:
            dsn.route(grid=r5t, mn=[_mn(r5t, x_vss, y_vss), _mn(r5t, x_vss, y_joint)])
        x_plate = cap.xy[0] + plate[2] + CAP_GAP - 2 * PLATE_MARGIN

    # TopMetal1 band from the output stack over every top plate
    dsn.route(grid=r5t, mn=[_mn(r5t, x_stack, y_out), _mn(r5t, x_band, y_out)])
    return x_stack, x_vss
