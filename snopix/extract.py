"""Parasitic estimator: the capacitance and pin-to-pin resistance of each net of a layout, from the
coefficients of the kit's Magic extraction file."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

from . import tech

SUBSTRATE = "substrate"
NOMINAL = "()"
DBU = 0.001

# Magic's distributed fringe: the share 2/pi atan(m d) of an edge's fringe field ends within the
# distance d of the edge, where m is 0.02/um times the area coefficient of the pair in aF/um2
FRINGE_SHARE = 2 / math.pi
FRINGE_MULT = 0.02

# the Magic type that holds each conductor's coefficients
METALS = [("Metal1", "allm1"), ("Metal2", "allm2"), ("Metal3", "allm3"), ("Metal4", "allm4"),
          ("Metal5", "allm5"), ("TopMetal1", "allm6"), ("TopMetal2", "allm7")]
MAGIC_TYPE = dict(METALS, GatPoly="allpoly", diffusion="alldifflvnonfet", hv_diffusion="alldiffhvnonfet",
                  NWell="nwell", substrate="pwell", MIM="*mimcap")
GENERATORS = {"GatPoly", "MIM"} | {metal for metal, _ in METALS}

# cuts between metals: layer, lower metal, upper metal, Magic contact type
VIAS = [("Via1", "Metal1", "Metal2", "via1"), ("Via2", "Metal2", "Metal3", "via2"),
        ("Via3", "Metal3", "Metal4", "via3"), ("Via4", "Metal4", "Metal5", "via4"),
        ("TopVia1", "Metal5", "TopMetal1", "via5"), ("TopVia2", "TopMetal1", "TopMetal2", "via6"),
        ("Vmim", "MIM", "TopMetal1", None)]

# a text on any purpose of these layers names the conductor under it
LABELLED = {"Activ": "diffusion", "GatPoly": "GatPoly", "NWell": "NWell", **{metal: metal for metal, _ in METALS}}

# longest cell of the resistance grid, in um
RESISTANCE_STEP = 0.1


class ExtractError(ValueError):
    """A refused input. The message names the file or setting and the reason."""


# coefficients

@dataclass
class Coefficients:
    path: Path
    variant: str
    halo: float = 0.0
    plane_order: dict = field(default_factory=dict)
    plane: dict = field(default_factory=dict)
    area: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)
    sidewall: dict = field(default_factory=dict)
    overlap: dict = field(default_factory=dict)
    side_overlap: dict = field(default_factory=dict)
    sheet: dict = field(default_factory=dict)
    contact: dict = field(default_factory=dict)

    def need(self, table, key, statement, layer):
        try:
            return getattr(self, table)[key]
        except KeyError:
            types = " over ".join(key) if isinstance(key, tuple) else key
            raise ExtractError(f"{self.path}: no {statement} value for {types} (layer {layer}) "
                               f"in variant {self.variant}") from None

    def order(self, kind):
        magic_type = MAGIC_TYPE[kind]
        if magic_type not in self.plane:
            raise ExtractError(f"{self.path}: no value for layer {kind} (Magic type {magic_type}) "
                               f"in variant {self.variant}")
        return self.plane_order[self.plane[magic_type]]


def kit_magic_file():
    return tech.kit_root() / "libs.tech" / "magic" / f"{tech.KIT}-extract.tech"


def statements(text):
    pending = ""
    for line in text.splitlines():
        line = line.split("#", 1)[0].rstrip()
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        line, pending = pending + line, ""
        if line.strip():
            yield line.split()


def type_names(text):
    return [name for name in re.sub(r"[()]", "", text).split(",") if name]


def read_magic(path=None, variant=NOMINAL):
    """The coefficients of one variant of a Magic extraction file, the kit's by default."""
    path = Path(path) if path else kit_magic_file()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not a text file"
        raise ExtractError(f"{path}: cannot read the Magic extraction file ({reason})") from None
    result = Coefficients(path, variant)
    inside = applies = False
    units = None
    for words in statements(text):
        keyword = words[0]
        if not inside:
            inside = applies = keyword == "extract"
            continue
        if keyword == "end":
            break
        if keyword == "variants":
            names = [name.strip() for name in words[1].split(",")]
            applies = "*" in names or variant in names
            continue
        if keyword == "style":
            applies = True
        if not applies:
            continue
        try:
            read_statement(result, keyword, words)
        except (IndexError, ValueError):
            raise ExtractError(f"{path}: cannot read the line '{' '.join(words)}'") from None
        if keyword == "units":
            units = words[1]
    if not inside:
        raise ExtractError(f"{path}: no extract section")
    if units != "microns":
        raise ExtractError(f"{path}: the extract section does not give its values in microns")
    if not result.plane_order:
        raise ExtractError(f"{path}: no planeorder statements")
    if result.halo <= 0:
        raise ExtractError(f"{path}: no sidehalo")
    return result


