import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pulse_rate.py"
VDD = 1.2
RAMP = 1e-9
PULSE = 50e-9


def reset_breakpoints(edges):
    # each rising edge passes VDD/2 exactly at its time
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - RAMP, edge, edge + RAMP, edge + PULSE, edge + PULSE + RAMP]
        values += [0.0, VDD / 2, VDD, VDD, 0.0]
    times.append(edges[-1] + 100e-6 if edges else 1e-3)
    values.append(0.0)
    return times, values


def write_data(folder, signals, name="rst.dat"):
    times = sorted({time for breakpoints, _ in signals.values() for time in breakpoints})
    names = ["time", *signals]
    lines = [" ".join(f"{name:>16}" for name in names)]
    for time in times:
        row = [time] + [float(np.interp(time, breakpoints, values)) for breakpoints, values in signals.values()]
        lines.append(" ".join(f"{value:.17e}" for value in row))
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder / name


def edges_from(periods, first=120e-6):
    return list(first + np.concatenate(([0.0], np.cumsum(periods))))


def run(folder, *arguments, environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def rate(folder, periods):
    write_data(folder, {"v(xdut.rst)": reset_breakpoints(edges_from(periods))})
    result = run(folder, "rst.dat")
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)["f_khz"]


# rate

def test_exact_periods(tmp_path):
    assert rate(tmp_path, [250e-6] * 4) == pytest.approx(4.0, rel=1e-12)


def test_later_edges_ignored(tmp_path):
    assert rate(tmp_path, [200e-6] * 4 + [50e-6] * 3) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("periods", [
    [200e-6, 300e-6, 250e-6, 250e-6],
    [250e-6, 250e-6, 300e-6, 200e-6],
])
def test_unequal_periods_either_order(tmp_path, periods):
    assert rate(tmp_path, periods) == pytest.approx(4.0, rel=1e-12)


def test_just_past_upper_limit(tmp_path):
    f_khz = rate(tmp_path, [1 / 5000.0005] * 4)
    assert 5.0 < f_khz < 5.000001


def test_just_under_lower_limit(tmp_path):
    f_khz = rate(tmp_path, [1 / 2999.9997] * 4)
    assert 2.999999 < f_khz < 3.0


@pytest.mark.parametrize("count", [4, 0])
def test_too_few_resets(tmp_path, count):
    edges = edges_from([250e-6] * 4)[:count]
    write_data(tmp_path, {"v(xdut.rst)": reset_breakpoints(edges)})
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"pixel_rate: {count} resets within the window, 5 needed; no figure\n"


def test_solver_noise_is_no_reset(tmp_path):
    times, values = reset_breakpoints(edges_from([250e-6] * 4))
    write_data(tmp_path, {"v(xdut.rst)": (times, [value * 0.05 for value in values])})
    result = run(tmp_path, "rst.dat")
    assert result.stdout.startswith("pixel_rate: 0 resets within the window")


# reset width

def reset_pulses(edges, widths):
    # each pulse passes VDD/2 rising at its edge and falling at its edge plus its width
    times, values = [0.0], [0.0]
    for edge, width in zip(edges, widths):
        times += [edge - RAMP, edge, edge + RAMP, edge + width - RAMP, edge + width, edge + width + RAMP]
        values += [0.0, VDD / 2, VDD, VDD, VDD / 2, 0.0]
    times.append(edges[-1] + 100e-6)
    values.append(0.0)
    return times, values


def widths_printed(folder, widths, periods=(250e-6,) * 4):
    write_data(folder, {"v(xdut.rst)": reset_pulses(edges_from(list(periods)), widths)})
    result = run(folder, "rst.dat")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    return found["rst_ns"], found["rst_max_ns"]


def test_equal_reset_widths(tmp_path):
    shortest, longest = widths_printed(tmp_path, [40e-9] * 5)
    assert shortest == pytest.approx(40.0, rel=1e-9)
    assert longest == pytest.approx(40.0, rel=1e-9)


