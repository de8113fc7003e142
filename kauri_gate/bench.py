from pathlib import Path

from . import kit


def corner_header(corner, kit_name=kit.KIT):
    lines = [kit.mos_library_line(corner.process),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


def compose(bench_path, netlists, corner):
    """Bench deck with the corner's models, temperature and supply, and the cells included."""
    text = Path(bench_path).read_text().splitlines()
    if not text or text[0].startswith((".", "*")) or not text[0].strip():
        raise kit.SimulationError(f"{bench_path}: the first line must be the deck's title")
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join([text[0], corner_header(corner), *includes, *text[1:]]) + "\n"


def run(bench_path, netlists, corner, run_dir, names):
    deck = compose(bench_path, netlists, corner)
    output = kit.run_ngspice(deck, run_dir, name=Path(bench_path).name)
    return kit.parse_figures(output, names)
