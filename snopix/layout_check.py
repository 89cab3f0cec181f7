"""The library's own layout checks: routing grid, pitch, guard rings and the shield aperture."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb

from . import describe, tech

Failure = namedtuple("Failure", "rule what")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# fill shapes on a metal's filler datatype block light as well as drawn ones
LIGHT_BLOCKERS = ([name for name in METALS if name != "Metal5"] + [name + ".filler" for name in METALS]
                  + ["GatPoly", "GatPoly.filler"])
NO_FILL = ["NoMetFiller"] + [name + ".nofill" for name in METALS]
RING_SUPPLIES = {"ptap": "VSS", "ntap": "VDD"}
APERTURE_KINDS = ("photodiode",)

# half the 0.42 um gap between the shields of neighbouring cells
SHIELD_INSET = 210


class InputError(Exception):
    pass


def um(value):
    return f"{value / 1000:.4f}".rstrip("0").rstrip(".")


def at(point):
    return f"({um(point.x)}, {um(point.y)}) um"


def middle(box):
    """A box's centre, exact to half a database unit."""
    return f"({um((box.left + box.right) / 2)}, {um((box.bottom + box.top) / 2)}) um"


class Cell:
    """The top cell of a layout, with its layers looked up by the kit's names."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self._regions = {}

    def index(self, name):
        return self.layout.find_layer(*tech.layer(name))

    def region(self, name):
        if name not in self._regions:
            index = self.index(name)
            region = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def labels(self, name, recursive=False):
        index = self.index(name)
        if index is None:
            return []
        shapes = self.top.begin_shapes_rec(index) if recursive else self.top.shapes(index)
        return list(kdb.Texts(shapes).each())


def holds(region, point):
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return any(polygon.inside(point) for polygon in region.interacting(probe).each())


def holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("the file does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot be read as a layout ({str(error).splitlines()[0]})") from None
    if round(layout.dbu, 9) != tech.DBU:
        raise InputError(f"the database unit is {layout.dbu:g} um, not {tech.DBU:g} um")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise InputError(f"{len(tops) or 'no'} top cells{': ' + names if names else ''}, not one")
    return Cell(layout, tops[0])


def find_description(name, folder):
    base = name.removesuffix("_2x2")
    path = Path(folder) / f"{base}.yaml"
    if not path.is_file():
        raise InputError(f"the cell {name} has no description {path}")
    try:
        description = describe.load(path)
    except describe.DescriptionError as error:
        raise InputError(f"the description is refused: {error}") from None
    if description.cell != base:
        raise InputError(f"{path} describes the cell {description.cell}, not {base}")
    return description


def aperture_size(description):
    value = description.raw.get("aperture")
    if value is None:
        if description.kind in APERTURE_KINDS:
            raise InputError(f"{description.source} gives no aperture for a {description.kind}")
        return None
    if isinstance(value, dict):
        value = (value.get("w"), value.get("l"))
    try:
        width, length = (tech.nm(float(item)) for item in value)
    except (TypeError, ValueError, tech.TechError):
        raise InputError(f"{description.source}: the aperture {value!r} is not a width and a length in um") from None
    return width, length


def check(gds_path, descriptions_folder="cells"):
    """Every failure of one GDS file, as (rule, what); an empty list is a pass."""
    try:
        cell = read(gds_path)
        description = find_description(cell.top.name, descriptions_folder)
        return check_cell(cell, description, aperture_size(description))
    except InputError as error:
        return [Failure("input", str(error))]
    except tech.TechError as error:
        return [Failure("input", f"the kit cannot be read: {error}")]


def check_cell(cell, description, aperture):
    width, height = description.pitch_nm
    count = 2 if cell.top.name.endswith("_2x2") else 1
    quadrants = [kdb.Box(column * width, row * height, (column + 1) * width, (row + 1) * height)
                 for row in range(count) for column in range(count)]

    failures = check_grid(cell) + check_pitch(cell, kdb.Box(0, 0, count * width, count * height))
    if description.guard_ring != "none":
        failures += check_rings(cell, description.guard_ring, quadrants)
    if aperture is not None:
        failures += check_shield(cell, aperture, quadrants)
    return failures


def check_grid(cell):
    failures = []
    pins = 0
    step_x, step_y = tech.nm(tech.GRID_X), tech.nm(tech.GRID_Y)
    for metal in METALS:
        drawn = cell.region(metal)
        for label in cell.labels(metal + ".pin"):
            pins += 1
            point = label.position()
            pin = f"pin {label.string} on {metal} at {at(point)}"
            if point.x % step_x or point.y % step_y:
                failures.append(Failure("grid", f"{pin} is off the {tech.GRID_X:g} x {tech.GRID_Y:g} um routing grid"))
            if not holds(drawn, point):
                failures.append(Failure("grid", f"{pin} is not over drawn {metal}"))
    if not pins:
        failures.append(Failure("grid", "the top cell has no pin labels"))
    return failures


def check_pitch(cell, expected):
    box = cell.top.bbox()
    if box == expected:
        return []
    spans = "nothing" if box.empty() else f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"
    pitch = f"({um(expected.left)}, {um(expected.bottom)}; {um(expected.right)}, {um(expected.top)}) um"
    return [Failure("pitch", f"the top cell spans {spans}, not the pitch {pitch}")]


def check_rings(cell, guard_ring, quadrants):
    activ, psd, nwell = cell.region("Activ"), cell.region("pSD"), cell.region("NWell")
    rings = {"ptap": (activ & psd).merged(), "ntap": ((activ & nwell) - psd).merged()}
    kinds = ["ptap", "ntap"] if guard_ring == "double" else [guard_ring]
    failures = []
    for quadrant in quadrants:
        centre = quadrant.center()
        around = {}
        for kind in kinds:
            # every closed ring of the kind around the centre, with the hole that holds it
            around[kind] = [(polygon, hole) for polygon in rings[kind].each() for hole in holes(polygon)
                            if hole.inside(centre)]
            if not around[kind]:
                failures.append(Failure("ring", f"no closed {kind} ring around {at(centre)}"))
            for polygon, _ in around[kind]:
                failures += check_tie(cell, kind, polygon, quadrant, centre)
        if guard_ring == "double" and around["ptap"] and around["ntap"]:
            nested = any((kdb.Region(inner) - kdb.Region(hole)).is_empty()
                         for _, hole in around["ptap"] for inner, _ in around["ntap"])
            if not nested:
                failures.append(Failure("ring", f"the ntap ring around {at(centre)} is not inside the ptap ring"))
    return failures


def check_tie(cell, kind, ring, quadrant, centre):
    supply = RING_SUPPLIES[kind]
    name = f"the {kind} ring around {at(centre)}"
    contacts = cell.region("Cont").inside(kdb.Region(ring)).inside(kdb.Region(quadrant))
    if contacts.is_empty():
        return [Failure("ring", f"{name} carries no contacts")]
    metal = cell.region("Metal1")
    if not (contacts - metal).is_empty():
        return [Failure("ring", f"{name} has contacts without Metal1 over them")]
    pieces = list(metal.interacting(contacts).each())
    if len(pieces) != 1:
        return [Failure("ring", f"{name} has its contacts under {len(pieces)} pieces of Metal1, not one")]
    names = sorted({label.string for label in cell.labels("Metal1.pin", recursive=True)
                    if pieces[0].inside(label.position())})
    if names != [supply]:
        return [Failure("ring", f"{name} is not tied to {supply}: its Metal1 carries {', '.join(names) or 'no label'}")]
    return []


def check_shield(cell, aperture, quadrants):
    width, length = aperture
    shield = cell.region("Metal5")
    openings = [hole for polygon in shield.each() for hole in holes(polygon)]
    diodes = cell.region("Activ").inside(cell.region("Recog.diode"))
    failures = []
    for quadrant in quadrants:
        name = f"the cell centred at {at(quadrant.center())}"
        inside = [hole for hole in openings if quadrant.contains(hole.bbox().center())]

        uncovered = kdb.Region(quadrant.enlarged(-SHIELD_INSET, -SHIELD_INSET)) - shield
        for hole in inside:
            uncovered -= kdb.Region(hole)
        if not uncovered.is_empty():
            failures.append(Failure("aperture", f"the Metal5 shield of {name} leaves {uncovered.area() / 1e6:g} um2 "
                                                "open besides its aperture"))

        for hole in inside:
            failures += check_light_path(cell, hole)

        if len(inside) != 1:
            count = f"{len(inside)} apertures, not one" if inside else "no aperture"
            failures.append(Failure("aperture", f"the Metal5 shield of {name} has {count}"))
            continue
        hole = inside[0]
        box = hole.bbox()
        opening = f"the aperture centred at {middle(box)}"
        if not hole.is_box() or (box.width(), box.height()) != (width, length):
            shape = f"{um(box.width())} x {um(box.height())} um" + ("" if hole.is_box() else " and not a rectangle")
            failures.append(Failure("aperture", f"{opening} is {shape}, not {um(width)} x {um(length)} um"))

        mine = [diode for diode in diodes.each() if quadrant.contains(diode.bbox().center())]
        if len(mine) != 1:
            count = f"{len(mine)} diodes" if mine else "no diode"
            failures.append(Failure("aperture", f"{name} holds {count} (Activ inside Recog.diode), not one"))
            continue
        diode = mine[0].bbox()
        # centres compared as sums of edges, so that half a unit off still counts
        if (box.left + box.right, box.bottom + box.top) != (diode.left + diode.right, diode.bottom + diode.top):
            failures.append(Failure("aperture", f"{opening} is off the diode's centre {middle(diode)}"))
        if not (kdb.Region(hole) - kdb.Region(mine[0])).is_empty():
            failures.append(Failure("aperture", f"{opening} reaches outside the diode"))
    return failures


def check_light_path(cell, hole):
    opening = kdb.Region(hole)
    name = f"the aperture centred at {middle(hole.bbox())}"
    failures = []
    for layer in LIGHT_BLOCKERS:
        if not (cell.region(layer) & opening).is_empty():
            failures.append(Failure("light path", f"{layer} overlaps {name}"))
    for layer in NO_FILL:
        if not (opening - cell.region(layer)).is_empty():
            failures.append(Failure("light path", f"{layer} does not cover {name}"))
    return failures


def run(paths, descriptions_folder):
    failed = False
    for path in paths:
        try:
            failures = check(path, descriptions_folder)
        except Exception as error:
            # a crash fails this file, and the remaining files are still checked
            failures = [Failure("input", f"the check stopped with {type(error).__name__}: {error}")]
        for failure in failures:
            print(f"FAIL {path}: {failure.rule}: {failure.what}")
        if not failures:
            print(f"ok {path}")
        failed = failed or bool(failures)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snopix check", description="check built GDS files against the library's layout rules")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cell descriptions")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    return run(arguments.gds, arguments.cells)


if __name__ == "__main__":
    sys.exit(main())