def read_statement(result, keyword, words):
    if keyword == "sidehalo":
        result.halo = float(words[1])
    elif keyword == "planeorder":
        result.plane_order[words[1]] = int(words[2])
    elif keyword in ("defaultareacap", "defaultperimeter"):
        table = result.area if keyword == "defaultareacap" else result.perimeter
        for name in type_names(words[1]):
            table[name] = float(words[-1])
            result.plane[name] = words[2]
    elif keyword == "defaultsidewall":
        offset = float(words[4]) if len(words) > 4 else 0.0
        for name in type_names(words[1]):
            result.sidewall[name] = (float(words[3]), offset)
            result.plane[name] = words[2]
    elif keyword in ("defaultoverlap", "defaultsideoverlap"):
        table = result.overlap if keyword == "defaultoverlap" else result.side_overlap
        value = float(words[5])
        for upper in type_names(words[1]):
            result.plane.setdefault(upper, words[2])
            for lower in type_names(words[3]):
                result.plane.setdefault(lower, words[4])
                table[(upper, lower)] = value
    elif keyword == "resist" and words[2] != "None":
        for name in type_names(words[1].split("/")[0]):
            result.sheet[name] = float(words[2]) / 1000
    elif keyword == "contact":
        for name in type_names(words[1]):
            result.contact[name] = float(words[-1]) / 1000


# nets

@dataclass
class Pin:
    name: str
    metal: str
    box: tuple


@dataclass
class Net:
    name: str
    shapes: dict
    pins: list = field(default_factory=list)
    substrate: bool = False


