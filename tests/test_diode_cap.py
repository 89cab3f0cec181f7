import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from snopix import tech

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("diode_cap", ROOT / "benches" / "diode_cap.py")
diode_cap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(diode_cap)
InputError = diode_cap.InputError

CARDS = """\
* cards in the kit's form, with its values
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 rs=2.193E+005 cj0=9.371E-016 m=0.3036 vj=0.696 tt=7.009E-007)
.MODEL dperim D (tnom=27 is=3.851E-021 cj=1.821E-017 m=0.01923 vj=0.598 tt=7.009E-007)
.MODEL dcorner D (tnom=27 is=6.502E-021 n=1 cj=0 m =0.5 vj=0.7)
"""

DEVICE = """\
.subckt dantenna 1 2
*                (anode  cathode)
.params l=780n   w=780n   DEV_A=(l*w)/1p  DEV_P=(l+w)/0.5u  DEV_C=4
D1 1 2 darea area=DEV_A
D2 1 2 dperim area=DEV_P
D3 1 2 dcorner area=DEV_C
.ends dantenna
"""

SCALES = {"dev_a": "darea", "dev_p": "dperim", "dev_c": "dcorner"}

# 2.9 um x 2.9 um at 0.7 V reverse bias
#   area      9.371e-16 F/um2 x 8.41 um2 = 7.8810e-15 F
#             (1 + 0.7/0.696)^0.3036 = 2.00575^0.3036 = 1.23531, so 6.3799 fF
#   perimeter 1.821e-17 F/um x 11.6 um = 2.1124e-16 F
#             (1 + 0.7/0.598)^0.01923 = 2.17057^0.01923 = 1.01502, so 0.2081 fF
#   corners   cj = 0, so nothing
#   total     6.5880 fF
HAND_FF = 6.5880

DESCRIPTION = """\
cell: photodiode
kind: photodiode
diode: {w: 2.90, l: 2.90}
aperture: {w: 1.50, l: 1.50}
pitch: [4.32, 4.20]
guard_ring: ptap
pin_side: left
"""

STAND_IN = """\
.subckt photodiode PD VSS
XD1 VSS PD dantenna w=2.9u l=2.9u
.ends photodiode
"""


def hand_ff(text, width=2.9, length=2.9, reverse_v=0.7):
    scales, corners = diode_cap.read_device(text)
    cards = diode_cap.read_cards(text, scales.values())
    return diode_cap.hand_capacitance(cards, scales, width, length, corners, reverse_v) * 1e15


# the kit on this machine
def test_kit_device():
    text = (tech.kit_root() / diode_cap.MODELS).read_text()
    assert diode_cap.read_device(text) == (SCALES, 4)


@pytest.mark.parametrize("model, name, value", [
    ("darea", "cj", 9.371e-16),
    ("darea", "m", 0.3036),
    ("darea", "vj", 0.696),
    ("dperim", "cj", 1.821e-17),
    ("dperim", "m", 0.01923),
    ("dperim", "vj", 0.598),
    ("dcorner", "cj", 0.0),
])
def test_kit_cards(model, name, value):
    text = (tech.kit_root() / diode_cap.MODELS).read_text()
    cards = diode_cap.read_cards(text, SCALES.values())
    assert diode_cap.parameter(cards[model], name, model) == pytest.approx(value, rel=1e-12)


def test_kit_hand_value():
    text = (tech.kit_root() / diode_cap.MODELS).read_text()
    assert hand_ff(text) == pytest.approx(HAND_FF, abs=1e-4)


# the formula
def test_one_junction():
    # 1 fF/um x 4 um / (1 + 2.1/0.7)^0.5 = 4 fF / 2 = 2 fF
    assert diode_cap.junction_capacitance(1e-15, 4, 0.5, 0.7, 2.1) == pytest.approx(2e-15, rel=1e-12)


def test_hand_value():
    assert hand_ff(CARDS + DEVICE) == pytest.approx(HAND_FF, abs=1e-4)


