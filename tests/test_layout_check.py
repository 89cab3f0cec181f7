import subprocess
import sys
from pathlib import Path

import pytest

from snopix import cli, layout_check
from snopix.build import build_file

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
MAKE_CASES = Path(__file__).resolve().parent / "cases" / "layout" / "make_cases.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(MAKE_CASES), str(folder)], check=True)
    return folder


def check(cases, name):
    return layout_check.check(cases / "gds" / f"{name}.gds", cases / "cells")


CLEAN = [
    "clean",
    "tile",
    "pin_on_metal_edge",
    "metal3_touching",
    "nometfiller_exact",
    "gatpoly_clear_5nm",
    "bare",
]

CENTRE = "(3.84, 3.78) um"
APERTURE = "the aperture centred at"

# each case with its failures in the order they are reported: rule and part of the message
FAULTS = {
    # grid
    "pin_off_x": [("grid", "pin PD on Metal1 at (2.881, 5.04) um is off the 0.48 x 0.42 um routing grid")],
    "pin_off_y": [("grid", "pin PD on Metal1 at (2.88, 5.041) um is off the 0.48 x 0.42 um routing grid")],
    "pin_off_metal": [("grid", "pin PD on Metal1 at (2.88, 5.04) um is not over drawn Metal1")],
    "no_pins": [
        ("grid", "the top cell has no pin labels"),
        ("ring", f"the ptap ring around {CENTRE} is not tied to VSS: its Metal1 carries no label"),
        ("ring", f"the ntap ring around {CENTRE} is not tied to VDD: its Metal1 carries no label"),
    ],
    # pitch
    "pitch_wide": [("pitch", "spans (0, 0; 7.681, 7.56) um, not the pitch (0, 0; 7.68, 7.56) um")],
    "pitch_narrow": [("pitch", "spans (0, 0; 7.679, 7.56) um, not the pitch (0, 0; 7.68, 7.56) um")],
    "pitch_tall": [("pitch", "spans (0, 0; 7.68, 7.561) um, not the pitch (0, 0; 7.68, 7.56) um")],
    # rings
    "ptap_gap": [("ring", f"no closed ptap ring around {CENTRE}")],
    "ntap_gap": [("ring", f"no closed ntap ring around {CENTRE}")],
    "ptap_no_label": [("ring", "the ptap ring around (3.84, 3.78) um is not tied to VSS: its Metal1 carries no label")],
    "ptap_wrong_supply": [("ring", "is not tied to VSS: its Metal1 carries VDD")],
    "ntap_wrong_supply": [("ring", "the ntap ring around (3.84, 3.78) um is not tied to VDD: its Metal1 carries VSS")],
    "ptap_both_supplies_vss_first": [("ring", "is not tied to VSS: its Metal1 carries VDD, VSS")],
    "ptap_both_supplies_vdd_first": [("ring", "is not tied to VSS: its Metal1 carries VDD, VSS")],
    "ptap_no_contacts": [("ring", "the ptap ring around (3.84, 3.78) um carries no contacts")],
    "ptap_split_metal": [("ring", "has its contacts under 2 pieces of Metal1, not one")],
    "ptap_bare_contact": [("ring", "has contacts without Metal1 over them")],
    "rings_swapped": [("ring", f"the ntap ring around {CENTRE} is not inside the ptap ring")],
    "tile_gap": [("ring", "no closed ptap ring around (11.52, 3.78) um")],
    # aperture: a side one unit off also moves the centre by half a unit
    "aperture_narrow": [
        ("aperture", f"{APERTURE} (3.8395, 3.78) um is 1.499 x 1.5 um, not 1.5 x 1.5 um"),
        ("aperture", f"{APERTURE} (3.8395, 3.78) um is off the diode's centre {CENTRE}"),
    ],
    "aperture_wide": [
        ("aperture", f"{APERTURE} (3.8405, 3.78) um is 1.501 x 1.5 um, not 1.5 x 1.5 um"),
        ("aperture", f"{APERTURE} (3.8405, 3.78) um is off the diode's centre {CENTRE}"),
    ],
    "aperture_short": [
        ("aperture", f"{APERTURE} (3.84, 3.7795) um is 1.5 x 1.499 um, not 1.5 x 1.5 um"),
        ("aperture", f"{APERTURE} (3.84, 3.7795) um is off the diode's centre {CENTRE}"),
    ],
    "aperture_long": [
        ("aperture", f"{APERTURE} (3.84, 3.7795) um is 1.5 x 1.501 um, not 1.5 x 1.5 um"),
        ("aperture", f"{APERTURE} (3.84, 3.7795) um is off the diode's centre {CENTRE}"),
    ],
    "two_apertures_left": [("aperture", f"the Metal5 shield of the cell centred at {CENTRE} has 2 apertures, not one")],
    "two_apertures_right": [("aperture", f"the Metal5 shield of the cell centred at {CENTRE} has 2 apertures, not one")],
    "no_aperture": [("aperture", f"the Metal5 shield of the cell centred at {CENTRE} has no aperture")],
    "no_shield": [
        ("aperture", "leaves 51.8364 um2 open besides its aperture"),
        ("aperture", "has no aperture"),
    ],
    "shield_notch": [("aperture", "leaves 0.00714 um2 open besides its aperture")],
    "aperture_shifted_x": [("aperture", f"{APERTURE} (3.841, 3.78) um is off the diode's centre {CENTRE}")],
    "aperture_shifted_y": [("aperture", f"{APERTURE} (3.84, 3.779) um is off the diode's centre {CENTRE}")],
    "aperture_beside_diode_right": [
        ("aperture", f"{APERTURE} (4.591, 3.78) um is off the diode's centre {CENTRE}"),
        ("aperture", f"{APERTURE} (4.591, 3.78) um reaches outside the diode"),
    ],
    "aperture_beside_diode_left": [
        ("aperture", f"{APERTURE} (3.089, 3.78) um is off the diode's centre {CENTRE}"),
        ("aperture", f"{APERTURE} (3.089, 3.78) um reaches outside the diode"),
    ],
    "no_diode": [("aperture", f"the cell centred at {CENTRE} holds no diode (Activ inside Recog.diode)")],
    "two_diodes": [("aperture", f"the cell centred at {CENTRE} holds 2 diodes (Activ inside Recog.diode), not one")],
    "tile_holes_open_first": [
        ("aperture", "the Metal5 shield of the cell centred at (3.84, 3.78) um has no aperture"),
        ("aperture", "the Metal5 shield of the cell centred at (11.52, 3.78) um has 2 apertures, not one"),
    ],
    "tile_holes_twice_first": [
        ("aperture", "the Metal5 shield of the cell centred at (3.84, 3.78) um has 2 apertures, not one"),
        ("aperture", "the Metal5 shield of the cell centred at (11.52, 3.78) um has no aperture"),
    ],
    # light path
    "metal3_across": [("light path", f"Metal3 overlaps {APERTURE} {CENTRE}")],
    "metal3_overlap_1nm": [("light path", f"Metal3 overlaps {APERTURE} {CENTRE}")],
    "no_nometfiller": [("light path", f"NoMetFiller does not cover {APERTURE} {CENTRE}")],
    "nometfiller_short_1nm": [("light path", f"NoMetFiller does not cover {APERTURE} {CENTRE}")],
    "gatpoly_overlap_5nm": [("light path", f"GatPoly overlaps {APERTURE} {CENTRE}")],
    # input
    "garbled": [("input", "cannot be read as a layout (Stream has unknown format")],
    "empty": [("input", "cannot be read as a layout")],
    "truncated": [("input", "cannot be read as a layout (Unexpected end-of-file")],
    "no_cell": [("input", "no top cells, not one")],
    "two_tops": [("input", "2 top cells: ")],
    "half_nm": [("input", "the database unit is 0.0005 um, not 0.001 um")],
    "stranger": [("input", "the cell stranger has no description")],
    "broken": [("input", "the description is refused: ")],
    "refused": [("input", "pitch: the width 7.681 um is not a multiple of the 0.48 um routing grid")],
    "misnamed": [("input", "describes the cell lumen, not misnamed")],
    "blind": [("input", "aperture: is missing")],
    "bare_ringed": [("ring", "no closed ptap ring around (0.96, 0.84) um")],
}
for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
    FAULTS[f"missing_{layer}_nofill"] = [("light path", f"{layer}.nofill does not cover {APERTURE} {CENTRE}")]