@dataclass
class Traced:
    path: Path
    cell: str
    nets: list
    substrate: kdb.Region
    cuts: dict


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise ExtractError(f"{path}: does not parse as a layout ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ExtractError(f"{path}: holds {len(tops)} top cells, not one")
    if abs(layout.dbu - DBU) > 1e-12:
        layout.transform(kdb.ICplxTrans(layout.dbu / DBU))
        layout.dbu = DBU
    return layout, tops[0]


def collect_labels(layout, top):
    """Texts of the cell and its sub-cells in the cell's coordinates: (layer name, is a pin,
    text, point, sub-cell name or None)."""
    names = {number: name for name, number in tech.layers().items()}
    labels = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        kit_name = names.get((info.layer, info.datatype), "")
        iterator = top.begin_shapes_rec(layer_index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                place = (iterator.trans() * shape.text).trans.disp
                cell = None if iterator.cell_index() == top.cell_index() else layout.cell(iterator.cell_index()).name
                labels.append((kit_name.split(".")[0], kit_name.endswith(".pin"), shape.text.string,
                               kdb.Point(place.x, place.y), cell))
            iterator.next()
    return labels


def drawn(layout, top, name):
    region = kdb.Region()
    layer_index = layout.find_layer(*tech.layer(name))
    if layer_index is not None:
        for shape in top.shapes(layer_index).each():
            if not shape.is_text():
                region.insert(shape.polygon)
    return region.merged()


def trace(path, halo):
    """Nets of the layout, flattened, traced through the contact and via stack."""
    layout, top = read_layout(path)
    labels = collect_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)

    layers = {name: drawn(layout, top, name) for name in
              ["Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx", "MIM"]
              + [metal for metal, _ in METALS] + [via for via, *_ in VIAS]}
    diffusion = layers["Activ"] - layers["GatPoly"]
    conductors = {
        "GatPoly": layers["GatPoly"],
        "diffusion": diffusion - layers["ThickGateOx"],
        "hv_diffusion": diffusion & layers["ThickGateOx"],
        "NWell": layers["NWell"],
        "MIM": layers["MIM"],
        **{metal: layers[metal] for metal, _ in METALS},
    }
    extent = top.bbox().enlarged(round(halo / DBU) + 1)
    substrate = kdb.Region(extent) - layers["NWell"]
    others = {
        "substrate": substrate,
        "ntap": diffusion & layers["NWell"] - layers["pSD"],
        "ptap": diffusion & layers["pSD"] - layers["NWell"],
        "Cont": layers["Cont"],
        **{via: layers[via] for via, *_ in VIAS},
    }

    # the tracer reads every conductor from a scratch layer of the flattened copy
    indexes, l2n_layers = {}, {}
    for name, region in {**conductors, **others}.items():
        indexes[name] = layout.insert_layer(kdb.LayerInfo(f"extract.{name}"))
        top.shapes(indexes[name]).insert(region)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    for name, index in indexes.items():
        l2n_layers[name] = l2n.make_layer(index, name)
        l2n.connect(l2n_layers[name])
    joints = [("GatPoly", "Cont"), ("diffusion", "Cont"), ("hv_diffusion", "Cont"), ("Cont", "Metal1"),
              ("ntap", "diffusion"), ("ntap", "NWell"), ("ptap", "diffusion"), ("ptap", "substrate")]
    for via, lower, upper, _ in VIAS:
        joints += [(lower, via), (via, upper)]
    for first, second in joints:
        l2n.connect(l2n_layers[first], l2n_layers[second])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    substrate_net = l2n.probe_net(l2n_layers["substrate"], extent.p1 + kdb.Vector(1, 1))
    nets, by_cluster = [], {}
    for net in circuit.each_net():
        shapes = {name: l2n.shapes_of_net(net, l2n_layers[name], True).merged() for name in conductors}
        tied = net.cluster_id == substrate_net.cluster_id
        if tied or any(not region.is_empty() for region in shapes.values()):
            by_cluster[net.cluster_id] = Net("", shapes, substrate=tied)
            nets.append(by_cluster[net.cluster_id])

    name_nets(nets, by_cluster, labels, l2n_layers, l2n, layout, top)
    return Traced(Path(path), top.name, nets, substrate, {via: layers[via] for via, *_ in VIAS})


def name_nets(nets, by_cluster, labels, l2n_layers, l2n, layout, top):
    """Top-level labels name the nets, then labels of sub-cells (cell/label); a net without
    either is named by its lower left corner in um."""
    outer, inner = {}, {}
    pin_layers = {}
    for layer_name, is_pin, text, point, cell in labels:
        conductor = LABELLED.get(layer_name)
        if conductor is None:
            continue
        net = l2n.probe_net(l2n_layers[conductor], point)
        if net is None or net.cluster_id not in by_cluster:
            continue
        record = by_cluster[net.cluster_id]
        if cell is not None:
            inner.setdefault(id(record), set()).add(f"{cell}/{text}")
            continue
        outer.setdefault(id(record), set()).add(text)
        if is_pin and conductor in dict(METALS):
            if conductor not in pin_layers:
                pin_layers[conductor] = drawn(layout, top, conductor + ".pin")
            record.pins.append(Pin(text, conductor, pin_box(pin_layers[conductor], point)))

    used = {}
    for record in nets:
        if id(record) in outer:
            name = ",".join(sorted(outer[id(record)]))
        elif id(record) in inner:
            name = sorted(inner[id(record)])[0]
        elif record.substrate:
            name = SUBSTRATE
        else:
            corner = kdb.Region()
            for region in record.shapes.values():
                corner += region
            corner = corner.bbox().p1
            name = f"net_{corner.x * DBU:g}_{corner.y * DBU:g}"
        used[name] = used.get(name, 0) + 1
        record.name = name if used[name] == 1 else f"{name}#{used[name]}"
        number_pins(record)


def number_pins(record):
    counts = {}
    for pin in record.pins:
        counts[pin.name] = counts.get(pin.name, 0) + 1
    seen = {}
    for pin in sorted(record.pins, key=lambda pin: (pin.name, pin.box)):
        if counts[pin.name] > 1:
            seen[pin.name] = seen.get(pin.name, 0) + 1
            pin.name = f"{pin.name}:{seen[pin.name]}"
    record.pins.sort(key=lambda pin: pin.name)


def pin_box(region, point):
    for polygon in region.each():
        if polygon.inside(point):
            box = polygon.bbox()
            return (box.left, box.bottom, box.right, box.top)
    return (point.x - 5, point.y - 5, point.x + 5, point.y + 5)


# capacitance

@dataclass
class Group:
    kind: str
    key: object
    region: kdb.Region


class Couplings:
    """Capacitance in aF between keys, which are net indexes and SUBSTRATE."""

    def __init__(self, tied):
        self.values = {}
        self.tied = tied

    def add(self, first, second, value):
        if second == SUBSTRATE and first in self.tied:
            return
        if first == second or value == 0:
            return
        key = (first, second) if str(first) <= str(second) else (second, first)
        self.values[key] = self.values.get(key, 0.0) + float(value)

    def of(self, key):
        result = {}
        for (first, second), value in self.values.items():
            if key in (first, second):
                other = second if first == key else first
                result[other] = result.get(other, 0.0) + value
        return result


def boxes(region):
    """Disjoint boxes covering a region, in um, as rows of x1, y1, x2, y2."""
    rows = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]
    return np.array([(box.left, box.bottom, box.right, box.top) for box in rows], dtype=float).reshape(-1, 4) * DBU


