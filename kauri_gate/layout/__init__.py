"""Layout of kauri-gate: kit PCell templates, a laygo2 technology module, generators and the merge.

    python -m kauri_gate.layout CELL --record build/sizing.json --out build/gds

CELL is switch, replica or rectifier.

See doc/layout.rst.
"""

import json
from pathlib import Path

from . import merge, rectifier, replica, switch, tech, templates
from .templates import LayoutError

GENERATORS = {"switch": switch, "replica": replica, "rectifier": rectifier}


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"the sizing record {path} does not exist (run python -m kauri_gate first)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LayoutError(f"the sizing record {path} is not JSON: {error}") from None


def build(cell, record_path, out_dir, work_dir=None):
    """Draws one cell from the sizing record into OUT_DIR/CELL.gds; returns its path.

    The template library and its pin table go to WORK_DIR (default: build/layout beside OUT_DIR)."""
    if cell not in GENERATORS:
        raise LayoutError(f"no layout generator for '{cell}' (known: {', '.join(GENERATORS)})")
    generator = GENERATORS[cell]
    out_dir = Path(out_dir)
    work_dir = Path(work_dir) if work_dir else out_dir.parent / "layout"
    sizing = generator.sizing_of(read_record(record_path))
    table = templates.build(generator.template_entries(sizing), work_dir / "templates.gds", work_dir / "templates.json")
    library = tech.load_templates(table)
    design = generator.generate(sizing, library, tech.load_grids(library))
    return merge.write(design, work_dir / "templates.gds", out_dir / f"{cell}.gds", top=cell)
