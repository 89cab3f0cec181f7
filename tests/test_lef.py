import re
from pathlib import Path

import klayout.db as kdb
import pytest

from snopix import describe, route, tech
from snopix.build import DRAWN_SCHEMATIC, build_file
from snopix.route import Canvas
from snopix.views import lef
from snopix.views.lef import LefError, lef_text

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = sorted((ROOT / "cells").glob("*.yaml"))
NUMBER = re.compile(r"-?\d+\.\d{3}")
KEYWORDS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "UNITS", "DATABASE", "MACRO", "CLASS", "ORIGIN", "SIZE",
            "PIN", "DIRECTION", "USE", "PORT", "LAYER", "RECT", "OBS", "END"}


def nm(word):
    assert NUMBER.fullmatch(word), word
    return round(float(word) * 1000)


def parse(text):
    """Size, pins and obstructions of a one-macro LEF, with rectangles in nm."""
    macro = {"size": None, "order": [], "pins": {}, "obs": {}}
    target = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        assert keyword in KEYWORDS, line
        if keyword == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif keyword == "PIN":
            macro["order"].append(words[1])
            target = macro["pins"].setdefault(words[1], {"layers": {}})
        elif keyword in ("DIRECTION", "USE"):
            target[keyword.lower()] = words[1]
        elif keyword == "OBS":
            target = {"layers": macro["obs"]}
        elif keyword == "LAYER":
            layer = words[1]
            target["layers"].setdefault(layer, [])
        elif keyword == "RECT":
            assert words[-1] == ";", line
            target["layers"][layer].append(tuple(nm(word) for word in words[1:5]))
    return macro


