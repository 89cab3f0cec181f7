from pathlib import Path

import klayout.db as kdb
import pytest

from snopix import describe, tech
from snopix.build import build_file
from snopix.devices import Diffusion, Gate, Strip, dantenna, draw_strip, place, tap_row
from snopix.primitives.common import Size, fingers_strip
from snopix.route import Canvas, rule

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = Path(__file__).resolve().parent / "cases" / "descriptions"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
RECOG_DIODE = (99, 31)
GRID = (480, 420)
MANUFACTURING_GRID = 5

# description keys of the drawn transistors, one entry for each device
DEVICES = {
    "schmitt": {
        "nmos": ["nmos", "nmos", "nstarve", "nfeedback"],
        "pmos": ["pmos", "pmos", "pstarve", "pfeedback"],
    },
    "starved_inverter": {
        "nmos": ["nmos"],
        "pmos": ["pmos", "pstarve"],
    },
}


# reading back
def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(tech.DBU)
    return layout, layout.top_cell()


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def channels(layout, cell):
    """Every transistor channel, GatPoly over Activ, left to right."""
    overlap = (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).merged()
    boxes = []
    for polygon in overlap.each():
        assert polygon.is_box(), f"channel {polygon} is not a rectangle"
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            found.append(shape.bbox().transformed(shapes.trans()))
        shapes.next()
    return found


def covered(box, area):
    return (kdb.Region(box) - area).is_empty()


def outside(box, area):
    return (kdb.Region(box) & area).is_empty()


def off_grid(layout, step):
    points = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                for point in shape.polygon.each_point_hull():
                    if point.x % step or point.y % step:
                        points.append((str(layout.get_info(index)), point.x, point.y))
    return points


def write_strip(path, kind, items, centre_y=2000):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, "strip")
    strip = place(Strip(kind, items), 0)
    draw_strip(canvas, strip, centre_y)
    layout.write(str(path))
    return strip


def check_diffusion_and_contacts(layout, cell, found):
    """Activ on both sides of every channel over its full width, and contacts inside Activ,
    under Metal1 and at least Cnt.f from the poly."""
    activ = region(layout, cell, ACTIV)
    for box in found:
        for side in (kdb.Box(box.left - 1, box.bottom, box.left, box.top),
                     kdb.Box(box.right, box.bottom, box.right + 1, box.top)):
            assert covered(side, activ), f"channel {box} has no diffusion along {side}"
    contacts = region(layout, cell, CONT)
    assert not contacts.is_empty()
    assert (contacts - activ).is_empty()
    assert (contacts - region(layout, cell, METAL1)).is_empty()
    poly = region(layout, cell, GATPOLY)
    assert contacts.separation_check(poly, rule("Cnt_f")).is_empty()