def facing_up(array, side):
    """Boxes in the frame in which an edge on the given side of its shape faces +y."""
    x1, y1, x2, y2 = array.T
    if side == "top":
        return np.stack([x1, y1, x2, y2], axis=1)
    if side == "bottom":
        return np.stack([x1, -y2, x2, -y1], axis=1)
    if side == "right":
        return np.stack([y1, x1, y2, x2], axis=1)
    return np.stack([y1, -x2, y2, -x1], axis=1)


def fringe(mult, near, far):
    return FRINGE_SHARE * (np.arctan(mult * far) - np.arctan(mult * near))


def capacitance(traced, coefficients):
    """Area, fringe and sidewall capacitance of every net, as Magic's extractor counts them."""
    planes = {}
    for index, net in enumerate(traced.nets):
        for kind, region in net.shapes.items():
            if not region.is_empty():
                planes.setdefault(coefficients.order(kind), []).append(Group(kind, index, region))
    planes.setdefault(coefficients.order("substrate"), []).append(Group("substrate", SUBSTRATE, traced.substrate))
    for kind in sorted({group.kind for groups in planes.values() for group in groups} & GENERATORS):
        for statement, table in (("defaultareacap", "area"), ("defaultperimeter", "perimeter"),
                                 ("defaultsidewall", "sidewall")):
            coefficients.need(table, MAGIC_TYPE[kind], statement, kind)
    result = Couplings({index for index, net in enumerate(traced.nets) if net.substrate})
    for order in sorted(planes):
        for kind in sorted({group.kind for group in planes[order]} & GENERATORS):
            own = [group for group in planes[order] if group.kind == kind]
            area_part(result, coefficients, kind, own, planes, order)
            edge_part(result, coefficients, kind, own, planes, order)
    return result


