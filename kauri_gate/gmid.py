import argparse
import os
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit as kitmod
from . import spec as specmod

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")
DERIVED = ("gm_id",)
INTENSIVE = ("vth", "gm_id")
LOG_QUANTITIES = ("id", "gm", "gds", "gmb")
CURRENT_FLOOR = 1e-24
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F",
         "vth": "V", "gm_id": "1/V"}

VGS = np.round(np.arange(121) * 0.01, 2)
VDS = np.array([0.05, 0.2, 0.5, 0.7])
# pmos biases are magnitudes: the deck puts the well vsb above the source, so a negative vsb
# is forward body bias
VSB = {"sg13_lv_nmos": np.array([0.0, 0.2, 0.4, 0.6]),
       "sg13_lv_pmos": np.array([-0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0])}
# the nmos grid reaches the 10 um of the bias sinks and followers; a 10 um pmos sweep with forward
# body bias hung ngspice at ss_cold, and no pmos of the cells is that long
LENGTHS = {"sg13_lv_nmos": np.array([0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 5.0, 10.0]) * 1e-6,
           "sg13_lv_pmos": np.array([0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 5.0]) * 1e-6}
# the 0.5 um pmos finger is the proteretic legs' own
FINGER_WIDTHS = {"sg13_lv_nmos": np.array([0.3, 1.0, 4.0]) * 1e-6,
                 "sg13_lv_pmos": np.array([0.3, 0.5, 1.0, 4.0]) * 1e-6}
SIMULATED_FINGERS = 2
FORMAT = 3

AXES = ("vgs", "vds", "vsb", "l", "finger_w")
AXIS_UNITS = {"vgs": "V", "vds": "V", "vsb": "V", "l": "m", "finger_w": "m"}


class TableError(ValueError):
    pass


def table_path(directory, device, corner):
    return Path(directory) / f"{device}_{corner}.npz"


# sweep deck

def _deck(device, process, temp, length, finger_w):
    polarity = 1 if device == "sg13_lv_nmos" else -1
    instance = f"@n.xm.n{device}"
    vectors = " ".join(f"{instance}[{name}]" for name in QUANTITIES if name != "id")
    drains = " ".join(f"{polarity * value:g}" for value in VDS)
    bulks = " ".join(f"{-polarity * value:g}" for value in VSB[device])
    stop = polarity * VGS[-1]
    step = polarity * (VGS[1] - VGS[0])
    width = SIMULATED_FINGERS * finger_w

    # ngspice sets two OpenMP threads unless told before the circuit is read, and two
    # spinning threads per process stall parallel runs on two cores. The default abstol of
    # 1 pA would let the sweep stop several percent off in the off state.
    return f"""* {device} {process} {temp:g} C, l {length * 1e6:g} um, finger {finger_w * 1e6:g} um
{kitmod.mos_library_line(process)}
.temp {temp:g}
.option abstol=1e-15
vd d 0 0
vg g 0 0
vb b 0 0
XM d g 0 b {device} w={width:.6g} l={length:.6g} ng={SIMULATED_FINGERS}
.control
pre_set num_threads=1
save v(d) v(b) i(vd) {vectors}
set wr_singlescale
set appendwrite
option numdgt=7
foreach vds {drains}
  alter vd $vds
  foreach vbs {bulks}
    alter vb $vbs
    dc vg 0 {stop:g} {step:g}
    wrdata sweep.txt v(d) v(b) i(vd) {vectors}
    destroy all
  end
end
.endc
.end
"""


