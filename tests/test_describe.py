from pathlib import Path

import pytest
import yaml

import snopix
from description_cases import assert_refused, case, empty, written
from snopix import describe
from snopix.build import DRAWN_SCHEMATIC, TILED_SCHEMATIC, build_file
from snopix.describe import DescriptionError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


# refused when the file is read
REFUSED_ON_LOAD = [
    ("nmos_width_below", "nmos.w", "0.145 um is below the kit minimum of 0.15 um"),
    ("nmos_length_below", "nmos.l", "0.125 um is below the kit minimum of 0.13 um"),
    ("pmos_width_below", "pmos.w", "0.145 um is below the kit minimum of 0.15 um"),
    ("pmos_length_below", "pmos.l", "0.125 um is below the kit minimum of 0.13 um"),
    ("width_off_grid", "nmos.w", "0.302 um is not on the 5 nm grid"),
    ("length_off_grid", "nmos.l", "0.502 um is not on the 5 nm grid"),
    ("pitch_width_plus_1nm", "pitch", "width 8.641 um is not a multiple of the 0.48 um routing grid"),
    ("pitch_width_minus_1nm", "pitch", "width 8.639 um is not a multiple of the 0.48 um routing grid"),
    ("pitch_width_plus_5nm", "pitch", "width 8.645 um is not a multiple of the 0.48 um routing grid"),
    ("pitch_height_plus_1nm", "pitch", "height 4.201 um is not a multiple of the 0.42 um routing grid"),
    ("pitch_height_minus_1nm", "pitch", "height 4.199 um is not a multiple of the 0.42 um routing grid"),
    ("pitch_height_plus_5nm", "pitch", "height 4.205 um is not a multiple of the 0.42 um routing grid"),
    ("unknown_key", "colour", "is not a key of a 'schmitt' description"),
    ("unknown_device_key", "nmos.m", "is not a device key"),
    ("missing_width", "nmos.w", "is missing"),
    ("missing_length", "nmos.l", "is missing"),
    ("fingers_zero", "nmos.fingers", "must be a whole number of at least 1, not 0"),
    ("fingers_fraction", "nmos.fingers", "must be a whole number of at least 1, not 1.5"),
    ("fingers_true", "nmos.fingers", "must be a whole number of at least 1, not True"),
    ("unknown_kind", "kind", "'bandgap' is not a known kind"),
    ("unknown_guard_ring", "guard_ring", "'triple' is not one of none, ptap, ntap, double"),
    ("unknown_pin_side", "pin_side", "'centre' is not one of left, right, top, bottom"),
    ("photodiode_guard_ring_none", "guard_ring", "a 'photodiode' needs one of ptap, double, not 'none'"),
    ("tap_ring_guard_ring_none", "guard_ring", "a 'tap_ring' needs one of ptap, ntap, double, not 'none'"),
    ("photodiode_missing_aperture", "aperture", "is missing"),
    ("photodiode_diode_below", "diode", "0.475 um is below the kit minimum of 0.48 um"),
    ("photodiode_aperture_narrow", "aperture", "0.205 um is below M5.b, the Metal5 space of 0.21 um"),
    ("photodiode_aperture_short", "aperture", "0.205 um is below M5.b, the Metal5 space of 0.21 um"),
    ("pfm_pixel_aperture_narrow", "aperture", "0.205 um is below M5.b, the Metal5 space of 0.21 um"),
    ("pair_fingers_zero", "device.fingers", "must be a whole number of at least 1, not 0"),
    ("pair_width_below", "device.w", "0.145 um is below the kit minimum of 0.15 um"),
    ("pair_length_below", "device.l", "0.125 um is below the kit minimum of 0.13 um"),
    ("pair_unknown_type", "type", "'cmos' is not one of nmos, pmos"),
    ("pair_pmos_ptap", "guard_ring", "inside a lone p-tap ring"),
    ("mirror_ratio_fraction", "ratios[1]", "2.5 is not an integer"),
    ("mirror_ratio_zero", "ratios[1]", "0 unit fingers leave the device out"),
    ("mirror_ratio_text", "ratios[1]", "must be a whole number of unit fingers, not 'three'"),
    ("mirror_odd_total", "ratios", "1:1:1 gives 3 devices an odd finger count"),
    ("mirror_unit_fingers", "unit.fingers", "is set by the ratios"),
    ("mirror_width_below", "unit.w", "0.145 um is below the kit minimum of 0.15 um"),
    ("mirror_single", "ratios", "must list the reference and at least one output"),
    ("pair_dummies_none", "dummies", "'none' is not one of device, poly"),
    ("comparator_ratio_fraction", "ratio", "must be a whole number of cross-coupled fingers, not 2.5"),
    ("comparator_ratio_zero", "ratio", "must be a whole number of cross-coupled fingers, not 0"),
    ("comparator_load_length_below", "load.l", "0.125 um is below the kit minimum of 0.13 um"),
    ("comparator_no_schematic", "schematic", "is missing"),
    ("comparator_schematic_netlist", "schematic", "must name an xschem schematic (.sch), not 'xschem/comparator.spice'"),
    ("bias_ratio_fraction", "ratio", "must be a whole number of mirror units, not 1.5"),
    ("bias_decap_width_below", "vbn_decap.w", "0.145 um is below the kit minimum of 0.15 um"),
    ("bias_decap_length_below", "vbp_decap.l", "0.125 um is below the kit minimum of 0.13 um"),
    ("bias_no_decap", "vbn_decap", "is missing"),
]

