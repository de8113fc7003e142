import shutil

import numpy as np
import pytest

from kauri_gate import gmid, kit
from kauri_gate.spec import load_limits

from conftest import ROOT

TABLES = ROOT / "build" / "gmid"
LIMITS = load_limits(ROOT / "signoff" / "harvester.limits.toml")
UM = 1e-6


@pytest.fixture(scope="module")
def nmos_tt():
    return gmid.load("sg13_lv_nmos", "tt", directory=TABLES)


@pytest.fixture(scope="module")
def pmos_ss():
    return gmid.load("sg13_lv_pmos", "ss_cold", directory=TABLES)


@pytest.fixture(scope="module")
def pmos_hot():
    return gmid.load("sg13_lv_pmos", "ff_hot", directory=TABLES)


def operating_point(run_dir, device, corner, finger_w, fingers, l, vgs, vds, vsb=0.0):
    # source lifted off ground so that the bias does not follow the table sweep
    corner = LIMITS.corner(corner)
    if device == "sg13_lv_nmos":
        source, bulk, gate, drain, sign = 0.3, 0.3 - vsb, 0.3 + vgs, 0.3 + vds, -1
    else:
        source, bulk, gate, drain, sign = 0.9, 0.9 + vsb, 0.9 - vgs, 0.9 - vds, 1
    instance = f"@n.xm.n{device}"
    deck = f"""* direct operating point
{kit.mos_library_line(corner.process)}
.temp {corner.temp}
vs s 0 {source}
vb b 0 {bulk}
vg g 0 {gate}
vd d 0 {drain}
XM d g s b {device} w={fingers * finger_w} l={l} ng={fingers}
.control
pre_set num_threads=1
op
let id = {sign} * i(vd)
let gm = {instance}[gm]
let gmb = {instance}[gmb]
print id gm gmb
.endc
.end
"""
    return kit.parse_figures(kit.run_ngspice(deck, run_dir), ["id", "gm", "gmb"])


def assert_close(value, reference, tolerance=0.02):
    assert value == pytest.approx(reference, rel=tolerance)


def test_lookup_matches_operating_point(tmp_path, nmos_tt):
    bias = dict(vgs=0.437, vds=0.5, vsb=0.2, l=0.5 * UM, finger_w=UM)
    direct = operating_point(tmp_path, "sg13_lv_nmos", "tt", fingers=4, **bias)
    assert_close(nmos_tt.lookup("id", fingers=4, **bias), direct["id"])
    assert_close(nmos_tt.lookup("gm", fingers=4, **bias), direct["gm"])


def test_pmos_lookup_holds_magnitudes(tmp_path, pmos_ss):
    bias = dict(vgs=0.663, vds=0.2, l=0.3 * UM, finger_w=UM)
    direct = operating_point(tmp_path, "sg13_lv_pmos", "ss_cold", fingers=6, **bias)
    assert direct["id"] > 0
    assert_close(pmos_ss.lookup("id", fingers=6, **bias), direct["id"])
    assert_close(pmos_ss.lookup("gm", fingers=6, **bias), direct["gm"])


def test_pmos_forward_body_bias(tmp_path, pmos_ss):
    bias = dict(vgs=0.437, vds=0.5, vsb=-0.3, l=0.5 * UM, finger_w=UM)
    direct = operating_point(tmp_path, "sg13_lv_pmos", "ss_cold", fingers=4, **bias)
    assert direct["id"] > 2 * pmos_ss.lookup("id", fingers=4, **dict(bias, vsb=0.0))
    assert_close(pmos_ss.lookup("id", fingers=4, **bias), direct["id"])
    assert_close(pmos_ss.lookup("gm", fingers=4, **bias), direct["gm"])
    assert_close(pmos_ss.lookup("gmb", fingers=4, **bias), direct["gmb"])


def test_pmos_forward_bias_through_negative_drain_current(tmp_path, pmos_hot):
    # the forward-biased drain junction turns the table's off-state id negative at this
    # corner; the subthreshold lookup between body-bias points has to stay logarithmic
    bias = dict(vgs=0.233, vds=0.5, vsb=-0.05, l=UM, finger_w=4 * UM)
    assert pmos_hot.data["id"].min() < 0
    direct = operating_point(tmp_path, "sg13_lv_pmos", "ff_hot", fingers=4, **bias)
    assert_close(pmos_hot.lookup("id", fingers=4, **bias), direct["id"])
    assert_close(pmos_hot.lookup("gmb", fingers=4, **bias), direct["gmb"])


def test_scaling_by_finger_count(tmp_path, nmos_tt):
    bias = dict(vgs=0.552, vds=0.2, vsb=0.0, l=0.13 * UM, finger_w=UM)
    two = operating_point(tmp_path / "two", "sg13_lv_nmos", "tt", fingers=2, **bias)
    eight = operating_point(tmp_path / "eight", "sg13_lv_nmos", "tt", fingers=8, **bias)
    assert_close(eight["id"] / two["id"], 4.0)
    assert_close(nmos_tt.lookup("id", fingers=8, **bias), eight["id"])
    assert_close(nmos_tt.lookup("gm", fingers=8, **bias), eight["gm"])
    assert nmos_tt.lookup("id", fingers=8, **bias) == pytest.approx(
        4 * nmos_tt.lookup("id", fingers=2, **bias), rel=1e-12)
    assert nmos_tt.lookup("gm_id", fingers=8, **bias) == pytest.approx(
        nmos_tt.lookup("gm_id", fingers=2, **bias), rel=1e-12)


