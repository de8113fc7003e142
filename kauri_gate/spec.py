import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod


class SpecError(ValueError):
    pass


UNITS = {
    "Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9,
    "V": 1.0, "mV": 1e-3,
    "A": 1.0, "uA": 1e-6, "nA": 1e-9,
    "W": 1.0, "uW": 1e-6, "nW": 1e-9,
    "Ohm": 1.0, "kOhm": 1e3, "MOhm": 1e6,
    "m": 1.0, "um": 1e-6, "nm": 1e-9,
    "s": 1.0, "us": 1e-6, "ns": 1e-9,
    "V/s": 1.0, "mV/ns": 1e6, "V/us": 1e6,
    "dBm": 1.0,
}

DIMENSION = {
    "Hz": "Hz", "kHz": "Hz", "MHz": "Hz", "GHz": "Hz",
    "V": "V", "mV": "V",
    "A": "A", "uA": "A", "nA": "A",
    "W": "W", "uW": "W", "nW": "W",
    "Ohm": "Ohm", "kOhm": "Ohm", "MOhm": "Ohm",
    "m": "m", "um": "m", "nm": "m",
    "s": "s", "us": "s", "ns": "s",
    "V/s": "V/s", "mV/ns": "V/s", "V/us": "V/s",
    "dBm": "dBm",
}

# design inputs: key, dimension (None for a plain number or list)
DESIGN_KEYS = {
    "rf.frequency": "Hz",
    "rf.source_impedance": "Ohm",
    "rf.inductor_q": None,
    "rf.input_power": "dBm",
    "supply.target": "V",
    "bias.tail": "A",
    "slopes.rise": "V/s",
    "slopes.fall": "V/s",
    "slopes.burst_width": "s",
    "rectifier.ripple": "V",
    "rectifier.nmos_width": "m",
    "replica.min_units": None,
    "devices.lengths": "m",
    "devices.finger_widths": "m",
}

QUANTITY = re.compile(r"^\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z/]+)\s*$")


def parse_quantity(text, dimension, key):
    if not isinstance(text, str):
        raise SpecError(f"{key}: expected a number with a unit in {dimension}, got {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(f"{key}: cannot read {text!r} as a number with a unit")
    value, unit = match.groups()
    if unit not in UNITS:
        raise SpecError(f"{key}: unknown unit '{unit}'")
    if DIMENSION[unit] != dimension:
        raise SpecError(f"{key}: unit '{unit}' is not a unit of {dimension}")
    return float(value) * UNITS[unit]


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{what} {path} cannot be read: {error}") from error


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    corners: list = field(default_factory=list)
    stretch: bool = False


@dataclass
class Limits:
    kit: str
    corners: list
    rows: dict

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"corner '{name}' is not in the limits file")

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"row '{name}' is not in the limits file")
        return self.rows[name]


def load_limits(path):
    data = _read_toml(path, "limits file")
    for key in ("kit", "corner", "spec"):
        if key not in data:
            raise SpecError(f"limits file {path}: key '{key}' is missing")
    corners = []
    for entry in data["corner"]:
        try:
            corners.append(Corner(name=entry["name"], process=entry["process"],
                                  temp=float(entry["temp"]), vdd=float(entry["vdd"]),
                                  res=entry.get("res", "typ"), cap=entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"limits file {path}: corner entry {entry!r} is incomplete") from error
    rows = {}
    for entry in data["spec"]:
        try:
            row = Row(name=entry["name"], figure=entry["figure"], min=entry.get("min"),
                      max=entry.get("max"), unit=entry.get("unit", ""),
                      corners=list(entry.get("corners", [corner.name for corner in corners])),
                      stretch=bool(entry.get("stretch", False)))
        except (KeyError, TypeError) as error:
            raise SpecError(f"limits file {path}: row {entry!r} is incomplete") from error
        if row.min is None and row.max is None:
            raise SpecError(f"limits file {path}: row '{row.name}' has no bound")
        rows[row.name] = row
    return Limits(kit=data["kit"], corners=corners, rows=rows)


@dataclass
class Spec:
    path: Path
    kit: str
    limits: Limits
    values: dict

    def __getitem__(self, key):
        return self.values[key]


def _flatten(data, prefix=""):
    flat = {}
    for key, value in data.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(_flatten(value, name + "."))
        else:
            flat[name] = value
    return flat


def load_spec(path, root=None):
    path = Path(path)
    data = _read_toml(path, "spec file")
    root = Path(root) if root else Path.cwd()
    for key in ("kit", "limits"):
        if key not in data:
            raise SpecError(f"spec file {path}: key '{key}' is missing")
    kit = data.pop("kit")
    limits_path = data.pop("limits")
    if not isinstance(kit, str):
        raise SpecError(f"spec file {path}: key 'kit' must be a kit name")
    try:
        kitmod.kit_dir(kit)
    except kitmod.KitError as error:
        raise SpecError(f"spec file {path}: key 'kit': {error}") from error
    limits = load_limits(root / limits_path)
    if limits.kit != kit:
        raise SpecError(f"spec file {path}: key 'kit' is '{kit}' but the limits are for '{limits.kit}'")
    flat = _flatten(data)
    unknown = sorted(set(flat) - set(DESIGN_KEYS))
    if unknown:
        raise SpecError(f"spec file {path}: unknown key '{unknown[0]}'")
    missing = sorted(set(DESIGN_KEYS) - set(flat))
    if missing:
        raise SpecError(f"spec file {path}: key '{missing[0]}' is missing")
    values = {}
    for key, dimension in DESIGN_KEYS.items():
        value = flat[key]
        if isinstance(value, list):
            if dimension is None or not value:
                raise SpecError(f"spec file {path}: key '{key}' must not be an empty or bare list")
            values[key] = [parse_quantity(item, dimension, key) for item in value]
        elif dimension is None:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"spec file {path}: key '{key}' must be a plain number")
            values[key] = value
        else:
            values[key] = parse_quantity(value, dimension, key)
    return Spec(path=path, kit=kit, limits=limits, values=values)
