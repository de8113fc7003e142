import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import kit
from .device import GRID_UM, MIN_FINGER_UM, Device

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIN_L_UM = 0.13
PMOS_RATIO = 2

# cmim of the kit: 1.5 fF/um2 and 40 aF/um of edge (cap_typ); the layout draws sides of 2 um or more
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18
MIM_MIN_SIDE_UM = 2.0
MIM_MAX_SIDE_UM = 60.0

# vrep load until the control cell exists: follower gate of the starting point (W 2 x 0.3 um,
# L 10 um at 47 nA); the tables stop at 5 um, so cgg per gate area at 5 um is scaled to 10 um
FOLLOWER_FINGER_UM = 0.3
FOLLOWER_FINGERS = 2
FOLLOWER_L_UM = 10.0
FOLLOWER_TABLE_L_UM = 5.0
FOLLOWER_CURRENT = 47e-9
FOLLOWER_VSB = 0.4
FOLLOWER_VDS = 0.5
WIRING_F = 5e-15

# differential wiring and junction capacitance across rf_p and rf_n per unit of the drawn array:
# 70.4 fF over 24 units, extracted layout against schematic in a small-signal run at tt
RF_WIRING_PER_UNIT_F = 2.93e-15

PERIODS = 8
SETTLE_PERIODS = 4
POINTS_PER_PERIOD = 64
SWEEP_POINTS = 16
MAX_ITERATIONS = 12


class RectifierError(RuntimeError):
    pass


def round_down(value_um, step=GRID_UM):
    return math.floor(value_um / step + 1e-9) * step


@dataclass
class InputPoint:
    amplitude: float
    voc: float
    conductance: float
    susceptance: float

    @property
    def resistance(self):
        return 1.0 / self.conductance

    def capacitance(self, frequency):
        return self.susceptance / (2 * math.pi * frequency)


@dataclass
class Match:
    """Differential L-match: series inductance split over both arms, one shunt element across the load."""
    frequency: float
    source: float
    q: float
    series_h: float
    shunt_kind: str
    shunt_value: float
    efficiency: float
    load_amplitude_per_volt: float

    @property
    def series_r(self):
        return 2 * math.pi * self.frequency * self.series_h / self.q

    @property
    def shunt_r(self):
        if self.shunt_kind != "L":
            return 0.0
        return 2 * math.pi * self.frequency * self.shunt_value / self.q

    def record(self):
        return dict(asdict(self), series_r=self.series_r, shunt_r=self.shunt_r)


def mim_capacitance(w_um, l_um):
    return MIM_AREA_F * w_um * l_um + MIM_EDGE_F * 2 * (w_um + l_um)


def mim_side(capacitance):
    """Side of a square MIM of this capacitance, on the 10 nm grid."""
    if capacitance <= mim_capacitance(MIM_MIN_SIDE_UM, MIM_MIN_SIDE_UM):
        raise RectifierError(f"a MIM of {capacitance * 1e15:.2f} fF is below the smallest legal one "
                             f"({mim_capacitance(MIM_MIN_SIDE_UM, MIM_MIN_SIDE_UM) * 1e15:.2f} fF)")
    side = brentq(lambda s: mim_capacitance(s, s) - capacitance, MIM_MIN_SIDE_UM, 1000.0)
    return round(round(side / GRID_UM) * GRID_UM, 4)


def mim_split(capacitance):
    """Equal square MIMs, each at most MIM_MAX_SIDE_UM on a side."""
    count = 1
    while mim_side(capacitance / count) > MIM_MAX_SIDE_UM:
        count += 1
    side = mim_side(capacitance / count)
    return [{"w_um": side, "l_um": side} for _ in range(count)]


# l-match

def shunt_inductor_admittance(susceptance, q):
    """Admittance of an inductor with series loss at a given (negative) susceptance."""
    reactance = -1.0 / susceptance * (1 + 1 / q**2)
    resistance = reactance / q
    return 1.0 / complex(resistance, reactance)