def test_zero_bias():
    # 7.8810 fF + 0.2112 fF with no bias term
    assert hand_ff(CARDS + DEVICE, reverse_v=0) == pytest.approx(7.8810 + 0.21124, abs=1e-4)


def test_corner_term():
    # 4 corners x 0.1 fF / (1 + 0.7/0.7)^0.5 = 0.4 fF / 1.41421 = 0.28284 fF
    text = CARDS.replace("cj=0 m =0.5", "cj=1e-16 m =0.5") + DEVICE
    assert hand_ff(text) == pytest.approx(HAND_FF + 0.28284, abs=1e-4)


def test_corner_without_depletion_terms():
    text = CARDS.replace("cj=0 m =0.5 vj=0.7", "cj=0") + DEVICE
    assert hand_ff(text) == pytest.approx(HAND_FF, abs=1e-4)


def test_continuation_and_suffixes():
    text = CARDS.replace(
        "cj0=9.371E-016 m=0.3036 vj=0.696 tt=7.009E-007)",
        "cj0=0.9371f\n* a comment between the lines\n+ m=0.3036 vj=696m $ potential\n+ tt=700.9n)",
    ) + DEVICE
    assert hand_ff(text) == pytest.approx(HAND_FF, abs=1e-4)


# garbled or missing cards
@pytest.mark.parametrize("old, new, message", [
    (".MODEL darea D (tnom=27 is=2.315E-019 n=1.009 rs=2.193E+005 cj0=9.371E-016 m=0.3036 vj=0.696 tt=7.009E-007)\n",
     "", "no model card for darea"),
    ("cj0=9.371E-016 ", "", "no cj"),
    ("cj0=9.371E-016", "cj0=9.371E-016 cj=9.371E-016", "given as cj and cj0"),
    ("cj0=9.371E-016", "cj0=abc", "not a number"),
    ("cj0=9.371E-016", "cj0='area*1f'", "not a number"),
    ("cj0=9.371E-016", "cj0=1e999", "not a finite number"),
    ("cj0=9.371E-016", "cj0 9.371E-016", "cannot read"),
    ("m=0.3036", "m=0.3036 m=0.3", "m is given twice"),
    ("vj=0.598", "", "no vj"),
    ("vj=0.696", "vj=0", "not a positive potential"),
    ("dperim D (", "dperim NPN (", "not a diode"),
    ("tt=7.009E-007)", "tt=7.009E-007", "not closed"),
    ("\n.MODEL dcorner", "\n.MODEL dperim D (cj=1e-17 m=0.1 vj=0.6)\n.MODEL dcorner", "dperim is defined twice"),
])
def test_garbled_card(old, new, message):
    assert old in CARDS
    with pytest.raises(InputError, match=message):
        hand_ff(CARDS.replace(old, new, 1) + DEVICE)


@pytest.mark.parametrize("old, new, message", [
    (DEVICE, "", "no subcircuit named dantenna"),
    (".ends dantenna\n", "", "no .ends"),
    (".params l=780n   w=780n   DEV_A=(l*w)/1p  DEV_P=(l+w)/0.5u  DEV_C=4\n", "", "no .params"),
    ("DEV_A=(l*w)/1p", "DEV_A=(l*w)/1u", "dev_a is"),
    ("DEV_P=(l+w)/0.5u", "DEV_P=(l+w)/1u", "dev_p is"),
    ("  DEV_C=4", "", "no dev_c"),
    ("DEV_C=4", "DEV_C=4.5", "not a corner count"),
    ("D3 1 2 dcorner area=DEV_C\n", "", "not dev_a, dev_p and dev_c"),
    ("dcorner area=DEV_C", "dcorner area=DEV_C pj=1", "area= alone"),
    ("D3 1 2 dcorner area=DEV_C", "D3 1 2 dcorner area=DEV_A", "two diodes scale with dev_a"),
    ("D3 1 2 dcorner area=DEV_C\n", "D3 1 2 dcorner area=DEV_C\nC1 1 2 1f\n", "does not know the line"),
])
def test_garbled_device(old, new, message):
    assert old in DEVICE
    with pytest.raises(InputError, match=message):
        hand_ff(CARDS + DEVICE.replace(old, new, 1))