def area_part(result, coefficients, kind, own, planes, order):
    """Each part of a shape couples to the nearest conductor below it, or to the substrate."""
    generator = MAGIC_TYPE[kind]
    below = sorted((plane for plane in planes if plane < order), reverse=True)
    for group in own:
        remaining = group.region
        for plane in below:
            for target in planes[plane]:
                covered = remaining & target.region
                if covered.is_empty():
                    continue
                value = coefficients.need("overlap", (generator, MAGIC_TYPE[target.kind]), "defaultoverlap",
                                          f"{kind} over {target.kind}")
                if target.key != group.key:
                    result.add(group.key, target.key, value * covered.area() * DBU * DBU)
            for target in planes[plane]:
                remaining = remaining - target.region
        result.add(group.key, SUBSTRATE, coefficients.area[generator] * remaining.area() * DBU * DBU)


class FringeTargets:
    """Conductors on other planes that an edge's fringe field reaches, with the part of each
    that the planes between shield, in the four frames of facing_up."""

    def __init__(self, coefficients, kind, planes, order):
        generator = MAGIC_TYPE[kind]
        rows, shielded_rows = [], []
        self.key, self.value, self.mult, self.below = [], [], [], []
        for plane in sorted(planes):
            if plane == order:
                continue
            shield = kdb.Region()
            for between in planes:
                if min(order, plane) < between < max(order, plane):
                    for group in planes[between]:
                        shield += group.region
            shield.merge()
            for target in planes[plane]:
                target_type = MAGIC_TYPE[target.kind]
                if (generator, target_type) not in coefficients.side_overlap:
                    continue
                pair = (generator, target_type) if plane < order else (target_type, generator)
                area = coefficients.need("overlap", pair, "defaultoverlap", f"{kind} beside {target.kind}")
                group = len(self.key)
                self.key.append(target.key)
                self.value.append(coefficients.side_overlap[(generator, target_type)])
                self.mult.append(FRINGE_MULT * area)
                self.below.append(plane < order)
                for table, region in ((rows, target.region), (shielded_rows, target.region & shield)):
                    found = boxes(region)
                    table.append(np.column_stack([found, np.full(len(found), group)]))
        self.value = np.array(self.value)
        self.mult = np.array(self.mult)
        self.count = len(self.key)
        rows = np.concatenate(rows) if rows else np.zeros((0, 5))
        shielded_rows = np.concatenate(shielded_rows) if shielded_rows else np.zeros((0, 5))
        self.groups = rows[:, 4].astype(int)
        self.shielded_groups = shielded_rows[:, 4].astype(int)
        self.framed = {side: (facing_up(rows[:, :4], side), facing_up(shielded_rows[:, :4], side))
                       for side in ("top", "bottom", "right", "left")}

    def weights(self, side, window, substrate_mult):
        """Fringe shares times length inside a window, for each target and its shielded part,
        with the target's multiplier and with the substrate's."""
        full, shielded = self.framed[side]
        return (self.sums(full, self.groups, window, substrate_mult)
                + self.sums(shielded, self.shielded_groups, window, substrate_mult))

    def sums(self, array, groups, window, substrate_mult):
        start, end, level, top = window
        x1, y1, x2, y2 = array.T
        run = np.minimum(x2, end) - np.maximum(x1, start)
        near = np.clip(y1 - level, 0, top - level)
        far = np.clip(y2 - level, 0, top - level)
        inside = (run > 0) & (far > near)
        index, run, near, far = groups[inside], run[inside], near[inside], far[inside]
        couple = np.bincount(index, fringe(self.mult[index], near, far) * run, minlength=self.count)
        substrate = np.bincount(index, fringe(substrate_mult, near, far) * run, minlength=self.count)
        return couple, substrate


def edges(outline):
    """Axis-parallel edges of a region's outline as (side, start, end, level) in the frame in
    which the edge faces +y. Like Magic, diagonal edges are left out of the fringe and sidewall
    terms."""
    for edge in outline.each():
        dx, dy = edge.dx() * DBU, edge.dy() * DBU
        x, y = edge.p1.x * DBU, edge.p1.y * DBU
        if dy == 0 and dx:
            start, end = sorted((x, x + dx))
            yield ("top", start, end, y) if dx > 0 else ("bottom", start, end, -y)
        elif dx == 0 and dy:
            start, end = sorted((y, y + dy))
            yield ("left", start, end, -x) if dy > 0 else ("right", start, end, x)


