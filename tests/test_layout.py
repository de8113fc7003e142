"""Layout generator: the switch GDS from a sizing record, and its refusals."""

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

PORTS = {"vrec", "vload", "gate"}
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3"}
LABEL, DRAWING = 25, 0


def run_layout(*args, env=None):
    return subprocess.run([sys.executable, "-m", "kauri_gate.layout", "switch", *args],
                          capture_output=True, text=True, env=env)


def record(path, l_um=0.13, finger_w_um=1.0, fingers=3):
    path.write_text(json.dumps({"kit": "ihp-sg13g2", "switch": {
        "device": "sg13_lv_pmos", "l_um": l_um, "finger_w_um": finger_w_um, "fingers": fingers,
        "w_um": round(finger_w_um * fingers, 3)}}))
    return path


def flat_region(cell, layer, datatype=0):
    layout = cell.layout()
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def test_switch_gds_has_port_labels_on_metal_and_the_recorded_fingers(tmp_path):
    result = run_layout("--record", str(record(tmp_path / "sizing.json")), "--out", str(tmp_path / "gds"),
                        "--work", str(tmp_path / "layout"))
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "switch.gds"))
    tops = [layout.cell(index).name for index in layout.each_top_cell()]
    assert tops == ["switch"]
    top = layout.cell("switch")

    # Each port is a text on a metal's label purpose, in the top cell, over that metal.
    found = {}
    for number in METALS:
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        metal = flat_region(top, number, DRAWING)
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))).count(), \
                f"label {shape.text.string} is not over {METALS[number]}"
            found[shape.text.string] = METALS[number]
    assert set(found) == PORTS

    # One PMOS of three 1 um fingers of 0.13 um: gate = GatPoly over Activ, in NWell and pSD.
    gates = flat_region(top, 5) & flat_region(top, 1)
    assert gates.count() == 3
    for polygon in gates.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (130, 1000)
    assert (gates - flat_region(top, 31)).is_empty() and (gates - flat_region(top, 14)).is_empty()

    # The templates came from the kit's PCells, with their pins written beside them.
    table = json.loads((tmp_path / "layout" / "templates.json").read_text())["templates"]
    assert table["switch_pmos"]["pcell"] == "pmos" and table["switch_pmos"]["params"]["ng"] == "3"
    assert {"SD0", "SD3", "G0", "G2"} <= set(table["switch_pmos"]["pins"])


def test_missing_record_fails(tmp_path):
    result = run_layout("--record", str(tmp_path / "nothing.json"), "--out", str(tmp_path / "gds"))
    assert result.returncode != 0
    assert "sizing record" in result.stderr and "does not exist" in result.stderr
    assert not (tmp_path / "gds" / "switch.gds").exists()


def test_missing_klayout_fails(tmp_path):
    env = dict(os.environ, KLAYOUT=str(tmp_path / "no-klayout"))
    result = run_layout("--record", str(record(tmp_path / "sizing.json")), "--out", str(tmp_path / "gds"), env=env)
    assert result.returncode != 0
    assert "klayout is not on PATH" in result.stderr


def test_finger_off_the_10nm_grid_is_refused(tmp_path):
    result = run_layout("--record", str(record(tmp_path / "sizing.json", finger_w_um=0.305, fingers=2)),
                        "--out", str(tmp_path / "gds"))
    assert result.returncode != 0
    assert "multiple of 10 nm" in result.stderr