def metal(layout, cell, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def assert_covered(layout, cell_name, macro):
    """Every metal shape lies under a PIN or OBS rectangle of its own layer, nothing else does,
    and no two rectangles overlap."""
    cell = layout.cell(cell_name)
    listed = {name: [] for name in lef.METALS}
    for pin in macro["pins"].values():
        for name, boxes in pin["layers"].items():
            listed[name] += boxes
    for name, boxes in macro["obs"].items():
        listed[name] += boxes
    for name in lef.METALS:
        drawn = metal(layout, cell, name)
        rectangles = kdb.Region()
        area = 0
        for box in listed[name]:
            rectangles.insert(kdb.Box(*box))
            area += kdb.Box(*box).area()
        assert (drawn ^ rectangles).is_empty(), f"{cell_name} {name}"
        assert area == rectangles.merged().area(), f"{cell_name} {name} rectangles overlap"


def synthetic(reverse=False, label_a=(480, 480)):
    """A on a Metal1 wire that a mirrored subcell extends, B on Metal2 over a Metal1-Metal2 via,
    and unlabelled metal on Metal1 and Metal3."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, "lefcase")
    part = Canvas(layout, "lefcase_part")
    part.box("Metal1", 0, 0, 300, 160)

    steps = [
        lambda: canvas.box("Metal1", 0, 0, 2400, 160),
        lambda: canvas.polygon("Metal1", [(1800, 1200), (1800, 1680), (2400, 1680), (2400, 1520),
                                          (1960, 1520), (1960, 1200)]),
        lambda: canvas.box("Metal3", 0, 1200, 600, 1680),
        lambda: canvas.cell.insert(kdb.CellInstArray(part.cell.cell_index(), kdb.Trans(0, True, 1100, 560))),
        lambda: canvas.box("Metal1", 200, 400, 1200, 560),
        lambda: route.via_stack(canvas, "Metal1", "Metal2", 1440, 840),
        lambda: canvas.box("Metal2", 1200, 700, 2000, 1000),
    ]
    for step in reversed(steps) if reverse else steps:
        step()
    canvas.pin("A", "Metal1", *label_a)
    canvas.pin("B", "Metal2", 1800, 850)
    return layout, canvas


def case_text(layout, canvas, ports=("A", "B"), directions=None):
    return lef_text(layout, "lefcase", canvas.pins, list(ports), directions)


def test_pin_layers_and_rectangles():
    layout, canvas = synthetic()
    macro = parse(case_text(layout, canvas, directions={"A": "INPUT", "B": "OUTPUT"}))
    assert macro["order"] == ["A", "B"]
    assert macro["pins"]["A"]["layers"] == {"Metal1": [(200, 400, 1400, 560)]}
    assert macro["pins"]["B"]["layers"] == {"Metal2": [(1200, 700, 2000, 1000)]}
    assert (macro["pins"]["A"]["direction"], macro["pins"]["B"]["direction"]) == ("INPUT", "OUTPUT")
    assert macro["pins"]["A"]["use"] == "SIGNAL"


def test_obstructions():
    layout, canvas = synthetic()
    macro = parse(case_text(layout, canvas))
    assert set(macro["obs"]) == {"Metal1", "Metal3"}
    assert macro["obs"]["Metal3"] == [(0, 1200, 600, 1680)]
    assert (0, 0, 2400, 160) in macro["obs"]["Metal1"]
    assert len([box for box in macro["obs"]["Metal1"] if box[0] >= 1800 and box[1] >= 1200]) == 2

    # the via landing under B is B's metal, but on another layer than its label
    landing = kdb.Region()
    for box in macro["obs"]["Metal1"]:
        landing.insert(kdb.Box(*box))
    assert landing.interacting(kdb.Region(kdb.Box(1439, 839, 1441, 841))).count() == 1
    assert_covered(layout, "lefcase", macro)


def test_size_and_header():
    layout, canvas = synthetic()
    text = case_text(layout, canvas)
    assert parse(text)["size"] == (2400, 1680)
    assert text.startswith("VERSION 5.8 ;\n")
    assert "  DATABASE MICRONS 1000 ;\n" in text
    assert "MACRO lefcase\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  SIZE 2.400 BY 1.680 ;\n" in text
    assert text.endswith("END lefcase\n\nEND LIBRARY\n")


def test_defaults_and_uses():
    layout, canvas = synthetic()
    canvas.box("Metal1", 0, 1600, 1000, 1680)
    canvas.pin("VDD", "Metal1", 480, 1640, 80)
    canvas.pin("VSS", "Metal1", 480, 80)
    macro = parse(case_text(layout, canvas, ports=("A", "B", "VDD", "VSS")))
    assert [macro["pins"][port]["direction"] for port in macro["order"]] == ["INOUT"] * 4
    assert [macro["pins"][port]["use"] for port in macro["order"]] == ["SIGNAL", "SIGNAL", "POWER", "GROUND"]
    assert macro["pins"]["VSS"]["layers"] == {"Metal1": [(0, 0, 2400, 160)]}
    assert_covered(layout, "lefcase", macro)


def test_port_order():
    layout, canvas = synthetic()
    assert parse(case_text(layout, canvas, ports=("B", "A")))["order"] == ["B", "A"]


def test_deterministic():
    layout, canvas = synthetic()
    text = case_text(layout, canvas)
    assert case_text(layout, canvas) == text
    assert case_text(*synthetic(reverse=True)) == text


def test_labels_alone():
    layout, canvas = synthetic()
    assert lef_text(layout, "lefcase", None, ["A", "B"]) == case_text(layout, canvas)


def test_port_without_label():
    layout, canvas = synthetic()
    with pytest.raises(LefError, match="C has no label"):
        case_text(layout, canvas, ports=("A", "B", "C"))


def test_label_in_subcell_only():
    layout, canvas = synthetic()
    part = layout.cell("lefcase_part")
    part.shapes(layout.layer(*tech.layer("Metal1.pin"))).insert(kdb.Text("C", kdb.Trans(kdb.Point(100, 80))))
    with pytest.raises(LefError, match="C has no label"):
        case_text(layout, canvas, ports=("A", "B", "C"))


# A's wire spans x 200 to 1400 and y 400 to 560
@pytest.mark.parametrize("label_a", [(480, 560), (1400, 480), (200, 400)])
def test_label_on_the_edge(label_a):
    layout, canvas = synthetic(label_a=label_a)
    assert parse(case_text(layout, canvas))["pins"]["A"]["layers"] == {"Metal1": [(200, 400, 1400, 560)]}


@pytest.mark.parametrize("label_a", [(480, 561), (1401, 480), (199, 399)])
def test_label_just_off_metal(label_a):
    layout, canvas = synthetic(label_a=label_a)
    with pytest.raises(LefError, match="the label A at .* lies on no Metal1"):
        case_text(layout, canvas)


def test_label_on_a_layer_without_metal():
    layout, canvas = synthetic()
    canvas.pin("C", "Metal4", 1800, 850)
    with pytest.raises(LefError, match="lies on no Metal4"):
        case_text(layout, canvas, ports=("A", "B", "C"))


def test_two_ports_on_one_shape():
    layout, canvas = synthetic()
    canvas.pin("C", "Metal1", 1000, 480)
    with pytest.raises(LefError, match="A and C are labelled on one Metal1 shape"):
        case_text(layout, canvas, ports=("A", "B", "C"))


def test_pin_map_disagrees_with_labels():
    layout, canvas = synthetic()
    canvas.pins["A"] = [("Metal1", 500, 480)]
    with pytest.raises(LefError, match="differ from its labels"):
        case_text(layout, canvas)


def test_non_manhattan():
    layout, canvas = synthetic()
    canvas.polygon("Metal3", [(1000, 1200), (1200, 1400), (1400, 1200)])
    with pytest.raises(LefError, match="not along x or y"):
        case_text(layout, canvas)


def test_off_origin():
    layout, canvas = synthetic()
    canvas.box("Metal1", -5, 0, 100, 160)
    with pytest.raises(LefError, match="not at the origin"):
        case_text(layout, canvas)


@pytest.mark.parametrize("directions, message", [
    ({"A": "IN"}, "not one of"),
    ({"C": "INPUT"}, "which is not a port"),
])
def test_bad_directions(directions, message):
    layout, canvas = synthetic()
    with pytest.raises(LefError, match=message):
        case_text(layout, canvas, directions=directions)


def test_repeated_and_missing_ports():
    layout, canvas = synthetic()
    with pytest.raises(LefError, match="more than once"):
        case_text(layout, canvas, ports=("A", "B", "A"))
    with pytest.raises(LefError, match="no ports"):
        case_text(layout, canvas, ports=())
    with pytest.raises(LefError, match="no cell"):
        lef_text(layout, "nocell", canvas.pins, ["A"])


@pytest.mark.parametrize("value, text", [(0, "0.000"), (5, "0.005"), (11520, "11.520"), (-5, "-0.005"),
                                         (-1200, "-1.200")])
def test_microns(value, text):
    assert lef.microns(value) == text


def test_subckt_ports():
    netlist = "* a cell\n.subckt other X Y\n.ends other\n.subckt cell IN OUT\n+ VDD VSS w=1\n.ends cell\n"
    assert lef.subckt_ports(netlist, "cell") == ["IN", "OUT", "VDD", "VSS"]
    with pytest.raises(LefError, match="no .subckt line"):
        lef.subckt_ports(netlist, "missing")
    with pytest.raises(LefError, match="names no ports"):
        lef.subckt_ports(".subckt cell\n.ends\n", "cell")
    with pytest.raises(LefError, match="no .subckt line"):
        lef.subckt_ports("", "cell")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    first = tmp_path_factory.mktemp("first")
    second = tmp_path_factory.mktemp("second")
    results = {}
    for path in DESCRIPTIONS:
        result = build_file(path, first)
        build_file(path, second)
        for cell in result.cells:
            results[cell] = result
    return results, first, second


def library_cells():
    names = []
    for path in DESCRIPTIONS:
        names.append(path.stem)
        if describe.load(path).kind not in DRAWN_SCHEMATIC:
            names.append(f"{path.stem}_2x2")
    return names


@pytest.mark.parametrize("cell", library_cells())
def test_library_cell(cell, library):
    results, first, second = library
    text = (first / "lef" / f"{cell}.lef").read_text()
    assert (second / "lef" / f"{cell}.lef").read_text() == text
    macro = parse(text)

    layout = kdb.Layout()
    layout.read(str(first / "gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    bbox = top.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert macro["size"] == (bbox.right, bbox.top)
    assert_covered(layout, cell, macro)

    netlist = (first / "spice" / f"{cell}.spice").read_text()
    assert macro["order"] == lef.subckt_ports(netlist, cell)
    for port, places in results[cell].pins[cell].items():
        for name, x, y in places:
            boxes = macro["pins"][port]["layers"][name]
            assert any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes), (port, x, y)


# the bias cell makes VBN, and VBP carries IREF in and the bias out
OWN_DIRECTIONS = {"pfm_bias": {"VBP": "INOUT", "VBN": "OUTPUT"}}


@pytest.mark.parametrize("cell", library_cells())
def test_library_directions(cell, library):
    _, first, _ = library
    pins = parse((first / "lef" / f"{cell}.lef").read_text())["pins"]
    inputs = {"IN", "REF", "VBN", "VBP", "VR", "VTH", "ROW"}
    for port, pin in pins.items():
        base = re.sub(r"_\d+$", "", port)
        direction = "INPUT" if base in inputs else "OUTPUT" if base in ("OUT", "COL") else "INOUT"
        direction = OWN_DIRECTIONS.get(cell, {}).get(port, direction)
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        assert (pin["direction"], pin["use"]) == (direction, use), port


def test_tile_input_direction(library):
    _, first, _ = library
    pins = parse((first / "lef" / "schmitt_2x2.lef").read_text())["pins"]
    assert [pins[port]["direction"] for port in ("IN_0", "OUT_3", "VBN_1", "VDD")] == [
        "INPUT", "OUTPUT", "INPUT", "INOUT"]
