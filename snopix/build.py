"""Build a described cell and its 2x2 tile into GDS, SPICE and LEF views."""

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import describe, tech
from .describe import DescriptionError
from .primitives import bias, comparator, mirror, pair, photodiode, pixel, schmitt, starved_inverter, tap_ring
from .primitives.common import Built
from .route import Canvas, LayoutError, finish, half, upper, via, wire
from .views import lef, spice

GENERATORS = {
    "schmitt": schmitt,
    "starved_inverter": starved_inverter,
    "pair": pair,
    "mirror": mirror,
    "comparator": comparator,
    "pfm_bias": bias,
}
# cells compared with an xschem schematic rather than a rendered netlist; of these only the
# pixel gets a tile, which the array repeats
DRAWN_SCHEMATIC = ("comparator", "pfm_pixel", "pfm_bias")
TILED_SCHEMATIC = ("pfm_pixel",)
# cells that place other cells, whose metal islands are judged with the placed cells' shapes
HIERARCHICAL = ("pfm_pixel",)
SUPPLIES = ("VDD", "VSS")

# LEF pin directions by port name, without a tile's instance suffix (IN_0 is an IN)
LEF_DIRECTIONS = {"IN": "INPUT", "REF": "INPUT", "OUT": "OUTPUT", "VBN": "INPUT", "VBP": "INPUT", "VDD": "INOUT", "VSS": "INOUT",
                  "VR": "INPUT", "VTH": "INPUT", "ROW": "INPUT", "COL": "OUTPUT"}
# the bias cell makes VBN, and VBP both takes IREF and carries the bias out
KIND_DIRECTIONS = {"pfm_bias": {"VBP": "INOUT", "VBN": "OUTPUT"}}


@dataclass
class Result:
    description: describe.Description
    layout: kdb.Layout
    netlists: dict
    pins: dict

    @property
    def joined(self):
        """Supplies that the tile's cells do not share by abutment: a ring between the cells
        separates them, so the level above must join them."""
        ring = self.description.guard_ring
        if self.description.kind == "tap_ring" or ring == "none":
            return []
        inner = {"ptap": ["VDD"], "ntap": ["VSS"], "double": ["VDD"]}[ring]
        return [net for net in inner if net in self.pins[self.description.cell]]

    @property
    def cells(self):
        return list(self.netlists)


