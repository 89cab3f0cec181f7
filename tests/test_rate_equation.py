import math
import re

import pytest

from standin_run import ROOT, figures, run

PHOTOCURRENT = 20e-12

CAPACITANCE = """\
pixel capacitance at PD, latch idle
vsup vdd 0 {vdd}
vss vss 0 0
vr vr 0 {vdd/2}
vth vth 0 {vdd/4}
vrow row 0 {vdd}
vcol col 0 {vdd}
iref vbp 0 100n
vpd pd 0 dc MID ac 1
vd1 cathode 0 dc MID ac 1
Xbias vbp vbn vdd vss pfm_bias
Xdut pd vr vth vbp row col vdd vss pfm_pixel
XD1 0 cathode dantenna l=LENGTH w=WIDTH
.control
ac lin 1 1k 1k
let c_pd_ff = imag(-i(vpd)) / (2 * pi * 1e3) * 1e15
let c_d1_ff = imag(-i(vd1)) / (2 * pi * 1e3) * 1e15
print c_pd_ff c_d1_ff
.endc
.end
"""


WIDTH_MEASURES = "".join(f"meas tran width_{count} trig v(xdut.rst) val=0.6 rise={count} "
                         f"targ v(xdut.rst) val=0.6 fall={count}\n" for count in range(1, 5))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("pixel") / "cells.spice"
    path.write_text("".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text()
                            for cell in ("pfm_pixel", "pfm_bias")))
    return path


def photodiode_size(netlist):
    match = re.search(r"^XD1 VSS PD dantenna l=(\S+) w=(\S+)", netlist.read_text(), re.M)
    assert match, "no D1 in the pixel's netlist"
    return match[1], match[2]


def bench(tmp_path, netlist, deck, post=None):
    arguments = ["--post", post] if post else []
    tmp_path.mkdir()
    result = run(tmp_path, deck=deck, netlist=netlist, arguments=arguments)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.fixture(scope="module")
def tt(tmp_path_factory, netlist):
    folder = tmp_path_factory.mktemp("tt")
    levels = bench(folder / "dc", netlist, (ROOT / "benches" / "comparator_dc.sp").read_text())
    reset_level = levels["v_high"] + levels["reset_margin"]
    middle = (levels["v_low"] + reset_level) / 2

    length, width = photodiode_size(netlist)
    deck = CAPACITANCE.replace("MID", f"{middle:.4f}").replace("LENGTH", length).replace("WIDTH", width)
    capacitance = bench(folder / "ac", netlist, deck)

    # ngspice's own measure of each reset's width rides on the same run
    deck = (ROOT / "benches" / "pixel_rate.sp").read_text()
    assert "set wr_singlescale" in deck
    deck = deck.replace("set wr_singlescale", WIDTH_MEASURES + "set wr_singlescale")
    rate = bench(folder / "rate", netlist, deck,
                 post=f"{ROOT / '.venv' / 'bin' / 'python'} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat")
    return levels, reset_level, capacitance, rate


def test_rate_against_equation_1(tt):
    levels, reset_level, capacitance, rate = tt
    predicted_khz = PHOTOCURRENT / (capacitance["c_pd_ff"] * 1e-15 * (reset_level - levels["v_low"])) / 1e3

    # C_PD at mid-swing against the charge that the ramp really moves, and the reset time, keep the
    # two apart by some per cent; a factor of 2 or a swapped level is far outside
    assert rate["f_khz"] == pytest.approx(predicted_khz, rel=0.10)
    assert 0.2 < reset_level - levels["v_low"] < 0.5
    assert math.isclose(reset_level, 0.6, abs_tol=1e-6)


def test_photodiode_share_of_the_node(tt):
    _, _, capacitance, _ = tt
    assert 10 < capacitance["c_pd_ff"] < 30
    assert capacitance["c_d1_ff"] / capacitance["c_pd_ff"] >= 0.65


def test_step_halving(tmp_path, netlist, tt):
    _, _, _, rate = tt
    deck = (ROOT / "benches" / "pixel_rate.sp").read_text()
    assert "tran 1u $&limit" in deck
    halved = bench(tmp_path / "halved", netlist, deck.replace("tran 1u $&limit", "tran 0.5u $&limit"),
                   post=f"{ROOT / '.venv' / 'bin' / 'python'} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat")
    assert halved["f_khz"] == pytest.approx(rate["f_khz"], rel=1e-3)


def test_reset_width_against_ngspice_measure(tt):
    _, _, _, rate = tt
    widths_ns = [rate[f"width_{count}"] * 1e9 for count in range(1, 5)]
    assert rate["rst_ns"] == pytest.approx(min(widths_ns), rel=0.01)
    assert rate["rst_max_ns"] == pytest.approx(max(widths_ns), rel=0.01)
    assert 5 < rate["rst_ns"] <= rate["rst_max_ns"] < 500