def _read_sweep(path, device):
    polarity = 1 if device == "sg13_lv_nmos" else -1
    vsb = VSB[device]
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise kitmod.SimulationError(f"sweep data {path} cannot be read: {error}") from error
    expected = (len(VDS) * len(vsb) * len(VGS), 3 + len(QUANTITIES))
    if rows.shape != expected:
        raise kitmod.SimulationError(f"sweep data {path} has shape {rows.shape}, expected {expected}")

    # check the loop order against the bias columns
    rows = rows.reshape(len(VDS), len(vsb), len(VGS), -1)
    bias = (np.abs(rows[..., 0] - polarity * VGS).max(),
            np.abs(rows[..., 1] - polarity * VDS[:, None, None]).max(),
            np.abs(rows[..., 2] + polarity * vsb[None, :, None]).max())
    if max(bias) > 1e-6:
        raise kitmod.SimulationError(f"sweep data {path} is not on the table grid")

    # per finger, magnitudes for the pmos, axis order (vsb, vds, vgs)
    values = {"id": -polarity * rows[..., 3]}
    for index, name in enumerate(QUANTITIES[1:]):
        column = rows[..., 4 + index]
        if polarity < 0 and name in ("gm", "gds", "gmb", "vth"):
            column = np.abs(column)
        values[name] = column
    return {name: np.transpose(array, (1, 0, 2)) / (1 if name == "vth" else SIMULATED_FINGERS)
            for name, array in values.items()}


def _sweep(device, corner, length, finger_w, runs):
    run_dir = Path(runs) / f"{device}_{corner.name}" / f"l{length * 1e6:g}_w{finger_w * 1e6:g}"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "sweep.txt").unlink(missing_ok=True)
    kitmod.run_ngspice(_deck(device, corner.process, corner.temp, length, finger_w), run_dir)
    return _read_sweep(run_dir / "sweep.txt", device)


def build(limits_path, out, jobs=1, runs="build/gmid_runs", corners=None, devices=DEVICES,
          log=print):
    limits = specmod.load_limits(limits_path)
    selected = [corner for corner in limits.corners if corners is None or corner.name in corners]
    if corners is not None:
        unknown = sorted(set(corners) - {corner.name for corner in limits.corners})
        if unknown:
            raise specmod.SpecError(f"corner '{unknown[0]}' is not in the limits file")
    version = kitmod.kit_version(limits.kit)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    tasks = [(device, corner, l_index, w_index)
             for device in devices for corner in selected
             for l_index in range(len(LENGTHS[device])) for w_index in range(len(FINGER_WIDTHS[device]))]
    results = {}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_sweep, device, corner, LENGTHS[device][l_index], FINGER_WIDTHS[device][w_index],
                               runs): (device, corner.name, l_index, w_index)
                   for device, corner, l_index, w_index in tasks}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    written = []
    for device in devices:
        for corner in selected:
            shape = (len(FINGER_WIDTHS[device]), len(LENGTHS[device]), len(VSB[device]), len(VDS), len(VGS))
            arrays = {name: np.empty(shape) for name in QUANTITIES}
            for l_index in range(len(LENGTHS[device])):
                for w_index in range(len(FINGER_WIDTHS[device])):
                    sweep = results[(device, corner.name, l_index, w_index)]
                    for name in QUANTITIES:
                        arrays[name][w_index, l_index] = sweep[name]
            path = table_path(out, device, corner.name)
            partial = path.with_suffix(".partial.npz")
            np.savez_compressed(
                partial, format=np.array(FORMAT), device=np.array(device),
                corner=np.array(corner.name), process=np.array(corner.process),
                temp=np.array(corner.temp), kit=np.array(limits.kit),
                kit_version=np.array(version), vgs=VGS, vds=VDS, vsb=VSB[device], l=LENGTHS[device],
                finger_w=FINGER_WIDTHS[device], **arrays)
            os.replace(partial, path)
            written.append(path)
            log(f"{path}  {path.stat().st_size / 1e6:.2f} MB")
    log(f"{len(tasks)} sweeps, {len(written)} tables, {time.monotonic() - start:.1f} s "
        f"with {jobs} jobs, kit {version}")
    return written


# lookup

def _format(axis, value):
    if AXIS_UNITS[axis] == "m":
        return f"{value * 1e6:g} um"
    return f"{value:g} V"