@pytest.mark.parametrize("widths", [
    [60e-9, 35e-9, 50e-9, 45e-9, 70e-9],
    [45e-9, 50e-9, 35e-9, 60e-9, 70e-9],
])
def test_unequal_reset_widths_either_order(tmp_path, widths):
    shortest, longest = widths_printed(tmp_path, widths)
    assert shortest == pytest.approx(35.0, rel=1e-9)
    assert longest == pytest.approx(60.0, rel=1e-9)


def test_fifth_reset_is_not_measured(tmp_path):
    # the run stops on the fifth rising edge, so that reset's width is not in the data
    shortest, longest = widths_printed(tmp_path, [50e-9] * 4 + [10e-9])
    assert shortest == pytest.approx(50.0, rel=1e-9)
    assert longest == pytest.approx(50.0, rel=1e-9)


def test_reset_width_by_hand(tmp_path):
    # coarse samples: the first reset rises from 0 V to 1.2 V over 10 ns from 100 us, so it passes
    # 0.6 V at 100.005 us, and falls from 1.2 V to 0 V over 20 ns from 100.050 us, passing 0.6 V at
    # 100.060 us; its width is 55 ns, the other resets are 80 ns wide
    edges = edges_from([250e-6] * 4, first=100e-6)
    times, values = [0.0, 100e-6, 100.010e-6, 100.050e-6, 100.070e-6], [0.0, 0.0, VDD, VDD, 0.0]
    later_times, later_values = reset_pulses(edges[1:], [80e-9] * 4)
    write_data(tmp_path, {"v(xdut.rst)": (times + later_times[1:], values + later_values[1:])})
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["rst_ns"] == pytest.approx(55.0, rel=1e-6)
    assert found["rst_max_ns"] == pytest.approx(80.0, rel=1e-9)


def test_reset_high_at_the_start(tmp_path):
    # RST falls from its start value before the first counted reset, which keeps its own width
    edges = edges_from([250e-6] * 4)
    times, values = reset_pulses(edges, [40e-9] * 5)
    times, values = [0.0, 1e-6, 1e-6 + RAMP] + times[1:], [VDD, VDD, 0.0] + values[1:]
    write_data(tmp_path, {"v(xdut.rst)": (times, values)})
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["rst_ns"] == pytest.approx(40.0, rel=1e-9)
    assert found["f_khz"] == pytest.approx(4.0, rel=1e-9)


def test_reset_that_never_falls_is_refused():
    sys.path.insert(0, str(ROOT / "benches"))
    from pulse_rate import InputError, reset_widths

    assert reset_widths([1.0, 2.0], [1.5, 2.5], stop=3.0) == pytest.approx([0.5, 0.5])
    with pytest.raises(InputError, match="never falls"):
        reset_widths([1.0, 2.0], [1.5], stop=3.0)


# bad input

def good_file(folder):
    return write_data(folder, {"v(xdut.rst)": reset_breakpoints(edges_from([250e-6] * 4))})


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(tmp_path):
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 1 and result.stdout == ""
    assert "cannot read" in result.stderr and "rst.dat" in result.stderr


def test_missing_folder_variable(tmp_path):
    good_file(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run(tmp_path, "rst.dat", environment=environment)
    assert result.returncode == 1 and "$SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("number, text, message", [
    (5, "1.2e-04", "1 values where the header names 2"),
    (5, "1.2e-04 0.6 0.6", "3 values where the header names 2"),
    (5, "1.2e-04 high", "is not a row of numbers"),
    (5, "1.2e-04 nan", "not finite"),
    (5, "1.0e-05 0.0", "goes back"),
    (0, "index v(xdut.rst)", "the first column is index, not time"),
    (0, "time v(xdut.rel)", "no column v(xdut.rst)"),
])
def test_garbled_file(tmp_path, number, text, message):
    path = good_file(tmp_path)
    replace_line(path, number, text)
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr


def test_empty_file(tmp_path):
    (tmp_path / "rst.dat").write_text("")
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 1 and "is empty" in result.stderr


