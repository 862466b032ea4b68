# ==============================================================================
# netlist.py   SPICE netlister for the central cells
# ==============================================================================

import pathlib

import jinja2

from copse import units

TEMPLATES = pathlib.Path(__file__).parent / "templates"

PORTS = {
    "nmos_array":  ("D", "G", "S", "VSS"),
    "cmim_array":  ("TOP", "BOT"),
    "rppd_string": ("A", "B", "VSS"),
}

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def _view(cell):
    view = {"name": cell.name}
    for key, value in cell.values.items():
        view[key] = units.spice(value) if isinstance(value, float) else value
    if cell.kind == "nmos_array":
        view["width"] = units.spice(cell["finger_width"] * cell["fingers"])
    return view


def render(spec, cell):
    template = _environment.get_template(f"{cell.kind}.spice.j2")
    return template.render(cell=_view(cell), source=spec.path)


def write(spec, folder):
    """Render every cell first, then write, so that a failure writes nothing."""
    texts = {cell.name: render(spec, cell) for cell in spec.cells}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
