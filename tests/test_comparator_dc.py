import pytest

from standin_run import ROOT, figures, run

DECK = (ROOT / "benches" / "comparator_dc.sp").read_text()

# a behavioural latch with set thresholds in place of the comparator; OUT is high above the trip level
FAKE = """\
.subckt comparator IN REF OUT VBP VDD VSS
btrip trip VSS v = LOW + SPAN * (1 - v(out) / v(vdd))
bout out VSS v = v(vdd) / 2 * (1 + tanh((v(in) - v(trip)) / 0.2m))
rin IN VSS 1g
.ends comparator
"""


def levels(tmp_path, low, high, vdd=1.2):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE.replace("LOW", str(low)).replace("SPAN", str(high - low)))
    header = None
    if vdd != 1.2:
        from standin_run import header as make_header
        header = make_header().replace(".param vdd=1.2", f".param vdd={vdd}")
    result = run(tmp_path, deck=DECK, netlist=netlist, header_text=header)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# the latch trips a few tenths of a mV past its set level, and the sweep steps by 0.5 mV
TOLERANCE = 1.5e-3


def test_known_levels(tmp_path):
    printed = levels(tmp_path, 0.25, 0.35)
    assert printed["v_low"] == pytest.approx(0.25, abs=TOLERANCE)
    assert printed["v_high"] == pytest.approx(0.35, abs=TOLERANCE)
    assert printed["hysteresis_mv"] == pytest.approx(100, abs=2 * TOLERANCE * 1e3)
    assert printed["threshold_offset_v"] == pytest.approx(-0.05, abs=TOLERANCE)
    assert printed["reset_margin"] == pytest.approx(0.25, abs=TOLERANCE)


# a case just past each own row's limit comes out past it
def test_just_past_the_limits(tmp_path):
    # V- 2 mV under VTH - 0.08 V, V+ 2 mV over VR - 0.15 V, hysteresis 2 mV under 20 mV is not
    # possible together with those, so the hysteresis has its own case
    printed = levels(tmp_path, 0.218, 0.452)
    assert printed["threshold_offset_v"] < -0.08
    assert printed["reset_margin"] < 0.15


def test_hysteresis_just_under_20_mv(tmp_path):
    printed = levels(tmp_path, 0.27, 0.288)
    assert printed["hysteresis_mv"] < 20
    assert printed["threshold_offset_v"] > -0.08 and printed["reset_margin"] > 0.15


def test_low_supply(tmp_path):
    printed = levels(tmp_path, 0.12, 0.17, vdd=0.6)
    assert printed["threshold_offset_v"] == pytest.approx(0.12 - 0.15, abs=TOLERANCE)
    assert printed["reset_margin"] == pytest.approx(0.30 - 0.17, abs=TOLERANCE)


def test_no_switching_fails(tmp_path):
    # a comparator that never trips gives no level, and the run fails rather than print a figure
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE.replace("LOW", "-1").replace("SPAN", "0.1"))
    result = run(tmp_path, deck=DECK, netlist=netlist)
    assert result.returncode == 1 and result.stdout == ""