@dataclass
class Table:
    device: str
    corner: str
    process: str
    temp: float
    kit: str
    kit_version: str
    axes: dict
    data: dict
    path: Path

    def __post_init__(self):
        self._interpolators = {}

    @property
    def quantities(self):
        return QUANTITIES + DERIVED

    def _where(self):
        return f"{self.device} at {self.corner} ({self.path})"

    def _check(self, axis, value):
        grid = self.axes[axis]
        low, high = np.min(value), np.max(value)
        slack = 1e-9 * max(1.0, abs(grid[-1])) if AXIS_UNITS[axis] == "V" else 1e-15
        if low < grid[0] - slack or high > grid[-1] + slack:
            bad = low if low < grid[0] - slack else high
            span = (f"only {_format(axis, grid[0])}" if len(grid) == 1 else
                    f"{_format(axis, grid[0])} to {_format(axis, grid[-1])}")
            raise TableError(f"{axis} = {_format(axis, bad)} is outside the table grid "
                             f"({span}) of {self._where()}")
        return np.clip(value, grid[0], grid[-1])

    def _finger(self, finger_w):
        if not np.isscalar(finger_w) and np.ndim(finger_w) != 0:
            raise TableError(f"finger_w must be one value, got {finger_w!r}")
        matches = np.flatnonzero(np.isclose(self.axes["finger_w"], float(finger_w),
                                            rtol=1e-6, atol=0))
        if len(matches) != 1:
            widths = ", ".join(f"{value * 1e6:g}" for value in self.axes["finger_w"])
            raise TableError(f"finger_w = {_format('finger_w', float(finger_w))} is not one of "
                             f"the table's finger widths ({widths} um) of {self._where()}")
        return int(matches[0])

    def _interpolator(self, quantity, finger):
        key = (quantity, finger)
        if key not in self._interpolators:
            values = self.data[quantity][finger]
            transform = None
            if quantity in LOG_QUANTITIES and np.all(values > 0):
                transform = "log"
                values = np.log(values)
            elif quantity == "id":
                # a forward-biased pmos drain junction can outrun the off-state channel current, so
                # id turns negative at the hot corners; asinh over a floor far below any current
                # interpolates like log on either side and still passes through zero
                transform = "asinh"
                values = np.arcsinh(values / CURRENT_FLOOR)

            # a one-point axis is dropped, the range check pins it
            order = ("l", "vsb", "vds", "vgs")
            keep = [axis for axis in order if len(self.axes[axis]) > 1]
            values = values.reshape([len(self.axes[axis]) for axis in order if axis in keep])
            points = [np.log(self.axes[axis]) if axis == "l" else self.axes[axis] for axis in keep]
            interpolator = RegularGridInterpolator(points, values, method="linear")
            self._interpolators[key] = (interpolator, keep, transform)
        return self._interpolators[key]

    def _per_finger(self, quantity, vgs, vds, vsb, l, finger_w):
        if quantity == "gm_id":
            return (self._per_finger("gm", vgs, vds, vsb, l, finger_w)
                    / self._per_finger("id", vgs, vds, vsb, l, finger_w))
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}', expected one of "
                             f"{', '.join(self.quantities)}")
        finger = self._finger(finger_w)
        coordinates = {"vgs": self._check("vgs", np.asarray(vgs, dtype=float)),
                       "vds": self._check("vds", np.asarray(vds, dtype=float)),
                       "vsb": self._check("vsb", np.asarray(vsb, dtype=float)),
                       "l": np.log(self._check("l", np.asarray(l, dtype=float)))}
        interpolator, keep, transform = self._interpolator(quantity, finger)
        arrays = np.broadcast_arrays(*(coordinates[axis] for axis in keep))
        result = interpolator(np.stack([array.ravel() for array in arrays], axis=-1))
        if transform == "log":
            result = np.exp(result)
        elif transform == "asinh":
            result = CURRENT_FLOOR * np.sinh(result)
        result = result.reshape(arrays[0].shape)
        return float(result) if result.ndim == 0 else result

    def lookup(self, quantity, *, vgs, vds, vsb=0.0, l, finger_w, fingers=1):
        if int(fingers) != fingers or fingers < 1:
            raise TableError(f"fingers = {fingers!r} must be a whole number of at least 1")
        value = self._per_finger(quantity, vgs, vds, vsb, l, finger_w)
        return value if quantity in INTENSIVE else value * fingers

    def vgs_for(self, quantity, value, *, vds, vsb=0.0, l, finger_w, fingers=1):
        if quantity not in INTENSIVE:
            value = value / fingers
        grid = self.axes["vgs"]
        curve = np.asarray(self._per_finger(quantity, grid, vds, vsb, l, finger_w))
        if not np.all(np.isfinite(curve)):
            raise TableError(f"{quantity} is not finite along vgs at this point of {self._where()}")

        # keep the monotonic stretch that ends at the top of the vgs axis
        rising = curve[-1] >= curve[0]
        signed = curve if rising else -curve
        target = value if rising else -value
        drops = np.flatnonzero(np.diff(signed) < 0)
        start = int(drops[-1]) + 1 if len(drops) else 0
        branch = signed[start:]
        if len(branch) < 2 or not branch[0] <= target <= branch[-1]:
            low, high = sorted((curve[start], curve[-1]))
            raise TableError(f"{quantity} = {value:g} {UNITS[quantity]} per finger is not reached "
                             f"on its monotonic stretch, vgs {grid[start]:g} to {grid[-1]:g} V "
                             f"({low:g} to {high:g}), of {self._where()}")

        index = int(np.clip(np.searchsorted(branch, target), 1, len(branch) - 1))
        low, high = branch[index - 1], branch[index]
        if high == low:
            fraction = 0.0
        elif quantity in LOG_QUANTITIES and min(low, high, target) > 0:
            fraction = np.log(target / low) / np.log(high / low)
        else:
            fraction = (target - low) / (high - low)
        left, right = grid[start + index - 1], grid[start + index]
        return float(left + fraction * (right - left))