@pytest.mark.parametrize("finger_w", [0.3 * UM, 4 * UM])
def test_narrow_and_wide_fingers(tmp_path, nmos_tt, finger_w):
    bias = dict(vgs=0.283, vds=0.05, vsb=0.4, l=2 * UM, finger_w=finger_w)
    direct = operating_point(tmp_path, "sg13_lv_nmos", "tt", fingers=2, **bias)
    assert_close(nmos_tt.lookup("id", fingers=2, **bias), direct["id"])
    assert_close(nmos_tt.lookup("gm", fingers=2, **bias), direct["gm"])


def test_finger_width_is_an_axis(nmos_tt):
    bias = dict(vgs=0.25, vds=0.5, l=0.3 * UM)
    narrow = nmos_tt.lookup("id", finger_w=0.3 * UM, **bias) / 0.3
    wide = nmos_tt.lookup("id", finger_w=4 * UM, **bias) / 4
    assert abs(wide / narrow - 1) > 0.1


def test_vgs_for_inverts_lookup(nmos_tt):
    bias = dict(vds=0.5, vsb=0.2, l=UM, finger_w=UM)
    vgs = nmos_tt.vgs_for("id", 40e-9, fingers=2, **bias)
    assert nmos_tt.lookup("id", vgs=vgs, fingers=2, **bias) == pytest.approx(40e-9, rel=1e-6)
    vgs = nmos_tt.vgs_for("gm_id", 12.0, **bias)
    assert nmos_tt.lookup("gm_id", vgs=vgs, **bias) == pytest.approx(12.0, rel=1e-3)
    with pytest.raises(gmid.TableError, match="gm_id"):
        nmos_tt.vgs_for("gm_id", 80.0, **bias)


@pytest.mark.parametrize("axis, value, text", [
    ("vgs", 1.25, "vgs = 1.25 V"),
    ("vsb", 0.65, "vsb = 0.65 V"),
    ("vds", 0.01, "vds = 0.01 V"),
    ("l", 12 * UM, "l = 12 um"),
    ("finger_w", 0.5 * UM, "finger_w = 0.5 um"),
])
def test_lookup_outside_grid_is_refused(nmos_tt, axis, value, text):
    bias = dict(vgs=0.5, vds=0.2, vsb=0.0, l=0.5 * UM, finger_w=UM)
    bias[axis] = value
    with pytest.raises(gmid.TableError, match=text):
        nmos_tt.lookup("id", **bias)


@pytest.mark.parametrize("vsb, text", [
    (-0.65, r"vsb = -0.65 V is outside the table grid \(-0.6 V to 0 V\)"),
    (0.2, r"vsb = 0.2 V is outside the table grid \(-0.6 V to 0 V\)"),
])
def test_pmos_body_bias_outside_grid_is_refused(pmos_ss, vsb, text):
    with pytest.raises(gmid.TableError, match=text):
        pmos_ss.lookup("id", vgs=0.5, vds=0.2, vsb=vsb, l=0.3 * UM, finger_w=UM)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="does not exist"):
        gmid.load("sg13_lv_nmos", "tt", directory=tmp_path)


def test_garbled_tables(tmp_path):
    (tmp_path / "sg13_lv_nmos_tt.npz").write_bytes(b"not a table\n" * 10)
    with pytest.raises(gmid.TableError, match="cannot be read"):
        gmid.load("sg13_lv_nmos", "tt", directory=tmp_path)

    source = (TABLES / "sg13_lv_pmos_tt.npz").read_bytes()
    (tmp_path / "sg13_lv_pmos_tt.npz").write_bytes(source[: len(source) // 2])
    with pytest.raises(gmid.TableError, match="cannot be read"):
        gmid.load("sg13_lv_pmos", "tt", directory=tmp_path)

    shutil.copy(TABLES / "sg13_lv_pmos_fs.npz", tmp_path / "sg13_lv_pmos_sf.npz")
    with pytest.raises(gmid.TableError, match="not sg13_lv_pmos at sf"):
        gmid.load("sg13_lv_pmos", "sf", directory=tmp_path)

    with np.load(TABLES / "sg13_lv_nmos_ff_hot.npz") as archive:
        content = {name: archive[name] for name in archive.files if name != "gds"}
    np.savez(tmp_path / "sg13_lv_nmos_ff_hot.npz", **content)
    with pytest.raises(gmid.TableError, match="'gds' is missing"):
        gmid.load("sg13_lv_nmos", "ff_hot", directory=tmp_path)


def test_old_format_is_refused(tmp_path):
    with np.load(TABLES / "sg13_lv_pmos_tt.npz") as archive:
        content = {name: archive[name] for name in archive.files}
    content["format"] = np.array(gmid.FORMAT - 1)
    np.savez(tmp_path / "sg13_lv_pmos_tt.npz", **content)
    with pytest.raises(gmid.TableError, match=f"has format {gmid.FORMAT - 1}, expected {gmid.FORMAT}"):
        gmid.load("sg13_lv_pmos", "tt", directory=tmp_path)


def test_tables_record_corner_and_kit():
    for corner in LIMITS.corners:
        table = gmid.load("sg13_lv_pmos", corner.name, directory=TABLES)
        assert (table.process, table.temp) == (corner.process, corner.temp)
        assert table.kit_version == kit.kit_version()
