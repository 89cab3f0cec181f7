"""LEF abstracts of drawn cells: the size, one pin for each port on its labelled metal, and obstructions."""

import klayout.db as kdb

from .. import tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def microns(value):
    """Database units (nm) as um with three decimals, written from the integer to avoid rounding."""
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def subckt_ports(netlist, cell):
    """Port order of a cell from the .subckt line of its netlist, with continuation lines."""
    lines = []
    for line in netlist.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise LefError(f"the .subckt line of {cell} names no ports")
            return ports
    raise LefError(f"the netlist holds no .subckt line for {cell}")


def layer_index(layout, name):
    return layout.find_layer(*tech.layer(name))


def metal_pieces(layout, cell, metal):
    """Merged polygons of a metal, flattened through the hierarchy; refuses any oblique edge."""
    index = layer_index(layout, metal)
    if index is None:
        return []
    pieces = list(kdb.Region(cell.begin_shapes_rec(index)).merged().each())
    for polygon in pieces:
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise LefError(f"{cell.name}: a {metal} shape near ({microns(box.left)}, {microns(box.bottom)}) um "
                           "has an edge that is not along x or y")
    return pieces


def labels(layout, cell, ports):
    """Places of the port labels in the cell itself, on the metals' pin layers."""
    places = {port: [] for port in ports}
    for metal in METALS:
        index = layer_index(layout, metal + ".pin")
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            if text.string in places:
                places[text.string].append((metal, text.x, text.y))
    return {port: sorted(found) for port, found in places.items()}


def rectangles(polygons):
    """Manhattan polygons as rectangles: horizontal strips, with strips of equal x extent joined."""
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"a shape near ({microns(piece.bbox().left)}, {microns(piece.bbox().bottom)}) um "
                               "does not split into rectangles")
            boxes.append(piece.bbox())
    boxes.sort(key=lambda box: (box.left, box.right, box.bottom))
    joined = []
    for box in boxes:
        last = joined[-1] if joined else None
        if last is not None and (last.left, last.right, last.top) == (box.left, box.right, box.bottom):
            joined[-1] = kdb.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return sorted(joined, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rect_lines(boxes, indent):
    return [f"{indent}RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
            for box in boxes]


def lef_text(layout, cell_name, pins, ports, directions=None, source=None):
    """LEF 5.8 abstract of one cell.

    pins maps each net of the cell to its label places [(metal, x_nm, y_nm), ...] and must agree with
    the labels drawn in the cell; pins=None takes the drawn labels alone. ports gives the pin order,
    directions maps a port to INPUT, OUTPUT or INOUT (INOUT when absent), and source, when given,
    is named in a comment line.
    """
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"the layout's database unit is {layout.dbu} um, not 0.001 um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"the layout holds no cell {cell_name}")
    ports = list(ports)
    if not ports:
        raise LefError(f"{cell_name}: no ports are given")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise LefError(f"{cell_name}: ports {', '.join(repeated)} are given more than once")
    directions = dict(directions or {})
    for port, direction in directions.items():
        if port not in ports:
            raise LefError(f"{cell_name}: a direction is given for {port}, which is not a port")
        if direction not in DIRECTIONS:
            raise LefError(f"{cell_name}: {port} has the direction '{direction}', not one of {', '.join(DIRECTIONS)}")

    # size
    bbox = cell.bbox()
    if bbox.empty():
        raise LefError(f"{cell_name} is empty")
    if (bbox.left, bbox.bottom) != (0, 0):
        raise LefError(f"{cell_name} starts at ({microns(bbox.left)}, {microns(bbox.bottom)}) um, not at the origin")

    # labels against the pin map
    drawn = labels(layout, cell, ports)
    for port in ports:
        if not drawn[port]:
            raise LefError(f"{cell_name}: the port {port} has no label on a metal pin layer")
        if pins is not None:
            given = sorted(tuple(place) for place in pins.get(port, []))
            if given != drawn[port]:
                raise LefError(f"{cell_name}: the pin places of {port} {given} differ from its labels {drawn[port]}")

    # metal under each label
    pieces = {metal: metal_pieces(layout, cell, metal) for metal in METALS}
    owner = {metal: {} for metal in METALS}
    for port in ports:
        for metal, x, y in drawn[port]:
            point = kdb.Point(x, y)
            under = [number for number, polygon in enumerate(pieces[metal]) if polygon.inside(point)]
            if not under:
                raise LefError(f"{cell_name}: the label {port} at ({microns(x)}, {microns(y)}) um lies on no {metal}")
            for number in under:
                other = owner[metal].setdefault(number, port)
                if other != port:
                    raise LefError(f"{cell_name}: {other} and {port} are labelled on one {metal} shape")

    # text
    lines = []
    if source is not None:
        lines.append(f"# generated by snopix from {source}; edit the description, not this file")
    lines += [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {microns(bbox.right)} BY {microns(bbox.top)} ;",
    ]
    for port in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {directions.get(port, 'INOUT')} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
            "    PORT",
        ]
        for metal in METALS:
            shapes = [pieces[metal][number] for number, name in owner[metal].items() if name == port]
            if shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += rect_lines(rectangles(shapes), "        ")
        lines += ["    END", f"  END {port}"]

    obstructions = []
    for metal in METALS:
        shapes = [polygon for number, polygon in enumerate(pieces[metal]) if number not in owner[metal]]
        if shapes:
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += rect_lines(rectangles(shapes), "      ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
