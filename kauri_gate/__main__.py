import argparse
import dataclasses
import math
import os
import json
import sys
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

from . import bench, control, gmid, kit, netlist, rectifier, spec as specmod, switch
from .control import supply
from .device import Device, DeviceError

CELLS = ("switch", "rectifier", "control")
BUFFER_CORNERS = ("ss_cold", "fs")
CONTROL_FIGURES = {"quiescent": ["off_nw", "on_nw", "power_nw"], "offset": ["offset_mv"],
                   "delay": ["rise_ns", "fall_ns"],
                   "trip": ["base_rise_ns", "base_fall_ns", "on_error_mv", "off_error_mv", "rise_ns", "fall_ns",
                            "rise_error_ns", "fall_error_ns"],
                   "legs": ["on_trip_mv", "off_trip_mv", "idle_trip_mv"],
                   "gating": ["decision_ok", "settled_ok", "gate_high_min_v", "gate_low_max_v"],
                   "levels": ["rest_v", "closed_v", "trip_v", "swing_v"]}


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
    netlist.write("source", build / "views", spec=source, **source_context(size))
    return size


def source_context(size):
    """Thevenin figures of rectifier and replica from the output resistance of the N + 1 units."""
    return {"rectifier_rout": size.output_resistance * (size.units + 1) / size.units,
            "replica_rout": size.output_resistance * (size.units + 1),
            "rectifier_cap_ff": size.c_om * 1e15, "replica_cap_ff": (size.c_or + size.wiring) * 1e15}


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


def control_bench(name, views, corner, build, tag=""):
    """Figures of one bench, or the reason it printed none."""
    netlists = [views / "control.spice", views / "switch.spice"]
    try:
        return bench.run(f"benches/{name}.sp", netlists, corner, build / "runs" / name / tag / corner.name,
                         CONTROL_FIGURES[name], views=views)
    except kit.SimulationError as error:
        return str(error)


def delay_edges(figures):
    """Rising and falling delay in seconds from the delay bench's figures, or None without them."""
    if not isinstance(figures, dict):
        return None
    return {"rise": figures["rise_ns"] * 1e-9, "fall": figures["fall_ns"] * 1e-9}


def switch_of(record):
    if "switch" not in record:
        raise specmod.SpecError("the control cell is sized after the switch, whose record is missing")
    entry = record["switch"]
    return Device(entry["device"], entry["l_um"], entry["finger_w_um"], entry["fingers"])


def run_many(jobs, tasks):
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(lambda task: task[0](*task[1:]), tasks))


def size_control(spec, tables_dir, build, record, jobs, simulate=True):
    limits = spec.limits
    nmos = load_tables(limits, tables_dir, "sg13_lv_nmos")
    pmos = load_tables(limits, tables_dir, "sg13_lv_pmos")
    switch_device = switch_of(record)
    views = build / "views"
    stored = record.get("control", {}).get("baseline_ns")
    delays = None
    missing = []
    trim = None
    if not simulate and stored:
        # a rebuild without simulation keeps the legs of the stored baseline and their trims
        delays = {name: {edge: value * 1e-9 for edge, value in edges.items()} for name, edges in stored.items()}
        missing = record["control"].get("baseline_missing", [])
        trim = record["control"].get("legs_trimmed")
    buffer = record.get("control", {}).get("second_stage", {}).get("buffer", "geometric_mean")
    if simulate:
        buffer = choose_buffer(spec, nmos, pmos, build, jobs, switch_device, views, record)
    size = control.size_control(spec, nmos, pmos, build / "runs" / "resistors", switch_device, delays=delays,
                                buffer=buffer, trim=trim)
    netlist.write("control", views, spec=spec.path.as_posix(), **size.netlist_context())
    if simulate:
        # legs from the simulated baseline delays of the first netlist
        results = run_many(jobs, [(control_bench, "delay", views, corner, build) for corner in limits.corners])
        delays = {corner.name: delay_edges(figures)
                  for corner, figures in zip(limits.corners, results) if isinstance(figures, dict)}
        missing = [corner.name for corner, figures in zip(limits.corners, results) if not isinstance(figures, dict)]
        if "tt" in missing:
            raise kit.SimulationError(f"the baseline delay bench printed no figure at tt: {results[0]}")
        if missing:
            # a corner too slow for the bench's window sizes the legs as the slowest measured corner
            print(f"control: no baseline delay at {', '.join(missing)}, the legs are sized from the others")
            slowest = {edge: max(values[edge] for values in delays.values()) for edge in ("rise", "fall")}
            delays.update({name: dict(slowest) for name in missing})
        size = control.size_control(spec, nmos, pmos, build / "runs" / "resistors", switch_device, delays=delays,
                                    buffer=buffer)
        netlist.write("control", views, spec=spec.path.as_posix(), **size.netlist_context())
        size, trim = trim_legs(spec, size, nmos, pmos, build, jobs, switch_device, views, delays, buffer)
    write_legs(spec, size, views)
    candidates = record.get("control", {}).get("buffer_candidates")
    record["control"] = size.record()
    if candidates is not None:
        record["control"]["buffer_candidates"] = candidates
    if delays is not None:
        record["control"]["baseline_ns"] = {name: {edge: value * 1e9 for edge, value in edges.items()}
                                            for name, edges in delays.items()}
        record["control"]["baseline_missing"] = missing
    record["control"]["legs_trimmed"] = trim or {}
    return size, nmos, pmos, delays