# single and multi-finger devices
@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("length", [130, 500, 1000])
@pytest.mark.parametrize("width", [150, 300, 1000])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_fingers(kind, width, length, fingers, tmp_path):
    path = tmp_path / "strip.gds"
    strip = write_strip(path, kind, fingers_strip("M", Size(width, length, fingers), "G", "S", "D"))
    layout, cell = read(path)
    found = channels(layout, cell)
    assert len(found) == fingers
    assert [(box.height(), box.width()) for box in found] == [(width, length)] * fingers
    assert [(box.left, box.right) for box in found] == [(gate.left, gate.right) for gate in strip.gates]
    assert all(box.bottom == 2000 - width // 2 for box in found)
    check_diffusion_and_contacts(layout, cell, found)
    assert off_grid(layout, MANUFACTURING_GRID) == []


# two gates in series on one diffusion, uncontacted between them
@pytest.mark.parametrize("first, second", [
    ((300, 500), (300, 500)),
    ((150, 500), (300, 500)),
    ((300, 500), (150, 500)),
    ((150, 1000), (1000, 130)),
    ((1000, 130), (150, 1000)),
])
def test_series_stack(first, second, tmp_path):
    path = tmp_path / "stack.gds"
    items = [
        Diffusion("S"),
        Gate("A", "a", *first),
        Diffusion("m", contacted=False),
        Gate("B", "b", *second),
        Diffusion("D"),
    ]
    write_strip(path, "n", items)
    layout, cell = read(path)
    found = channels(layout, cell)
    assert [(box.height(), box.width()) for box in found] == [first, second]
    check_diffusion_and_contacts(layout, cell, found)
    assert region(layout, cell, ACTIV).count() == 1
    between = kdb.Box(found[0].right, 0, found[1].left, 4000)
    assert outside(between, region(layout, cell, CONT))
    assert off_grid(layout, MANUFACTURING_GRID) == []


# built cells
BUILT = {
    "schmitt": ROOT / "cells" / "schmitt.yaml",
    "starved_inverter": ROOT / "cells" / "starved_inverter.yaml",
    "schmitt_feedback2": DESCRIPTIONS / "schmitt_feedback2.yaml",
}


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for path in BUILT.values():
        build_file(path, out)
    return out


def expected_sizes(description, device_type):
    sizes = []
    for key in DEVICES[description.kind][device_type]:
        device = description.devices[key]
        size = (round(device["w"] * 1000), round(device["l"] * 1000))
        sizes += [size] * device["fingers"]
    return sorted(sizes)


@pytest.mark.parametrize("name", list(BUILT))
def test_built_devices(name, built):
    description = describe.load(BUILT[name])
    layout, cell = read(built / "gds" / f"{name}.gds")
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nmos, pmos = [], []
    for box in channels(layout, cell):
        size = (box.height(), box.width())
        if covered(box, nwell):
            assert covered(box, psd), f"PMOS channel {box} is not in pSD"
            pmos.append(size)
        else:
            assert outside(box, nwell), f"channel {box} crosses the NWell edge"
            assert outside(box, psd), f"NMOS channel {box} is in pSD"
            nmos.append(size)
    assert sorted(nmos) == expected_sizes(description, "nmos")
    assert sorted(pmos) == expected_sizes(description, "pmos")


@pytest.mark.parametrize("name", list(BUILT))
@pytest.mark.parametrize("tile", [False, True], ids=["cell", "tile"])
def test_built_bbox(name, tile, built):
    width, height = describe.load(BUILT[name]).pitch_nm
    suffix, scale = ("_2x2", 2) if tile else ("", 1)
    _, cell = read(built / "gds" / f"{name}{suffix}.gds")
    assert cell.bbox() == kdb.Box(0, 0, scale * width, scale * height)


@pytest.mark.parametrize("name", list(BUILT))
@pytest.mark.parametrize("tile", [False, True], ids=["cell", "tile"])
def test_built_pins(name, tile, built):
    suffix = "_2x2" if tile else ""
    layout, cell = read(built / "gds" / f"{name}{suffix}.gds")
    labels = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 2:
            continue
        metal = region(layout, cell, (info.layer, 0))
        pins = cell.begin_shapes_rec(index)
        while not pins.at_end():
            shape = pins.shape()
            if shape.is_text():
                text = shape.text.transformed(pins.trans())
                where = f"{text.string} at ({text.x}, {text.y}) on {info}"
                assert text.x % GRID[0] == 0 and text.y % GRID[1] == 0, f"{where} is off the routing grid"
                assert any(polygon.inside(kdb.Point(text.x, text.y)) for polygon in metal.each()), \
                    f"{where} is not on metal"
                labels += 1
            else:
                box = shape.bbox().transformed(pins.trans())
                assert covered(box, metal), f"pin shape {box} on {info} is not on metal"
            pins.next()
    assert labels > 0


@pytest.mark.parametrize("name", list(BUILT))
def test_built_contacts_under_metal1(name, built):
    layout, cell = read(built / "gds" / f"{name}.gds")
    contacts = region(layout, cell, CONT)
    assert not contacts.is_empty()
    assert (contacts - region(layout, cell, METAL1)).is_empty()


@pytest.mark.parametrize("name", list(BUILT))
def test_built_on_manufacturing_grid(name, built):
    layout, _ = read(built / "gds" / f"{name}_2x2.gds")
    assert off_grid(layout, MANUFACTURING_GRID) == []


# sizes on the 5 nm grid that are odd multiples of it
@pytest.mark.parametrize("name", ["odd_width", "odd_length"])
def test_odd_sizes_on_manufacturing_grid(name, tmp_path):
    build_file(DESCRIPTIONS / f"{name}.yaml", tmp_path)
    layout, _ = read(tmp_path / "gds" / f"{name}.gds")
    assert off_grid(layout, MANUFACTURING_GRID) == []


# photodiode
def kit_size(name):
    text = tech.rules()[name]
    assert text.endswith("u"), text
    return round(float(text[:-1]) * 1000)


@pytest.mark.parametrize("width, length", [(480, 480), (780, 780), (1000, 480), (480, 1000), (2000, 1500)])
def test_dantenna(width, length, tmp_path):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, "diode")
    activ, _ = dantenna(canvas, 1000, 2000, width, length)
    assert activ == (1000, 2000, 1000 + width, 2000 + length)
    path = tmp_path / "diode.gds"
    layout.write(str(path))
    layout, cell = read(path)

    activ = region(layout, cell, ACTIV)
    requested = kdb.Box(1000, 2000, 1000 + width, 2000 + length)
    assert [polygon.bbox() for polygon in activ.each()] == [requested]
    assert all(polygon.is_box() for polygon in activ.each())

    recognition = region(layout, cell, RECOG_DIODE)
    assert (activ - recognition).is_empty()
    overlap = kit_size("dantenna_dov")
    assert [polygon.bbox() for polygon in recognition.each()] == [requested.enlarged(overlap, overlap)]

    metal = region(layout, cell, METAL1)
    contacts = boxes(layout, cell, CONT)
    assert contacts
    for contact in contacts:
        assert contact.width() == contact.height() == rule("Cnt_a")
        assert covered(contact.enlarged(rule("M1_c1"), rule("M1_c1")), metal), f"contact {contact}"
        assert covered(contact.enlarged(rule("Cnt_c"), rule("Cnt_c")), activ), f"contact {contact}"
    assert off_grid(layout, MANUFACTURING_GRID) == []


