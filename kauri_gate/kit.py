import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
MOS_LIBRARY = "cornerMOSlv.lib"


class KitError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech" / "ngspice").is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT")
    return path


def kit_version(kit=KIT):
    """Short hash of the MOS model files, because the kit ships no version number."""
    models = kit_dir(kit) / "libs.tech" / "ngspice" / "models"
    digest = hashlib.sha256()
    for name in (MOS_LIBRARY, "sg13g2_moslv_mod.lib"):
        digest.update((models / name).read_bytes())
    return f"{kit}-{digest.hexdigest()[:12]}"


def spice_environment(kit=KIT):
    env = dict(os.environ)
    env["PDK"] = kit
    env["PDK_ROOT"] = str(pdk_root())
    env["OMP_NUM_THREADS"] = "1"
    return env


def mos_library_line(process):
    return f".lib {MOS_LIBRARY} mos_{process}"


def run_ngspice(deck, run_dir, name="deck.sp", kit=KIT):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    (run_dir / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=run_dir, env=spice_environment(kit),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / (Path(name).stem + ".out")).write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {run_dir / name}: {detail}")
    return output


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"figures missing from the output: {', '.join(missing)}")
    return figures