def edge_part(result, coefficients, kind, own, planes, order):
    """Perimeter capacitance of each edge to the substrate, less the fringe that the nearest
    conductor of the same layer stops and that conductors on other planes take, which couple
    to the edge's net instead; half the sidewall coupling to the nearest conductor."""
    generator = MAGIC_TYPE[kind]
    halo = coefficients.halo
    perimeter = coefficients.perimeter[generator]
    sidewall, offset = coefficients.sidewall[generator]
    substrate_mult = FRINGE_MULT * coefficients.area[generator]
    targets = FringeTargets(coefficients, kind, planes, order)
    found = [(boxes(group.region), group.key) for group in own]
    neighbours = np.concatenate([array for array, _ in found])
    neighbour_keys = [key for array, key in found for _ in range(len(array))]
    framed = {side: facing_up(neighbours, side) for side in ("top", "bottom", "right", "left")}

    # where a gate meets its source or drain, Magic sees a device terminal and no perimeter
    terminals = kdb.Edges()
    for group in planes[order]:
        if group.kind in ("diffusion", "hv_diffusion"):
            terminals += group.region.edges()

    for group in own:
        key = group.key
        for side, start, end, level in edges(group.region.edges() - terminals):
            result.add(key, SUBSTRATE, perimeter * (end - start))
            for low, high, depth, neighbour in nearest(framed[side], neighbour_keys, start, end, level, halo):
                run = high - low
                if neighbour is not None:
                    if neighbour != key:
                        result.add(key, neighbour, 0.5 * sidewall * run / (depth + offset))
                    stopped = 1 - FRINGE_SHARE * math.atan(substrate_mult * depth)
                    result.add(key, SUBSTRATE, -perimeter * stopped * run)
                couple, substrate, couple_shielded, substrate_shielded = targets.weights(
                    side, (low, high, level, level + depth), substrate_mult)
                for index in np.nonzero((couple > 0) | (substrate > 0))[0]:
                    other = targets.key[index]
                    if other != key:
                        result.add(key, other, targets.value[index] * (couple[index] - couple_shielded[index]))
                    if targets.below[index]:
                        shielded = substrate_shielded[index] if other != key else 0.0
                        result.add(key, SUBSTRATE, -perimeter * (substrate[index] - shielded))


def nearest(framed, keys, start, end, level, halo):
    """Pieces of an edge facing +y, each with the distance to the nearest conductor of the same
    layer within the halo and that conductor's key, or the halo and None."""
    if not len(framed):
        return [(start, end, halo, None)]
    x1, y1, x2, _ = framed.T
    found = np.nonzero((y1 >= level - 1e-9) & (y1 < level + halo) & (x1 < end) & (x2 > start))[0]
    if not len(found):
        return [(start, end, halo, None)]
    cuts = sorted({start, end} | {value for value in np.concatenate([x1[found], x2[found]]) if start < value < end})
    pieces = []
    for low, high in zip(cuts, cuts[1:]):
        covering = [index for index in found if x1[index] <= low and x2[index] >= high]
        if covering:
            best = min(covering, key=lambda index: y1[index])
            piece = (low, high, float(y1[best] - level), keys[best])
        else:
            piece = (low, high, halo, None)
        if pieces and pieces[-1][1] == low and pieces[-1][2:] == piece[2:]:
            pieces[-1] = (pieces[-1][0], high) + piece[2:]
        else:
            pieces.append(piece)
    return pieces


# resistance

