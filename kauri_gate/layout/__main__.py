"""python -m kauri_gate.layout CELL --record build/sizing.json --out build/gds"""

import argparse
import sys

from . import GENERATORS, build
from .templates import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauri_gate.layout",
                                     description="Draw a cell's layout from the sizing record.")
    parser.add_argument("cell", choices=sorted(GENERATORS), help="cell to draw")
    parser.add_argument("--record", default="build/sizing.json", help="sizing record (JSON)")
    parser.add_argument("--out", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--work", default=None, help="folder of the template library (default: OUT/../layout)")
    args = parser.parse_args(argv)
    try:
        path = build(args.cell, args.record, args.out, args.work)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
