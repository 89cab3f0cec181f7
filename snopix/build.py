"""Build a described cell and its 2x2 tile into GDS and SPICE views."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import describe, tech
from .describe import DescriptionError
from .primitives import schmitt, starved_inverter

from .route import Canvas, LayoutError, finish
from .views import spice

GENERATORS = {
    "schmitt": schmitt,
    "starved_inverter": starved_inverter,
}
SUPPLIES = ("VDD", "VSS")


@dataclass
class Result:
    description: describe.Description
    layout: kdb.Layout
    netlists: dict
    pins: dict

    @property
    def cells(self):
        return list(self.netlists)


def draw(description):
    """Draw the cell and its 2x2 tile in memory; refuse with the description key at fault."""
    generator = GENERATORS[description.kind]
    if description.guard_ring != "none":
        raise DescriptionError(description.source, "guard_ring",
                               f"'{description.guard_ring}' rings are not drawn by the {description.kind} generator yet")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, description.cell)
    try:
        built = generator.layout(canvas, description.devices, description.pitch_nm)
        finish(canvas)
    except LayoutError as error:
        raise DescriptionError(description.source, error.key, str(error)) from None
    bbox = canvas.cell.bbox()
    width, height = description.pitch_nm
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0, width, height):
        raise DescriptionError(description.source, "pitch",
                               f"the drawn cell spans {bbox} rather than the pitch; the content does not fit")

    netlists = {description.cell: spice.render(description.kind, description.cell, description.source,
                                               description.devices)}
    tile_name, tile_netlist, tile_pins = tile(layout, canvas, built, description)
    netlists[tile_name] = tile_netlist
    return Result(description, layout, netlists, {description.cell: canvas.pins, tile_name: tile_pins})


def tile(layout, canvas, built, description):
    """Four cells abutted two by two, the upper row mirrored so that the VDD rails meet."""
    name = f"{description.cell}_2x2"
    top = Canvas(layout, name)
    width, height = built.width, built.height
    placements = [
        kdb.Trans(0, False, 0, 0),
        kdb.Trans(0, False, width, 0),
        kdb.Trans(0, True, 0, 2 * height),
        kdb.Trans(0, True, width, 2 * height),
    ]
    signals = [port for port in built.ports if port not in SUPPLIES]
    instances = []
    for index, trans in enumerate(placements):
        top.cell.insert(kdb.CellInstArray(canvas.cell.cell_index(), trans))
        for net, places in canvas.pins.items():
            metal, x, y = places[0]
            point = trans * kdb.Point(x, y)
            label = net if net in SUPPLIES else f"{net}_{index}"
            if net in SUPPLIES and index % 2 == 1:
                continue
            top.pin(label, metal, point.x, point.y)
        instances.append([port if port in SUPPLIES else f"{port}_{index}" for port in built.ports])
    ports = [f"{port}_{index}" for index in range(4) for port in signals] + list(SUPPLIES)
    netlist = spice.render_tile(name, description.cell, description.source, ports, instances)
    return name, netlist, top.pins


def write(result, out):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    cell = result.description.cell
    for name in result.cells:
        target = result.layout.cell(name)
        options = kdb.SaveLayoutOptions()
        options.add_cell(target.cell_index())
        result.layout.write(str(out / "gds" / f"{name}.gds"), options)
        (out / "spice" / f"{name}.spice").write_text(result.netlists[name])
    return [out / "gds" / f"{cell}.gds"]


def build(kind, out=None, **arguments):
    """Check and draw a cell from a Python call; write it under out when given."""
    description = describe.from_arguments(kind, **arguments)
    result = draw(description)
    if out is not None:
        write(result, out)
    return result


def build_file(path, out):
    description = describe.load(path)
    expected = Path(path).stem
    if description.cell != expected:
        raise DescriptionError(str(path), "cell", f"'{description.cell}' differs from the file's name '{expected}'")
    result = draw(description)
    write(result, out)
    return result