def design_match(conductance, susceptance, frequency, source=50.0, q=35.0):
    """L-match from a differential source of `source` ohms to a parallel G, B load at `frequency`.

    Both inductors carry a series loss of omega L / Q. The series inductor cancels the reactance left
    by the shunt element, and the shunt element sets the real part to the source resistance."""
    if conductance <= 0 or not math.isfinite(conductance) or not math.isfinite(susceptance):
        raise RectifierError(f"load conductance {conductance!r} S cannot be matched")
    omega = 2 * math.pi * frequency
    if 1.0 / conductance <= source:
        raise RectifierError(f"load resistance {1 / conductance:.1f} Ohm is not above the source's {source:g} Ohm")

    def shunt(b):
        if b < 0:
            return shunt_inductor_admittance(b, q)
        return complex(0.0, b)

    def residual(b):
        load = complex(conductance, susceptance) + shunt(b)
        impedance = 1.0 / load
        if impedance.imag >= 0:
            return 1e30
        series_x = -impedance.imag
        return impedance.real + series_x / q - source

    # total susceptance must stay capacitive; search the shunt susceptance
    low = -susceptance * (1 - 1e-9) if susceptance > 0 else 1e-15
    high = max(abs(susceptance), conductance) * 1e3 + 1.0
    if residual(low) < 0 or residual(high) > 0:
        raise RectifierError("no L-match found for this load")
    b = brentq(residual, low, high, xtol=1e-15, rtol=1e-12, maxiter=500)
    load_side = complex(conductance, susceptance) + shunt(b)
    impedance = 1.0 / load_side
    series_x = -impedance.imag
    series_h = series_x / omega

    # matched: input current V / (2 Rs) for an open-circuit source amplitude V
    current = 1.0 / (2 * source)
    node = current * abs(impedance)
    delivered = 0.5 * node**2 * conductance
    available = 1.0 / (8 * source)
    if b < 0:
        kind, value = "L", -1.0 / b * (1 + 1 / q**2) / omega
    else:
        kind, value = "C", b / omega
    return Match(frequency=frequency, source=source, q=q, series_h=series_h, shunt_kind=kind,
                 shunt_value=value, efficiency=delivered / available,
                 load_amplitude_per_volt=node)


def load_amplitude(match, conductance, susceptance, amplitude):
    """Peak amplitude across a G, B load behind a designed network, for an open-circuit source amplitude."""
    omega = 2 * math.pi * match.frequency
    if match.shunt_kind == "L":
        shunt = 1.0 / complex(match.shunt_r, omega * match.shunt_value)
    else:
        shunt = complex(0.0, omega * match.shunt_value)
    parallel = 1.0 / (shunt + complex(conductance, susceptance))
    series = complex(match.source + match.series_r, omega * match.series_h)
    return abs(amplitude * parallel / (series + parallel))


def lossless_l_match(resistance, capacitance, frequency, source=50.0):
    """Closed-form L-match of a parallel R, C load: series reactance and total shunt susceptance."""
    omega = 2 * math.pi * frequency
    quality = math.sqrt(resistance / source - 1)
    series_x = quality * source
    shunt_b = quality / resistance - omega * capacitance
    return series_x / omega, shunt_b


def available_amplitude(power_w, source=50.0):
    """Open-circuit peak differential amplitude of a source with this available power."""
    return math.sqrt(8 * source * power_w)


def dbm_to_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


# open-circuit characterisation

def _devices_lines(suffix, rf_p, rf_n, out, nmos, pmos):
    def line(name, drain, gate, source, bulk, device):
        return (f"XM{name}{suffix} {drain} {gate} {source} {bulk} {device.device} "
                f"w={device.w_um:.4g}u l={device.l_um:.4g}u ng={device.fingers}")
    return [line("N1", rf_p, rf_n, "0", "0", nmos), line("N2", rf_n, rf_p, "0", "0", nmos),
            line("P1", rf_p, rf_n, out, out, pmos), line("P2", rf_n, rf_p, out, out, pmos)]