for layer in ("Metal1", "Metal2", "Metal4", "TopMetal1", "TopMetal2", "Metal3.filler", "GatPoly", "GatPoly.filler"):
    FAULTS["blocker_" + layer.replace(".", "_")] = [("light path", f"{layer} overlaps {APERTURE} {CENTRE}")]


@pytest.mark.parametrize("name", CLEAN)
def test_clean_cases_pass(cases, name):
    assert check(cases, name) == []


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_fault_fails_with_its_message(cases, name):
    failures = check(cases, name)
    assert [failure.rule for failure in failures] == [rule for rule, _ in FAULTS[name]], failures
    for failure, (_, text) in zip(failures, FAULTS[name]):
        assert text in failure.what, failure


def test_every_written_case_is_judged(cases):
    written = {path.stem for path in (cases / "gds").glob("*.gds")}
    assert written == set(CLEAN) | set(FAULTS)


def test_missing_file(cases):
    assert check(cases, "nowhere") == [("input", "the file does not exist")]


def test_missing_descriptions_folder(cases):
    failures = layout_check.check(cases / "gds" / "clean.gds", cases / "nowhere")
    assert [failure.rule for failure in failures] == ["input"]
    assert "has no description" in failures[0].what


def test_missing_kit_fails(cases, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    failures = check(cases, "clean")
    assert [failure.rule for failure in failures] == ["input"]
    assert "PDK_ROOT is not set" in failures[0].what


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.yaml")), ids=lambda path: path.stem)
def test_library_cells_pass(path, tmp_path):
    result = build_file(path, tmp_path)
    built = sorted((tmp_path / "gds").glob("*.gds"))
    assert [gds.stem for gds in built] == sorted(result.cells)
    assert result.cells[0] == path.stem
    for gds in built:
        assert layout_check.check(gds, CELLS) == [], gds.name


# the command line
def test_output_and_exit_code(cases, capsys):
    gds = cases / "gds"
    assert layout_check.main(["--cells", str(cases / "cells"), str(gds / "clean.gds"), str(gds / "tile.gds")]) == 0
    assert capsys.readouterr().out.splitlines() == [f"ok {gds / 'clean.gds'}", f"ok {gds / 'tile.gds'}"]

    paths = [gds / "clean.gds", gds / "garbled.gds", gds / "pin_off_x.gds"]
    assert cli.main(["check", "--cells", str(cases / "cells")] + [str(path) for path in paths]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"ok {paths[0]}"
    assert lines[1].startswith(f"FAIL {paths[1]}: input: cannot be read as a layout")
    assert lines[2] == (f"FAIL {paths[2]}: grid: pin PD on Metal1 at (2.881, 5.04) um "
                        "is off the 0.48 x 0.42 um routing grid")
    assert len(lines) == 3

    # a missing file stops the command before any file is checked
    assert cli.main(["check", "--cells", str(cases / "cells"), str(paths[0]), str(gds / "nowhere.gds")]) == 1
    output = capsys.readouterr()
    assert (output.out, output.err) == ("", f"snopix check: {gds / 'nowhere.gds'}: no such file\n")


def test_crash_fails_and_the_rest_is_checked(cases, capsys, monkeypatch):
    def crash(cell):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(layout_check, "check_grid", crash)
    gds = cases / "gds"
    assert layout_check.run([gds / "clean.gds", gds / "nowhere.gds"], cases / "cells") == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"FAIL {gds / 'clean.gds'}: input: the check stopped with ZeroDivisionError: planted",
        f"FAIL {gds / 'nowhere.gds'}: input: the file does not exist",
    ]


def test_command_exit_code(cases):
    gds = cases / "gds"
    command = [sys.executable, "-m", "snopix.cli", "check", "--cells", str(cases / "cells")]
    passed = subprocess.run(command + [str(gds / "clean.gds")], capture_output=True, text=True)
    failed = subprocess.run(command + [str(gds / "no_aperture.gds")], capture_output=True, text=True)
    assert (passed.returncode, passed.stdout) == (0, f"ok {gds / 'clean.gds'}\n")
    assert failed.returncode == 1
    assert failed.stdout.startswith(f"FAIL {gds / 'no_aperture.gds'}: aperture: ")
