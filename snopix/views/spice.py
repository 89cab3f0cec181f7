"""SPICE subcircuits of the primitives, rendered from jinja2 templates."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def size_text(device):
    """Kit subcircuit parameters: w is the total width over all fingers."""
    fingers = int(device.get("fingers", 1))
    width = round(device["w"] * fingers, 4)
    return f"w={width:g}u l={device['l']:g}u ng={fingers}"


def render(kind, cell, source, devices, sizes=None, ports=None):
    template = _environment().get_template(f"{kind}.spice.j2")
    return template.render(cell=cell, source=source, size=size_text, um=um_text, ports=ports or [],
                           **devices, **(sizes or {}))


def um_text(value):
    return f"{round(value, 4):g}u"


def render_tile(cell, base, source, ports, instances):
    template = _environment().get_template("tile_2x2.spice.j2")
    return template.render(cell=cell, base=base, source=source, ports=ports, instances=instances)