class Grid:
    """Cells of a rectilinear grid through every edge of the given boxes, no longer than the step."""

    def __init__(self, arrays):
        every = np.concatenate(arrays)
        self.lines = []
        for axis in (0, 1):
            lines = np.unique(np.round(np.concatenate([every[:, axis], every[:, axis + 2]]), 6))
            refined = [lines[:1]]
            for low, high in zip(lines, lines[1:]):
                parts = max(1, math.ceil((high - low) / RESISTANCE_STEP - 1e-9))
                refined.append(low + (high - low) * np.arange(1, parts + 1) / parts)
            self.lines.append(np.concatenate(refined))
        self.width, self.height = np.diff(self.lines[0]), np.diff(self.lines[1])
        self.shape = (len(self.width), len(self.height))

    def cover(self, array):
        mask = np.zeros(self.shape, dtype=bool)
        xs, ys = self.lines
        for x1, y1, x2, y2 in array:
            i1, i2 = np.searchsorted(xs, [x1 - 1e-7, x2 - 1e-7])
            j1, j2 = np.searchsorted(ys, [y1 - 1e-7, y2 - 1e-7])
            mask[i1:i2, j1:j2] = True
        return mask


def resistance(traced, net, coefficients):
    """Resistance in ohm between each pair of the net's pins, through its metals and vias, by a
    finite-volume grid in which each pin is one node; None where no metal path joins a pair."""
    if len(net.pins) < 2:
        return []
    metals = [metal for metal, _ in METALS if not net.shapes[metal].is_empty()]
    cuts = {}
    for via, lower, upper, magic_type in VIAS:
        if lower in metals and upper in metals:
            region = traced.cuts[via] & net.shapes[lower] & net.shapes[upper]
            if not region.is_empty():
                cuts[via] = (lower, upper, magic_type, region)
    for metal in metals:
        coefficients.need("sheet", MAGIC_TYPE[metal], "resist", metal)
    for via, (_, _, magic_type, _) in cuts.items():
        coefficients.need("contact", magic_type, "contact", via)

    pin_boxes = [np.array([pin.box], dtype=float) * DBU for pin in net.pins]
    metal_boxes = {metal: boxes(net.shapes[metal]) for metal in metals}
    grid = Grid(list(metal_boxes.values()) + [boxes(region) for *_, region in cuts.values()] + pin_boxes)
    masks = {metal: grid.cover(metal_boxes[metal]) for metal in metals}

    # node numbers: the pins first, then every cell of every metal
    count = len(net.pins)
    numbers, pinned = {}, {}
    for metal in metals:
        numbers[metal] = np.full(grid.shape, -1)
        cells = np.argwhere(masks[metal])
        numbers[metal][cells[:, 0], cells[:, 1]] = np.arange(count, count + len(cells))
        count += len(cells)
        pinned[metal] = np.zeros(grid.shape, dtype=bool)
    rows, columns, values = [], [], []

    def join(first, second, conductance):
        rows.extend([first, second, first, second])
        columns.extend([second, first, first, second])
        values.extend([-conductance, -conductance, conductance, conductance])

    # pins on one shape are shorted
    for index, pin in enumerate(net.pins):
        if pin.metal in masks:
            inside = grid.cover(pin_boxes[index]) & masks[pin.metal]
            for other in set(numbers[pin.metal][inside & pinned[pin.metal]].tolist()):
                join(index, other, 1e12)
            numbers[pin.metal][inside] = index
            pinned[pin.metal] |= inside

    # a pin's cells are one node, so current flows from the pin's edge
    for metal in metals:
        sheet = coefficients.sheet[MAGIC_TYPE[metal]]
        half_x = np.where(pinned[metal], 0.0, np.broadcast_to(grid.width[:, None] / 2, grid.shape))
        half_y = np.where(pinned[metal], 0.0, np.broadcast_to(grid.height[None, :] / 2, grid.shape))
        mask, number = masks[metal], numbers[metal]
        for i, j in np.argwhere(mask[:-1, :] & mask[1:, :]):
            if number[i, j] != number[i + 1, j]:
                join(number[i, j], number[i + 1, j], grid.height[j] / (sheet * (half_x[i, j] + half_x[i + 1, j])))
        for i, j in np.argwhere(mask[:, :-1] & mask[:, 1:]):
            if number[i, j] != number[i, j + 1]:
                join(number[i, j], number[i, j + 1], grid.width[i] / (sheet * (half_y[i, j] + half_y[i, j + 1])))

    # each via polygon is one cut, its conductance shared among its cells by area
    cell_area = grid.width[:, None] * grid.height[None, :]
    for lower, upper, magic_type, region in cuts.values():
        per_cut = coefficients.contact[magic_type]
        for polygon in region.each():
            cells = grid.cover(boxes(kdb.Region(polygon))) & masks[lower] & masks[upper]
            total = cell_area[cells].sum()
            for i, j in np.argwhere(cells):
                join(numbers[lower][i, j], numbers[upper][i, j], cell_area[i, j] / total / per_cut)

    matrix = sparse.csr_matrix((values, (rows, columns)), shape=(count, count))
    _, component = csgraph.connected_components(matrix != 0, directed=False)
    pairs = []
    for first in range(len(net.pins)):
        for second in range(first + 1, len(net.pins)):
            value = None
            if component[first] == component[second]:
                members = np.nonzero(component == component[first])[0]
                members = members[members != second]
                reduced = matrix[members][:, members].tocsc()
                current = (members == first).astype(float)
                voltage = np.atleast_1d(sparse_linalg.spsolve(reduced, current))
                value = float(voltage[members == first][0])
            pairs.append((net.pins[first].name, net.pins[second].name, value))
    return sorted(pairs, key=lambda pair: (-(pair[2] if pair[2] is not None else math.inf), pair[:2]))