def write_legs(spec, size, views):
    netlist.write("legs", views, spec=spec.path.as_posix(), early_on_mv=size.legs["early_on"]["held_mv"],
                  early_off_mv=size.legs["early_off"]["held_mv"])


def trim_legs(spec, size, nmos, pmos, build, jobs, switch_device, views, delays, buffer, tries=4):
    """Takes a finger off each leg whose simulated static trip point, plus 3 sigma, passes the
    offset cap at any corner, at most tries times."""
    corners = spec.limits.corners
    trim = {}
    for attempt in range(tries + 1):
        results = run_many(jobs, [(control_bench, "legs", views, corner, build) for corner in corners])
        failed = [corner.name for corner, figures in zip(corners, results) if not isinstance(figures, dict)]
        if failed:
            raise kit.SimulationError(f"the legs bench printed no trip point at {', '.join(failed)}")
        trips = {corner.name: figures for corner, figures in zip(corners, results)}
        over = control.legs_over_cap(trips, size.legs["early_on"]["spread_mv"] * 1e-3)
        if not over:
            return size, trim
        if attempt == tries:
            break
        for leg in over:
            trim[leg] = trim.get(leg, 0) + 1
        print(f"control: {', '.join(over)} over the offset cap with the mismatch spread, one finger off")
        size = control.size_control(spec, nmos, pmos, build / "runs" / "resistors", switch_device, delays=delays,
                                    buffer=buffer, trim=trim)
        netlist.write("control", views, spec=spec.path.as_posix(), **size.netlist_context())
    raise control.ControlError(f"the legs still pass the offset cap after {tries} trims")


def choose_buffer(spec, nmos, pmos, build, jobs, switch_device, views, record):
    """The geometric-mean buffer where its delays meet both limits at the corners that bound the
    edges, else the small buffer, with the geometric-mean figures kept in the record."""
    limits = spec.limits
    names = BUFFER_CORNERS
    tasks, keys = [], []
    for buffer in ("geometric_mean", "small"):
        size = control.size_control(spec, nmos, pmos, build / "runs" / "resistors", switch_device, buffer=buffer)
        folder = build / "buffer" / buffer
        netlist.write("control", folder, spec=spec.path.as_posix(), **size.netlist_context())
        (folder / "switch.spice").write_text((views / "switch.spice").read_text())
        for name in names:
            tasks.append((control_bench, "delay", folder, limits.corner(name), build, f"buffer/{buffer}"))
            keys.append((buffer, name))
    found = {}
    for (buffer, name), figures in zip(keys, run_many(jobs, tasks)):
        found.setdefault(buffer, {})[name] = delay_edges(figures)
    row_limits = {"rise": limits.row("delay_rise").max * 1e-9, "fall": limits.row("delay_fall").max * 1e-9}
    scores = {buffer: control.worst_share(corners, row_limits) for buffer, corners in found.items()}
    record.setdefault("control", {})["buffer_candidates"] = [
        {"buffer": buffer, "score": scores[buffer],
         "delays_ns": {name: (None if value is None else {edge: seconds * 1e9 for edge, seconds in value.items()})
                       for name, value in found[buffer].items()}}
        for buffer in found]
    for buffer, score in scores.items():
        shown = "none" if score is None else f"{score:.2f}"
        edges = ", ".join(f"{name} rise {value['rise'] * 1e9:.0f} ns fall {value['fall'] * 1e9:.0f} ns"
                          if value else f"{name} no figure" for name, value in found[buffer].items())
        print(f"control: {buffer} buffer, worst delay over its limit {shown} ({edges})")
    return control.pick_buffer(scores)


