from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(cell, **context):
    return environment.get_template(f"{cell}.spice.j2").render(**context)


def write(cell, directory, **context):
    path = Path(directory) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, **context))
    return path
