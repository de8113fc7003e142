import argparse
import json
import sys
from pathlib import Path

from . import bench, gmid, kit, netlist, spec as specmod, switch

CELLS = ("switch",)


def load_tables(limits, directory, device):
    return {corner.name: gmid.load(device, corner.name, directory=directory)
            for corner in limits.corners}


def read_record(path):
    if not path.is_file():
        return {}
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise specmod.SpecError(f"sizing record {path} cannot be read: {error}") from error


def size_switch(spec, tables_dir, build, record):
    size = switch.size_switch(spec, load_tables(spec.limits, tables_dir, switch.DEVICE))
    record["switch"] = size.record()
    netlist.write("switch", build / "views", spec=spec.path.as_posix(), **record["switch"])
    return size


def simulate_switch(spec, size, build):
    limits = spec.limits
    path = build / "views" / "switch.spice"
    rows = []
    for corner in limits.corners:
        simulated = bench.run("benches/switch.sp", [path], corner,
                              build / "runs" / "switch" / corner.name, ["ron_kohm", "reverse_na"])
        rows.append(("switch.ron_kohm", corner.name, size.ron_kohm[corner.name],
                     simulated["ron_kohm"], limits.row("switch_on_resistance").max))
        rows.append(("switch.reverse_na", corner.name, size.reverse_na[corner.name],
                     simulated["reverse_na"], limits.row("switch_reverse_current").max))
    return rows


def print_table(rows, stream=sys.stdout):
    stream.write(f"{'figure':<22}{'corner':<10}{'predicted':>12}{'simulated':>12}{'limit':>10}\n")
    for figure, corner, predicted, simulated, limit in rows:
        stream.write(f"{figure:<22}{corner:<10}{predicted:>12.4g}{simulated:>12.4g}{limit:>10.4g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauri_gate",
                                     description="Size the harvester cells and write their netlists.")
    parser.add_argument("spec", help="spec file with the design inputs")
    parser.add_argument("--tables", default="build/gmid", help="folder of the device tables")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--cells", nargs="+", choices=CELLS, default=list(CELLS))
    parser.add_argument("--no-simulation", action="store_true",
                        help="skip the short benches after sizing")
    args = parser.parse_args(argv)

    build = Path(args.build)
    try:
        spec = specmod.load_spec(args.spec)
        record_path = build / "sizing.json"
        record = read_record(record_path)
        record.update(kit=spec.kit, spec=spec.path.as_posix(), kit_version=kit.kit_version(spec.kit))
        rows = []
        if "switch" in args.cells:
            size = size_switch(spec, args.tables, build, record)
            print(f"switch: L {size.l_um} um, {size.fingers} fingers of {size.finger_w_um} um "
                  f"(W {size.w_um} um, window {size.w_min_um:.2f} to {size.w_max_um:.2f} um, "
                  f"on-resistance bound at {size.ron_corner}, leakage bound at {size.leakage_corner})")
            if not args.no_simulation:
                rows += simulate_switch(spec, size, build)
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    except (specmod.SpecError, switch.SizingError, gmid.TableError, kit.KitError,
            kit.SimulationError) as error:
        print(f"kauri_gate: {error}", file=sys.stderr)
        return 1
    if rows:
        print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
