"""Layout generators of the replica and rectifier cells: ports, unit count and refusals."""

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT

RECORD = CASES / "rectifier_record.json"
PORTS = {"replica": {"rf_p", "rf_n", "vrep", "vss"}, "rectifier": {"rf_p", "rf_n", "vrec", "vss"}}
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
LABEL, PIN, DRAWING = 25, 2, 0


def run_layout(cell, record, out, work=None):
    env = dict(os.environ, PDK="ihp-sg13g2")
    command = [sys.executable, "-m", "kauri_gate.layout", cell, "--record", str(record), "--out", str(out)]
    if work:
        command += ["--work", str(work)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)


def region(cell, layer, datatype=DRAWING, flat=True):
    layout = cell.layout()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if flat else cell.shapes(index)).merged()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    drawn = {}
    for cell in PORTS:
        result = run_layout(cell, RECORD, folder / "gds", folder / f"work_{cell}")
        assert result.returncode == 0, result.stderr
        layout = db.Layout()
        layout.read(str(folder / "gds" / f"{cell}.gds"))
        drawn[cell] = layout
    return drawn


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_port_is_labelled_on_metal_in_the_top_cell(layouts, cell):
    layout = layouts[cell]
    assert [layout.cell(index).name for index in layout.each_top_cell()] == [cell]
    top = layout.cell(cell)
    found = set()
    for number, metal in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        drawn, pins = region(top, number), region(top, number, PIN, flat=False)
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
            assert drawn.interacting(probe).count(), f"{shape.text.string} is not over {metal}"
            assert pins.interacting(probe).count(), f"{shape.text.string} has no pin shape on {metal}"
            found.add(shape.text.string)
    assert found == PORTS[cell]


def test_rectifier_is_the_recorded_number_of_units(layouts):
    record = json.loads(RECORD.read_text())
    units = record["rectifier"]["units"]
    top = layouts["rectifier"].cell("rectifier")
    arrays = [inst for inst in top.each_inst() if inst.cell.name == "rectifier_unit"]
    assert sum(inst.size() for inst in arrays) == units

    # one gate per finger of every device: GatPoly over Activ
    gates = region(top, 5) & region(top, 1)
    fingers = record["rectifier"]["nmos"]["fingers"] + record["rectifier"]["pmos"]["fingers"]
    assert gates.count() == 2 * fingers

    replica = layouts["replica"].cell("replica")
    assert (region(replica, 5) & region(replica, 1)).count() == 2 * fingers // units


def test_rectifier_and_replica_units_have_the_same_fingers(layouts):
    def finger_boxes(layout, cell):
        gates = region(layout.cell(cell), 5) & region(layout.cell(cell), 1)
        return sorted({(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each()})

    assert finger_boxes(layouts["rectifier"], "rectifier") == finger_boxes(layouts["replica"], "replica")


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_record_without_replica_is_refused(tmp_path, cell):
    record = json.loads(RECORD.read_text())
    del record["replica"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(record))
    result = run_layout(cell, path, tmp_path / "gds")
    assert result.returncode == 1
    assert "no 'replica' entry" in result.stderr
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_finger_under_0u3_is_refused(tmp_path, cell):
    record = json.loads(RECORD.read_text())
    for entry in (record["replica"], record["rectifier"]):
        nmos = entry["nmos"]
        nmos["finger_w_um"], nmos["w_um"] = 0.25, round(0.25 * nmos["fingers"], 3)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(record))
    result = run_layout(cell, path, tmp_path / "gds")
    assert result.returncode == 1
    assert "finger width 0.25 um must be at least 0.3 um" in result.stderr
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()
