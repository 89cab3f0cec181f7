import pytest

from standin_run import ROOT, figures, header, run

# mismatch sample 51 at ff and 85 C, with the instance order of the xschem netlist: with the
# inverter of the compact study (MP3 0.30 um, MN3 0.15 um) REL fell only half way before the latch
# had flipped, M1 lifted PD past V+ and the reset stopped at 0.39 V, so f at 20 pA came out near
# 14 kHz; X3's feedback MN5 makes RST rise to VDD once it starts to rise
SAMPLE = 51
# the schematic has no wiring, and the extracted pixel adds about 3 fF to PD (manual, section Pixel
# layout), which D1 was shrunk to make up for, so the schematic's PD gets it as one capacitor here
WIRING = "Cwiring pd vss 3f\n"
# the study's inverter in place of X3: MN3 drives RST directly, and MN4 and MN5 are left out
EARLIER_INVERTER = {
    "XMP3 RST REL VDD VDD sg13_lv_pmos w=0.15u": "XMP3 RST REL VDD VDD sg13_lv_pmos w=0.3u",
    "XMN3 N1 REL VSS VSS sg13_lv_nmos w=0.3u": "XMN3 RST REL VSS VSS sg13_lv_nmos w=0.15u",
}
TRIGGER = ("XMN4 ", "XMN5 ")


def rate(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    text = (header(temp=85).replace("mos_tt", "mos_ff_mismatch").replace("seed=1 ", f"seed={SAMPLE} "))
    post = f"{ROOT / '.venv' / 'bin' / 'python'} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat"
    deck = (ROOT / "benches" / "pixel_rate.sp").read_text().replace(".ic v(pd)", WIRING + ".ic v(pd)")
    result = run(tmp_path, deck=deck, header_text=text,
                 netlist=netlist, arguments=["--post", post])
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)["f_khz"]


# the bias cell's decaps are left out: every instance drawn before Xdut shifts the pixel's random
# draws, and without them the pixel's devices take the draws that sample 51 was found with
DECAPS = ("XMCP ", "XMCN ")


@pytest.fixture(scope="module")
def cells():
    text = "".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text() for cell in ("pfm_pixel", "pfm_bias"))
    lines = text.splitlines(keepends=True)
    assert sum(line.startswith(DECAPS) for line in lines) == 2
    return "".join(line for line in lines if not line.startswith(DECAPS))


def test_sample_resets_fully(tmp_path, cells):
    assert 3.0 <= rate(tmp_path, cells) <= 5.0


def test_earlier_inverter_fails_the_same_sample(tmp_path, cells):
    for new, old in EARLIER_INVERTER.items():
        assert new in cells
        cells = cells.replace(new, old)
    lines = cells.splitlines(keepends=True)
    assert sum(line.startswith(TRIGGER) for line in lines) == 2
    cells = "".join(line for line in lines if not line.startswith(TRIGGER))
    assert rate(tmp_path, cells) > 5.0