def test_device_twice():
    with pytest.raises(InputError, match="two subcircuits"):
        hand_ff(CARDS + DEVICE + DEVICE)


# the error is absolute, whichever side the bench lands on
@pytest.mark.parametrize("bench, hand", [(6.6, 6.0), (5.4, 6.0)])
def test_error_either_side(bench, hand):
    assert diode_cap.error_percent(bench, hand) == pytest.approx(10.0, rel=1e-9)


def test_error_of_no_hand_value():
    with pytest.raises(InputError, match="not a capacitance"):
        diode_cap.error_percent(6.6, 0.0)


# the run log
def test_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\nc_ref_ff = 1.000000e+01\nc_ff = 6.622927e+00\n")
    assert diode_cap.bench_figure(log) == pytest.approx(6.622927)


def test_missing_run_log(tmp_path):
    with pytest.raises(InputError, match="cannot read the run log"):
        diode_cap.bench_figure(tmp_path / "run.log")


@pytest.mark.parametrize("text, message", [
    ("", "no c_ff figure"),
    ("c_ref_ff = 1.000000e+01\nphotodiode_cap: no capacitive current into pd so c_ff is withheld\n", "no c_ff figure"),
    ("c_ff = failed\n", "not a number"),
    ("c_ff =\n", "not a number"),
    ("c_ff = 6.6f\n", "not a number"),
    ("c_ff = 6.6 at= 1e5\n", "not a number"),
    ("c_ff = nan\n", "not a capacitance"),
    ("c_ff = 0.000000e+00\n", "not a capacitance"),
    ("c_ff = -6.622927e+00\n", "not a capacitance"),
    ("c_ff = 6.622927e+00\nc_ff = 6.622927e+00\n", "printed 2 times"),
])
def test_garbled_run_log(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(InputError, match=message):
        diode_cap.bench_figure(log)


# the whole script
@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("c_ref_ff = 1.000000e+01\nc_ff = 7.499317e+00\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


@pytest.fixture
def description(tmp_path):
    path = tmp_path / "photodiode.yaml"
    path.write_text(DESCRIPTION)
    return path


def test_main(run_dir, description, capsys):
    assert diode_cap.main(description) == 0
    # expected 6.587967 + 0.876390 = 7.464357 fF; |7.499317 - 7.464357| / 7.464357 = 0.4684 %
    assert capsys.readouterr().out == "c_hand_ff = 6.5880\nc_wiring_ff = 0.8764\ncap_error_pct = 0.4684\n"


def test_main_without_netlist(run_dir, description, capsys):
    (run_dir / "cells.spice").unlink()
    assert diode_cap.main(description) == 1
    assert "cannot read the netlist" in capsys.readouterr().err


# extracted wiring of PD
EXTRACTED = """* photodiode, extracted by Magic
.subckt photodiode PD VSS
X0 VSS PD dantenna l=2.9u w=2.9u
Cw0 PD VSS 8.7639e-16
.ends photodiode
"""


def test_wiring_sums_every_capacitor_of_pd():
    text = EXTRACTED.replace(".ends", "Cw1 VSS PD 0.1f\nCw2 VSS VSS 5f\n.ends")
    # 0.87639 fF + 0.1 fF; a capacitor that does not touch PD does not count
    assert diode_cap.wiring_capacitance(text) == pytest.approx(0.97639e-15)


def test_wiring_outside_the_cell_does_not_count():
    text = "Cx PD VSS 1p\n" + EXTRACTED
    assert diode_cap.wiring_capacitance(text) == pytest.approx(0.87639e-15)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("Cw0 PD VSS", "Cw0 PD VDD"), "joins PD to VDD"),
    (EXTRACTED.replace("8.7639e-16", "lots"), "not a number"),
    (EXTRACTED.replace("Cw0 PD VSS 8.7639e-16", "Cw0 PD VSS"), "cannot read the capacitor line"),
    (EXTRACTED.replace(".subckt photodiode", ".subckt diode"), "no subcircuit photodiode"),
])
def test_garbled_wiring_fails(text, message):
    with pytest.raises(InputError, match=message):
        diode_cap.wiring_capacitance(text)


