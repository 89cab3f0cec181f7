from pathlib import Path

import pytest

import snopix
from description_cases import assert_refused, empty, written
from snopix import describe
from snopix.build import build_file
from snopix.describe import DescriptionError
from snopix.primitives.matched import order
from snopix.route import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


# missing and garbled keys
@pytest.mark.parametrize("text, key, reason", [
    ("kind: pair\ndevice: {w: 0.30, l: 1.00}\n", "type", "is missing"),
    ("kind: pair\ntype: pmos\n", "device", "is missing"),
    ("kind: pair\ntype: pmos\ndevice: 0.30\n", "device", "must be a mapping with w, l and fingers"),
    ("kind: mirror\ntype: nmos\nratios: [1, 3]\n", "unit", "is missing"),
    ("kind: mirror\ntype: nmos\nunit: {w: 0.30, l: 1.75}\n", "ratios", "is missing"),
    ("kind: mirror\ntype: nmos\nunit: {w: 0.30, l: 1.75}\nratios: 3\n", "ratios", "must list the reference"),
    ("kind: mirror\ntype: nmos\nunit: {w: 0.30, l: 1.75}\nratios: [1, true]\n", "ratios[1]", "not True"),
    ("kind: mirror\ntype: nmos\nunit: {w: 0.30, l: 1.75}\nratios: [1, 3]\nratio: 2\n", "ratio", "is not a key"),
])
def test_garbled_description(text, key, reason, tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text(f"cell: garbled\n{text}pitch: [14.40, 4.20]\n")
    with pytest.raises(DescriptionError) as error:
        describe.load(path)
    assert_refused(error, path, key, reason)


def test_whole_float_ratio_is_accepted():
    description = describe.from_arguments("mirror", type="nmos", unit={"w": 0.30, "l": 1.75},
                                          ratios=[1.0, 3], pitch=[14.40, 4.20])
    assert description.matched["units"] == [1, 3]


# finger order along the strip
@pytest.mark.parametrize("units, expected", [
    ([1, 1], [0, 1]),
    ([2, 2], [0, 1, 1, 0]),
    ([3, 3], [0, 1, 1, 0, 0, 1]),
    ([4, 4], [0, 1, 1, 0, 0, 1, 1, 0]),
    ([1, 3], [0, 1, 1, 1]),
    ([3, 1], [0, 0, 0, 1]),
    ([1, 2], [0, 1, 1]),
    ([2, 1], [1, 0, 0]),
])
def test_order(units, expected):
    assert order(units) == expected


@pytest.mark.parametrize("units", [[2, 2], [4, 4], [6, 6], [2, 4, 2], [4, 2, 2]])
def test_order_keeps_counts_and_pairs(units):
    sequence = order(units)
    assert [sequence.count(index) for index in range(len(units))] == units
    # every drain diffusion inside the strip sits between two gates of one device
    assert all(sequence[index] == sequence[index + 1] for index in range(1, len(sequence) - 1, 2))


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_is_common_centroid_for_even_fingers(fingers):
    sequence = order([fingers, fingers])
    assert sequence == sequence[::-1]


def test_order_refuses_three_odd_counts():
    with pytest.raises(LayoutError) as error:
        order([1, 1, 1])
    assert error.value.key == "ratios"


# the library's own cells
def test_pair_netlist(tmp_path):
    result = build_file(CELLS / "pair.yaml", tmp_path)
    lines = result.netlists["pair"].splitlines()
    assert lines[0].startswith("* pair: ")
    assert ".subckt pair D_A D_B G_A G_B S VDD VSS" in lines
    assert "XMA D_A G_A S VDD sg13_lv_pmos w=0.15u l=1u ng=1" in lines
    assert "XMB D_B G_B S VDD sg13_lv_pmos w=0.15u l=1u ng=1" in lines
    assert "XMDL VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1" in lines
    assert "XMDR VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1" in lines
    assert not any(" m=" in line for line in lines)


def test_mirror_netlist(tmp_path):
    result = build_file(CELLS / "mirror.yaml", tmp_path)
    lines = result.netlists["mirror"].splitlines()
    assert ".subckt mirror REF OUT1 S VDD VSS" in lines
    assert "XMR REF REF S VSS sg13_lv_nmos w=0.3u l=1.75u ng=1" in lines
    assert "XMO1 OUT1 REF S VSS sg13_lv_nmos w=0.9u l=1.75u ng=3" in lines
    assert "XMDL VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=1.75u ng=1" in lines
    tile = result.netlists["mirror_2x2"].splitlines()
    assert "X3 REF_3 OUT1_3 S_3 VDD VSS mirror" in tile


def test_call_accepted(tmp_path):
    result = snopix.build("mirror", out=tmp_path, type="pmos", unit={"w": 0.50, "l": 1.00},
                          ratios=[2, 2, 4], pitch=[15.84, 4.20])
    assert result.cells == ["mirror", "mirror_2x2"]
    assert len(written(tmp_path)) == 6
    assert "XMO2 OUT2 REF S VDD sg13_lv_pmos w=2u l=1u ng=4" in result.netlists["mirror"]


def test_call_refused(tmp_path):
    with pytest.raises(DescriptionError) as error:
        snopix.build("pair", out=tmp_path, type="nmos", device={"w": 0.30, "l": 1.00, "fingers": 0},
                     pitch=[8.16, 4.20])
    assert_refused(error, "<call>", "device.fingers", "not 0")
    assert empty(tmp_path)


def test_poly_dummies_leave_no_dummy_devices(tmp_path):
    result = build_file(ROOT / "tests" / "cases" / "descriptions" / "mirror_dummies_poly.yaml", tmp_path)
    netlist = result.netlists["mirror_dummies_poly"]
    assert "XMDL" not in netlist and "XMDR" not in netlist
    assert "XMO1 OUT1 REF S VSS sg13_lv_nmos w=0.9u l=1.75u ng=3" in netlist
