import math
import re
from dataclasses import dataclass

from .. import kit as kitmod
from ..device import GRID_UM, Device
from ..rectifier import mim_capacitance

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
HEADROOM_UT = 4.0
POWER_SIZING_MAX = 225e-9
OFFSET_CAP = 60e-3
# bounds of the compensated-delay project rows in the sign-off configuration; the built legs missed
# their predictions by -5.2 to -1.9 ns (rise) and -30.0 to +8.5 ns (fall) in the sign-off run of
# 2026-12-24, and in the tool's trip-bench runs of the five-finger sizing (2026-12-23) a reversed
# early-on leg by +28.9 to +37.0 ns and a reversed early-off leg by +82.1 to +114.4 ns
COMPENSATION_TOLERANCE_NS = {"rise": 10.0, "fall": 60.0}
SIGMAS = 3.0
PAPER_PAIRS = ((13e-9, 3.5e6, 45.5e-3), (27e-9, 0.6e6, 16.2e-3))
RESISTORS = ("rppd", "rhigh")
RESISTOR_WIDTH_UM = 0.5
SERIES_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
FILTER_SIDE_UM = 7.0


class ControlError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


# mismatch

def pelgrom(kit=kitmod.KIT):
    """Threshold mismatch coefficient of each device in V m, read from the kit's mismatch file."""
    path = kitmod.kit_dir(kit) / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise ControlError(f"mismatch file {path} is missing")
    text = path.read_text()
    coefficients = {}
    for device, name in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        found = re.search(rf"^\.param\s+sg13g2_lv_{name}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not found:
            raise ControlError(f"{path}: no threshold mismatch parameter for {device}")
        # the kit divides by sqrt(w l) in square micrometres
        coefficients[device] = float(found[1]) * 1e-6
    return coefficients


def pair_sigma(avt, mos):
    """Sigma of the threshold difference of two equal devices."""
    if avt <= 0:
        raise ControlError(f"mismatch coefficient {avt!r} must be positive")
    return math.sqrt(2.0) * avt / math.sqrt(mos.area_um2 * 1e-12)


def offset_sigma(avt, pair, follower, load, load_gain, follower_gain, load_follower=None):
    """Input offset sigma at vrep: followers in full, pair and loads through the follower gain.
    The vload follower may be smaller than the vrep follower."""
    if not 0 < follower_gain <= 1:
        raise ControlError(f"follower gain {follower_gain!r} must lie in (0, 1]")
    if load_gain < 0:
        raise ControlError(f"load gm ratio {load_gain!r} must not be negative")
    at_pair = math.hypot(pair_sigma(avt["sg13_lv_nmos"], pair),
                         pair_sigma(avt["sg13_lv_pmos"], load) * load_gain)
    other = follower if load_follower is None else load_follower
    followers = math.hypot(pair_sigma(avt["sg13_lv_nmos"], follower),
                           pair_sigma(avt["sg13_lv_nmos"], other)) / math.sqrt(2.0)
    return math.hypot(followers, at_pair / follower_gain)


# headroom

def _settle(function, start, count=40):
    value = start
    for _ in range(count):
        value = function(value)
    return value


def source_level(table, gate, drain, current, mos):
    """Source voltage of an NMOS carrying current, its body at 0 V."""
    def step(source):
        source = min(max(source, 0.0), 0.6)
        vgs = table.vgs_for("id", current, vds=max(drain - source, 0.05), vsb=source,
                            l=mos.l_um * 1e-6, finger_w=mos.finger_w_um * 1e-6, fingers=mos.fingers)
        return gate - vgs
    return _settle(step, gate / 2)


def diode_drop(table, current, mos):
    """Source-gate voltage of a diode-connected PMOS."""
    def step(vsg):
        return table.vgs_for("id", current, vds=min(max(vsg, 0.05), 0.7), vsb=0.0,
                             l=mos.l_um * 1e-6, finger_w=mos.finger_w_um * 1e-6, fingers=mos.fingers)
    return _settle(step, 0.3)


@dataclass
class Headroom:
    follower_v: float
    tail_v: float
    drain_v: float
    pair_vds: float
    bound: float

    @property
    def margin(self):
        return self.pair_vds - self.bound


def headroom(nmos, pmos, corner, follower, pair, load, follower_current, tail_current):
    vdd = corner.vdd
    follower_v = source_level(nmos, vdd, vdd, follower_current, follower)
    drain_v = vdd - diode_drop(pmos, tail_current / 2, load)
    tail_v = source_level(nmos, follower_v, drain_v, tail_current / 2, pair)
    return Headroom(follower_v, tail_v, drain_v, drain_v - tail_v,
                    HEADROOM_UT * thermal_voltage(corner.temp))


def check_headroom(points):
    """points: corner name to Headroom. Refuses a pair with less than 4 UT of drain-source voltage."""
    if not points:
        raise ControlError("no corner given for the headroom check")
    for name, point in points.items():
        if point.pair_vds < point.bound:
            raise ControlError(f"input pair has {point.pair_vds * 1e3:.1f} mV of drain-source voltage at "
                               f"{name}, under 4 UT ({point.bound * 1e3:.1f} mV)")
    return min(points, key=lambda name: points[name].margin)


# power

def power_sum(branches, leakage, supply, limit=POWER_SIZING_MAX):
    """branches: name to {corner: current}; leakage and supply: {corner: value}. Returns totals and the worst corner."""
    corners = list(supply)
    if not corners:
        raise ControlError("no corner given for the power sum")
    totals = {}
    for corner in corners:
        current = leakage.get(corner)
        if current is None:
            raise ControlError(f"no leakage figure at {corner}")
        for name, values in branches.items():
            if corner not in values:
                raise ControlError(f"branch '{name}' has no current at {corner}")
            if values[corner] < 0:
                raise ControlError(f"branch '{name}' has a negative current at {corner}")
            current += values[corner]
        totals[corner] = current * supply[corner]
    worst = max(totals, key=totals.get)
    if totals[worst] > limit:
        raise ControlError(f"control power {totals[worst] * 1e9:.1f} nW at {worst} is above the "
                           f"{limit * 1e9:g} nW sizing bound")
    return totals, worst


# reference

def slope_factor(table, current, mos, vds, temp_c):
    vgs = table.vgs_for("id", current, vds=vds, l=mos.l_um * 1e-6, finger_w=mos.finger_w_um * 1e-6,
                        fingers=mos.fingers)
    gm_id = table.lookup("gm_id", vgs=vgs, vds=vds, l=mos.l_um * 1e-6, finger_w=mos.finger_w_um * 1e-6)
    return 1.0 / (gm_id * thermal_voltage(temp_c))


def reference_current(n, temp_c, ratio, resistance):
    if ratio <= 1 or resistance <= 0:
        raise ControlError(f"beta multiplier needs a ratio above 1 and a positive resistor, got {ratio}, {resistance}")
    return n * thermal_voltage(temp_c) * math.log(ratio) / resistance


def resistor_deck(corner, length_um):
    lines = [f"* resistors at {corner.name}",
             f".lib cornerRES.lib res_{corner.res}",
             f".temp {corner.temp:g}"]
    for index, kind in enumerate(RESISTORS):
        lines += [f"v{index} top{index} 0 0.1",
                  f"x{index} top{index} 0 0 {kind} w={RESISTOR_WIDTH_UM}u l={length_um}u b=0"]
    lines += [".control", "op"]
    lines += [f"print -0.1 / i(v{index})" for index in range(len(RESISTORS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_values(corners, run_dir, length_um=100.0):
    """Resistance of each kit resistor of one geometry at each corner, from the kit's models."""
    values = {kind: {} for kind in RESISTORS}
    for corner in corners:
        output = kitmod.run_ngspice(resistor_deck(corner, length_um), f"{run_dir}/{corner.name}",
                                    name="resistors.sp")
        found = re.findall(r"^-0\.1 / i\(v(\d)\)\s*=\s*([-+0-9.eE]+)", output, re.M)
        if len(found) != len(RESISTORS):
            raise kitmod.SimulationError(f"resistor run at {corner.name} printed {len(found)} of "
                                         f"{len(RESISTORS)} values")
        for index, value in found:
            values[RESISTORS[int(index)]][corner.name] = float(value)
    return values


def current_spread(shares, values, slope, temps, typical="tt"):
    """Relative current of a beta multiplier at each corner for a series resistor with the given
    share of rhigh at the typical corner."""
    spreads = {}
    for share in shares:
        relative = {}
        for corner in temps:
            resistance = ((1 - share) * values["rppd"][corner] / values["rppd"][typical]
                          + share * values["rhigh"][corner] / values["rhigh"][typical])
            relative[corner] = slope[corner] * thermal_voltage(temps[corner]) / resistance
        base = relative[typical]
        spreads[share] = {corner: value / base for corner, value in relative.items()}
    return spreads


def choose_resistor(spreads):
    """Share of rhigh with the smallest ratio of highest to lowest current."""
    if not spreads:
        raise ControlError("no resistor option to choose from")
    def ratio(share):
        values = spreads[share].values()
        return max(values) / min(values)
    return min(spreads, key=ratio)


# second stage and buffer

def geometric_buffer(stage, switch, pmos_l_um=None):
    """Inverter whose NMOS and PMOS each have the geometric mean of the second-stage and switch widths."""
    if stage.w_um <= 0 or switch.w_um <= 0:
        raise ControlError("the buffer needs positive second-stage and switch widths")
    width = max(0.3, round(math.sqrt(stage.w_um * switch.w_um) / GRID_UM) * GRID_UM)
    fingers = max(1, math.ceil(width / 4.0 - 1e-9))
    finger = round(width / fingers / GRID_UM) * GRID_UM
    return {"buffer_nmos": Device("sg13_lv_nmos", BUFFER_L_UM, finger, fingers),
            "buffer_pmos": Device("sg13_lv_pmos", pmos_l_um or GEOMETRIC_PMOS_L_UM, finger, fingers)}


def stage_candidates(sinks):
    """Second-stage sinks to simulate, each with the fingers that put the stage at the trip
    replica's current density."""
    if not sinks or min(sinks) < 1:
        raise ControlError(f"second-stage sinks {sinks!r} must be one unit or more")
    return [(sink, sink * STAGE_FINGERS_PER_UNIT) for sink in sorted(set(sinks))]


# proteresis

def compensating_offset(delay, slope):
    if delay < 0 or slope <= 0:
        raise ControlError(f"delay {delay!r} and slope {slope!r} must be a delay and a positive slope")
    return delay * slope


def leg_sides(output_high_above=True, inversions=1, switch_closes_low=True):
    """Mirror device each leg extends, from the chain comparator output -> inverters -> switch gate.
    The output rises as the first stage falls, which an extended diode device brings about at a
    lower vrep, so the leg that speeds the closing decision extends the diode device when the
    closing level of the output is high."""
    if inversions < 0 or int(inversions) != inversions:
        raise ControlError(f"inversion count {inversions!r} must be a whole number")
    gate_low_above = output_high_above == (inversions % 2 == 1)
    if gate_low_above != switch_closes_low:
        raise ControlError("this chain opens the switch while vrep is above vload")
    closing_level_high = output_high_above
    toward_close = "diode" if closing_level_high else "output"
    toward_open = "output" if closing_level_high else "diode"
    return {"early_on": toward_close, "early_off": toward_open}


def pair_ratio(table, delta, vgs, vds, vsb, mos):
    """Large-signal current ratio of the pair, less one, at an input difference delta about its
    balanced gate-source voltage: the mirror extension that balances it."""
    geometry = dict(vds=vds, vsb=vsb, l=mos.l_um * 1e-6, finger_w=mos.finger_w_um * 1e-6, fingers=mos.fingers)
    high = table.lookup("id", vgs=vgs + delta / 2, **geometry)
    low = table.lookup("id", vgs=vgs - delta / 2, **geometry)
    return high / low - 1.0


def leg_offset(table, extension, shift, direction, vgs, vds, vsb, mos, most=0.2, steps=50):
    """Offset of vrep from vload, signed by direction (+1 above vload), at which the pair's current
    ratio is one plus the extension. shift(x) is the pair's input difference at vrep = vload + x."""
    if not extension > 0:
        raise ControlError(f"leg extension {extension!r} must be positive")
    if direction not in (1, -1):
        raise ControlError(f"leg direction {direction!r} must be +1 or -1")

    def excess(size):
        return pair_ratio(table, direction * shift(direction * size), vgs, vds, vsb, mos) - extension
    low, high = 0.0, most
    if excess(high) < 0:
        raise ControlError(f"leg extension {extension:.2f} needs more than {most * 1e3:g} mV of offset")
    if excess(low) >= 0:
        return 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return direction * (low + high) / 2


def follower_shift(table, corner, follower, load_follower, clip_rep, clip, currents):
    """Pair input difference as a function of vrep - vload: each follower's output with its drain
    on its clip node, so the vrep follower's gain falls as vrep rises towards its clip.
    currents: vrep follower, its clip sink and vload follower."""
    rep_current, sink_current, load_current = currents
    vdd = corner.vdd
    clip_rep_v = source_level(table, vdd, vdd, rep_current + sink_current, clip_rep)
    clip_v = source_level(table, vdd, vdd, load_current, clip)
    shifted_load = source_level(table, vdd, clip_v, load_current, load_follower)

    def shift(offset):
        return source_level(table, vdd + offset, clip_rep_v, rep_current, follower) - shifted_load
    return shift


def finger_share(table, leg, load, vsg):
    """Current of one leg finger over one mirror finger at the mirror's gate voltage, both with the
    well on the source, each at its own geometry."""
    def finger(mos):
        return table.lookup("id", vgs=vsg, vds=vsg, vsb=0.0, l=mos.l_um * 1e-6,
                            finger_w=mos.finger_w_um * 1e-6, fingers=1)
    return finger(leg) / finger(load)


def leg_fingers(offsets_for, wanted, room, most=64):
    """Most leg fingers whose offset stays within the room and within the wanted offset at every
    corner, with the offsets at that count. offsets_for(n) gives the offset at each corner."""
    if room <= 0:
        raise ControlError(f"no room for a leg offset ({room * 1e3:.1f} mV)")
    chosen = None
    for count in range(1, most + 1):
        offsets = offsets_for(count)
        if set(offsets) != set(wanted):
            raise ControlError(f"leg offsets at {sorted(offsets)} do not match the corners {sorted(wanted)}")
        if max(offsets.values()) > room or any(offsets[name] > wanted[name] for name in offsets):
            break
        chosen = (count, offsets)
    if chosen is None:
        worst = max(offsets_for(1).items(), key=lambda item: item[1])
        raise ControlError(f"one leg finger already gives {worst[1] * 1e3:.1f} mV at {worst[0]}, "
                           f"over the {room * 1e3:.1f} mV room")
    return chosen


# rc filter

def rc_filter(early_on_offset, fall_slope, burst_width, capacitor_side_um=FILTER_SIDE_UM, margin=1.2):
    low = 1.5 * early_on_offset / fall_slope
    high = burst_width / 3
    if low > high:
        raise ControlError(f"RC filter needs at least {low * 1e9:.0f} ns but a third of the burst is "
                           f"{high * 1e9:.0f} ns")
    tau = min(low * margin, high)
    capacitance = mim_capacitance(capacitor_side_um, capacitor_side_um)
    return tau, capacitance, tau / capacitance, low, high


@dataclass
class Reference:
    unit: Device
    ratio: int
    current: float
    share: float
    resistance: float
    rppd_um: float
    rhigh_um: float
    slope: dict
    spread: dict
    options: dict
    per_um: dict

    def record(self):
        return {"unit": self.unit.record(), "ratio": self.ratio, "current": self.current,
                "share": self.share, "resistance": self.resistance, "rppd_um": self.rppd_um,
                "rhigh_um": self.rhigh_um, "slope": self.slope, "spread": self.spread,
                "options": self.options}

    def at(self, corner):
        return self.current * self.spread[corner]


def size_reference(corners, nmos_tables, unit, ratio, current, run_dir, sample_um=100.0):
    """Beta multiplier: resistor mix with the smallest current spread, then its length for the
    unit current at the typical corner."""
    temps = {corner.name: corner.temp for corner in corners}
    if "tt" not in temps:
        raise ControlError("the reference needs the typical corner tt")
    slope = {name: slope_factor(nmos_tables[name], current, unit, 0.2, temp) for name, temp in temps.items()}
    values = resistor_values(corners, run_dir, sample_um)
    spreads = current_spread(SERIES_SHARES, values, slope, temps)
    share = choose_resistor(spreads)
    resistance = reference_current(slope["tt"], temps["tt"], ratio, 1.0) / current
    per_um = {kind: values[kind]["tt"] / sample_um for kind in RESISTORS}
    rppd_um = round((1 - share) * resistance / per_um["rppd"], 1)
    rhigh_um = round(share * resistance / per_um["rhigh"], 1)
    options = {share_option: max(spread.values()) / min(spread.values())
               for share_option, spread in spreads.items()}
    return Reference(unit=unit, ratio=ratio, current=current, share=share, resistance=resistance,
                     rppd_um=rppd_um, rhigh_um=rhigh_um, slope=slope, spread=spreads[share], options=options,
                     per_um=per_um)


# control cell

UNIT = Device("sg13_lv_nmos", 5.0, 1.0, 1)
BIAS_UNIT = Device("sg13_lv_nmos", 10.0, 0.3, 1)
REFERENCE_RATIO = 4
REFERENCE_PMOS = Device("sg13_lv_pmos", 4.0, 1.0, 1)
STARTUP_INJECT = Device("sg13_lv_nmos", 1.0, 0.3, 1)
STARTUP_PULLUP = Device("sg13_lv_pmos", 5.0, 0.3, 1)
STARTUP_BIAS = Device("sg13_lv_nmos", 1.0, 0.3, 1)
LEG_SWITCH = Device("sg13_lv_pmos", 0.13, 0.3, 1)
# devices that are off on the diode node and first: a 0.13 um PMOS leaks about 1.7 nA per um there
# at ff_hot, which moved the offset by 3.3 mV, so these sit at 0.5 um
LEG_DRAIN_SWITCH = Device("sg13_lv_pmos", 0.5, 0.3, 1)
LEG_PASS_PMOS = Device("sg13_lv_pmos", 0.5, 0.3, 1)
LEG_PASS_NMOS = Device("sg13_lv_nmos", 0.13, 1.0, 1)
LEG_FINGER = Device("sg13_lv_pmos", 0.5, 0.5, 1)
# instance names of each leg: fingers, drain switch, gate pull-up, pass PMOS, pass NMOS
LEG_NAMES = {"early_on": ("XE1", "XE10", "XE3", "XE2", "XE8"), "early_off": ("XE4", "XE5", "XE7", "XE6", "XE9")}
CLIPS = tuple(Device("sg13_lv_nmos", 1.0, 1.0, fingers) for fingers in (5, 10, 20, 40))
CLIP_GAP_UT = 2.5
CLIP_SIDE_UM = 8.0
CLIP_SINK_UNITS = 1
LOGIC_PMOS = Device("sg13_lv_pmos", 0.5, 0.3, 1)
# a longer NMOS leaks more in this kit
LOGIC_NMOS = Device("sg13_lv_nmos", 0.13, 0.3, 1)
STAGE_FINGER_UM = 0.3
STAGE_L_UM = 0.2
STAGE_FINGERS_PER_UNIT = 2
DEFAULT_SINK_UNITS = 2
BUFFER_L_UM = 0.13
GEOMETRIC_PMOS_L_UM = 0.3
SMALL_BUFFER = {"buffer_nmos": Device("sg13_lv_nmos", BUFFER_L_UM, 0.3, 1),
                "buffer_pmos": Device("sg13_lv_pmos", GEOMETRIC_PMOS_L_UM, 0.3, 1)}
# first-stage clamps and their trip replica
# the injection source sits within tens of millivolts of vload at sf and ff_hot and loses up to
# half its current there, so it carries only a tenth of a unit beside two replica fingers
INJECTION = Device("sg13_lv_pmos", 12.0, 0.3, 1)
REPLICA_FINGERS = 2
CLAMP = Device("sg13_lv_pmos", 0.5, 0.3, 1)
CLAMP_COPY = Device("sg13_lv_pmos", 0.5, 4.0, 1)
LOW_CLAMP = Device("sg13_lv_nmos", 0.5, 0.3, 1)
LOW_COPY = Device("sg13_lv_nmos", 1.0, 0.3, 1)
# reference copy into the first-stage output: it returns the open-state clamp's current at the trip
# level and the pair's drain-voltage offset, and costs no supply current, because the tail carries it
OFFSET_TRIM = Device("sg13_lv_pmos", 6.0, 0.3, 1)
SPACING = (0.05, 0.15)
CLOSED_OVERDRIVE = 0.1
SINK_VDS = 0.3
# the vload follower runs at the vrep follower's current density; at one unit 40 samples read 17 mV
# of offset at 3 sigma against the 15 mV limit, at two units 14 mV
LOAD_FOLLOWER_UNITS = 2
FOLLOWER_FINGERS = (Device("sg13_lv_nmos", 5.0, 0.3, 1), Device("sg13_lv_nmos", 10.0, 0.3, 1),
                    Device("sg13_lv_nmos", 5.0, 1.0, 1))
PAIRS = (Device("sg13_lv_nmos", 2.0, 1.0, 2), Device("sg13_lv_nmos", 4.0, 1.0, 2),
         Device("sg13_lv_nmos", 4.0, 1.0, 4))
LOADS = (Device("sg13_lv_pmos", 1.0, 1.0, 2), Device("sg13_lv_pmos", 1.0, 1.0, 4), Device("sg13_lv_pmos", 2.0, 1.0, 4))
OFFSET_BUDGET = 12e-3
WIRING_F = 5e-15
KICK_SIDE_UM = 2.5
CLAMP_V = 1.32
UNIT_CURRENT = 10e-9
CORE_CURRENT = 10e-9
LOGIC_GATES = 7


def follower_gain(table, vload, current, follower):
    source = source_level(table, vload, vload, current, follower)
    point = dict(vgs=vload - source, vds=vload - source, vsb=source, l=follower.l_um * 1e-6,
                 finger_w=follower.finger_w_um * 1e-6, fingers=follower.fingers)
    gm = table.lookup("gm", **point)
    return gm / (gm + table.lookup("gmb", **point) + table.lookup("gds", **point))


def pair_point(nmos, pmos, corner, follower, pair, load, follower_current, tail_current):
    level = headroom(nmos, pmos, corner, follower, pair, load, follower_current, tail_current)
    return dict(vgs=level.follower_v - level.tail_v, vds=level.pair_vds, vsb=level.tail_v), level


def input_stage(corners, nmos, pmos, avt, follower_units, tail_current, budget=OFFSET_BUDGET):
    """Smallest follower, pair and load whose offset fits the budget with headroom at every corner.
    Each follower has one finger per sink unit, so both run at one current density."""
    typical = next(corner for corner in corners if corner.name == "tt")
    if follower_units < LOAD_FOLLOWER_UNITS:
        raise ControlError(f"follower sink of {follower_units!r} units")
    tried = []
    # the pair and load gates load the fast nodes, the follower gate is bootstrapped
    options = sorted(((f, p, l) for f in FOLLOWER_FINGERS for p in PAIRS for l in LOADS),
                     key=lambda option: (option[1].area_um2 + option[2].area_um2, option[0].area_um2))
    for finger, pair, load in options:
        if pair.fingers < 2:
            raise ControlError(f"each pair device needs at least two fingers, got {pair.fingers}")
        follower, load_follower = finger.times(follower_units), finger.times(LOAD_FOLLOWER_UNITS)
        load_current = LOAD_FOLLOWER_UNITS * UNIT_CURRENT
        point, _ = pair_point(nmos["tt"], pmos["tt"], typical, load_follower, pair, load, load_current,
                              tail_current)
        gain = follower_gain(nmos["tt"], typical.vdd, load_current, load_follower)
        gm_pair = nmos["tt"].lookup("gm", l=pair.l_um * 1e-6, finger_w=pair.finger_w_um * 1e-6,
                                    fingers=pair.fingers, **point)
        vsg = diode_drop(pmos["tt"], tail_current / 2, load)
        gm_load = pmos["tt"].lookup("gm", vgs=vsg, vds=vsg, l=load.l_um * 1e-6,
                                    finger_w=load.finger_w_um * 1e-6, fingers=load.fingers)
        sigma = offset_sigma(avt, pair, follower, load, gm_load / gm_pair, gain, load_follower)
        if SIGMAS * sigma > budget:
            tried.append(f"{pair.w_um}/{pair.l_um} pair: 3 sigma {SIGMAS * sigma * 1e3:.1f} mV")
            continue
        points = {corner.name: headroom(nmos[corner.name], pmos[corner.name], corner, load_follower, pair, load,
                                        load_current, tail_current) for corner in corners}
        try:
            worst = check_headroom(points)
        except ControlError as error:
            tried.append(str(error))
            continue
        return dict(follower=follower, follower_load=load_follower, pair=pair, load=load, sigma=sigma,
                    follower_gain=gain, load_gain=gm_load / gm_pair, headroom=points, headroom_corner=worst,
                    point=point)
    raise ControlError("no follower, pair and load meet the offset budget with headroom: " + "; ".join(tried[-3:]))


def follower_offset(table, corner, follower, load_follower, follower_current, load_current):
    """Systematic offset at vrep from the two followers: the difference of their gate-source
    voltages at balance, each at its own sink."""
    if min(follower_current, load_current) <= 0:
        raise ControlError("follower offset needs positive follower currents")
    rep = source_level(table, corner.vdd, corner.vdd, follower_current, follower)
    load = source_level(table, corner.vdd, corner.vdd, load_current, load_follower)
    return load - rep


def steered_gate(nmos_ss, clip_v, pair, tail_current):
    """Gate capacitance of the vrep-side pair device with vrep held far above vload: the follower
    output sits at its clip node and the device carries the whole tail with its drain near the tail."""
    tail = source_level(nmos_ss, clip_v, clip_v, tail_current, pair)
    return nmos_ss.lookup("cgg", vgs=clip_v - tail, vds=0.05, vsb=tail, l=pair.l_um * 1e-6,
                          finger_w=pair.finger_w_um * 1e-6, fingers=pair.fingers)


def stage_vsg(table, current, mos, body_on_gate=True):
    """Source-gate voltage of a PMOS carrying current. With its well on its gate the body is
    forward-biased by that same voltage."""
    def step(vsg):
        vsg = min(max(vsg, 0.05), 0.6)
        return table.vgs_for("id", current, vds=vsg, vsb=-vsg if body_on_gate else 0.0,
                             l=mos.l_um * 1e-6, finger_w=mos.finger_w_um * 1e-6, fingers=mos.fingers)
    return _settle(step, 0.3)


def closed_clamp_current(tail_current, trim_current, differential, n, temp_c):
    """Current of the closed-state clamp: the vrep-side pair current less the mirror's copy of the
    vload-side current and the trim. The pair splits by its weak-inversion law at the differential
    that reaches its gates."""
    if tail_current <= 0 or trim_current < 0 or n <= 0:
        raise ControlError(f"closed-state clamp current needs a positive tail and slope factor and a trim of "
                           f"at least zero, got {tail_current!r}, {n!r} and {trim_current!r}")
    share = 1.0 / (1.0 + math.exp(differential / (n * thermal_voltage(temp_c))))
    current = tail_current * (1.0 - 2.0 * share) - trim_current
    if current <= 0:
        raise ControlError(f"the closed-state clamp carries no current at {differential * 1e3:.1f} mV across the pair")
    return current


def clamp_levels(nmos, pmos, corner, stage_finger, replica_current, unit_current, injection_current,
                 tail_current, clamp=CLAMP, clamp_copy=CLAMP_COPY, low_clamp=LOW_CLAMP, low_copy=LOW_COPY,
                 closed_current=None):
    """First-stage levels set by the trip replica: the trip level, where the replica fingers carry the
    replica current with their well on their gate, the rest level while the switch is open, where the
    clamp carries half the tail into the tail node, and the low level while the switch is closed,
    where the low clamp carries closed_current (the tail where none is given). The open-state clamp
    and its copy have their wells on their sources, so both are read at zero body bias."""
    closed_current = tail_current if closed_current is None else closed_current
    if min(replica_current, unit_current, injection_current, tail_current, closed_current) <= 0:
        raise ControlError("clamp levels need positive replica, unit, injection, tail and closed-state currents")
    vdd = corner.vdd
    trip = vdd - stage_vsg(pmos, replica_current, stage_finger)
    gate = trip - diode_drop(pmos, unit_current, clamp_copy)
    rest = gate + pmos.vgs_for("id", tail_current / 2, vds=0.2, vsb=0.0, l=clamp.l_um * 1e-6,
                               finger_w=clamp.finger_w_um * 1e-6, fingers=clamp.fingers)
    low_gate = trip + nmos.vgs_for("id", injection_current, vds=0.2, vsb=min(trip, 0.6), l=low_copy.l_um * 1e-6,
                                   finger_w=low_copy.finger_w_um * 1e-6, fingers=low_copy.fingers)

    def step(low):
        low = min(max(low, 0.0), 0.6)
        return low_gate - nmos.vgs_for("id", closed_current, vds=0.5, vsb=low, l=low_clamp.l_um * 1e-6,
                                       finger_w=low_clamp.finger_w_um * 1e-6, fingers=low_clamp.fingers)
    low = _settle(step, trip - 0.1)
    return {"trip_v": trip, "gate_v": gate, "rest_v": rest, "low_gate_v": low_gate, "closed_v": low,
            "spacing_open_v": rest - trip, "spacing_closed_v": trip - low}


def check_clamps(levels, spacing=SPACING):
    """levels: corner name to clamp_levels. Refuses a rest or low level outside the spacing bounds
    from the trip level, or a clamp gate below ground."""
    if not levels:
        raise ControlError("no corner given for the clamp check")
    low, high = spacing
    for name, level in levels.items():
        if level["gate_v"] < 0:
            raise ControlError(f"clamp gate at {level['gate_v'] * 1e3:.0f} mV at {name}, below ground")
        for key, state in (("spacing_open_v", "open"), ("spacing_closed_v", "closed")):
            if not low <= level[key] <= high:
                raise ControlError(f"first stage rests {level[key] * 1e3:.1f} mV from its trip with the switch "
                                   f"{state} at {name}, outside {low * 1e3:g} to {high * 1e3:g} mV")
    return min(levels, key=lambda name: min(levels[name]["spacing_open_v"], levels[name]["spacing_closed_v"]))


def clip_levels(table, corner, follower, clip, current):
    """Clip node and follower output of a follower whose drain is the clip device's source."""
    clip_v = source_level(table, corner.vdd, corner.vdd, current, clip)
    return clip_v, source_level(table, corner.vdd, clip_v, current, follower)


def size_clip(tables, corners, follower, currents, options, gap_ut=None):
    """Fewest clip fingers that keep the follower's drain-source voltage above the gap at every
    corner. currents: corner name to follower current."""
    gap_ut = CLIP_GAP_UT if gap_ut is None else gap_ut
    if not options:
        raise ControlError("no clip device to choose from")
    gaps = {}
    for clip in options:
        gaps = {}
        for corner in corners:
            clip_v, output_v = clip_levels(tables[corner.name], corner, follower, clip, currents[corner.name])
            gaps[corner.name] = (clip_v - output_v, clip_v)
        if all(gaps[corner.name][0] >= gap_ut * thermal_voltage(corner.temp) for corner in corners):
            return clip, gaps
    worst = min(gaps, key=lambda name: gaps[name][0])
    raise ControlError(f"no clip device keeps {gap_ut:g} UT across the follower, {gaps[worst][0] * 1e3:.1f} mV "
                       f"at {worst} with the largest")


def follower_sink_units(gate, fall_slope, unit_current_ss):
    """Follower sink that slews the pair gate 1.5 times faster than the falling ramp at ss_cold."""
    needed = 1.5 * fall_slope * (gate + WIRING_F)
    return max(2, math.ceil(needed / unit_current_ss)), needed


def sink_ratio(table, current, unit=BIAS_UNIT, diode=None, vds=SINK_VDS):
    """Current of one bias sink over that of its diode: the diode sits at its own gate voltage, the
    sinks at a higher drain voltage, which a 10 um device still feels at the hot corners."""
    if current <= 0:
        raise ControlError(f"bias unit current {current!r} must be positive")
    diode = unit if diode is None else diode

    def step(vgs):
        return table.vgs_for("id", current, vds=min(max(vgs, 0.05), 0.7), l=diode.l_um * 1e-6,
                             finger_w=diode.finger_w_um * 1e-6, fingers=diode.fingers)
    vgs = _settle(step, 0.2)
    copy = table.lookup("id", vgs=vgs, vds=vds, l=unit.l_um * 1e-6, finger_w=unit.finger_w_um * 1e-6)
    return copy / (current / diode.fingers)


def leakage(nmos, pmos, devices, vdd):
    """Off current of the devices that sit with a full supply across them in either state."""
    return sum(mos.nearest(nmos if mos.device == "sg13_lv_nmos" else pmos, "id", vgs=0.0, vds=vdd)
               for mos in devices)


@dataclass
class ControlSize:
    reference: Reference
    inputs: dict
    devices: dict
    units: dict
    second_stage: dict
    filter: dict
    legs: dict
    power: dict
    power_corner: str
    branches: dict
    rc_bounds: tuple

    def record(self):
        return {
            "reference": self.reference.record(),
            "devices": {name: mos.record() for name, mos in self.devices.items()},
            "units": self.units,
            "sigma_mv": self.inputs["sigma"] * 1e3,
            "follower_gain": self.inputs["follower_gain"],
            "headroom_mv": {name: point.pair_vds * 1e3 for name, point in self.inputs["headroom"].items()},
            "second_stage": self.second_stage,
            "filter": self.filter,
            "legs": self.legs,
            "power_nw": {name: value * 1e9 for name, value in self.power.items()},
            "power_corner": self.power_corner,
        }

    def netlist_context(self):
        resistor = {"w_um": RESISTOR_WIDTH_UM, "rppd_um": self.reference.rppd_um,
                    "rhigh_um": self.reference.rhigh_um}
        legs = [{"name": name, "side": self.legs[name]["side"], "node": node, "names": names}
                for name, node, names in (("early_on", "on", LEG_NAMES["early_on"]),
                                          ("early_off", "off", LEG_NAMES["early_off"]))]
        return {"devices": {name: mos.record() for name, mos in self.devices.items()}, "legs": legs,
                "resistor": resistor, "filter": self.filter, "kick_side_um": KICK_SIDE_UM,
                "clip_side_um": CLIP_SIDE_UM}


def worst_share(corners, limits):
    """Largest delay over its limit at the corners tried, or None where a corner gave no figure."""
    if not corners or any(value is None for value in corners.values()):
        return None
    return max(max(edges["rise"] / limits["rise"], edges["fall"] / limits["fall"]) for edges in corners.values())


def pick_buffer(scores):
    """The geometric-mean buffer where its worst delay share is within its limits, else the small one."""
    if "geometric_mean" not in scores or "small" not in scores:
        raise ControlError(f"buffer scores {sorted(scores)!r} lack the geometric-mean or the small buffer")
    geometric = scores["geometric_mean"]
    if geometric is not None and geometric <= 1.0:
        return "geometric_mean"
    if scores["small"] is None:
        raise ControlError("neither buffer gave both delays at every corner tried")
    return "small"


def legs_over_cap(trips, spread, cap=OFFSET_CAP):
    """Legs whose simulated static trip point plus the mismatch spread (3 sigma) passes the cap at
    any corner, from the legs bench's figures at each corner."""
    if not trips:
        raise ControlError("no legs bench figures to check against the cap")
    over = []
    for leg, key in (("early_on", "on_trip_mv"), ("early_off", "off_trip_mv")):
        worst = max(abs(figures[key]) for figures in trips.values()) * 1e-3
        if worst + spread > cap:
            over.append(leg)
    return over


def leg_points(nmos, pmos, corners, inputs, devices, units, unit_at):
    """Pair operating point, follower shift, mirror gate voltage and the leg finger's current share
    at each corner."""
    points = {}
    load = inputs["load"]
    for corner in corners:
        name = corner.name
        unit = unit_at[name]
        tail = units["tail"] * unit
        load_current = units["follower_load"] * unit
        point, _ = pair_point(nmos[name], pmos[name], corner, inputs["follower_load"], inputs["pair"], load,
                              load_current, tail)
        shift = follower_shift(nmos[name], corner, inputs["follower"], inputs["follower_load"],
                               devices["clip_rep"], devices["clip"],
                               (units["follower"] * unit, units["clip_sink"] * unit, load_current))
        vsg = diode_drop(pmos[name], tail / 2, load)
        points[name] = {"point": point, "shift": shift, "vsg": vsg,
                        "share": finger_share(pmos[name], LEG_FINGER, load, vsg)}
    return points


def size_legs(nmos, corners, inputs, points, delays, slopes, spread, trim=None):
    """Early-on and early-off legs: offsets from the baseline delay times the slope at each corner,
    the most fingers whose trip point stays within the cap less the mismatch spread (3 sigma) at
    every corner. trim holds fingers to take off a leg after its trip points were simulated."""
    sides = leg_sides(output_high_above=True, inversions=1, switch_closes_low=True)
    load = inputs["load"]
    room = OFFSET_CAP - spread
    trim = trim or {}
    legs = {}
    for leg, edge, slope, direction in (("early_on", "rise", slopes["rise"], -1),
                                        ("early_off", "fall", slopes["fall"], 1)):
        wanted = {corner.name: compensating_offset(delays[corner.name][edge], slope) for corner in corners}

        def offsets_for(count):
            return {name: direction * leg_offset(nmos[name], count * point["share"] / load.fingers, point["shift"],
                                                 direction, mos=inputs["pair"], **point["point"])
                    for name, point in points.items()}
        fingers, offsets = leg_fingers(offsets_for, wanted, room)
        if trim.get(leg):
            if trim[leg] >= fingers:
                raise ControlError(f"{leg} leg of {fingers} fingers cannot lose {trim[leg]}")
            fingers -= trim[leg]
            offsets = offsets_for(fingers)
        worst = max(offsets, key=offsets.get)
        legs[leg] = {"side": sides[leg], "edge": edge, "fingers": fingers, "built_ratio": fingers / load.fingers,
                     "wanted_mv": {name: value * 1e3 for name, value in wanted.items()},
                     "offset_mv": {name: value * 1e3 for name, value in offsets.items()},
                     "share": {name: point["share"] for name, point in points.items()},
                     "held_mv": offsets["tt"] * 1e3, "worst_mv": offsets[worst] * 1e3, "worst_corner": worst,
                     "room_mv": room * 1e3, "spread_mv": spread * 1e3, "trimmed": trim.get(leg, 0),
                     "uncompensated_ns": {name: max(0.0, delays[name][edge] - offsets[name] / slope) * 1e9
                                          for name in offsets}}
    return legs


def size_control(spec, nmos, pmos, resistor_runs, switch, delays=None, buffer="geometric_mean",
                 power_limit=POWER_SIZING_MAX, trim=None):
    corners = spec.limits.corners
    slopes = {"rise": spec["slopes.rise"], "fall": spec["slopes.fall"]}
    avt = pelgrom(spec.kit)

    reference = size_reference(corners, nmos, UNIT, REFERENCE_RATIO, CORE_CURRENT, resistor_runs)
    core_fingers = round(CORE_CURRENT / UNIT_CURRENT)
    unit_at = {corner.name: reference.at(corner.name) * UNIT_CURRENT / CORE_CURRENT
               * sink_ratio(nmos[corner.name], reference.at(corner.name), diode=BIAS_UNIT.times(core_fingers))
               for corner in corners}
    tail_units = max(1, round(spec["bias.tail"] / UNIT_CURRENT))

    # input stage, then the follower sink from the pair gate with the follower at its clip level
    inputs = input_stage(corners, nmos, pmos, avt, 5, spec["bias.tail"])
    load_at = {name: LOAD_FOLLOWER_UNITS * unit for name, unit in unit_at.items()}
    clip, gaps = size_clip(nmos, corners, inputs["follower_load"], load_at, CLIPS)
    gate = steered_gate(nmos["ss_cold"], gaps["ss_cold"][1], inputs["pair"], tail_units * unit_at["ss_cold"])
    follower_units, needed = follower_sink_units(gate, slopes["fall"], unit_at["ss_cold"])
    inputs = input_stage(corners, nmos, pmos, avt, follower_units, spec["bias.tail"])
    clip, gaps = size_clip(nmos, corners, inputs["follower_load"], load_at, CLIPS)

    # second stage near the replica's current density: the two replica fingers carry a unit less
    # the injection
    sink_units, fingers = stage_candidates([DEFAULT_SINK_UNITS])[0]
    stage_device = Device("sg13_lv_pmos", STAGE_L_UM, STAGE_FINGER_UM, fingers)
    stage_finger = Device("sg13_lv_pmos", STAGE_L_UM, STAGE_FINGER_UM, REPLICA_FINGERS)

    def share(mos):
        return (mos.w_um / mos.l_um) / (REFERENCE_PMOS.w_um / REFERENCE_PMOS.l_um)
    levels = {}
    for corner in corners:
        unit = unit_at[corner.name]
        tail = tail_units * unit
        injection = share(INJECTION) * reference.at(corner.name)
        # the levels bench closes with vrep 100 mV over vload, which the vrep follower passes on only
        # up to its clip node
        differential = min(inputs["follower_gain"] * CLOSED_OVERDRIVE, gaps[corner.name][0])
        n = slope_factor(nmos[corner.name], tail / 2, inputs["pair"], 0.2, corner.temp)
        closed = closed_clamp_current(tail, share(OFFSET_TRIM) * reference.at(corner.name), differential, n,
                                      corner.temp)
        levels[corner.name] = clamp_levels(nmos[corner.name], pmos[corner.name], corner, stage_finger,
                                           unit - injection, unit, injection, tail, closed_current=closed)
    closest = check_clamps(levels)
    stage = {"kind": "fixed", "sink_units": sink_units, "fingers": fingers, "w_um": stage_device.w_um,
             "levels": levels,
             "closest_corner": closest}

    if buffer == "geometric_mean":
        buffers = geometric_buffer(stage_device, switch)
    elif buffer == "small":
        buffers = dict(SMALL_BUFFER)
    else:
        raise ControlError(f"unknown buffer '{buffer}', expected geometric_mean or small")
    stage["buffer"] = buffer

    load = inputs["load"]
    devices = {
        "unit": UNIT, "multiplied": UNIT.times(REFERENCE_RATIO), "reference_pmos": REFERENCE_PMOS,
        "startup_inject": STARTUP_INJECT, "startup_pullup": STARTUP_PULLUP, "startup_bias": STARTUP_BIAS,
        "follower": inputs["follower"], "follower_load": inputs["follower_load"], "pair": inputs["pair"],
        "load": load, "bias_unit": BIAS_UNIT, "bias_diode": BIAS_UNIT.times(core_fingers),
        "tail_sink": BIAS_UNIT.times(tail_units),
        "follower_sink": BIAS_UNIT.times(follower_units), "fixed_sink": BIAS_UNIT.times(sink_units),
        "stage": stage_device, "stage_replica": stage_finger, "clamp": CLAMP, "clamp_copy": CLAMP_COPY,
        "injection": INJECTION, "low_clamp": LOW_CLAMP, "low_copy": LOW_COPY, "offset_trim": OFFSET_TRIM,
        **buffers,
        # the vrep clip diode also carries its sink, so it is widened to the same current density
        "clip": clip, "clip_sink": BIAS_UNIT.times(CLIP_SINK_UNITS),
        "clip_rep": Device(clip.device, clip.l_um, clip.finger_w_um,
                           round(clip.fingers * (follower_units + CLIP_SINK_UNITS) / LOAD_FOLLOWER_UNITS)),
        "follower_load_sink": BIAS_UNIT.times(LOAD_FOLLOWER_UNITS),
        "leg_switch": LEG_SWITCH, "leg_drain_switch": LEG_DRAIN_SWITCH, "leg_pass_pmos": LEG_PASS_PMOS,
        "leg_pass_nmos": LEG_PASS_NMOS,
        "logic_pmos": LOGIC_PMOS, "logic_nmos": LOGIC_NMOS,
    }

    # legs: the plan's estimate until the baseline delays are simulated
    if delays is None:
        delays = {corner.name: {"rise": 30e-9, "fall": 90e-9} for corner in corners}
    # the offset row bounds the mean plus 3 sigma, which the legs' trip points carry too; the
    # Pelgrom sigma read 3.52 mV against 4.22 mV from 40 samples of the legs bench at ff_hot
    spread = spec.limits.row("offset").max * 1e-3
    leg_units = {"tail": tail_units, "follower": follower_units, "follower_load": LOAD_FOLLOWER_UNITS,
                 "clip_sink": CLIP_SINK_UNITS}
    points = leg_points(nmos, pmos, corners, inputs, devices, leg_units, unit_at)
    legs = size_legs(nmos, corners, inputs, points, delays, slopes, spread, trim)
    for leg in ("early_on", "early_off"):
        devices[leg] = LEG_FINGER.times(legs[leg]["fingers"])

    tau, capacitance, resistance, low, high = rc_filter(legs["early_on"]["held_mv"] * 1e-3, slopes["fall"],
                                                        spec["slopes.burst_width"])
    rhigh_per_um = reference.per_um["rhigh"]
    filter_ = {"tau_ns": tau * 1e9, "capacitance_ff": capacitance * 1e15, "resistance_mohm": resistance / 1e6,
               "side_um": FILTER_SIDE_UM, "w_um": RESISTOR_WIDTH_UM, "rhigh_um": round(resistance / rhigh_per_um, 1)}

    # power in the worse state at every corner; the replica branch is one unit, its injection included
    branches = {}
    for corner in corners:
        unit = unit_at[corner.name]
        branches[corner.name] = {"reference": 3 * reference.at(corner.name),
                                 "followers": (follower_units + LOAD_FOLLOWER_UNITS + CLIP_SINK_UNITS) * unit,
                                 "tail": tail_units * unit, "replica": unit,
                                 "second_stage": sink_units * unit}
    off_devices = [devices[name] for name in ("buffer_pmos", "buffer_nmos", "stage")] + \
        [LOGIC_PMOS, LOGIC_NMOS] * LOGIC_GATES
    leak = {corner.name: leakage(nmos[corner.name], pmos[corner.name], off_devices, corner.vdd) for corner in corners}
    names = ("reference", "followers", "tail", "replica", "second_stage")
    power, worst = power_sum({name: {corner: branches[corner][name] for corner in branches} for name in names},
                             leak, {corner.name: corner.vdd for corner in corners}, power_limit)

    units = {"tail": tail_units, "follower": follower_units, "follower_load": LOAD_FOLLOWER_UNITS,
             "fixed_sink": sink_units,
             "clip_sink": CLIP_SINK_UNITS, "clip_gap_mv": {name: gap * 1e3 for name, (gap, _) in gaps.items()},
             "follower_needed_na": needed * 1e9, "pair_gate_ff": gate * 1e15,
             "unit_na": {name: current * 1e9 for name, current in unit_at.items()}}
    return ControlSize(reference=reference, inputs=inputs, devices=devices, units=units, second_stage=stage,
                       filter=filter_, legs=legs, power=power, power_corner=worst, branches=branches,
                       rc_bounds=(low, high))


# predicted delays

def estimate_delays(size, nmos, pmos, corner, slopes, switch):
    """Edge delays of the baseline comparator from a charge model of its three nodes."""
    name = corner.name
    vdd = corner.vdd
    unit = size.units["unit_na"][name] * 1e-9
    tail = size.units["tail"] * unit
    sink = size.units["fixed_sink"] * unit
    inputs, devices = size.inputs, size.devices
    level = headroom(nmos[name], pmos[name], corner, inputs["follower_load"], inputs["pair"], inputs["load"],
                     LOAD_FOLLOWER_UNITS * unit, tail)
    stage, load = devices["stage"], inputs["load"]
    clamps = size.second_stage["levels"][name]

    def cap(table, mos, vgs, vds, quantity):
        return mos.nearest(table, quantity, vgs=vgs, vds=vds)

    trip_vsg = vdd - clamps["trip_v"]
    # the second stage's drain capacitance counts ten times, a rough Miller gain at its threshold
    first = (cap(pmos[name], stage, trip_vsg, vdd / 2, "cgg")
             + 10 * cap(pmos[name], stage, trip_vsg, vdd / 2, "cgd")
             + cap(pmos[name], load, vdd - level.drain_v, vdd - level.drain_v, "cgd") + WIRING_F)
    out = (cap(nmos[name], devices["buffer_nmos"], vdd / 2, vdd / 2, "cgg")
           + cap(pmos[name], devices["buffer_pmos"], vdd / 2, vdd / 2, "cgg")
           + cap(pmos[name], stage, 0.0, vdd / 2, "cgd") + WIRING_F)
    switch_gate = cap(pmos[name], switch, vdd / 2, vdd / 2, "cgg")
    gain = inputs["follower_gain"]
    gm_pair = nmos[name].lookup("gm", l=inputs["pair"].l_um * 1e-6, finger_w=inputs["pair"].finger_w_um * 1e-6,
                                fingers=inputs["pair"].fingers, **pair_point(nmos[name], pmos[name], corner,
                                                                             inputs["follower_load"], inputs["pair"],
                                                                             load, LOAD_FOLLOWER_UNITS * unit,
                                                                             tail)[0])
    # three n UT of differential steer the pair, n UT being ID over gm
    steer = 3 * (tail / 2) / gm_pair / gain
    # the stage pulls up with its gate at the low clamp level and its well on its gate
    pull_up = pmos[name].lookup("id", vgs=vdd - clamps["closed_v"], vds=vdd / 2,
                                vsb=-min(vdd - clamps["closed_v"], 0.6), l=STAGE_L_UM * 1e-6,
                                finger_w=STAGE_FINGER_UM * 1e-6, fingers=stage.fingers)

    def drive(table, mos):
        return mos.nearest(table, "id", vgs=vdd, vds=vdd / 2)
    rise = (steer / slopes["rise"] + first * clamps["spacing_open_v"] / (tail / 2)
            + out * vdd / 2 / max(pull_up - sink, 1e-12)
            + switch_gate * vdd / 2 / drive(nmos[name], devices["buffer_nmos"]))
    fall = (steer / slopes["fall"]
            + math.sqrt(2 * first * clamps["spacing_closed_v"] / (gm_pair * gain * slopes["fall"]))
            + out * vdd / 2 / sink + switch_gate * vdd / 2 / drive(pmos[name], devices["buffer_pmos"]))
    return {"rise": rise, "fall": fall}


def compensated(size, baseline, slopes, overdrive, corner="tt"):
    """Trip-bench figures predicted from the baseline delays and the legs' offsets at the corner.
    The bench ramps vrep no further than the clamp level, so the rising error stops at that overdrive."""
    on = size.legs["early_on"]["offset_mv"][corner] * 1e-3
    off = size.legs["early_off"]["offset_mv"][corner] * 1e-3
    rise = baseline["rise"] - on / slopes["rise"]
    fall = baseline["fall"] - off / slopes["fall"]
    return {"rise_ns": rise * 1e9, "fall_ns": fall * 1e9,
            "on_error_mv": min(slopes["rise"] * rise, overdrive) * 1e3,
            "off_error_mv": -slopes["fall"] * fall * 1e3}


def worst_compensation(errors, tolerance):
    """Corner whose compensated delay lies furthest from its prediction, and that error. A corner
    without a figure is the worst, because nothing shows it within the tolerance."""
    if not errors:
        raise ControlError("no compensated-delay errors to judge")
    if tolerance <= 0:
        raise ControlError(f"tolerance {tolerance!r} must be positive")
    for name, error in errors.items():
        if error is None or math.isnan(error):
            return name, math.inf
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def reference_deck(netlist_path, corner, kit_lines):
    return "\n".join([f"* reference at {corner.name}", *kit_lines, f".include {netlist_path}",
                      f"vsup vload 0 {corner.vdd:g}", "xref vload 0 nbias pgate reference", ".control", "op",
                      "print @n.xref.xmn1.nsg13_lv_nmos[ids]", ".endc", ".end"]) + "\n"


def simulate_reference(netlist_path, corner, kit_lines, run_dir):
    output = kitmod.run_ngspice(reference_deck(netlist_path, corner, kit_lines), run_dir, name="reference.sp")
    found = re.search(r"^@n\.xref\.xmn1\.nsg13_lv_nmos\[ids\]\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not found:
        raise kitmod.SimulationError(f"reference run at {corner.name} printed no branch current")
    return float(found[1])