# accepted by the checker, refused when drawn
REFUSED_ON_BUILD = [
    ("guard_ring_ptap_short", "pitch", "the pitch height is 0.42 um short of the devices"),
    ("photodiode_aperture_over_contacts", "aperture", "reaches over the diode's contact column"),
    ("stacked_fingers", "nmos.fingers", "nmos sits in a series stack and is drawn with one finger only"),
    ("cell_name_mismatch", "cell", "'schmitt' differs from the file's name 'cell_name_mismatch'"),
    ("pair_length_short", "device.l", "0.425 um leaves 0.4 um between a gate column and a diffusion column"),
    ("pair_pitch_short", "pitch", "the pitch width is 0.02 um short of the devices"),
    ("mirror_height_short", "pitch", "the pitch height is 0.42 um short of the devices"),
    ("mirror_dummies_poly_narrow", "pitch", "the pitch width is 0.33 um short of the devices"),
    ("comparator_ratio_even", "ratio", "a diode and 2 cross-coupled fingers make an odd row"),
    ("comparator_pair_fingers", "pair.fingers", "the comparator draws pair with one finger"),
    ("comparator_pitch_narrow", "pitch", "the pitch width is 0.30 um short of the load rows"),
    ("comparator_pitch_low", "pitch", "the pitch height is 0.35 um short of the rows"),
    ("comparator_schematic_other", "schematic", "xschem/pfm_bias.sch draws 'pfm_bias', not 'comparator_schematic_other'"),
    ("comparator_schematic_missing", "schematic", "xschem/no_such_cell.sch: no such schematic"),
    ("bias_ratio_two", "ratio", "the bias cell's mirror is drawn one to one, one unit for MBP and one for MBC, not 1:2"),
    ("bias_mirror_fingers", "mirror.fingers", "the bias cell draws mirror with one finger"),
    ("bias_pitch_narrow", "pitch", "the pitch width is 0.07 um short of the rows"),
    ("bias_pitch_low", "pitch", "the pitch height is 0.42 um short of the devices and routing rows"),
    ("bias_nmos_row_wide", "pitch", "the pitch width is 0.55 um short of the rows"),
]

ACCEPTED = [
    "nmos_width_minimum",
    "nmos_length_minimum",
    "pmos_width_minimum",
    "pmos_length_minimum",
    "schmitt_width_minimum",
    "schmitt_length_minimum",
    "guard_ring_none",
    "guard_ring_ptap",
    "guard_ring_ntap",
    "guard_ring_double",
    "pin_side_left",
    "pin_side_right",
    "pin_side_top",
    "pin_side_bottom",
    "schmitt_feedback2",
    "stacked_fingers",
    "unequal_lengths",
    "cell_name_mismatch",
    "odd_width",
    "odd_length",
    "pair_length_shortest",
    "mirror_two_odd",
    "mirror_dummies_poly",
    "comparator_ratio_even",
    "comparator_pitch_low",
    "bias_ratio_two",
    "bias_decap_minimum",
    "photodiode_aperture_space",
    "pfm_pixel_aperture_space",
]

BUILT = [
    "nmos_width_minimum",
    "nmos_length_minimum",
    "pmos_width_minimum",
    "pmos_length_minimum",
    "schmitt_width_minimum",
    "schmitt_length_minimum",
    "guard_ring_none",
    "guard_ring_ptap",
    "guard_ring_ntap",
    "guard_ring_double",
    "pin_side_left",
    "pin_side_right",
    "pin_side_top",
    "pin_side_bottom",
    "schmitt_feedback2",
    "pair_length_shortest",
    "mirror_two_odd",
    "mirror_dummies_poly",
    "photodiode_aperture_space",
]


@pytest.mark.parametrize("name, key, reason", REFUSED_ON_LOAD)
def test_refused_on_load(name, key, reason):
    path = case(name)
    with pytest.raises(DescriptionError) as error:
        describe.load(path)
    assert_refused(error, path, key, reason)


@pytest.mark.parametrize("name", ACCEPTED)
def test_accepted_on_load(name):
    description = describe.load(case(name))
    assert description.source == str(case(name))


@pytest.mark.parametrize("name, key, reason", REFUSED_ON_BUILD)
def test_refused_on_build(name, key, reason, tmp_path):
    path = case(name)
    with pytest.raises(DescriptionError) as error:
        build_file(path, tmp_path)
    assert_refused(error, path, key, reason)
    assert empty(tmp_path)


@pytest.mark.parametrize("name", [name for name, _, _ in REFUSED_ON_LOAD])
def test_nothing_written_when_refused_on_load(name, tmp_path):
    with pytest.raises(DescriptionError):
        build_file(case(name), tmp_path)
    assert empty(tmp_path)


