import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "linear_fit.py"
sys.path.insert(0, str(ROOT / "benches"))

import linear_fit  # noqa: E402
from linear_fit import InputError  # noqa: E402
from pulse_rate import read_columns, rising_edges  # noqa: E402
from standin_run import run as run_standin  # noqa: E402

PICOAMPERES = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100]
CURRENTS = [value * 1e-12 for value in PICOAMPERES]
VDD = 1.2
RAMP = 1e-9
PULSE = 50e-9


def proportional(currents, hertz_per_pa=200.0):
    return [hertz_per_pa * current * 1e12 for current in currents]


# waveforms

def reset_waveform(rate, resets):
    # resets at whole periods from the start, each crossing VDD/2 exactly at its time
    times, values = [0.0], [0.0]
    for count in range(1, resets + 1):
        edge = count / rate
        times += [edge - RAMP, edge + RAMP, edge + PULSE, edge + PULSE + 2 * RAMP]
        values += [0.0, VDD, VDD, 0.0]
    times.append((resets + 0.5) / rate)
    values.append(0.0)
    return times, values


def write_point(path, rate, resets=5):
    times, values = reset_waveform(rate, resets)
    lines = [f"{'time':>24} {'v(xdut.rst)':>24}"]
    lines += [f"{time:24.17e} {value:24.17e}" for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, currents, rates):
    # a rate of None writes a point with two resets
    lines = ["* point file and photocurrent (A)"]
    for number, (current, rate) in enumerate(zip(currents, rates), start=1):
        name = f"sweep_{number}.dat"
        lines.append(f"{name} {current:.6g}")
        if rate is None:
            write_point(folder / name, 1e12 * current * 200, resets=2)
        else:
            write_point(folder / name, rate)
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")


