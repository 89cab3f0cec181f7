"""Block plan of the PFM pixel, drawn with the library's own device generators and checked against the kit's rules."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .devices import Diffusion, Gate, Strip, dantenna, draw_strip, gate_to_row, pad_size, place, tap_row
from .route import Canvas, half, poly_contact, snap_up, upper

TRACKS_X = 20
TRACKS_Y = 23
GRID = 5
LOAD_LENGTH = 1.75
PAIR_LENGTH = 1.0
DIODE = 4.075
APERTURE = 1.5
KEEP_OUT_MARGIN = 0.5
LOAD_VARIANTS = (1.5, 1.75, 2.0)
PAIR_VARIANTS = (1.0, 1.25)

# W x L of one finger in um, None for the load or pair length
SIZES = {
    "MI": (0.15, None), "MR": (0.15, None), "MT": (0.30, 0.5), "MS": (0.15, 3.0), "MP3": (0.15, 0.13),
    "MXA": (0.30, None), "MDA": (0.30, None), "MXB": (0.30, None), "MDB": (0.30, None),
    "MO": (0.30, 1.5), "MN3": (0.90, 0.13), "M1A": (0.15, 0.13), "M1B": (0.15, 0.13),
    "M2": (0.30, 0.13), "M3": (0.30, 0.13),
}

# the compact front-end study's sizes where the schematic differs
STUDY = {"load": 1.5, "MP3": (0.30, 0.13), "MN3": (0.15, 0.13)}

RULES = ("Act_b", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Gat_b", "Gat_c", "Gat_d",
         "M1_a", "M1_b", "M1_c1", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f", "LU_a", "LU_b")

# spacing between shapes of different blocks: rule, layer and implant on either side
SPACINGS = (
    ("Act_b", "Activ", None, "Activ", None),
    ("Gat_b", "GatPoly", None, "GatPoly", None),
    ("Gat_d", "GatPoly", None, "Activ", None),
    ("Cnt_b", "Cont", None, "Cont", None),
    ("M1_b", "Metal1", None, "Metal1", None),
    ("NW_d", "Activ", {"n+"}, "NWell", None),
    ("NW_f", "Activ", {"ptap"}, "NWell", None),
)

# half of these keeps a shape clear of a mirrored or abutted neighbour
EDGE = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b", "NWell": "NW_b"}
FAR = 10 ** 9


class FloorplanError(RuntimeError):
    pass


def dotted(name):
    return name.replace("_", ".")


def um(value):
    return f"{value / 1000:.3f}"


def read_rules(kit=tech.KIT):
    try:
        tech.kit_root(kit)
    except tech.TechError as error:
        raise FloorplanError(str(error)) from None
    if kit != tech.KIT:
        raise FloorplanError(f"the device generators draw with the rules of {tech.KIT} only, not '{kit}'")
    values = {}
    for name in RULES:
        try:
            value = tech.rule(name, kit)
        except tech.TechError as error:
            raise FloorplanError(f"rule {dotted(name)}: {error}") from None
        except (TypeError, ValueError):
            raise FloorplanError(f"rule {dotted(name)}: cannot read the value '{tech.rules(kit)[name]}'") from None
        if not math.isfinite(value) or value <= 0:
            raise FloorplanError(f"rule {dotted(name)}: {value} um is not a positive length")
        try:
            values[name] = tech.nm(value)
        except tech.TechError as error:
            raise FloorplanError(f"rule {dotted(name)}: {error}") from None
    return values


def length_nm(value, what, least):
    """A length in um as nm on the manufacturing grid, refused below least (nm)."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FloorplanError(f"{what}: '{value}' is not a length in um") from None
    if not math.isfinite(value):
        raise FloorplanError(f"{what}: '{value}' is not a length in um")
    units = round(value * 1000)
    if abs(units - value * 1000) > 1e-6 or units % GRID:
        raise FloorplanError(f"{what}: {value} um is off the {GRID} nm manufacturing grid")
    if units < least:
        raise FloorplanError(f"{what}: {value} um is below the least {least / 1000:g} um")
    return units