@pytest.mark.parametrize("name", BUILT)
def test_accepted_writes_cell_and_tile(name, tmp_path):
    build_file(case(name), tmp_path)
    assert written(tmp_path) == [
        f"gds/{name}.gds",
        f"gds/{name}_2x2.gds",
        f"lef/{name}.lef",
        f"lef/{name}_2x2.lef",
        f"spice/{name}.spice",
        f"spice/{name}_2x2.spice",
    ]


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.yaml")), ids=lambda path: path.stem)
def test_library_cells_build(path, tmp_path):
    result = build_file(path, tmp_path)
    # a cell with a drawn schematic has no tile, except the pixel, which the array repeats
    assert len(written(tmp_path)) == 3 * len(result.cells)
    kind = result.description.kind
    assert len(result.cells) == (1 if kind in DRAWN_SCHEMATIC and kind not in TILED_SCHEMATIC else 2)


# no pitch can line up input gates of unequal length
def test_unequal_lengths_are_drawn(tmp_path):
    build_file(case("unequal_lengths"), tmp_path)
    assert (tmp_path / "gds" / "unequal_lengths.gds").exists()


def smallest(path, axis, folder):
    """Step one side of a library cell's pitch down until the build is refused; return the
    smallest pitch that was built and the refusal one grid step below it."""
    data = yaml.safe_load(path.read_text())
    step = (0.48, 0.42)[axis]
    pitch = list(data["pitch"])
    built = None
    for attempt in range(40):
        source = folder / str(attempt) / path.name
        source.parent.mkdir()
        source.write_text(yaml.safe_dump(dict(data, pitch=pitch)))
        try:
            build_file(source, folder / str(attempt) / "out")
        except DescriptionError as error:
            return built, source, error
        built = list(pitch)
        pitch[axis] = round(pitch[axis] - step, 3)
    raise AssertionError(f"{path} still builds at a pitch of {pitch}")


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.yaml")), ids=lambda path: path.stem)
@pytest.mark.parametrize("axis", [0, 1], ids=["width", "height"])
def test_one_step_under_smallest_pitch(path, axis, tmp_path):
    built, source, error = smallest(path, axis, tmp_path)
    assert built is not None, f"{path} is refused at its own pitch: {error}"
    message = str(error)
    side = ("width", "height")[axis]
    assert message.startswith(f"{source}: pitch: "), message
    assert f"the pitch {side} is" in message and "short of the" in message, message
    assert empty(source.parent / "out")


# the description file itself
def test_garbled_yaml(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("cell: garbled\nkind: schmitt\nnmos: {w: 0.30, l: 0.50\npitch: [6.72, 3.78]\n")
    with pytest.raises(DescriptionError) as error:
        describe.load(path)
    assert_refused(error, path, "(file)", "is not valid YAML at line")


def test_yaml_list(tmp_path):
    path = tmp_path / "listed.yaml"
    path.write_text("- cell: listed\n- kind: schmitt\n")
    with pytest.raises(DescriptionError) as error:
        describe.load(path)
    assert_refused(error, path, "(file)", "does not hold a mapping of keys")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.yaml"
    out = tmp_path / "out"
    with pytest.raises(DescriptionError) as error:
        build_file(path, out)
    assert_refused(error, path, "(file)", "cannot be read")
    assert empty(out)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.yaml"
    path.write_text("")
    out = tmp_path / "out"
    with pytest.raises(DescriptionError) as error:
        build_file(path, out)
    assert_refused(error, path, "(file)", "does not hold a mapping of keys")
    assert empty(out)


# the same checks through snopix.build()
SCHMITT = {
    "nmos": {"w": 0.30, "l": 0.50},
    "pmos": {"w": 0.30, "l": 0.50},
    "starve": {"w": 0.15, "l": 1.00},
    "pitch": [8.64, 4.20],
}


def test_call_accepted(tmp_path):
    result = snopix.build("schmitt", out=tmp_path, **SCHMITT)
    assert result.cells == ["schmitt", "schmitt_2x2"]
    assert len(written(tmp_path)) == 6


@pytest.mark.parametrize("key, value, refused_key, reason", [
    ("nmos", {"w": 0.145, "l": 0.50}, "nmos.w", "below the kit minimum"),
    ("starve", {"w": 0.15, "l": 0.125}, "starve.l", "below the kit minimum"),
    ("pitch", [6.72, 3.781], "pitch", "not a multiple of the 0.42 um routing grid"),
    ("pitch", [2.88, 3.78], "pitch", "short of the devices"),
    ("guard_ring", "ptap", "pitch", "short of the devices"),
    ("colour", "red", "colour", "is not a key"),
])
def test_call_refused(key, value, refused_key, reason, tmp_path):
    arguments = dict(SCHMITT, **{key: value})
    with pytest.raises(DescriptionError) as error:
        snopix.build("schmitt", out=tmp_path, **arguments)
    assert_refused(error, "<call>", refused_key, reason)
    assert empty(tmp_path)