def run(folder, environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    return subprocess.run([sys.executable, str(SCRIPT), "sweep.txt"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def width_db(currents, rates):
    window = linear_fit.widest_window(currents, rates)
    return None if window is None else 20 * math.log10(window[2])


# whole sweeps

def test_affine_sweep_gives_the_full_range(tmp_path):
    rates = [5 + 199.5 * current * 1e12 for current in CURRENTS]
    write_sweep(tmp_path, CURRENTS, rates)
    printed = figures(run(tmp_path))

    assert printed["range_db"] == pytest.approx(60.0, abs=1e-9)
    assert printed["range_low_pa"] == 0.1
    assert printed["range_high_pa"] == 100.0
    assert printed["f_0p1pa_hz"] == pytest.approx(rates[0], rel=1e-9)
    assert printed["f_100pa_hz"] == pytest.approx(rates[-1], rel=1e-9)
    assert len([name for name in printed if name.startswith("f_")]) == 10


def test_point_without_rate_prints_no_rate_and_splits_the_sweep(tmp_path):
    rates = proportional(CURRENTS)
    rates[2] = None
    write_sweep(tmp_path, CURRENTS, rates)
    result = run(tmp_path)
    printed = figures(result)

    assert "linear_fit: 0.5 pA: 2 resets within the window, 5 needed; no rate" in result.stdout
    assert "f_0p5pa_hz" not in printed
    assert printed["range_low_pa"] == 1.0
    assert printed["range_db"] == pytest.approx(40.0)


def test_sweep_without_linear_window_gives_zero_range(tmp_path):
    # the dark rate of the PDK's card at 27 C, 56 pA, under the whole sweep
    rates = [199.5 * (current * 1e12 + 56) for current in CURRENTS]
    write_sweep(tmp_path, CURRENTS, rates)
    result = run(tmp_path)
    printed = figures(result)

    assert printed["range_db"] == 0.0
    assert "range_low_pa" not in printed and "range_high_pa" not in printed
    assert "every point gave a rate" in result.stdout and "window is empty" in result.stdout
    assert printed["f_20pa_hz"] == pytest.approx(rates[7])


@pytest.mark.parametrize("gap", [0, 5, 9])
def test_sweep_without_window_and_a_point_without_rate_prints_no_range(tmp_path, gap):
    rates = [199.5 * (current * 1e12 + 56) for current in CURRENTS]
    rates[gap] = None
    write_sweep(tmp_path, CURRENTS, rates)
    result = run(tmp_path)
    printed = figures(result)

    assert "range_db" not in printed
    assert "1 of 10 points gave no rate; no range_db" in result.stdout
    assert f"f_{PICOAMPERES[gap]:g}".replace(".", "p") + "pa_hz" not in printed


@pytest.mark.parametrize("dark_pa, range_db", [(19.999, 20 * math.log10(5)), (20.001, 0.0)])
def test_zero_range_just_past_the_last_window(tmp_path, dark_pa, range_db):
    # 20, 50 and 100 pA are the last three points, and a dark-equivalent current just above 20 pA
    # leaves no window
    rates = [199.5 * (current * 1e12 + dark_pa) for current in CURRENTS]
    write_sweep(tmp_path, CURRENTS, rates)
    assert figures(run(tmp_path))["range_db"] == pytest.approx(range_db, abs=1e-9)


# the 10 % limit

def worst_error(currents, rates):
    # numpy's own weighted fit, independent of the script's
    slope, offset = np.polyfit(currents, rates, 1, w=1 / rates)
    return float(np.max(np.abs(rates / (offset + slope * currents) - 1)))


def factor_at_limit(index, towards):
    currents = np.array(PICOAMPERES)
    base = np.array(proportional(CURRENTS))
    inside, outside = 1.0, towards
    for _ in range(200):
        middle = (inside + outside) / 2
        rates = base.copy()
        rates[index] *= middle
        if worst_error(currents, rates) > linear_fit.TOLERANCE:
            outside = middle
        else:
            inside = middle
    return inside


# the narrower windows, 0.1 to 50 pA and 0.2 to 100 pA, are equally wide
@pytest.mark.parametrize("index, towards", [(0, 0.5), (9, 1.5)])
def test_point_just_past_the_limit_ends_the_window(index, towards):
    limit = factor_at_limit(index, towards)
    step = 1e-6 if towards < 1 else -1e-6
    just_inside, just_past = proportional(CURRENTS), proportional(CURRENTS)
    just_inside[index] *= limit * (1 + step)
    just_past[index] *= limit * (1 - step)

    currents = np.array(PICOAMPERES)
    assert worst_error(currents, np.array(just_inside)) < 0.1 < worst_error(currents, np.array(just_past))
    assert width_db(CURRENTS, just_inside) == pytest.approx(60.0)
    assert width_db(CURRENTS, just_past) == pytest.approx(20 * math.log10(500))


# the widest window

@pytest.mark.parametrize("gap, low_pa, high_pa", [
    (3, 2, 100),
    (6, 0.1, 5),
])
def test_wider_window_wins_in_either_order(gap, low_pa, high_pa):
    rates = proportional(CURRENTS)
    rates[gap] = None
    low, high, _ = linear_fit.widest_window(CURRENTS, rates)
    assert (PICOAMPERES[low], PICOAMPERES[high]) == (low_pa, high_pa)


@pytest.mark.parametrize("outlier, low_pa, high_pa", [
    (3, 2, 100),
    (6, 0.1, 5),
])
def test_outlier_splits_the_sweep_in_either_order(outlier, low_pa, high_pa):
    rates = proportional(CURRENTS)
    rates[outlier] *= 2
    low, high, _ = linear_fit.widest_window(CURRENTS, rates)
    assert (PICOAMPERES[low], PICOAMPERES[high]) == (low_pa, high_pa)


def test_equal_windows_take_the_lower_currents():
    rates = proportional(CURRENTS)
    for gap in (3, 4, 5, 6):
        rates[gap] = None
    low, high, ratio = linear_fit.widest_window(CURRENTS, rates)
    assert (PICOAMPERES[low], PICOAMPERES[high]) == (0.1, 0.5)
    assert ratio == pytest.approx(5.0)


def test_slightly_wider_upper_window_still_wins():
    currents = [value * 1e-12 for value in (1, 2, 5, 7, 10, 20, 50.01)]
    rates = proportional(currents)
    rates[3] = None
    low, high, _ = linear_fit.widest_window(currents, rates)
    assert (low, high) == (4, 6)


def test_window_needs_three_points():
    rates = proportional(CURRENTS)
    for gap in (2, 5, 8):
        rates[gap] = None
    # windows of two points only: 0.1-0.2, 1-2 and 10-20
    assert linear_fit.widest_window(CURRENTS, rates) is None


# the dark-equivalent current

@pytest.mark.parametrize("dark_pa, low_pa", [
    (0.8, 1),
    (1.001, 2),
    (0.0999, 0.1),
    (0.1001, 0.2),
])
def test_window_under_the_dark_equivalent_current_is_refused(dark_pa, low_pa):
    rates = [199.5 * (current * 1e12 + dark_pa) for current in CURRENTS]
    low, high, _ = linear_fit.widest_window(CURRENTS, rates)
    assert (PICOAMPERES[low], PICOAMPERES[high]) == (low_pa, 100)


def test_falling_rate_is_not_linear():
    rates = [1000.0 - current * 1e12 for current in CURRENTS]
    assert linear_fit.widest_window(CURRENTS, rates) is None


# a sweep worked by hand
#
# The points (pA, Hz) are (1, 150), (2, 420), (5, 1010) and (10, 2010). The fit minimises
# sum(((a + b I) / f - 1)^2), whose normal equations are
#   a S0 + b S1 = T0
#   a S1 + b S2 = T1
# with S0 = sum(1/f^2), S1 = sum(I/f^2), S2 = sum(I^2/f^2), T0 = sum(1/f) and T1 = sum(I/f), so
#   a = (T0 S2 - S1 T1) / (S0 S2 - S1^2)
#   b = (S0 T1 - S1 T0) / (S0 S2 - S1^2)
#
# 1 to 10 pA
#   S0 = 5.13412e-5, S1 = 6.31590e-5, S2 = 1.16379e-4, T0 = 1.05352e-2, T1 = 2.13542e-2
#   a = -61.744 Hz, b = 216.996 Hz/pA, fit 155.3, 372.2, 1023.2 and 2108.2 Hz
#   errors -3.38 %, +12.83 %, -1.29 % and -4.66 %, so the 2 pA point refuses the window
# 1 to 5 pA, as wide as 2 to 10 pA and taken first if it were linear
#   S0 = 5.10937e-5, S1 = 6.06838e-5, S2 = 9.16276e-5, T0 = 1.00377e-2, T1 = 1.63791e-2
#   a = -74.281 Hz, b = 227.953 Hz/pA, fit 153.7, 381.6 and 1065.5 Hz
#   errors -2.39 %, +10.06 % and -5.21 %, so the 2 pA point refuses this one too
# 2 to 10 pA
#   S0 = 6.89675e-6, S1 = 1.87145e-5, S2 = 7.19350e-5, T0 = 3.86856e-3, T1 = 1.46875e-2
#   a = 23.409 Hz, b = 198.088 Hz/pA, fit 419.6, 1013.8 and 2004.3 Hz
#   errors +0.10 %, -0.38 % and +0.29 %, and a/b = 0.118 pA lies under 2 pA, so the window is linear
# range_db = 20 log10(10 / 2) = 13.979 dB

def test_hand_worked_sweep(tmp_path):
    currents = [1e-12, 2e-12, 5e-12, 10e-12]
    write_sweep(tmp_path, currents, [150.0, 420.0, 1010.0, 2010.0])
    printed = figures(run(tmp_path))

    assert printed["range_db"] == pytest.approx(13.979, abs=5e-4)
    assert (printed["range_low_pa"], printed["range_high_pa"]) == (2.0, 10.0)

    offset, slope = linear_fit.fit(np.array(currents[1:]), np.array([420.0, 1010.0, 2010.0]))
    assert offset == pytest.approx(23.409, abs=5e-4)
    assert slope * 1e-12 == pytest.approx(198.088, abs=5e-4)


# inputs that must fail

def failure(tmp_path, environment=None):
    result = run(tmp_path, environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("linear_fit: ")
    return result.stderr


def test_missing_point_file_fails(tmp_path):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    (tmp_path / "sweep_4.dat").unlink()
    assert "sweep_4.dat" in failure(tmp_path)


def test_non_numeric_sample_fails(tmp_path):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    path = tmp_path / "sweep_2.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].split()[0] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    assert "is not a row of numbers" in failure(tmp_path)


def test_non_numeric_photocurrent_fails(tmp_path):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    path = tmp_path / "sweep.txt"
    path.write_text(path.read_text().replace("sweep_3.dat 5e-13", "sweep_3.dat 0.5p"))
    assert "'0.5p' is not a number" in failure(tmp_path)


def test_fewer_than_three_points_fail(tmp_path):
    write_sweep(tmp_path, CURRENTS[:2], proportional(CURRENTS[:2]))
    assert "2 points, a fit needs at least 3" in failure(tmp_path)


@pytest.mark.parametrize("value", ["-1e-12", "0", "inf"])
def test_photocurrent_that_is_not_positive_fails(tmp_path, value):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    path = tmp_path / "sweep.txt"
    path.write_text(path.read_text().replace("sweep_4.dat 1e-12", f"sweep_4.dat {value}"))
    assert "is not a positive number" in failure(tmp_path)


def test_repeated_photocurrent_fails(tmp_path):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    path = tmp_path / "sweep.txt"
    path.write_text(path.read_text().replace("sweep_4.dat 1e-12", "sweep_4.dat 5e-13"))
    assert "repeats the photocurrent" in failure(tmp_path)


def test_garbled_point_list_fails(tmp_path):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    path = tmp_path / "sweep.txt"
    path.write_text(path.read_text().replace("sweep_4.dat 1e-12", "sweep_4.dat"))
    assert "is not a point file and a photocurrent" in failure(tmp_path)


def test_missing_point_list_fails(tmp_path):
    assert "sweep.txt" in failure(tmp_path)


def test_missing_reset_column_fails(tmp_path):
    write_sweep(tmp_path, CURRENTS, proportional(CURRENTS))
    path = tmp_path / "sweep_5.dat"
    path.write_text(path.read_text().replace("v(xdut.rst)", "v(xdut.rel)"))
    assert "no column v(xdut.rst)" in failure(tmp_path)


def test_missing_run_folder_variable_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert "$SIGNOFF_DIR is not set" in failure(tmp_path, environment)


@pytest.mark.parametrize("rate", [-400.0, 0.0, math.nan])
def test_rate_that_is_not_positive_fails(rate):
    # a rate taken from resets is always positive, so this guard is reached through the fit alone
    rates = proportional(CURRENTS)
    rates[4] = rate
    with pytest.raises(InputError, match="the rate at 2 pA is .* Hz, not a positive number"):
        linear_fit.widest_window(CURRENTS, rates)


def test_currents_out_of_order_fail():
    with pytest.raises(InputError, match="not in rising order"):
        linear_fit.widest_window(list(reversed(CURRENTS)), proportional(CURRENTS))


# the deck, at tt on the derived card

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text()
                               for cell in ("pfm_pixel", "pfm_bias")))
    python = ROOT / ".venv" / "bin" / "python"
    results = {}
    for bench, post in (("pixel_sweep", f"{python} {SCRIPT} sweep.txt"),
                        ("pixel_rate", f"{python} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat")):
        (folder / bench).mkdir()
        result = run_standin(folder / bench, (ROOT / "benches" / f"{bench}.sp").read_text(),
                             netlist=netlist, arguments=["--post", post])
        assert result.returncode == 0, result.stderr
        results[bench] = (folder / bench / "run", figures(result))
    return results


def test_every_run_of_the_sweep_stops_at_its_fifth_reset(sweep):
    folder, printed = sweep["pixel_sweep"]
    lines = (folder / "sweep.txt").read_text().splitlines()
    assert lines[0].startswith("* generated by benches/pixel_sweep.sp")
    assert len(lines) == 11

    for line in lines[1:]:
        name, _ = line.split()
        columns = read_columns(folder / name)
        edges = rising_edges(columns["time"], columns["v(xdut.rst)"])
        period = (edges[-1] - edges[0]) / 4

        # a counter left over from the run before would stop a run early or late, and a run
        # that started from the last one's PD would reset early
        assert len(edges) == 5, name
        assert columns["time"][-1] - edges[-1] < 1e-6, name
        assert 0.95 < edges[0] / period < 1.1, name

    assert printed["range_db"] > 0


def test_sweep_agrees_with_the_single_point_bench(sweep):
    _, swept = sweep["pixel_sweep"]
    _, single = sweep["pixel_rate"]
    assert swept["f_20pa_hz"] == pytest.approx(single["f_khz"] * 1e3, rel=1e-6)