def test_main_without_run_dir(run_dir, description, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert diode_cap.main(description) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def test_main_without_run_log(run_dir, description, capsys):
    (run_dir / "run.log").unlink()
    assert diode_cap.main(description) == 1
    assert capsys.readouterr().out == ""


def test_main_without_description(run_dir, tmp_path, capsys):
    assert diode_cap.main(tmp_path / "none.yaml") == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot be read" in output.err


def test_main_with_garbled_description(run_dir, description, capsys):
    description.write_text(DESCRIPTION.replace("{w: 2.90, l: 2.90}", "{w: 2.90}"))
    assert diode_cap.main(description) == 1
    assert capsys.readouterr().out == ""


def test_main_with_a_cell_without_diode(run_dir, capsys):
    assert diode_cap.main(ROOT / "cells" / "schmitt.yaml") == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no diode size" in output.err


def test_main_without_kit(run_dir, description, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert diode_cap.main(description) == 1
    assert capsys.readouterr().out == ""


def test_main_without_model_file(run_dir, description, monkeypatch, capsys):
    monkeypatch.setattr(diode_cap, "MODELS", diode_cap.MODELS.with_name("nomodels.lib"))
    assert diode_cap.main(description) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot read the model file" in output.err


# the deck under plain ngspice with a stand-in cell, at tt
def run_deck(folder, cell, reference="10f"):
    kit = tech.kit_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "cell.spice").write_text(cell)
    body = (ROOT / "benches" / "photodiode_cap.sp").read_text().split("\n", 1)[1]
    assert "cref ref vss 10f\n" in body
    body = body.replace("cref ref vss 10f\n", f"cref ref vss {reference}\n")
    (folder / "run.sp").write_text(
        "* photodiode_cap at tt, 27 C\n.lib cornerDIO.lib dio_tt\n.temp 27\n.include cell.spice\n" + body
    )
    environment = dict(os.environ, PDK=tech.KIT)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)
    return folder / "run.log"


def test_deck(tmp_path):
    log = run_deck(tmp_path, STAND_IN)
    assert diode_cap.bench_figure(log, "c_ref_ff") == pytest.approx(10.0, rel=1e-5)
    # the hand value, plus about 0.5 % of diffusion capacitance from the model's transit time
    assert diode_cap.bench_figure(log) == pytest.approx(HAND_FF * 1.0053, rel=5e-4)


def test_deck_withholds_zero(tmp_path):
    log = run_deck(tmp_path, ".subckt photodiode PD VSS\n.ends photodiode\n")
    with pytest.raises(InputError, match="no c_ff figure"):
        diode_cap.bench_figure(log)
    assert "c_ff is withheld" in log.read_text()


# the reference may read 0.001 fF off, either way, before c_ff is withheld
@pytest.mark.parametrize("reference", ["10.0009f", "9.9991f"])
def test_deck_reference_just_inside(tmp_path, reference):
    log = run_deck(tmp_path, STAND_IN, reference)
    assert diode_cap.bench_figure(log) == pytest.approx(HAND_FF * 1.0053, rel=5e-4)


@pytest.mark.parametrize("reference", ["10.0011f", "9.9989f"])
def test_deck_reference_just_outside(tmp_path, reference):
    log = run_deck(tmp_path, STAND_IN, reference)
    with pytest.raises(InputError, match="no c_ff figure"):
        diode_cap.bench_figure(log)
    assert "reference reads" in log.read_text()