def describe_control(size, stream=sys.stdout):
    reference, inputs, stage = size.reference, size.inputs, size.second_stage
    legs = size.legs
    stream.write(
        f"reference: rppd {reference.rppd_um:g} um and rhigh {reference.rhigh_um:g} um "
        f"({reference.resistance / 1e6:.2f} MOhm), ratio {reference.ratio}, core current "
        f"{reference.current * 1e9:g} nA, spread {min(reference.spread.values()):.2f} to "
        f"{max(reference.spread.values()):.2f}\n"
        f"input stage: follower {inputs['follower'].w_um}/{inputs['follower'].l_um} um at "
        f"{size.units['follower']} units ({size.units['follower_needed_na']:.1f} nA needed at ss_cold for "
        f"{size.units['pair_gate_ff']:.1f} fF), pair {inputs['pair'].w_um}/{inputs['pair'].l_um} um in "
        f"{inputs['pair'].fingers} fingers, load {inputs['load'].w_um}/{inputs['load'].l_um} um, offset sigma "
        f"{inputs['sigma'] * 1e3:.2f} mV, least headroom at {inputs['headroom_corner']}\n"
        f"second stage: {stage['w_um']} um in {stage['fingers']} fingers with its well on its gate and a "
        f"{stage['sink_units']}-unit sink, {stage['buffer'].replace('_', ' ')} buffer, NMOS "
        f"{size.devices['buffer_nmos'].w_um}/{size.devices['buffer_nmos'].l_um} um and PMOS "
        f"{size.devices['buffer_pmos'].w_um}/{size.devices['buffer_pmos'].l_um} um\n"
        f"first-stage clamps: rest {min(v['spacing_open_v'] for v in stage['levels'].values()) * 1e3:.0f} to "
        f"{max(v['spacing_open_v'] for v in stage['levels'].values()) * 1e3:.0f} mV above the trip level and "
        f"low level {min(v['spacing_closed_v'] for v in stage['levels'].values()) * 1e3:.0f} to "
        f"{max(v['spacing_closed_v'] for v in stage['levels'].values()) * 1e3:.0f} mV below it over the "
        f"corners, closest at {stage['closest_corner']}\n"
        f"follower clip: {size.devices['clip'].fingers} fingers of {size.devices['clip'].finger_w_um}/"
        f"{size.devices['clip'].l_um} um, gap {min(size.units['clip_gap_mv'].values()):.1f} to "
        f"{max(size.units['clip_gap_mv'].values()):.1f} mV over the corners\n")
    for name, leg in legs.items():
        offsets, wanted, share = leg["offset_mv"], leg["wanted_mv"], leg["share"]
        trimmed = f", {leg['trimmed']} trimmed after the legs bench" if leg["trimmed"] else ""
        stream.write(f"{name}: {leg['side']} side, {leg['fingers']} fingers of {control.LEG_FINGER.w_um}/"
                     f"{control.LEG_FINGER.l_um} um{trimmed}, finger share {min(share.values()):.2f} to "
                     f"{max(share.values()):.2f}, offset {min(offsets.values()):.1f} to {max(offsets.values()):.1f} mV "
                     f"(tt {leg['held_mv']:.1f}, worst at {leg['worst_corner']} in a {leg['room_mv']:.1f} mV room), "
                     f"wanted {min(wanted.values()):.0f} to {max(wanted.values()):.0f} mV, uncompensated up to "
                     f"{max(leg['uncompensated_ns'].values()):.1f} ns\n")
    stream.write(f"rc filter: {size.filter['tau_ns']:.0f} ns ({size.filter['resistance_mohm']:.2f} MOhm rhigh, "
                 f"{size.filter['capacitance_ff']:.1f} fF), allowed {size.rc_bounds[0] * 1e9:.0f} to "
                 f"{size.rc_bounds[1] * 1e9:.0f} ns\n")


