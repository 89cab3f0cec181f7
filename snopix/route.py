"""Wires, contacts, via stacks, the routing grid and pins, in database units (nm)."""

import klayout.db as kdb

from . import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


class LayoutError(ValueError):
    """A description that cannot be drawn; key names the description key at fault."""

    def __init__(self, message, key="pitch"):
        super().__init__(message)
        self.key = key


def nm(value_um):
    return int(round(value_um * 1000))


def rule(name):
    return nm(tech.rule(name))


def grid_x():
    return nm(tech.GRID_X)


def grid_y():
    return nm(tech.GRID_Y)


def half(value):
    """Half of a length, rounded down onto the 5 nm manufacturing grid."""
    return (value // 10) * 5


def upper(value):
    """The part of a length above its centre, so that half() and upper() add up to it."""
    return value - half(value)


def snap_up(value, step):
    return -(-value // step) * step


class Canvas:
    """A cell being drawn, with the kit's layers looked up by name."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._index = {}
        self.pins = {}

    def index(self, name):
        if name not in self._index:
            number, datatype = tech.layer(name)
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.index(name)).insert(kdb.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def centred(self, name, x, y, width, height):
        return self.box(name, x - half(width), y - half(height), x + width - half(width), y + height - half(height))

    def polygon(self, name, points):
        self.cell.shapes(self.index(name)).insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))

    def text(self, name, string, x, y):
        self.cell.shapes(self.index(name)).insert(kdb.Text(string, kdb.Trans(kdb.Point(x, y))))

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(name)))

    def pin(self, net, metal, x, y, size=None):
        """Pin shape and label on a metal, centred at (x, y), which must already hold metal."""
        size = size or min_width(metal)
        self.centred(metal + ".pin", x, y, size, size)
        self.text(metal + ".pin", net, x, y)
        self.pins.setdefault(net, []).append((metal, x, y))

    def merge(self):
        """Merge every layer's shapes, so that the GDS holds one polygon for each piece."""
        for name, layer_index in self._index.items():
            if name.endswith(".pin") or name.startswith("TEXT"):
                continue
            shapes = self.cell.shapes(layer_index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            merged = kdb.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
            for text in texts:
                shapes.insert(text)


def min_width(metal):
    return rule("M1_a") if metal == "Metal1" else rule("Mn_a")


def wire(canvas, metal, x1, y1, x2, y2, width=None):
    """A straight wire of the given width between two points on one axis."""
    width = width or min_width(metal)
    half_size = half(width)
    if y1 == y2:
        return canvas.box(metal, min(x1, x2) - half_size, y1 - half_size, max(x1, x2) + width - half_size, y1 + width - half_size)
    if x1 == x2:
        return canvas.box(metal, x1 - half_size, min(y1, y2) - half_size, x1 + width - half_size, max(y1, y2) + width - half_size)
    raise ValueError("wires run along x or y only")


def contact(canvas, x, y):
    """A single contact centred at (x, y), without its landing layers."""
    size = rule("Cnt_a")
    canvas.centred("Cont", x, y, size, size)


def poly_contact(canvas, x, y, horizontal=True):
    """Contact on a GatPoly pad, with a Metal1 landing whose end caps run along x or y."""
    size = rule("Cnt_a")
    pad = size + 2 * rule("Cnt_d")
    canvas.centred("GatPoly", x, y, pad, pad)
    contact(canvas, x, y)
    cap = size + 2 * rule("M1_c1")
    if horizontal:
        canvas.centred("Metal1", x, y, cap, size)
    else:
        canvas.centred("Metal1", x, y, size, cap)


def via(canvas, lower, x, y, horizontal=True):
    """One via from a metal to the next one up, with both landings; end caps run along x or y."""
    prefix = "V1" if lower == "Metal1" else "Vn"
    size = rule(prefix + "_a")
    canvas.centred(VIAS[lower], x, y, size, size)
    upper = METALS[METALS.index(lower) + 1]
    landings = (
        (lower, rule(prefix + "_c"), rule(prefix + "_c1")),
        (upper, rule("Mn_c"), rule("Mn_c1")),
    )
    for metal, side, end in landings:
        along = size + 2 * end
        across = max(size + 2 * side, min_width(metal))
        if horizontal:
            canvas.centred(metal, x, y, along, across)
        else:
            canvas.centred(metal, x, y, across, along)


def via_stack(canvas, bottom, top, x, y, horizontal=True):
    for metal in METALS[METALS.index(bottom):METALS.index(top)]:
        via(canvas, metal, x, y, horizontal)



def fix_min_area(canvas, metal, area_rule, space_rule, hierarchy=False):
    """Grow every island of a metal that is under the minimum area, along x where there is
    room and else along y, never closer than the spacing rule to another island. With
    hierarchy, islands are judged with the shapes of the sub-cells, and only those that hold
    the cell's own shapes are grown."""
    minimum = tech.rule(area_rule) * 1e6
    space = rule(space_rule)
    layer_index = canvas.index(metal)
    own = kdb.Region(canvas.cell.shapes(layer_index))
    merged = kdb.Region(canvas.cell.begin_shapes_rec(layer_index)).merged() if hierarchy else own.merged()
    added = kdb.Region()
    for polygon in merged.each():
        if polygon.area() >= minimum:
            continue
        if hierarchy and kdb.Region(polygon).interacting(own).is_empty():
            continue
        # islands grown before this one count as neighbours too
        others = (merged - kdb.Region(polygon)) + added
        box = polygon.bbox()
        grown = None
        for candidate in growth_candidates(box, minimum):
            trial = kdb.Region(candidate)
            if not candidate.inside(canvas.cell.bbox()):
                continue
            if not trial.interacting(others).is_empty():
                continue
            if not trial.separation_check(others, space, False, kdb.Metrics.Square).is_empty():
                continue
            grown = candidate
            break
        if grown is None:
            raise LayoutError(f"a {metal} island at ({box.center().x / 1000:g}, {box.center().y / 1000:g}) um "
                              "is under the minimum area and has no room to grow")
        added.insert(grown)
    canvas.cell.shapes(layer_index).insert(added)


def growth_candidates(box, minimum):
    """Boxes that hold an island and reach the minimum area: grown evenly, then to one side,
    first along x and then along y."""
    for horizontal in (True, False):
        extent = box.height() if horizontal else box.width()
        need = snap_up(-(-int(minimum) // extent) + 10, 10)
        grow = max(0, need - (box.width() if horizontal else box.height()))
        if horizontal:
            yield kdb.Box(box.left - half(grow), box.bottom, box.right + grow - half(grow), box.top)
            yield kdb.Box(box.left - grow, box.bottom, box.right, box.top)
            yield kdb.Box(box.left, box.bottom, box.right + grow, box.top)
        else:
            yield kdb.Box(box.left, box.bottom - half(grow), box.right, box.top + grow - half(grow))
            yield kdb.Box(box.left, box.bottom - grow, box.right, box.top)
            yield kdb.Box(box.left, box.bottom, box.right, box.top + grow)


def finish(canvas, hierarchy=False):
    """Minimum-area repair of the routing metals, then one polygon for each piece."""
    fix_min_area(canvas, "Metal1", "M1_d", "M1_b", hierarchy)
    for metal in METALS[1:]:
        if metal in canvas._index:
            fix_min_area(canvas, metal, "Mn_d", "Mn_b", hierarchy)
    canvas.merge()
