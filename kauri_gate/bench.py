from pathlib import Path

from . import kit


def corner_header(corner, kit_name=kit.KIT):
    lines = [kit.mos_library_line(corner.process),
             f".lib cornerCAP.lib cap_{corner.cap}",
             f".lib cornerRES.lib res_{corner.res}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


def compose(bench_path, netlists, corner, views=None, extra=()):
    """Bench deck with the corner's models, temperature and supply, and the cells included."""
    text = Path(bench_path).read_text().splitlines()
    if not text or text[0].startswith((".", "*")) or not text[0].strip():
        raise kit.SimulationError(f"{bench_path}: the first line must be the deck's title")
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    # signoff reads $ROOT/views, the tool its own build folder
    body = text[1:]
    if views is not None:
        body = [line.replace("$ROOT/views", str(Path(views).resolve())) for line in body]
    body = [line.replace("$ROOT", str(Path.cwd())) for line in body]
    return "\n".join([text[0], corner_header(corner), *includes, *extra, *body]) + "\n"


def run(bench_path, netlists, corner, run_dir, names, views=None, extra=()):
    deck = compose(bench_path, netlists, corner, views, extra)
    output = kit.run_ngspice(deck, run_dir, name=Path(bench_path).name)
    return kit.parse_figures(output, names)
