"""Template library: which kit PCells to instantiate, and the KLayout run that draws them.

Each template is one SG13_dev PCell at fixed parameters, written as a static cell into the
template library GDS (build/layout/templates.gds). Its bounding box and pin shapes go into a
JSON file beside it, which kauri_gate.layout.tech turns into laygo2 native instance templates.

A template entry is a dict {"name", "pcell", "params", "kind"}; the helpers below make the
entries of each device kind, so that a later cell (NMOS, ptap1, cmim, rppd) adds its templates
by the same means.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from ..kit import KIT, KitError, pdk_root

SCRIPT = Path(__file__).with_name("klayout_templates.py")

# Contact row and gate pitch of the kit's MOS PCells (um): Cnt_c, Cnt_a, Cnt_f.
CONT_ENCLOSURE, CONT_SIZE, CONT_TO_GATE = 0.07, 0.16, 0.11
MIN_FINGER_UM = 0.3
MIN_L_UM = 0.13
MIN_CMIM_UM = 2.0
MAX_CMIM_UM2 = 5625.0


class LayoutError(RuntimeError):
    pass


def nm(um):
    """um to an integer count of nm; refuses a value off the 1 nm grid."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6:
        raise LayoutError(f"{um} um is not on the 1 nm grid")
    return value


def um_string(value_nm):
    """A length for a PCell form: nm as a string in um, such as '0.3u'."""
    return f"{value_nm / 1000:g}u"


def check_mos(device, l_um, finger_w_um, fingers):
    """Refuses a size that the kit's PCell would draw broken (see doc/layout.rst)."""
    if device not in ("sg13_lv_pmos", "sg13_lv_nmos"):
        raise LayoutError(f"device '{device}' has no MOS template (sg13_lv_pmos or sg13_lv_nmos)")
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if finger_w_um < MIN_FINGER_UM - 1e-9 or nm(finger_w_um) % 10:
        raise LayoutError(f"finger width {finger_w_um} um must be at least {MIN_FINGER_UM} um and a multiple of 10 nm")
    if l_um < MIN_L_UM - 1e-9 or nm(l_um) % 10:
        raise LayoutError(f"length {l_um} um must be at least {MIN_L_UM} um and a multiple of 10 nm")


def mos_activ_width_nm(l_um, fingers):
    """Width of the Activ that the kit's MOS PCell draws: a contact row, then per finger a gate and a row."""
    row = 2 * CONT_ENCLOSURE + CONT_SIZE
    return nm(row) + fingers * (nm(l_um) + 2 * nm(CONT_TO_GATE) + nm(CONT_SIZE))


def mos(name, device, l_um, finger_w_um, fingers):
    check_mos(device, l_um, finger_w_um, fingers)
    pcell = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[device]
    # The PCell's w is the total width; its finger width is w / ng.
    params = {"w": um_string(nm(finger_w_um) * fingers), "l": um_string(nm(l_um)), "ng": str(fingers)}
    return {"name": name, "pcell": pcell, "params": params, "kind": "mos"}


def tap(name, pcell, w_nm, l_nm=600):
    """ntap1 or ptap1 of Activ w x l. ntap1 draws nBuLay 0.24 um beyond its Activ on each side,
    so both sides must be at least 0.52 um for NBL.a (nBuLay width 1 um)."""
    if pcell not in ("ntap1", "ptap1"):
        raise LayoutError(f"'{pcell}' is no tap PCell")
    if pcell == "ntap1" and min(w_nm, l_nm) < 520:
        raise LayoutError(f"an ntap1 of {w_nm} x {l_nm} nm would draw nBuLay under 1 um wide (NBL.a)")
    return {"name": name, "pcell": pcell, "params": {"w": um_string(w_nm), "l": um_string(l_nm)}, "kind": "tap"}


def check_cmim(w_um, l_um):
    """Refuses a MIM that the generators cannot join: the TopMetal1 that covers its top plate is at
    least 1.64 um on a side (TM1.a) and must stay inside the MIM, so each side is at least 2 um."""
    if min(w_um, l_um) < MIN_CMIM_UM - 1e-9 or nm(w_um) % 10 or nm(l_um) % 10:
        raise LayoutError(f"a cmim of {w_um} x {l_um} um needs sides of at least {MIN_CMIM_UM} um on the 10 nm grid")
    if w_um * l_um > MAX_CMIM_UM2:
        raise LayoutError(f"a cmim of {w_um} x {l_um} um exceeds {MAX_CMIM_UM2:g} um2 (MIM.g)")


def cmim(name, w_um, l_um):
    check_cmim(w_um, l_um)
    return {"name": name, "pcell": "cmim", "params": {"w": um_string(nm(w_um)), "l": um_string(nm(l_um))}, "kind": "cmim"}


def rppd(name, w_um, l_um):
    return {"name": name, "pcell": "rppd", "params": {"w": um_string(nm(w_um)), "l": um_string(nm(l_um))}, "kind": "res"}


def via(name, bottom, top):
    """One cut of the kit's via_stack between two adjacent layers (counts are integers in this PCell)."""
    return {"name": name, "pcell": "via_stack", "kind": "via",
            "params": {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1,
                       "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}}


def stack(name, bottom, top, cuts=2):
    """A via stack over several layers, with cuts x cuts vias below TopVia1 so that the Metal3 and
    Metal4 pads between them keep the minimum metal area (M3.d, M4.d)."""
    entry = via(name, bottom, top)
    entry["params"].update(vn_columns=cuts, vn_rows=cuts)
    return entry


# Via templates of the routing grids (kauri_gate.layout.tech): poly contact, Via1, Via2.
VIAS = [via("pcont", "GatPoly", "Metal1"), via("via1", "Metal1", "Metal2"), via("via2", "Metal2", "Metal3")]


def klayout_folder():
    try:
        folder = pdk_root() / KIT / "libs.tech" / "klayout"
    except KitError as error:
        raise LayoutError(str(error)) from None
    if not (folder / "tech" / "sg13g2.lyt").is_file():
        raise LayoutError(f"the kit's KLayout folder {folder} is missing (is {KIT} installed under PDK_ROOT?)")
    return folder


def klayout_binary():
    binary = os.environ.get("KLAYOUT", "klayout")
    found = shutil.which(binary)
    if found is None:
        raise LayoutError(f"klayout is not on PATH (looked for '{binary}'); it draws the kit's PCells")
    return found


def build(entries, gds_path, json_path):
    """Draws the templates in klayout -zz and returns the table that the run wrote to json_path."""
    names = [entry["name"] for entry in entries]
    if len(set(names)) != len(names):
        raise LayoutError(f"template names repeat: {names}")
    gds_path, json_path = Path(gds_path), Path(json_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    spec_path = json_path.with_suffix(".spec.json")
    spec_path.write_text(json.dumps(entries, indent=1))
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_folder()))
    command = [klayout_binary(), "-zz", "-rd", f"spec={spec_path}", "-rd", f"gds={gds_path}",
               "-rd", f"pins={json_path}", "-r", str(SCRIPT)]
    if json_path.exists():
        json_path.unlink()
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    json_path.with_suffix(".log").write_text(" ".join(command) + "\n" + log)
    # The kit's PCells print a traceback and draw a broken device instead of failing.
    broken = re.search(r"Traceback|Error|Width <|Length <|Minimum one finger", log)
    if result.returncode != 0 or broken or not json_path.is_file():
        detail = log.strip().splitlines()[-1] if log.strip() else f"exit code {result.returncode}"
        raise LayoutError(f"klayout failed to draw the templates ({detail}); see {json_path.with_suffix('.log')}")
    return json.loads(json_path.read_text())