def load(device, corner, directory="build/gmid"):
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}', expected one of {', '.join(DEVICES)}")
    path = table_path(directory, device, corner)
    if not path.is_file():
        raise TableError(f"no table for {device} at corner '{corner}': {path} does not exist "
                         f"(python -m kauri_gate.gmid build makes it)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            content = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"table file {path} cannot be read: {error}") from error

    required = ("format", "device", "corner", "process", "temp", "kit", "kit_version") + AXES + QUANTITIES
    missing = [name for name in required if name not in content]
    if missing:
        raise TableError(f"table file {path} is incomplete: '{missing[0]}' is missing")
    if int(content["format"]) != FORMAT:
        raise TableError(f"table file {path} has format {int(content['format'])}, expected {FORMAT}")
    if str(content["device"]) != device or str(content["corner"]) != corner:
        raise TableError(f"table file {path} holds {content['device']} at {content['corner']}, "
                         f"not {device} at {corner}")
    axes = {name: np.asarray(content[name], dtype=float) for name in AXES}
    for name, grid in axes.items():
        if grid.ndim != 1 or len(grid) == 0 or np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(grid)):
            raise TableError(f"table file {path}: axis '{name}' is not an ascending grid")
    shape = tuple(len(axes[name]) for name in ("finger_w", "l", "vsb", "vds", "vgs"))
    for name in QUANTITIES:
        if content[name].shape != shape:
            raise TableError(f"table file {path}: '{name}' has shape {content[name].shape}, "
                             f"expected {shape}")
        if not np.all(np.isfinite(content[name])):
            raise TableError(f"table file {path}: '{name}' holds values that are not finite")
    return Table(device=device, corner=corner, process=str(content["process"]),
                 temp=float(content["temp"]), kit=str(content["kit"]),
                 kit_version=str(content["kit_version"]), axes=axes,
                 data={name: np.asarray(content[name], dtype=float) for name in QUANTITIES},
                 path=path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauri_gate.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="sweep the kit's MOS devices into lookup tables")
    command.add_argument("--limits", required=True, help="sign-off limits file with the corners")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--runs", default="build/gmid_runs", help="folder for the ngspice runs")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--corner", action="append", dest="corners",
                         help="build only this corner (can be repeated)")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.limits, arguments.out, jobs=arguments.jobs, runs=arguments.runs,
              corners=arguments.corners)
    except (specmod.SpecError, kitmod.KitError, kitmod.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
