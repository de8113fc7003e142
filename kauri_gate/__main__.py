import argparse
import os
import json
import sys
from pathlib import Path

from . import bench, gmid, kit, netlist, rectifier, spec as specmod, switch

CELLS = ("switch", "rectifier")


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


def size_rectifier(spec, tables_dir, build, record, jobs):
    tables = load_tables(spec.limits, tables_dir, "sg13_lv_nmos")
    size = rectifier.size_rectifier(spec, tables, build / "runs" / "rectifier", jobs=jobs)
    entries = size.record()
    record.update(entries)
    source = spec.path.as_posix()
    netlist.write("rectifier", build / "views", spec=source, **entries["rectifier"])
    netlist.write("replica", build / "views", spec=source, **entries["replica"])
    netlist.write("matching", build / "views", spec=source, **entries["matching"])
    return size


def describe_rectifier(size, stream=sys.stdout):
    nmos, pmos, match = size.unit_nmos, size.unit_pmos, size.match
    stream.write(
        f"rectifier: {size.units} units, unit NMOS {nmos.fingers} x {nmos.finger_w_um} um and PMOS "
        f"{pmos.fingers} x {pmos.finger_w_um} um at L {nmos.l_um} um, C_OM {size.c_om * 1e15:.0f} fF "
        f"for {size.ripple * 1e3:g} mV ripple, output resistance "
        f"{size.output_resistance / 1e3:.1f} kOhm, tracking time constant {size.tracking_s * 1e9:.1f} ns\n"
        f"replica: C_OR {size.c_or * 1e15:.1f} fF = C_OM / {size.units} less the vrep load "
        f"{size.vrep_load * 1e15:.1f} fF (follower gate of the starting point from the tables, the "
        f"control cell is not built yet) and {size.wiring * 1e15:g} fF of wiring\n"
        f"matching: series {match.series_h * 1e9:.2f} nH in all ({match.series_r:.1f} Ohm), shunt "
        + (f"{match.shunt_value * 1e9:.2f} nH ({match.shunt_r:.1f} Ohm)" if match.shunt_kind == "L"
           else f"{match.shunt_value * 1e15:.1f} fF")
        + f", network efficiency {match.efficiency * 100:.1f} %\n")


def simulate_rectifier(spec, size, build):
    corner = spec.limits.corner("tt")
    views = build / "views"
    # the schematic lacks the array's wiring across the input, for which the network was designed
    wiring = rectifier.input_wiring(size.units + 1)
    simulated = bench.run("benches/sensitivity.sp", [views / "rectifier.spice", views / "replica.spice"],
                          corner, build / "runs" / "sensitivity" / corner.name,
                          ["voc_v", "rin_kohm", "cin_ff"], views=views,
                          extra=[f"cwiring rf_p rf_n {wiring:.6g}"])
    point = size.point
    frequency = size.match.frequency
    return [("sensitivity.voc_v", "tt", point.voc, simulated["voc_v"],
             spec.limits.row("sensitivity").min),
            ("sensitivity.rin_kohm", "tt", point.resistance / 1e3, simulated["rin_kohm"], None),
            ("sensitivity.cin_ff", "tt", point.capacitance(frequency) * 1e15, simulated["cin_ff"],
             None)]


def print_table(rows, stream=sys.stdout):
    stream.write(f"{'figure':<22}{'corner':<10}{'predicted':>12}{'simulated':>12}{'limit':>10}\n")
    for figure, corner, predicted, simulated, limit in rows:
        bound = "-" if limit is None else f"{limit:.4g}"
        stream.write(f"{figure:<22}{corner:<10}{predicted:>12.4g}{simulated:>12.4g}{bound:>10}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauri_gate",
                                     description="Size the harvester cells and write their netlists.")
    parser.add_argument("spec", help="spec file with the design inputs")
    parser.add_argument("--tables", default="build/gmid", help="folder of the device tables")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--cells", nargs="+", choices=CELLS, default=list(CELLS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="parallel ngspice runs of the rectifier sizing")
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
        if "rectifier" in args.cells:
            size = size_rectifier(spec, args.tables, build, record, args.jobs)
            describe_rectifier(size)
            if not args.no_simulation:
                rows += simulate_rectifier(spec, size, build)
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    except (specmod.SpecError, switch.SizingError, rectifier.RectifierError, gmid.TableError, kit.KitError,
            kit.SimulationError) as error:
        print(f"kauri_gate: {error}", file=sys.stderr)
        return 1
    if rows:
        print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