def supply_floor(limits, views, build, jobs):
    """Lowest supply of each corner from which the gating bench's decisions after the first are
    correct, since the first follows the supply ramp that the supply-good detector covers."""
    tasks = [(control_bench, "gating", views, dataclasses.replace(corner, vdd=vdd), build, f"sweep/{vdd:.2f}")
             for corner in limits.corners for vdd in supply.SWEEP_V]
    decisions = {}
    for task, figures in zip(tasks, run_many(jobs, tasks)):
        corner = task[3]
        if not isinstance(figures, dict):
            raise kit.SimulationError(f"gating sweep at {corner.name}, {corner.vdd:g} V: {figures}")
        decisions.setdefault(corner.name, {})[corner.vdd] = int(figures["settled_ok"])
    return supply.lowest_supply(decisions)


def simulate_control(spec, size, nmos, pmos, delays, build, jobs, switch):
    limits = spec.limits
    views = build / "views"
    slopes = {"rise": spec["slopes.rise"], "fall": spec["slopes.fall"]}
    rows = []
    typical = limits.corner("tt")
    current = control.simulate_reference((views / "control.spice").resolve(), typical,
                                         bench.corner_header(typical).splitlines(),
                                         build / "runs" / "reference" / "tt")
    predicted = control.reference_current(size.reference.slope["tt"], typical.temp, size.reference.ratio,
                                          size.reference.resistance)
    rows.append(("reference.unit_na", "tt", predicted * 1e9, current * 1e9, None))

    tasks = [(control_bench, name, views, corner, build) for name in ("quiescent", "delay", "trip", "levels", "legs")
             for corner in limits.corners]
    tasks.append((control_bench, "offset", views, typical, build))
    gating_row = limits.row("gating_yield")
    gating_corners = [limits.corner(name) for name in gating_row.corners]
    tasks += [(control_bench, "gating", views, corner, build) for corner in gating_corners]
    results = run_many(jobs, tasks)
    found = {(task[1], task[3].name): figures for task, figures in zip(tasks, results)}

    def figure(bench_name, corner_name, name):
        figures = found[bench_name, corner_name]
        return figures[name] if isinstance(figures, dict) else math.nan
    power_row = limits.row("quiescent_power").max
    for corner in limits.corners:
        name = corner.name
        rows.append(("quiescent.power_nw", name, size.power[name] * 1e9, figure("quiescent", name, "power_nw"),
                     power_row))
    unit = size.units["unit_na"]["tt"] * 1e-9
    rows.append(("offset.offset_mv", "tt", control.follower_offset(
        nmos["tt"], typical, size.inputs["follower"], size.inputs["follower_load"], size.units["follower"] * unit,
        size.units["follower_load"] * unit) * 1e3,
        figure("offset", "tt", "offset_mv"), limits.row("offset").max))
    for corner in limits.corners:
        predicted = size.second_stage["levels"][corner.name]
        for quantity, key in (("rest_v", "rest_v"), ("closed_v", "closed_v"), ("trip_v", "trip_v")):
            rows.append((f"levels.{quantity}", corner.name, predicted[key], figure("levels", corner.name, quantity),
                         None))
        rows.append(("levels.swing_v", corner.name, predicted["rest_v"] - predicted["closed_v"],
                     figure("levels", corner.name, "swing_v"), None))
    # one run without mismatch, so a correct decision is 1
    for corner in gating_corners:
        rows.append(("gating.decision_ok", corner.name, 1.0, figure("gating", corner.name, "decision_ok"),
                     gating_row.min))
    for corner in limits.corners:
        name = corner.name
        estimate = control.estimate_delays(size, nmos, pmos, corner, slopes, switch)
        rows.append(("delay.rise_ns", name, estimate["rise"] * 1e9, figure("delay", name, "rise_ns"),
                     limits.row("delay_rise").max))
        rows.append(("delay.fall_ns", name, estimate["fall"] * 1e9, figure("delay", name, "fall_ns"),
                     limits.row("delay_fall").max))
    for corner in limits.corners:
        name = corner.name
        for quantity, leg, sign in (("on_trip_mv", "early_on", -1), ("off_trip_mv", "early_off", 1)):
            rows.append((f"legs.{quantity}", name, sign * size.legs[leg]["offset_mv"][name],
                         figure("legs", name, quantity), None))
        rows.append(("legs.idle_trip_mv", name, control.follower_offset(
            nmos[name], corner, size.inputs["follower"], size.inputs["follower_load"],
            size.units["follower"] * size.units["unit_na"][name] * 1e-9,
            size.units["follower_load"] * size.units["unit_na"][name] * 1e-9) * 1e3,
            figure("legs", name, "idle_trip_mv"), None))
    floor = supply_floor(limits, views, build, jobs)
    print("control: lowest working supply (gating sweep, decisions after the first) "
          + ", ".join(f"{name} {value:.2f} V" for name, value in floor.items()))
    errors = {}
    for corner in limits.corners:
        name = corner.name
        trip = control.compensated(size, delays[name], slopes, control.CLAMP_V - corner.vdd, name)
        for quantity in ("on_error_mv", "off_error_mv", "rise_ns", "fall_ns"):
            rows.append((f"trip.{quantity}", name, trip[quantity], figure("trip", name, quantity), None))
        for edge in ("rise", "fall"):
            quantity = f"{edge}_error_ns"
            simulated = figure("trip", name, quantity)
            errors.setdefault(edge, {})[name] = simulated
            rows.append((f"trip.{quantity}", name, 0.0, simulated, control.COMPENSATION_TOLERANCE_NS[edge]))
    for edge, values in errors.items():
        worst, error = control.worst_compensation(values, control.COMPENSATION_TOLERANCE_NS[edge])
        state = "within" if abs(error) <= control.COMPENSATION_TOLERANCE_NS[edge] else "outside"
        print(f"control: compensated {edge} against its prediction, worst {error:+.1f} ns at {worst}, {state} "
              f"the {control.COMPENSATION_TOLERANCE_NS[edge]:g} ns tolerance")
    return rows


def print_table(rows, stream=sys.stdout):
    stream.write(f"{'figure':<22}{'corner':<10}{'predicted':>12}{'simulated':>12}{'limit':>10}\n")
    for figure, corner, predicted, simulated, limit in rows:
        bound = "-" if limit is None else f"{limit:.4g}"
        shown = "none" if math.isnan(simulated) else f"{simulated:.4g}"
        stream.write(f"{figure:<22}{corner:<10}{predicted:>12.4g}{shown:>12}{bound:>10}\n")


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
        if "control" in args.cells:
            size, nmos, pmos, delays = size_control(spec, args.tables, build, record, args.jobs,
                                                    simulate=not args.no_simulation)
            describe_control(size)
            if not args.no_simulation:
                rows += simulate_control(spec, size, nmos, pmos, delays, build, args.jobs, switch_of(record))
        record_path.parent.mkdir(parents=True, exist_ok=True)
        record_path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    except (specmod.SpecError, switch.SizingError, rectifier.RectifierError, control.ControlError, DeviceError,
            gmid.TableError, kit.KitError, kit.SimulationError) as error:
        print(f"kauri_gate: {error}", file=sys.stderr)
        return 1
    if rows:
        print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