def test_header_alone(tmp_path):
    (tmp_path / "rst.dat").write_text(" time v(xdut.rst)\n 0.0 0.0\n")
    result = run(tmp_path, "rst.dat")
    assert result.returncode == 1 and "too few" in result.stderr


# supply

SOURCES = ("i(vpix)", "i(vr)", "i(vbias)")


def supply_file(folder, currents, periods=(100e-6,) * 4):
    edges = edges_from(list(periods))
    reset_times, _ = reset_breakpoints(edges)
    signals = {"v(xdut.rst)": reset_breakpoints(edges)}
    for source, current in zip(SOURCES, currents):
        signals[source] = current(edges, reset_times[-1])
    return write_data(folder, signals, "supply.dat")


def constant(value):
    return lambda edges, end: ([0.0, end], [value, value])


def square(base, top, width):
    # a pulse of the given width after every reset edge, with 1 ns sides
    def waveform(edges, end):
        times, values = [0.0], [base]
        for edge in edges:
            times += [edge, edge + RAMP, edge + width, edge + width + RAMP]
            values += [base, top, top, base]
        return times + [end], values + [base]
    return waveform


def supply(folder, currents, periods=(100e-6,) * 4):
    supply_file(folder, currents, periods)
    result = run(folder, "--supply", "supply.dat")
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


def test_supply_constant(tmp_path):
    figures = supply(tmp_path, [constant(-150e-9), constant(-50e-12), constant(-200e-9)])
    assert set(figures) == {"idd_ua", "ivdd_na", "ivr_na", "ibias_na"}
    assert figures["ivdd_na"] == pytest.approx(150, rel=1e-9)
    assert figures["ivr_na"] == pytest.approx(0.05, rel=1e-9)
    assert figures["ibias_na"] == pytest.approx(200, rel=1e-9)
    assert figures["idd_ua"] == pytest.approx(0.35005, rel=1e-9)


def test_supply_square_pulse(tmp_path):
    # 100 nA, and 1 uA for 10 us of every 100 us period: 100 + 900 x 0.1 = 190 nA
    figures = supply(tmp_path, [square(-100e-9, -1e-6, 10e-6), constant(0.0), constant(-200e-9)])
    assert figures["ivdd_na"] == pytest.approx(190, rel=1e-9)
    assert figures["idd_ua"] == pytest.approx(0.39, rel=1e-9)


@pytest.mark.parametrize("periods", [
    (50e-6, 150e-6, 100e-6, 100e-6),
    (100e-6, 100e-6, 150e-6, 50e-6),
])
def test_supply_unequal_periods_either_order(tmp_path, periods):
    # four 10 us pulses of 900 nA over 400 us: 100 + 900 x 40 / 400 = 190 nA
    figures = supply(tmp_path, [square(-100e-9, -1e-6, 10e-6), constant(0.0), constant(0.0)], periods)
    assert figures["ivdd_na"] == pytest.approx(190, rel=1e-9)


def test_supply_returned_current(tmp_path):
    # a source that takes current back counts against the total
    figures = supply(tmp_path, [constant(-150e-9), constant(20e-12), constant(-200e-9)])
    assert figures["ivr_na"] == pytest.approx(-0.02, rel=1e-9)
    assert figures["idd_ua"] == pytest.approx(0.34998, rel=1e-9)


def test_supply_too_few_resets(tmp_path):
    edges = edges_from([100e-6] * 3)
    signals = {"v(xdut.rst)": reset_breakpoints(edges)}
    signals.update({source: ([0.0, 1e-3], [-1e-7, -1e-7]) for source in SOURCES})
    write_data(tmp_path, signals, "supply.dat")
    result = run(tmp_path, "--supply", "supply.dat")
    assert result.returncode == 0
    assert result.stdout == "pixel_supply: 4 resets within the window, 5 needed; no figure\n"


def test_supply_missing_column(tmp_path):
    supply_file(tmp_path, [constant(-150e-9), constant(0.0)])
    result = run(tmp_path, "--supply", "supply.dat")
    assert result.returncode == 1 and result.stdout == ""
    assert "no column i(vbias)" in result.stderr