def sweep_deck(nmos, pmos, corner, frequency, amplitude, outputs, wiring=0.0):
    """Copies of the rectifier, each with its output held at one voltage, all driven at one amplitude."""
    period = 1.0 / frequency
    step = period / POINTS_PER_PERIOD
    lines = [f"* rectifier held at {len(outputs)} output voltages, {amplitude:g} V differential peak",
             kit.mos_library_line(corner.process), f".temp {corner.temp:g}"]
    saves = []
    for index, output in enumerate(outputs):
        p, n, o, m = f"p{index}", f"n{index}", f"o{index}", f"m{index}"
        lines += _devices_lines(f"_{index}", p, n, o, nmos, pmos)
        if wiring > 0:
            lines.append(f"cw{index} {p} {n} {wiring:.6g}")
        lines += [f"vo{index} {o} 0 {output:.6g}",
                  f"vp{index} {p} {m} sin(0 {amplitude / 2:.6g} {frequency:.6g})",
                  f"vn{index} {m} {n} sin(0 {amplitude / 2:.6g} {frequency:.6g})",
                  f"rm{index} {m} 0 1g"]
        saves += [f"i(vo{index})", f"i(vp{index})"]
    lines += [".control", "pre_set num_threads=1",
              f"tran {step:.6g} {PERIODS * period:.6g} 0 {step / 2:.6g}",
              f"linearize {' '.join(saves)}",
              f"wrdata sweep.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _fundamental(times, values, frequency):
    phase = 2 * math.pi * frequency * times
    return 2 * np.mean(values * np.exp(-1j * phase))


def run_sweep(nmos, pmos, corner, frequency, amplitude, outputs, run_dir, wiring=0.0):
    deck = sweep_deck(nmos, pmos, corner, frequency, amplitude, outputs, wiring)
    run_dir = Path(run_dir)
    (run_dir / "sweep.txt").unlink(missing_ok=True)
    kit.run_ngspice(deck, run_dir, name="sweep.sp")
    try:
        data = np.loadtxt(run_dir / "sweep.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise kit.SimulationError(f"sweep data in {run_dir} cannot be read: {error}") from error
    if data.shape[1] != 4 * len(outputs):
        raise kit.SimulationError(f"sweep data in {run_dir} has {data.shape[1]} columns, "
                                  f"expected {4 * len(outputs)}")
    times = data[:, 0]
    period = 1.0 / frequency
    window = times >= SETTLE_PERIODS * period - 1e-15
    window &= times < PERIODS * period - 0.5 * period / POINTS_PER_PERIOD
    if window.sum() < POINTS_PER_PERIOD * (PERIODS - SETTLE_PERIODS) - 2:
        raise kit.SimulationError(f"sweep data in {run_dir} is too short")
    results = []
    for index in range(len(outputs)):
        output_current = data[window, 4 * index + 1]
        # ngspice reports the source current flowing from + to -, so current into rf_p is -i(vp)
        input_current = -data[window, 4 * index + 3]
        admittance = _fundamental(times[window], input_current, frequency) / (-1j * amplitude)
        # the drive is sin: its fundamental phasor is -j A
        results.append((float(np.mean(output_current)), admittance))
    return results


def open_circuit(nmos, pmos, corner, frequency, amplitude, run_dir, wiring=0.0):
    """Open-circuit output voltage and input admittance at one drive amplitude."""
    outputs = list(np.linspace(0.0, 1.2 * amplitude, SWEEP_POINTS))
    sweep = run_sweep(nmos, pmos, corner, frequency, amplitude, outputs, Path(run_dir) / "sweep",
                      wiring)
    currents = np.array([current for current, _ in sweep])

    # the output source absorbs the rectified current (positive i) until the open-circuit voltage
    sign = np.sign(currents)
    crossings = np.flatnonzero((sign[:-1] > 0) & (sign[1:] <= 0))
    if len(crossings) == 0:
        raise RectifierError(f"no open-circuit voltage below {outputs[-1]:.3f} V at {amplitude:.3f} V "
                             f"drive ({corner.name})")
    k = int(crossings[0])
    fraction = currents[k] / (currents[k] - currents[k + 1])
    voc = outputs[k] + fraction * (outputs[k + 1] - outputs[k])

    # refine on a fine grid around the crossing, then take the admittance there
    fine = list(np.linspace(outputs[k], outputs[k + 1], SWEEP_POINTS))
    sweep = run_sweep(nmos, pmos, corner, frequency, amplitude, fine, Path(run_dir) / "fine", wiring)
    currents = np.array([current for current, _ in sweep])
    admittances = np.array([admittance for _, admittance in sweep])
    if not (currents[0] > 0 >= currents[-1]):
        raise RectifierError(f"open-circuit refinement at {amplitude:.3f} V did not bracket zero current")
    voc = float(np.interp(0.0, currents[::-1], np.array(fine)[::-1]))
    admittance = complex(np.interp(voc, fine, admittances.real), np.interp(voc, fine, admittances.imag))
    return InputPoint(amplitude=amplitude, voc=voc, conductance=admittance.real,
                      susceptance=admittance.imag)


def operating_point(nmos, pmos, corner, frequency, power_w, run_dir, source=50.0, q=35.0,
                    start=0.5, log=None, wiring=0.0):
    """Drive amplitude, open-circuit voltage, input admittance and match at an available power.

    The match is designed for the admittance at the amplitude it produces, so the search iterates
    until the amplitude that the matched network delivers equals the one simulated."""
    amplitude = start
    history = []
    for iteration in range(MAX_ITERATIONS):
        point = open_circuit(nmos, pmos, corner, frequency, amplitude, Path(run_dir) / f"i{iteration}",
                             wiring)
        match = design_match(point.conductance, point.susceptance, frequency, source, q)
        delivered = match.load_amplitude_per_volt * available_amplitude(power_w, source)
        history.append((amplitude, delivered, point.voc))
        if log:
            log(f"  drive {amplitude:.4f} V -> matched {delivered:.4f} V, voc {point.voc:.4f} V")
        if abs(delivered - amplitude) <= 0.005 * amplitude:
            return point, match
        amplitude = math.sqrt(amplitude * delivered)
    raise RectifierError(f"operating point did not settle in {MAX_ITERATIONS} steps: {history[-3:]}")


def loaded_point(nmos, pmos, corner, match, power_w, output, run_dir, start, wiring=0.0):
    """Output current with the output held at `output` behind the fixed network.

    The drive amplitude is the root of delivered minus simulated amplitude, between the output
    voltage (little conduction, the network delivers more) and the open-circuit drive `start`."""
    source = available_amplitude(power_w, match.source)
    runs = []

    def simulate(amplitude):
        current, admittance = run_sweep(nmos, pmos, corner, match.frequency, amplitude, [output],
                                        Path(run_dir) / f"l{len(runs)}", wiring)[0]
        runs.append(current)
        return current, load_amplitude(match, admittance.real, admittance.imag, source) - amplitude

    low, high = output, start
    if simulate(low)[1] <= 0 or simulate(high)[1] >= 0:
        raise RectifierError(f"loaded point at {output:.3f} V is not bracketed by drives of "
                             f"{low:.3f} and {high:.3f} V")
    amplitude = brentq(lambda a: simulate(a)[1], low, high, xtol=1e-3 * high, maxiter=MAX_ITERATIONS)
    return simulate(amplitude)[0]


# replica bound

def follower_load(tables):
    """Largest follower gate capacitance on vrep over the corners, from the tables."""
    worst = 0.0
    area_table = FOLLOWER_FINGER_UM * FOLLOWER_FINGERS * FOLLOWER_TABLE_L_UM
    area = FOLLOWER_FINGER_UM * FOLLOWER_FINGERS * FOLLOWER_L_UM
    for table in tables.values():
        kwargs = dict(vds=FOLLOWER_VDS, vsb=FOLLOWER_VSB, l=FOLLOWER_TABLE_L_UM * 1e-6,
                      finger_w=FOLLOWER_FINGER_UM * 1e-6, fingers=FOLLOWER_FINGERS)
        vgs = table.vgs_for("id", FOLLOWER_CURRENT, **kwargs)
        worst = max(worst, table.lookup("cgg", vgs=vgs, **kwargs) * area / area_table)
    return worst


def replica_units(c_om, vrep_load, wiring=WIRING_F):
    """Largest unit count N whose C_OM / N still holds the vrep load, wiring and the smallest MIM."""
    smallest = mim_capacitance(MIM_MIN_SIDE_UM, MIM_MIN_SIDE_UM)
    for name, value in (("C_OM", c_om), ("vrep load", vrep_load), ("wiring", wiring)):
        if not math.isfinite(value) or value < 0:
            raise RectifierError(f"{name} of {value!r} F cannot bound the replica")
    return math.floor(c_om / (vrep_load + wiring + smallest) * (1 + 1e-12))


def check_units(units, floor):
    if units < floor:
        raise RectifierError(f"replica: N = {units} is below the floor of {floor} units "
                             "(C_OM is too small for the vrep load, or the main rectifier too narrow)")
    return units


# sizing

@dataclass
class RectifierSize:
    units: int
    unit_nmos: Device
    unit_pmos: Device
    c_om: float
    c_or: float
    vrep_load: float
    wiring: float
    voc_target: float
    ripple: float
    point: InputPoint
    match: Match
    tracking_s: float
    output_resistance: float
    candidates: list = field(default_factory=list)

    def record(self):
        caps = mim_split(self.c_om)
        side = mim_side(self.c_or)
        return {
            "rectifier": {"units": self.units, "nmos": self.unit_nmos.times(self.units).record(),
                          "pmos": self.unit_pmos.times(self.units).record(), "caps": caps,
                          "c_om_ff": self.c_om * 1e15},
            "replica": {"nmos": self.unit_nmos.record(), "pmos": self.unit_pmos.record(),
                        "cap": {"w_um": side, "l_um": side}, "c_or_ff": self.c_or * 1e15,
                        "vrep_load_ff": self.vrep_load * 1e15, "wiring_ff": self.wiring * 1e15},
            "matching": self.match.record(),
            "input": {"amplitude_v": self.point.amplitude, "voc_v": self.point.voc,
                      "resistance_ohm": self.point.resistance,
                      "capacitance_ff": self.point.capacitance(self.match.frequency) * 1e15,
                      "tracking_ns": self.tracking_s * 1e9,
                      "output_resistance_kohm": self.output_resistance / 1e3},
        }


def unit_of(total_nmos_um, units):
    finger = round_down(total_nmos_um / units)
    if finger < MIN_FINGER_UM - 1e-9:
        raise RectifierError(f"a unit of {total_nmos_um:.2f} um / {units} is under the "
                             f"{MIN_FINGER_UM} um finger")
    nmos = Device(NMOS, MIN_L_UM, round(finger, 4), 1)
    pmos = Device(PMOS, MIN_L_UM, round(finger, 4), PMOS_RATIO)
    return nmos, pmos


def output_capacitance(spec, efficiency):
    """C_OM for the ripple bound: the current that the design power gives the load at the supply target."""
    current = efficiency * dbm_to_w(spec["rf.input_power"]) / spec["supply.target"]
    return current / (2 * spec["rf.frequency"] * spec["rectifier.ripple"])


def candidate_widths(spec):
    low, high = spec["rectifier.nmos_width"]
    count = max(2, int(round(math.log(high / low) / math.log(math.sqrt(2))))) + 1
    return [round(low * 1e6 * (high / low) ** (k / (count - 1)), 2) for k in range(count)]


def unit_count(width, bound):
    return min(bound, int(math.floor(width / MIN_FINGER_UM + 1e-9)))


def input_wiring(count):
    """Wiring allowance across the input of `count` drawn units."""
    return RF_WIRING_PER_UNIT_F * count


def evaluate(unit_nmos, unit_pmos, count, spec, corner, run_dir, start=0.8):
    return operating_point(unit_nmos.times(count), unit_pmos.times(count), corner, spec["rf.frequency"],
                           dbm_to_w(spec["rf.input_power"]), run_dir,
                           source=spec["rf.source_impedance"], q=spec["rf.inductor_q"], start=start,
                           wiring=input_wiring(count))


def widest(candidates, target):
    """Largest width whose open-circuit voltage still reaches the target, by log interpolation."""
    ordered = sorted(candidates)
    if not ordered or ordered[0][1] < target:
        return None
    for (w0, v0), (w1, v1) in zip(ordered, ordered[1:]):
        if v0 >= target > v1:
            fraction = (v0 - target) / (v0 - v1)
            return math.exp(math.log(w0) + fraction * (math.log(w1) - math.log(w0)))
    return ordered[-1][0]


def size_rectifier(spec, tables, run_dir, jobs=1, log=print):
    corner = spec.limits.corner("tt")
    target = spec["supply.target"]
    efficiency = spec.limits.row("burst_efficiency").min / 100
    c_om = output_capacitance(spec, efficiency)
    load = follower_load(tables)
    bound = check_units(replica_units(c_om, load), spec["replica.min_units"])

    widths = candidate_widths(spec)
    run_dir = Path(run_dir)

    def candidate(width):
        count = unit_count(width, bound)
        nmos, pmos = unit_of(width, count)
        return evaluate(nmos, pmos, count, spec, corner, run_dir / f"w{width:g}")[0]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        points = list(pool.map(candidate, widths))
    candidates = [(w, point.voc) for w, point in zip(widths, points)]
    for w, point in zip(widths, points):
        log(f"rectifier candidate: NMOS {w:g} um, voc {point.voc:.3f} V at {point.amplitude:.3f} V drive")
    width = widest(candidates, target)
    if width is None:
        raise RectifierError(f"rectifier: no NMOS width from {widths[0]:g} um reaches {target:g} V open "
                             f"circuit at {spec['rf.input_power']:g} dBm")

    units = check_units(unit_count(width, bound), spec["replica.min_units"])
    unit_nmos, unit_pmos = unit_of(width, units)
    c_or = c_om / units - load - WIRING_F

    # match to rectifier and replica together, N + 1 units
    point, match = evaluate(unit_nmos, unit_pmos, units + 1, spec, corner, run_dir / "final")
    # output resistance behind the network, from a point 10 % below the open-circuit voltage
    output = 0.9 * point.voc
    current = loaded_point(unit_nmos.times(units + 1), unit_pmos.times(units + 1), corner, match,
                           dbm_to_w(spec["rf.input_power"]), output, run_dir / "loaded", point.amplitude,
                           input_wiring(units + 1))
    if current <= 0:
        raise RectifierError(f"rectifier: no output current at {output:.3f} V")
    resistance = (point.voc - output) / current
    tracking = resistance * c_om
    if tracking > spec["slopes.burst_width"] / 10:
        raise RectifierError(f"rectifier: tracking time constant {tracking * 1e9:.0f} ns is not well "
                             f"under the {spec['slopes.burst_width'] * 1e9:.0f} ns burst")
    return RectifierSize(units=units, unit_nmos=unit_nmos, unit_pmos=unit_pmos, c_om=c_om, c_or=c_or,
                         vrep_load=load, wiring=WIRING_F, voc_target=target,
                         ripple=spec["rectifier.ripple"], point=point, match=match,
                         tracking_s=tracking, output_resistance=resistance, candidates=candidates)