def test_dantenna_too_small_for_a_contact():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError):
        dantenna(Canvas(layout, "diode"), 0, 0, 395, 480)


def test_dantenna_kit_minimum():
    assert kit_size("dantenna_minW") == kit_size("dantenna_minL") == 480


@pytest.mark.parametrize("width, length", [(475, 480), (480, 475)])
def test_dantenna_below_kit_minimum(width, length):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError):
        dantenna(Canvas(layout, "diode"), 0, 0, width, length)


# substrate and well ties
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_row(kind, tmp_path):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, "tap")
    assert tap_row(canvas, kind, 0, 2400, 500) == (0, 500, 2400, 500 + rule("Cnt_a") + 2 * rule("Cnt_c"))
    path = tmp_path / "tap.gds"
    layout.write(str(path))
    layout, cell = read(path)

    activ = region(layout, cell, ACTIV)
    assert [polygon.bbox() for polygon in activ.each()] == [kdb.Box(0, 500, 2400, 800)]
    contacts = boxes(layout, cell, CONT)
    assert len(contacts) == (2400 - 2 * rule("Cnt_c") - rule("Cnt_a")) // (rule("Cnt_a") + rule("Cnt_b")) + 1
    for contact in contacts:
        assert covered(contact.enlarged(rule("Cnt_c"), rule("Cnt_c")), activ), f"contact {contact}"
    psd = region(layout, cell, PSD)
    if kind == "ptap":
        margin = rule("pSD_c1")
        assert covered(kdb.Box(0, 500, 2400, 800).enlarged(margin, margin), psd)
    else:
        assert psd.is_empty()