def draw(description):
    """Draw the cell and its 2x2 tile in memory; refuse with the description key at fault."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, description.cell)
    try:
        built = draw_cell(layout, canvas, description)
        finish(canvas, hierarchy=description.kind in HIERARCHICAL)
        if description.kind == "pfm_pixel":
            pixel.check_keep_out(canvas, built.rows["keep_out"])
    except LayoutError as error:
        raise DescriptionError(description.source, error.key, str(error)) from None
    bbox = canvas.cell.bbox()
    width, height = description.pitch_nm
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0, width, height):
        raise DescriptionError(description.source, "pitch",
                               f"the drawn cell spans {bbox} rather than the pitch; the content does not fit")

    if description.kind in DRAWN_SCHEMATIC:
        text = schematic_netlist(description)
        netlists, pins = {description.cell: text}, {description.cell: canvas.pins}
        if description.kind in TILED_SCHEMATIC:
            tile_name, tile_netlist, tile_pins = tile(layout, canvas, built, description)
            netlists[tile_name] = tile_netlist
            pins[tile_name] = tile_pins
        return Result(description, layout, netlists, pins)

    netlists = {description.cell: spice.render(description.kind, description.cell, description.source,
                                               description.devices, dict(description.sizes, **description.matched),
                                               built.ports)}
    tile_name, tile_netlist, tile_pins = tile(layout, canvas, built, description)
    netlists[tile_name] = tile_netlist
    return Result(description, layout, netlists, {description.cell: canvas.pins, tile_name: tile_pins})


def schematic_netlist(description):
    """The netlist of the schematic named by the description, which LVS compares with the layout."""
    # imported here, so that python -m snopix.schematic does not find itself imported already
    from . import schematic

    path = Path(description.matched["schematic"])
    try:
        with tempfile.TemporaryDirectory(prefix="snopix-build-") as folder:
            cell, text = schematic.netlist(path, Path(folder))
    except schematic.SchematicError as error:
        raise DescriptionError(description.source, "schematic", str(error)) from None
    if cell != description.cell:
        raise DescriptionError(description.source, "schematic", f"{path} draws '{cell}', not '{description.cell}'")
    return text


def draw_cell(layout, canvas, description):
    kind, pitch = description.kind, description.pitch_nm
    if kind == "tap_ring":
        inner = tuple(int(round(value * 1000)) for value in description.inner)
        return tap_ring.layout(canvas, pitch, description.guard_ring, inner)
    if kind == "photodiode":
        return photodiode.layout(canvas, description, pitch)
    if kind == "pfm_pixel":
        return pixel.layout(canvas, description, pitch)
    generator = GENERATORS[kind]
    sizes = dict(description.devices, **description.matched)
    if description.guard_ring == "none":
        return generator.layout(canvas, sizes, pitch)

    # a ringed primitive: the plain cell drawn smaller, placed inside the rings
    dx, dy = tap_ring.offset(description.guard_ring)
    inner = (pitch[0] - 2 * dx, pitch[1] - 2 * dy)
    if inner[0] <= 0 or inner[1] <= 0:
        raise LayoutError("the pitch leaves no room inside the guard ring")
    core = Canvas(layout, f"{description.cell}_core")
    built = generator.layout(core, sizes, inner)
    finish(core)
    tap_ring.wrap(canvas, core, description.guard_ring, pitch, built.rows)
    return Built(pitch[0], pitch[1], built.ports, built.rows)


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
    supplies = [port for port in built.ports if port in SUPPLIES]
    instances = []
    for index, trans in enumerate(placements):
        top.cell.insert(kdb.CellInstArray(canvas.cell.cell_index(), trans))
        for net, places in canvas.pins.items():
            metal, x, y = places[0]
            point = trans * kdb.Point(x, y)
            label = net if net in SUPPLIES else f"{net}_{index}"
            top.pin(label, metal, point.x, point.y)
        instances.append([port if port in SUPPLIES else f"{port}_{index}" for port in built.ports])
    if description.guard_ring == "double":
        bridge_wells(top, width, height)
    ports = [f"{port}_{index}" for index in range(4) for port in signals] + supplies
    netlist = spice.render_tile(name, description.cell, description.source, ports, instances)
    return name, netlist, top.pins


def bridge_wells(top, width, height):
    """Join the n-tap rings of neighbouring cells in Metal2 across the p-tap rings between
    them, so that the n-wells on either side are one net (NW.b1 keeps 1.8 um between wells
    of different nets)."""
    band = tap_ring.bands("double")[1]
    middle = half(band.metal[0] + band.metal[1])
    for y in (half(height), height + upper(height)):
        via(top, "Metal1", width - middle, y)
        via(top, "Metal1", width + middle, y)
        wire(top, "Metal2", width - middle, y, width + middle, y)
    for x in (half(half(width)), width + half(half(width))):
        via(top, "Metal1", x, height - middle, horizontal=False)
        via(top, "Metal1", x, height + middle, horizontal=False)
        wire(top, "Metal2", x, height - middle, x, height + middle)


def write(result, out):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    cell = result.description.cell
    for name in result.cells:
        target = result.layout.cell(name)
        options = kdb.SaveLayoutOptions()
        options.add_cell(target.cell_index())
        result.layout.write(str(out / "gds" / f"{name}.gds"), options)
        (out / "spice" / f"{name}.spice").write_text(result.netlists[name])
        ports = lef.subckt_ports(result.netlists[name], name)
        own = KIND_DIRECTIONS.get(result.description.kind, {})
        directions = {port: own.get(port) or LEF_DIRECTIONS.get(re.sub(r"_\d+$", "", port), "INOUT") for port in ports}
        text = lef.lef_text(result.layout, name, result.pins[name], ports, directions, result.description.source)
        (out / "lef" / f"{name}.lef").write_text(text)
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
