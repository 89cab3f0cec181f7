import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from snopix import cli, extract, tech

ROOT = Path(__file__).resolve().parents[1]
HAND = tomllib.loads((Path(__file__).resolve().parent / "cases" / "extract" / "hand_figures.toml").read_text())


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def draw(path, shapes, cell="top"):
    """A flat GDS of (layer name, box in um, label or None) entries; a label goes on a pin box
    at the box's centre, or on the named pin box when given as (text, box)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box, label in shapes:
        layer = layout.layer(*tech.layer(name))
        drawn = kdb.DBox(*box).to_itype(layout.dbu)
        top.shapes(layer).insert(drawn)
        if label is None:
            continue
        text, pin = (label, None) if isinstance(label, str) else label
        pin = kdb.DBox(*pin).to_itype(layout.dbu) if pin else kdb.Box(drawn.center(), drawn.center()).enlarged(50)
        pin_layer = layout.layer(*tech.layer(name + ".pin"))
        top.shapes(pin_layer).insert(pin)
        top.shapes(pin_layer).insert(kdb.Text(text, kdb.Trans(pin.center())))
    layout.write(str(path))
    return path


def couplings(report, net):
    return dict(next(entry for entry in report.nets if entry.name == net).couplings)


def plate(tmp_path, side):
    return draw(tmp_path / f"plate_{side}.gds", [("Metal1", (0, 0, side, side), "A")])


def stack(tmp_path, side):
    return draw(tmp_path / f"stack_{side}.gds", [("Metal1", (0, 0, side, side), ("LOW", (0, 0, 0.5, 0.5))),
                                                 ("Metal2", (0, 0, side, side), ("HIGH", (1, 1, 1.5, 1.5)))])


def wire(tmp_path, length, pins=None):
    case = HAND["wire"]
    width, pin = case["width"], case["pin"]
    pins = pins or [("W", 0.0), ("W", length - pin)]
    shapes = [("Metal1", (0, 0, length, width), None)]
    shapes += [("Metal1", (x, 0, x + pin, width), (name, (x, 0, x + pin, width))) for name, x in pins]
    return draw(tmp_path / f"wire_{length}_{len(pins)}.gds", shapes)


# hand figures

def test_plate_against_hand(tmp_path):
    case = HAND["plate"]
    report = extract.estimate(plate(tmp_path, case["side"]))
    value = couplings(report, "A")[extract.SUBSTRATE] / 1000
    assert agrees(value, case["substrate_ff"], case["tolerance"]), value
    assert report.nets[0].total == pytest.approx(value * 1000)


def test_plate_just_past_tolerance(tmp_path):
    case = HAND["plate"]
    past = couplings(extract.estimate(plate(tmp_path, case["past"])), "A")[extract.SUBSTRATE] / 1000
    within = couplings(extract.estimate(plate(tmp_path, case["within"])), "A")[extract.SUBSTRATE] / 1000
    assert not agrees(past, case["substrate_ff"], case["tolerance"]), past
    assert agrees(within, case["substrate_ff"], case["tolerance"]), within


def test_metal2_over_metal1_against_hand(tmp_path):
    case = HAND["stack"]
    report = extract.estimate(stack(tmp_path, case["side"]))
    high, low = couplings(report, "HIGH"), couplings(report, "LOW")
    assert agrees(high["LOW"] / 1000, case["coupling_ff"], case["tolerance"]), high
    assert agrees(high[extract.SUBSTRATE] / 1000, case["upper_substrate_ff"], case["tolerance"]), high
    assert agrees(low[extract.SUBSTRATE] / 1000, case["lower_substrate_ff"], case["tolerance"]), low
    assert low["HIGH"] == high["LOW"]


def test_metal2_over_metal1_just_past_tolerance(tmp_path):
    case = HAND["stack"]
    past = couplings(extract.estimate(stack(tmp_path, case["past"])), "HIGH")["LOW"] / 1000
    within = couplings(extract.estimate(stack(tmp_path, case["within"])), "HIGH")["LOW"] / 1000
    assert not agrees(past, case["coupling_ff"], case["tolerance"]), past
    assert agrees(within, case["coupling_ff"], case["tolerance"]), within


def wire_resistance(path):
    [(first, second, value)] = extract.estimate(path).nets[0].resistances
    assert (first, second) == ("W:1", "W:2")
    return value


def test_wire_against_hand(tmp_path):
    case = HAND["wire"]
    value = wire_resistance(wire(tmp_path, case["length"]))
    assert agrees(value, case["resistance_ohm"], case["tolerance"]), value


def test_wire_just_past_tolerance(tmp_path):
    case = HAND["wire"]
    assert not agrees(wire_resistance(wire(tmp_path, case["past"])), case["resistance_ohm"], case["tolerance"])
    assert agrees(wire_resistance(wire(tmp_path, case["within"])), case["resistance_ohm"], case["tolerance"])


def test_via_adds_the_file_value(tmp_path):
    # two Metal1 wires joined by a Metal2 bridge through two single cuts
    path = draw(tmp_path / "bridge.gds", [
        ("Metal1", (0, 0, 5, 0.2), ("B", (0, 0, 0.2, 0.2))),
        ("Metal1", (5.5, 0, 10.5, 0.2), ("B", (10.3, 0, 10.5, 0.2))),
        ("Metal2", (4.8, -0.05, 5.7, 0.25), None),
        ("Via1", (4.805, 0.005, 4.995, 0.195), None),
        ("Via1", (5.505, 0.005, 5.695, 0.195), None),
    ])
    [(_, _, value)] = extract.estimate(path).nets[0].resistances
    # 2 x 9 ohm of cuts and about 48 squares of Metal1 at 0.110 ohm between the pins
    assert 18 + 5.0 < value < 18 + 6.0


def test_gate_edges_against_hand(tmp_path):
    case = HAND["gate"]
    path = draw(tmp_path / "gate.gds", [("Activ", case["activ"], None), ("GatPoly", case["poly"], "G")])
    value = couplings(extract.estimate(path), "G")[extract.SUBSTRATE] / 1000
    assert agrees(value, case["substrate_ff"], case["tolerance"]), value


def test_database_unit_of_5nm(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("coarse")
    top.shapes(layout.layer(*tech.layer("Metal1"))).insert(kdb.Box(0, 0, 2000, 2000))
    top.shapes(layout.layer(*tech.layer("Metal1.pin"))).insert(kdb.Text("A", kdb.Trans(kdb.Point(1000, 1000))))
    layout.write(str(tmp_path / "coarse.gds"))
    value = couplings(extract.estimate(tmp_path / "coarse.gds"), "A")[extract.SUBSTRATE] / 1000
    assert agrees(value, HAND["plate"]["substrate_ff"], HAND["plate"]["tolerance"]), value


# the largest first

@pytest.mark.parametrize("larger", ["B", "C"])
def test_larger_coupling_listed_first(tmp_path, larger):
    smaller = "C" if larger == "B" else "B"
    path = draw(tmp_path / f"order_{larger}.gds", [
        ("Metal1", (0, 0, 4, 4), "A"),
        ("Metal2", (0, 0, 4, 4), larger),
        ("Metal1", (4.5, 0, 4.7, 4), smaller),
    ])
    rows = next(net for net in extract.estimate(path).nets if net.name == "A").couplings
    assert [name for name, _ in rows] == [extract.SUBSTRATE, larger, smaller]
    assert rows[1][1] > rows[2][1]


@pytest.mark.parametrize("places", [[("A", 0.0), ("B", 2.0), ("C", 19.8)], [("C", 0.0), ("A", 17.8), ("B", 19.8)]])
def test_largest_resistance_listed_first(tmp_path, places):
    [net] = extract.estimate(wire(tmp_path, 20.0, places)).nets
    far = sorted(name for name, x in places if x in (0.0, 19.8))
    first, second, value = net.resistances[0]
    assert [first, second] == far
    assert value > max(pair[2] for pair in net.resistances[1:])


def test_two_labels_on_one_pin(tmp_path):
    path = wire(tmp_path, 20.0, [("A", 0.0), ("B", 0.0), ("C", 19.8)])
    [net] = extract.estimate(path).nets
    values = {(first, second): value for first, second, value in net.resistances}
    assert values[("A", "B")] == pytest.approx(0, abs=1e-6)
    assert values[("A", "C")] == pytest.approx(HAND["wire"]["resistance_ohm"], rel=HAND["wire"]["tolerance"])


def test_unjoined_pins_have_no_figure(tmp_path):
    path = draw(tmp_path / "apart.gds", [
        ("Metal1", (0, 0, 5, 0.2), ("P", (0, 0, 0.2, 0.2))),
        ("GatPoly", (4.5, -0.2, 6.5, 0.4), None),
        ("Cont", (4.72, 0.02, 4.88, 0.18), None),
        ("Cont", (6.12, 0.02, 6.28, 0.18), None),
        ("Metal1", (6.1, 0, 10, 0.2), ("P", (9.8, 0, 10, 0.2))),
    ])
    [net] = extract.estimate(path).nets
    assert net.resistances == [("P:1", "P:2", None)]
    assert "no metal path" in extract.table(extract.estimate(path))


# hierarchy and names

def test_sub_cell_counts_for_each_instance(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, inner = layout.create_cell("outer"), layout.create_cell("inner")
    metal = layout.layer(*tech.layer("Metal1"))
    pin = layout.layer(*tech.layer("Metal1.pin"))
    inner.shapes(metal).insert(kdb.Box(0, 0, 10000, 10000))
    inner.shapes(pin).insert(kdb.Text("IN", kdb.Trans(kdb.Point(5000, 5000))))
    top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(kdb.Point(0, 0))))
    top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(kdb.Point(30000, 0))))
    top.shapes(pin).insert(kdb.Text("LEFT", kdb.Trans(kdb.Point(1000, 1000))))
    layout.write(str(tmp_path / "outer.gds"))
    report = extract.estimate(tmp_path / "outer.gds")
    assert {net.name for net in report.nets} == {"inner/IN", "LEFT"}
    for net in report.nets:
        assert agrees(net.couplings[0][1] / 1000, HAND["plate"]["substrate_ff"], HAND["plate"]["tolerance"])


# the pixel against the sign-off extraction

def magic_capacitors(netlist, net):
    value = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12}
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
            number = re.fullmatch(r"([-+0-9.eE]+)([afp]?)", words[3])
            assert number, line
            other = words[2] if words[1] == net else words[1]
            found[other] = found.get(other, 0.0) + float(number.group(1)) * value[number.group(2)] * 1e18
    return found


def test_pd_against_signoff_extraction(capsys):
    case = HAND["pixel"]
    environment = dict(os.environ, PDK=tech.KIT)
    run = subprocess.run(["signoff", "extract", "signoff/pfm.toml", "pfm_pixel"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = ROOT / "build" / "extracted" / "pfm_pixel.spice"
    theirs = magic_capacitors(netlist, case["net"])
    assert theirs, f"no capacitor on {case['net']} in {netlist}"
    [ours] = extract.estimate(ROOT / "build" / "gds" / "pfm_pixel.gds", case["net"]).nets
    ratio = ours.total / sum(theirs.values())
    with capsys.disabled():
        print(f"\n{case['net']} wiring: snopix.extract {ours.total / 1000:.3f} fF, signoff extract "
              f"{sum(theirs.values()) / 1000:.3f} fF, ratio {ratio:.3f}")
        print("  snopix.extract: " + ", ".join(f"{name} {value:.1f}" for name, value in ours.couplings) + " aF")
        print("  signoff extract: " + ", ".join(f"{name} {value:.1f}" for name, value in
                                                sorted(theirs.items(), key=lambda item: -item[1])) + " aF")
    assert agrees(ours.total, sum(theirs.values()), case["tolerance"]), ratio


@pytest.mark.parametrize("ratio, agreed", [(1.26, False), (0.74, False), (1.24, True), (0.76, True)])
def test_pd_comparison_just_past_tolerance(ratio, agreed):
    assert agrees(ratio * 2900.0, 2900.0, HAND["pixel"]["tolerance"]) is agreed


# refused inputs

def refused(capsys, *arguments):
    code = cli.main(["extract", *map(str, arguments)])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert err.startswith("snopix extract: ") and err.count("\n") == 1, err
    return err


def test_table_of_plate(tmp_path, capsys):
    assert cli.main(["extract", str(plate(tmp_path, 10.0)), "--net", "A"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^A\s+substrate\s+5\.08\d\d$", out, re.MULTILINE), out
    assert re.search(r"^A\s+total\s+5\.08\d\d$", out, re.MULTILINE), out
    assert re.search(r"^A\s+one pin\s+-$", out, re.MULTILINE), out


def test_missing_gds(tmp_path, capsys):
    err = refused(capsys, tmp_path / "none.gds")
    assert "none.gds: no such file" in err


@pytest.mark.parametrize("content", [b"not a layout\n", b""])
def test_garbled_gds(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    err = refused(capsys, path)
    assert "garbled.gds: does not parse as a layout" in err


def test_truncated_gds(tmp_path, capsys):
    whole = plate(tmp_path, 10.0).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    err = refused(capsys, path)
    assert "truncated.gds: does not parse as a layout" in err


def test_unknown_net_lists_the_nets(tmp_path, capsys):
    path = draw(tmp_path / "two.gds", [("Metal1", (0, 0, 2, 2), "A"), ("Metal1", (3, 0, 5, 2), "B")])
    err = refused(capsys, path, "--net", "C")
    assert "two.gds: no net 'C' (nets: A, B)" in err


def test_layer_without_value(tmp_path, capsys):
    path = draw(tmp_path / "mim.gds", [("Metal1", (0, 0, 2, 2), "A"), ("MIM", (0, 0, 2, 2), None)])
    err = refused(capsys, path)
    assert "ihp-sg13g2-extract.tech: no defaultareacap value for *mimcap (layer MIM)" in err


def test_missing_magic_file(tmp_path, capsys):
    err = refused(capsys, plate(tmp_path, 10.0), "--magic", tmp_path / "none.tech")
    assert "none.tech: cannot read the Magic extraction file" in err


def kit_file_without(tmp_path, pattern):
    text = extract.kit_magic_file().read_text()
    cut, count = re.subn(pattern, "", text, count=1, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "cut.tech"
    path.write_text(cut)
    return path


@pytest.mark.parametrize("pattern, says", [
    (r"^ *defaultareacap +allm1 +metal1 .*$", "no defaultareacap value for allm1 (layer Metal1)"),
    (r"^ *defaultsidewall +allm1 +metal1 .*$", "no defaultsidewall value for allm1 (layer Metal1)"),
    (r"^ *resist +\(allm1\)/metal1 .*$", "no resist value for allm1 (layer Metal1)"),
])
def test_magic_file_lacks_a_coefficient(tmp_path, capsys, pattern, says):
    err = refused(capsys, wire(tmp_path, 20.0), "--magic", kit_file_without(tmp_path, pattern))
    assert f"cut.tech: {says} in variant ()" in err


def test_magic_file_without_extract_section(tmp_path, capsys):
    path = tmp_path / "other.tech"
    path.write_text("tech\n format 35\n ihp-sg13g2\nend\n")
    err = refused(capsys, plate(tmp_path, 10.0), "--magic", path)
    assert "other.tech: no extract section" in err