def ceil_sqrt(value):
    root = math.isqrt(value)
    return root if root * root == value else root + 1


# shapes and blocks
@dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    tag: str = ""

    def moved(self, dx, dy):
        x1, y1, x2, y2 = self.box
        return Shape(self.layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy), self.tag)


@dataclass
class Block:
    name: str
    shapes: list
    edge: bool = False
    keep_out: tuple = None
    anchor: str = "left"

    def moved(self, dx, dy):
        keep_out = None
        if self.keep_out:
            x1, y1, x2, y2 = self.keep_out
            keep_out = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        return Block(self.name, [shape.moved(dx, dy) for shape in self.shapes], self.edge, keep_out, self.anchor)

    def boxes(self, layer, tags=None):
        return [shape.box for shape in self.shapes if shape.layer == layer and (tags is None or shape.tag in tags)]

    def bbox(self, layers=tuple(EDGE)):
        boxes = [shape.box for shape in self.shapes if shape.layer in layers]
        if not boxes:
            return None
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


def gap_squared(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy


def spacing_rule(first, second):
    for name, layer_a, tags_a, layer_b, tags_b in SPACINGS:
        for a, b in ((first, second), (second, first)):
            if a.layer == layer_a and b.layer == layer_b and \
                    (tags_a is None or a.tag in tags_a) and (tags_b is None or b.tag in tags_b):
                return name
    return None


class Recorder(Canvas):
    """A canvas that also keeps every box it is given, with the implant of the Activ being drawn."""

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.shapes = []
        self.tag = ""

    def box(self, name, x1, y1, x2, y2):
        box = super().box(name, x1, y1, x2, y2)
        self.shapes.append(Shape(name, box, self.tag if name == "Activ" else ""))
        return box


@dataclass
class Tie:
    kind: str


# blocks drawn by the device generators
def mos_block(layout, name, implant, parts, rules):
    """Strips and butted ties end to end on one Activ row centred at y = 0, gate contacts above."""
    canvas = Recorder(layout, name)
    pad = pad_size()
    x = 0
    strips = []
    ties = []
    for index, part in enumerate(parts):
        if isinstance(part, Tie):
            canvas.tag = part.kind
            tap_row(canvas, part.kind, x, x + pad, -half(pad))
            ties.append((index, x))
            x += pad
            continue
        canvas.tag = implant
        place(part, x)
        draw_strip(canvas, part, 0)
        strips.append(part)
        x = part.right

    # tie contact joined to the butted sources
    canvas.tag = ""
    for index, left in ties:
        columns = [left + half(pad)]
        if index > 0:
            columns.append(parts[index - 1].items[-1].x)
        if index + 1 < len(parts):
            columns.append(parts[index + 1].items[0].x)
        canvas.box("Metal1", min(columns) - half(rules["Cnt_a"]), -half(pad),
                   max(columns) + upper(rules["Cnt_a"]), upper(pad))

    # gate contacts on one row Cnt.e above the tallest Activ, end caps below
    top = max(shape.box[3] for shape in canvas.shapes if shape.layer == "Activ")
    row = top + rules["Cnt_e"] + half(rules["Cnt_a"])
    poly = rules["Cnt_a"] + 2 * rules["Cnt_d"]
    gates = sorted(((gate, strip) for strip in strips for gate in strip.gates), key=lambda pair: pair[0].left)
    previous_pad = None
    for index, (gate, strip) in enumerate(gates):
        # a pad wider than its gate moves along the row, away from the poly lines beside it
        low = -FAR
        high = FAR
        if index > 0:
            low = max(gates[index - 1][0].right, previous_pad) + rules["Gat_b"] + half(poly)
        if index + 1 < len(gates):
            high = gates[index + 1][0].left - rules["Gat_b"] - upper(poly)
        if low > high:
            raise FloorplanError(f"{name}: no room on the contact row for the gate contact of {gate.name}")
        x = min(max(gate.centre, low), high)
        gate_to_row(canvas, gate, strip, row)
        if x != gate.centre:
            canvas.box("GatPoly", min(x - half(poly), gate.left), row - half(poly),
                       max(x + upper(poly), gate.right), row + upper(poly))
        poly_contact(canvas, x, row)
        previous_pad = x + upper(poly)
    return Block(name, canvas.shapes)


def diode_block(layout, name, side, aperture, margin):
    canvas = Recorder(layout, name)
    canvas.tag = "n+"
    try:
        activ, _ = dantenna(canvas, 0, 0, side, side, contacts="edge")
    except ValueError as error:
        raise FloorplanError(f"{name}: {error}") from None
    centre_x, centre_y = half(activ[0] + activ[2]), half(activ[1] + activ[3])
    keep_out = (centre_x - half(aperture) - margin, centre_y - half(aperture) - margin,
                centre_x + upper(aperture) + margin, centre_y + upper(aperture) + margin)
    return Block(name, canvas.shapes, keep_out=keep_out, anchor="right")


def circuit(layout, rules, load, pair, side, aperture, margin, table=SIZES):
    """The pixel's blocks in plan order, each drawn at the origin."""

    def gate(name, net, length=None):
        width, fixed = table[name]
        return Gate(name, net, round(width * 1000), length if fixed is None else round(fixed * 1000))

    pmos = [
        mos_block(layout, "pair", "p+", [Strip("p", [
            Diffusion("a"), gate("MI", "PD", pair), Diffusion("tail"), gate("MR", "VTH", pair), Diffusion("b")])], rules),
        mos_block(layout, "MS and MT", "p+", [Strip("p", [
            Diffusion("release"), gate("MS", "VBP"), Diffusion("VDD"), gate("MT", "VBP"), Diffusion("tail")])], rules),
        mos_block(layout, "MP3 and n-tap", "p+", [Strip("p", [
            Diffusion("RST"), gate("MP3", "release"), Diffusion("VDD")]), Tie("ntap")], rules),
    ]

    def loads(node, other):
        cross, diode = f"MX{node.upper()}", f"MD{node.upper()}"
        items = [Diffusion("VSS")]
        for drain in (node, "VSS", node):
            items += [gate(cross, other, load), Diffusion(drain)]
        items += [gate(diode, node, load), Diffusion("VSS")]
        return mos_block(layout, f"loads {node}", "n+", [Strip("n", items)], rules)

    rows = [
        [loads("a", "b")],
        [loads("b", "a")],
        [mos_block(layout, "MN3, p-tap and MO", "n+", [
            Strip("n", [Diffusion("RST"), gate("MN3", "release"), Diffusion("VSS")]),
            Tie("ptap"),
            Strip("n", [Diffusion("VSS"), gate("MO", "a"), Diffusion("release")])], rules)],
        [mos_block(layout, "output pair", "n+", [Strip("n", [
            Diffusion("VSS"), gate("M2", "RST"), Diffusion("drain", contacted=False),
            gate("M3", "SEL"), Diffusion("COL")])], rules),
         mos_block(layout, "reset pair", "n+", [Strip("n", [
             Diffusion("VR"), gate("M1A", "RST"), Diffusion("mid", contacted=False),
             gate("M1B", "RST"), Diffusion("PD")])], rules)],
    ]
    return pmos, rows, diode_block(layout, "D1", side, aperture, margin)


# placement
def rise(block, fixed, rules):
    """Lowest y offset that keeps every shape its spacing from the fixed shapes and the lower edge."""
    need = -FAR
    for shape in block.shapes:
        if shape.layer in EDGE:
            need = max(need, -(-rules[EDGE[shape.layer]] // 2) - shape.box[1])
        for other in fixed:
            for placed in other.shapes:
                name = spacing_rule(shape, placed)
                if name is None:
                    continue
                space = rules[name]
                dx = max(0, placed.box[0] - shape.box[2], shape.box[0] - placed.box[2])
                if dx >= space:
                    continue
                need = max(need, placed.box[3] + ceil_sqrt(space * space - dx * dx) - shape.box[1])
    return snap_up(need, GRID)


def shove(block, fixed, rules):
    """Leftmost x offset clear of the left edge and of blocks on the same row, taken as overlapping in y."""
    need = -FAR
    for shape in block.shapes:
        if shape.layer in EDGE:
            need = max(need, -(-rules[EDGE[shape.layer]] // 2) - shape.box[0])
        for other in fixed:
            for placed in other.shapes:
                name = spacing_rule(shape, placed)
                if name is not None:
                    need = max(need, placed.box[2] + rules[name] - shape.box[0])
    return snap_up(need, GRID)


def flush_right(block, width, rules):
    reach = min(width - -(-rules[EDGE[shape.layer]] // 2) - shape.box[2]
                for shape in block.shapes if shape.layer in EDGE)
    return (reach // GRID) * GRID


def place_row(blocks, placed, rules, width):
    """Pack a row from the left edge (or against the right edge), then lift it clear of what lies below."""
    row = []
    for block in blocks:
        if block.anchor == "right":
            row.append(block.moved(flush_right(block, width, rules), 0))
        else:
            row.append(block.moved(shove(block, row, rules), 0))
    lift = max(rise(block, placed, rules) for block in row)
    return [block.moved(0, lift) for block in row]


@dataclass
class Plan:
    width: int
    height: int
    rules: dict
    sizes: dict
    blocks: list
    diode: int
    doubled: "Plan" = None


def arrange(rules, sizes, width, height, side, aperture, margin):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    pmos, rows, diode = circuit(layout, rules, sizes["load"], sizes["pair"], side, aperture, margin,
                                sizes.get("table", SIZES))

    rail = Block("VDD rail", [Shape("Metal1", (0, 0, width, upper(rules["M1_a"])))], edge=True)
    placed = [rail]
    band = place_row(pmos, placed, rules, width)
    enclosed = [box[3] + rules["NW_c"] for block in band for box in block.boxes("Activ", {"p+"})]
    enclosed += [box[3] + rules["NW_e"] for block in band for box in block.boxes("Activ", {"ntap"})]
    well = Block("n-well band", [Shape("NWell", (0, 0, width, snap_up(max(enclosed), GRID)))], edge=True)
    placed += [well] + band
    for row in rows:
        placed += place_row(row, placed, rules, width)
    placed += place_row([diode], placed, rules, width)
    return Plan(width, height, rules, sizes, placed, side)


def build(load_length=LOAD_LENGTH, pair_length=PAIR_LENGTH, diode=DIODE, tracks_y=TRACKS_Y,
          width=None, height=None, kit=tech.KIT, aperture=APERTURE, keep_out_margin=KEEP_OUT_MARGIN, study=False):
    """The pixel's plan in a frame of 20 tracks by tracks_y (or width x height in um), with its doubled-D1 arrangement."""
    rules = read_rules(kit)
    try:
        shortest = round(tech.minimum_length("nmos") * 1000)
        smallest = round(tech.size("dantenna_minW") * 1000)
    except tech.TechError as error:
        raise FloorplanError(str(error)) from None
    if isinstance(tracks_y, bool) or not isinstance(tracks_y, int) or tracks_y < 1:
        raise FloorplanError(f"tracks in y: '{tracks_y}' is not a positive whole number")
    sizes = {
        "load": length_nm(load_length, "load length", shortest),
        "pair": length_nm(pair_length, "pair length", round(tech.minimum_length("pmos") * 1000)),
        "table": {**SIZES, **{name: size for name, size in STUDY.items() if name != "load"}} if study else SIZES,
    }
    side = length_nm(diode, "D1 side", smallest)
    width = length_nm(width, "frame width", GRID) if width is not None else TRACKS_X * round(tech.GRID_X * 1000)
    height = length_nm(height, "frame height", GRID) if height is not None else tracks_y * round(tech.GRID_Y * 1000)
    aperture = length_nm(aperture, "aperture", GRID)
    margin = length_nm(keep_out_margin, "keep-out margin", 0)

    plan = arrange(rules, sizes, width, height, side, aperture, margin)
    # twice the area, rounded up onto the manufacturing grid
    doubled = snap_up(ceil_sqrt(2 * side * side), GRID)
    plan.doubled = arrange(rules, sizes, width, height, doubled, aperture, margin)
    return plan


# checks
@dataclass
class Check:
    name: str
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def open_sides(box, width):
    """A well drawn to the left, right or lower edge continues in the neighbour beyond it."""
    x1, y1, x2, y2 = box
    return (x1 - FAR if x1 <= 0 else x1, y1 - FAR if y1 <= 0 else y1, x2 + FAR if x2 >= width else x2, y2)


def check_spacing(blocks, rules, width):
    check = Check("spacing")
    if len(blocks) < 2:
        check.failures.append(f"{len(blocks)} blocks, nothing to check")
        return check
    least = {}
    for first_index, first in enumerate(blocks):
        for second in blocks[first_index + 1:]:
            for a in first.shapes:
                for b in second.shapes:
                    name = spacing_rule(a, b)
                    if name is None:
                        continue
                    distance = gap_squared(a.box, b.box)
                    if name not in least or distance < least[name][0]:
                        least[name] = (distance, first.name, second.name)
                    if distance < rules[name] ** 2:
                        check.failures.append(
                            f"{dotted(name)}: {a.layer} of {first.name} and {b.layer} of {second.name} are "
                            f"{math.sqrt(distance) / 1000:.3f} um apart, less than {um(rules[name])} um")
    for name, *_ in SPACINGS:
        if name in least:
            distance, a, b = least[name]
            check.lines.append(f"{dotted(name)} {um(rules[name])} um: least {math.sqrt(distance) / 1000:.3f} um, {a} to {b}")

    # enclosure of P+ Activ and of the n-tap by the well
    wells = [open_sides(box, width) for block in blocks for box in block.boxes("NWell")]
    for name, tags, what in (("NW_c", {"p+"}, "P+ Activ"), ("NW_e", {"ntap"}, "n-tap")):
        worst = None
        for block in blocks:
            for box in block.boxes("Activ", tags):
                inside = [min(box[0] - well[0], well[2] - box[2], box[1] - well[1], well[3] - box[3]) for well in wells]
                enclosure = max(inside, default=-FAR)
                if enclosure < 0:
                    check.failures.append(f"{dotted(name)}: {what} of {block.name} is not inside the n-well")
                elif enclosure < rules[name]:
                    check.failures.append(f"{dotted(name)}: the n-well encloses {what} of {block.name} by "
                                          f"{um(enclosure)} um, less than {um(rules[name])} um")
                if worst is None or enclosure < worst[0]:
                    worst = (enclosure, block.name)
        if worst and worst[0] >= 0:
            check.lines.append(f"{dotted(name)} {um(rules[name])} um: least {um(worst[0])} um, n-well around {worst[1]}")
    return check


def edge_margins(blocks, rules, width, height):
    """Per shape: block, layer, side and the distance to that frame edge, with the half spacing it needs."""
    for block in blocks:
        for shape in block.shapes:
            if shape.layer not in EDGE:
                continue
            x1, y1, x2, y2 = shape.box
            for side, distance in (("left", x1), ("right", width - x2), ("lower", y1), ("upper", height - y2)):
                if block.edge and side != "upper":
                    continue
                yield block, shape, side, distance, rules[EDGE[shape.layer]]


def packed(blocks, rules):
    """Least frame width and height: the right end of the blocks packed from the left, the top of all blocks."""
    def reach(shape, side):
        return shape.box[side] + -(-rules[EDGE[shape.layer]] // 2)

    shapes = [(block, shape) for block in blocks for shape in block.shapes if shape.layer in EDGE]
    width = max((reach(shape, 2) for block, shape in shapes if not block.edge and block.anchor == "left"), default=0)
    height = max((reach(shape, 3) for block, shape in shapes), default=0)
    return width, height


def check_frame(blocks, rules, width, height):
    check = Check("frame")
    if not any(shape.layer in EDGE for block in blocks for shape in block.shapes):
        check.failures.append("the plan holds no drawn shapes")
        return check
    worst = {}
    for block, shape, side, distance, space in edge_margins(blocks, rules, width, height):
        short = space - 2 * distance
        key = (block.name, side)
        if short > 0 and (key not in worst or short > worst[key][0]):
            worst[key] = (short, shape.layer, distance, space)
    for (name, side), (short, layer, distance, space) in worst.items():
        need = f"half of {dotted(EDGE[layer])} is {space / 2000:.3f} um"
        edge = "shared lower edge" if side == "lower" else f"{side} edge"
        if distance < 0:
            check.failures.append(f"{name} reaches {um(-distance)} um past the {edge} ({layer}, {need})")
        elif side == "lower":
            check.failures.append(f"{name} reaches the shared lower edge: {layer} {um(distance)} um from it, {need}")
        else:
            check.failures.append(f"{name}: {layer} {um(distance)} um from the {side} edge, {need}")
    reach_x, reach_y = packed(blocks, rules)
    check.lines.append(f"frame {um(width)} x {um(height)} um, blocks packed into {um(reach_x)} x {um(reach_y)} um")
    edge = [block.name for block in blocks if block.edge]
    check.lines.append(f"at the shared lower edge: {', '.join(edge) if edge else 'nothing'}")
    return check


def overlap(first, second):
    """Depth by which two boxes overlap, 0 when they only touch or are apart."""
    return max(0, min(first[2] - second[0], second[2] - first[0], first[3] - second[1], second[3] - first[1]))


def check_keep_out(blocks, rules):
    check = Check("keep-out")
    diodes = [block for block in blocks if block.keep_out]
    if not diodes:
        check.failures.append("the plan holds no D1 with a keep-out")
        return check
    for diode in diodes:
        zone = diode.keep_out
        check.lines.append(f"keep-out of {diode.name}: x {um(zone[0])} to {um(zone[2])}, y {um(zone[1])} to {um(zone[3])} um")
        nearest = None
        for block in blocks:
            for shape in block.shapes:
                if shape.layer not in ("Cont", "Metal1"):
                    continue
                depth = overlap(shape.box, zone)
                if depth:
                    check.failures.append(f"{shape.layer} of {block.name} reaches {um(depth)} um into the keep-out of {diode.name}")
                elif block is diode:
                    distance = math.sqrt(gap_squared(shape.box, zone))
                    nearest = distance if nearest is None else min(nearest, distance)

        # cathode contacts in one row, each under Metal1 by M1.c1
        contacts = diode.boxes("Cont")
        metal = diode.boxes("Metal1")
        if not contacts:
            check.failures.append(f"{diode.name} has no cathode contact")
            continue
        columns = {box[0] + box[2] for box in contacts}
        rows = {box[1] + box[3] for box in contacts}
        if len(columns) > 1 and len(rows) > 1:
            check.failures.append(f"the contacts of {diode.name} do not run in one row")
        around = rules["M1_c1"]
        bare = [box for box in contacts if not any(
            m[0] <= box[0] - around and m[1] <= box[1] - around and m[2] >= box[2] + around and m[3] >= box[3] + around
            for m in metal)]
        if bare:
            check.failures.append(f"{len(bare)} contacts of {diode.name} lack {um(around)} um of Metal1 around them (M1.c1)")
        if nearest is not None:
            check.lines.append(f"{len(contacts)} contacts of {diode.name}, the nearest contact or Metal1 of it "
                               f"{nearest / 1000:.3f} um outside the keep-out")
    return check


def farthest_squared(box, tie):
    """Squared distance from the farthest corner of box to the tie."""
    worst = 0
    for x in (box[0], box[2]):
        for y in (box[1], box[3]):
            dx = max(0, tie[0] - x, x - tie[2])
            dy = max(0, tie[1] - y, y - tie[3])
            worst = max(worst, dx * dx + dy * dy)
    return worst


def check_latch_up(blocks, rules):
    check = Check("latch-up")
    if not any(block.boxes("Activ", {"p+", "n+"}) for block in blocks):
        check.failures.append("the plan holds no diffusion")
        return check
    for name, diffusion, tie_tag, what in (("LU_a", "p+", "ntap", "n-tap"), ("LU_b", "n+", "ptap", "p-tap")):
        ties = [box for block in blocks for box in block.boxes("Activ", {tie_tag})]
        limit = rules[name]
        worst = None
        for block in blocks:
            for box in block.boxes("Activ", {diffusion}):
                if not ties:
                    check.failures.append(f"{dotted(name)}: no {what} for the {diffusion.upper()} Activ of {block.name}")
                    break
                # nearest tie, judged from the diffusion's farthest corner
                distance = min(farthest_squared(box, tie) for tie in ties)
                if distance > limit * limit:
                    check.failures.append(f"{dotted(name)}: {diffusion.upper()} Activ of {block.name} reaches "
                                          f"{math.sqrt(distance) / 1000:.3f} um from the {what}, more than {um(limit)} um")
                if worst is None or distance > worst[0]:
                    worst = (distance, block.name)
        if worst:
            check.lines.append(f"{dotted(name)} {limit / 1000:g} um: {len(ties)} {what}, farthest "
                               f"{diffusion.upper()} Activ {math.sqrt(worst[0]) / 1000:.3f} um away ({worst[1]})")
    return check


def footprints(blocks, rules):
    """Each block's box grown by half its spacing, and the n-well band grown by NW.d."""
    region = kdb.Region()
    for block in blocks:
        boxes = []
        for shape in block.shapes:
            if shape.layer == "NWell":
                grow = rules["NW_d"]
            elif shape.layer in EDGE and not block.edge:
                grow = -(-rules[EDGE[shape.layer]] // 2)
            else:
                continue
            x1, y1, x2, y2 = shape.box
            boxes.append((x1 - grow, y1 - grow, x2 + grow, y2 + grow))
        if boxes:
            region.insert(kdb.Box(min(b[0] for b in boxes), min(b[1] for b in boxes),
                                  max(b[2] for b in boxes), max(b[3] for b in boxes)))
    return region


def routing_area(plan):
    frame = kdb.Region(kdb.Box(0, 0, plan.width, plan.height))
    used = (footprints(plan.blocks, plan.rules) & frame).merged().area()
    return used / 1e6, plan.width * plan.height / 1e6


def placement_checks(plan):
    return [
        check_spacing(plan.blocks, plan.rules, plan.width),
        check_frame(plan.blocks, plan.rules, plan.width, plan.height),
        check_keep_out(plan.blocks, plan.rules),
        check_latch_up(plan.blocks, plan.rules),
    ]


def check_doubled(plan):
    check = Check("doubled D1")
    if plan.doubled is None:
        check.failures.append("the plan holds no doubled-D1 arrangement")
        return check
    diode = next((block for block in plan.doubled.blocks if block.keep_out), None)
    if diode is None:
        check.failures.append("the doubled arrangement holds no D1")
        return check
    x1, y1, x2, y2 = diode.bbox(("Activ",))
    reach_x, reach_y = packed(plan.doubled.blocks, plan.rules)
    check.lines.append(f"doubled D1 {um(plan.doubled.diode)} um square at x {um(x1)} to {um(x2)}, y {um(y1)} to {um(y2)} um")
    check.lines.append(f"blocks with the doubled D1 packed into {um(reach_x)} x {um(reach_y)} um")
    for inner in placement_checks(plan.doubled):
        check.failures += [f"{inner.name}: {failure}" for failure in inner.failures]
    return check


def run_checks(plan):
    return placement_checks(plan) + [check_doubled(plan)]


# report
def report(plan, checks, kit=tech.KIT):
    lines = [f"PFM pixel block plan on {kit}, frame {um(plan.width)} x {um(plan.height)} um",
             f"loads L {um(plan.sizes['load'])} um, pair L {um(plan.sizes['pair'])} um, D1 {um(plan.diode)} um square", "",
             "rules (um)"]
    names = list(plan.rules)
    for start in range(0, len(names), 7):
        lines.append("  " + "  ".join(f"{dotted(name)} {plan.rules[name] / 1000:g}" for name in names[start:start + 7]))
    lines += ["", "blocks (um)              Activ x          Activ y          strip   outline y        height"]
    for block in plan.blocks:
        activ, outline = block.bbox(("Activ",)), block.bbox()
        if activ is None:
            x1, y1, x2, y2 = outline
            lines.append(f"  {block.name:22s} {um(x1):>6s} to {um(x2):>6s}                                   "
                         f"{um(y1):>6s} to {um(y2):>6s}")
            continue
        lines.append(f"  {block.name:22s} {um(activ[0]):>6s} to {um(activ[2]):>6s} {um(activ[1]):>6s} to {um(activ[3]):>6s} "
                     f"{um(activ[2] - activ[0]):>6s}  {um(outline[1]):>6s} to {um(outline[3]):>6s} {um(outline[3] - outline[1]):>6s}")
    lines += ["", "checks"]
    for check in checks:
        lines.append(f"  {check.name:11s} {'pass' if check.passed else 'FAIL'}")
        lines += [f"    {line}" for line in check.lines]
        lines += [f"    FAIL {failure}" for failure in check.failures]
    used, frame = routing_area(plan)
    lines += ["", f"block footprints {used:.2f} um2 of the {frame:.2f} um2 frame, {frame - used:.2f} um2 left for routing"]
    return lines


def variants(arguments):
    lines = ["load L  pair L  fits  packed (um)     doubled D1 (um)  routing (um2)  first failure"]
    failed = False
    for load in LOAD_VARIANTS:
        for pair in PAIR_VARIANTS:
            plan = build(load, pair, arguments.diode, arguments.tracks_y, kit=arguments.kit, study=arguments.study)
            failures = [f"{check.name}: {failure}" for check in run_checks(plan) for failure in check.failures]
            used, frame = routing_area(plan)
            sizes = [" x ".join(um(value) for value in packed(blocks, plan.rules))
                     for blocks in (plan.blocks, plan.doubled.blocks)]
            left = f"{frame - used:.2f}" if not failures else "-"
            lines.append(f"{load:6.2f}  {pair:6.2f}  {'no' if failures else 'yes':4s}  {sizes[0]:14s}  {sizes[1]:15s}  "
                         f"{left:>13s}  {failures[0] if failures else ''}")
            failed = failed or bool(failures)
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snopix.floorplan",
                                     description="block plan of the PFM pixel, checked against the kit's rules")
    parser.add_argument("--load-length", type=float, default=LOAD_LENGTH, help="L of MXA, MDA, MXB and MDB in um")
    parser.add_argument("--pair-length", type=float, default=PAIR_LENGTH, help="L of MI and MR in um")
    parser.add_argument("--diode", type=float, default=DIODE, help="side of D1 in um")
    parser.add_argument("--tracks-y", type=int, default=TRACKS_Y, help="frame height in 0.42 um tracks")
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--study", action="store_true",
                        help="the compact study's loads and inverter in place of the schematic's")
    parser.add_argument("--variants", action="store_true",
                        help="report the load and pair lengths of the mismatch study instead of one plan")
    arguments = parser.parse_args(argv)

    try:
        if arguments.variants:
            lines, failed = variants(arguments)
            print("\n".join(lines))
            if failed:
                print("floorplan: some variants do not fit", file=sys.stderr)
            return 1 if failed else 0
        load = STUDY["load"] if arguments.study and arguments.load_length == LOAD_LENGTH else arguments.load_length
        plan = build(load, arguments.pair_length, arguments.diode, arguments.tracks_y, kit=arguments.kit,
                     study=arguments.study)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    checks = run_checks(plan)
    print("\n".join(report(plan, checks, arguments.kit)))
    failed = [check.name for check in checks if not check.passed]
    if failed:
        print(f"floorplan: failed checks: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