# report

@dataclass
class NetReport:
    name: str
    couplings: list
    total: float
    pins: list
    resistances: list
    substrate: bool


@dataclass
class Report:
    path: Path
    cell: str
    magic: Path
    variant: str
    nets: list


def estimate(gds, net=None, magic=None, variant=NOMINAL):
    """Capacitance (aF) and pin-to-pin resistance (ohm) of every net of a GDS file, or of one."""
    coefficients = read_magic(magic, variant)
    traced = trace(gds, coefficients.halo)
    names = [record.name for record in traced.nets if record.name != SUBSTRATE]
    if net is not None and net not in names:
        raise ExtractError(f"{traced.path}: no net '{net}' (nets: {', '.join(sorted(names, key=str.lower))})")
    couplings = capacitance(traced, coefficients)
    reports = []
    for index, record in enumerate(traced.nets):
        if record.name == SUBSTRATE or (net is not None and record.name != net):
            continue
        values = couplings.of(index)
        rows = [(SUBSTRATE, values.pop(SUBSTRATE))] if SUBSTRATE in values else []
        rows += sorted(((traced.nets[key].name, value) for key, value in values.items()),
                       key=lambda row: (-row[1], row[0]))
        reports.append(NetReport(record.name, rows, sum(value for _, value in rows), [pin.name for pin in record.pins],
                                 resistance(traced, record, coefficients), record.substrate))
    reports.sort(key=lambda report: report.name.lower())
    return Report(traced.path, traced.cell, coefficients.path, coefficients.variant, reports)


def table(report):
    lines = [f"{report.path}, cell {report.cell}, coefficients of {report.magic} variant {report.variant}", ""]
    rows = [("net", "to", "C (fF)")]
    for net in report.nets:
        rows += [(net.name, other, f"{value / 1000:.4f}") for other, value in net.couplings]
        rows.append((net.name, "total", f"{net.total / 1000:.4f}"))
    lines += aligned(rows) + [""]
    rows = [("net", "pins", "R (ohm)")]
    for net in report.nets:
        if not net.resistances:
            rows.append((net.name, "one pin" if len(net.pins) == 1 else f"{len(net.pins) or 'no'} pins", "-"))
        for first, second, value in net.resistances:
            rows.append((net.name, f"{first} to {second}", "no metal path" if value is None else f"{value:.3f}"))
    lines += aligned(rows)
    tied = [net.name for net in report.nets if net.substrate]
    if tied:
        lines += ["", f"The substrate is tied to {', '.join(tied)} by p-taps."]
    return "\n".join(lines)


def aligned(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    return [f"{row[0]:<{widths[0]}}  {row[1]:<{widths[1]}}  {row[2]:>{widths[2]}}" for row in rows]
