import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from snopix import tech
from standin_run import ROOT, figures, header, run as run_standin

SCRIPT = ROOT / "benches" / "dark_rate.py"
DECK = ROOT / "benches" / "pixel_dark.sp"
PYTHON = ROOT / ".venv" / "bin" / "python"
POST = f"{PYTHON} {SCRIPT} dark.dat"
VDD = 1.2
RAMP = 1e-9
PULSE = 50e-9
WINDOW = 2.0


def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    try:
        spec = importlib.util.spec_from_file_location("dark_rate", SCRIPT)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(SCRIPT.parent))
    return module


def reset_breakpoints(edges, end):
    # each rising edge passes VDD/2 exactly at its time
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - RAMP, edge, edge + RAMP, edge + PULSE, edge + PULSE + RAMP]
        values += [0.0, VDD / 2, VDD, VDD, 0.0]
    return times + [end], values + [0.0]


def write_data(folder, edges=(), photodiode=lambda time: np.full_like(time, 0.45), end=WINDOW,
               reset=None):
    reset_times, reset_values = reset if reset else reset_breakpoints(list(edges), end)
    times = np.union1d(reset_times, np.linspace(0.0, end, 201))
    times = times[times <= end]
    columns = {"time": times,
               "v(xdut.rst)": np.interp(times, reset_times, reset_values),
               "v(vdd)": np.full_like(times, VDD),
               "v(pd)": photodiode(times)}
    lines = [" ".join(f"{name:>16}" for name in columns)]
    lines += [" ".join(f"{value:.17e}" for value in row) for row in zip(*columns.values())]
    (folder / "dark.dat").write_text("\n".join(lines) + "\n")
    return folder / "dark.dat"


def run(folder, data="dark.dat", environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    return subprocess.run([sys.executable, str(SCRIPT), data], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def results(folder, **data):
    write_data(folder, **data)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return result.stdout, printed(result.stdout)


def linear(end_v, drift_mv):
    return lambda time: end_v + drift_mv * 1e-3 * (time - WINDOW) / (WINDOW / 10)


# rate

def test_two_resets(tmp_path):
    _, values = results(tmp_path, edges=[0.4, 0.65], end=0.65 + 100e-9)
    assert values == {"dark_hz": pytest.approx(4.0, rel=1e-12)}


@pytest.mark.parametrize("edges, rate", [
    ([0.2, 0.3, 0.6], 10.0),
    ([0.2, 0.5, 0.6], 1 / 0.3),
])
def test_first_two_resets_either_order(tmp_path, edges, rate):
    _, values = results(tmp_path, edges=edges, end=edges[-1] + 100e-9)
    assert values == {"dark_hz": pytest.approx(rate, rel=1e-12)}


# hold

@pytest.mark.parametrize("edges", [[], [0.5]])
def test_hold_after_few_resets(tmp_path, edges):
    stdout, values = results(tmp_path, edges=edges, photodiode=linear(0.4516, -0.2))
    assert values == {"dark_hz": 0.0,
                      "hold_drift_mv": pytest.approx(-0.2, rel=1e-9),
                      "hold_v": pytest.approx(0.4516, rel=1e-12)}
    assert "does not hold" not in stdout


def test_settling_photodiode(tmp_path):
    # the time constant of the tt pixel on the derived card, C_PD against the slope of its leakage
    settling = lambda time: 0.4516 + (0.6 - 0.4516) * np.exp(-time / 0.063)
    _, values = results(tmp_path, photodiode=settling)
    assert values["dark_hz"] == 0.0
    assert values["hold_v"] == pytest.approx(0.4516, abs=1e-9)


@pytest.mark.parametrize("drift_mv", [-1.001, 1.001])
def test_drift_just_past_hold(tmp_path, drift_mv):
    stdout, values = results(tmp_path, photodiode=linear(0.5, drift_mv))
    assert values == {"dark_hz": 0.0, "hold_drift_mv": pytest.approx(drift_mv, rel=1e-9)}
    assert "does not hold; no hold_v" in stdout


@pytest.mark.parametrize("drift_mv", [-0.999, 0.999])
def test_drift_just_inside_hold(tmp_path, drift_mv):
    stdout, values = results(tmp_path, photodiode=linear(0.5, drift_mv))
    assert values["hold_v"] == pytest.approx(0.5, rel=1e-12)
    assert "does not hold" not in stdout


def test_reset_below_half_supply(tmp_path):
    times, values = reset_breakpoints([0.5, 0.9], WINDOW)
    _, printed_values = results(tmp_path, reset=(times, [value * 0.45 for value in values]))
    assert printed_values["dark_hz"] == 0.0 and "hold_v" in printed_values


def test_window_matches_deck():
    deck = DECK.read_text()
    transient = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert transient, "no tran line of the form 'tran STEP STOP 0 CEILING'"
    assert float(transient[2]) == load_script().WINDOW_S
    assert re.search(r"^wrdata dark\.dat v\(xdut\.rst\) v\(vdd\) v\(pd\)$", deck, re.MULTILINE)


# bad input

def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "cannot read" in result.stderr and "dark.dat" in result.stderr


def test_missing_folder_variable(tmp_path):
    write_data(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run(tmp_path, environment=environment)
    assert result.returncode == 1 and "$SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("number, text, message", [
    (5, "1.0e-02 0.0 1.2", "3 values where the header names 4"),
    (5, "1.0e-02 0.0 1.2 0.45 0.45", "5 values where the header names 4"),
    (5, "1.0e-02 0.0 1.2 high", "is not a row of numbers"),
    (5, "1.0e-02 0.0 1.2 nan", "not finite"),
    (5, "1.0e-03 0.0 1.2 0.45", "goes back"),
    (0, "index v(xdut.rst) v(vdd) v(pd)", "the first column is index, not time"),
    (0, "time v(xdut.rst) v(vdd) v(xdut.mid)", "no column v(pd)"),
    (0, "time v(xdut.rst) v(vss) v(pd)", "no column v(vdd)"),
])
def test_garbled_file(tmp_path, number, text, message):
    path = write_data(tmp_path)
    replace_line(path, number, text)
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr


def test_empty_file(tmp_path):
    (tmp_path / "dark.dat").write_text("")
    result = run(tmp_path)
    assert result.returncode == 1 and "is empty" in result.stderr


@pytest.mark.parametrize("end", [1.5, WINDOW * (1 + 2e-9), 2.5])
def test_run_off_the_window(tmp_path, end):
    write_data(tmp_path, edges=[0.5], end=end)
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert f"the data end at {end!r} s, not at the end of the 2.0 s window" in result.stderr


# the bench at tt, 1.2 V

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("pixel") / "cells.spice"
    path.write_text("".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text()
                            for cell in ("pfm_pixel", "pfm_bias")))
    return path


def run_on_kit_card(folder, netlist, deck):
    # a plain deck as signoff runs it, on the PDK's photodiode card
    folder.mkdir()
    title, *body = deck.splitlines()
    (folder / "run.sp").write_text("\n".join([title, header(), f'.include "{netlist}"', *body]) + "\n")
    spiceinit = (tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder))
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    assert simulation.returncode == 0, log
    assert not re.search(r"\berror\b|timestep too small", log, re.IGNORECASE), log
    post = subprocess.run(POST, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return printed(post.stdout)


def test_step_ceiling_on_kit_card(tmp_path, netlist):
    deck = DECK.read_text()
    assert "tran 100u 2 0 100u" in deck
    rate = run_on_kit_card(tmp_path / "ceiling", netlist, deck)["dark_hz"]
    finer = run_on_kit_card(tmp_path / "finer", netlist, deck.replace("tran 100u 2 0 100u", "tran 10u 2 0 10u"))
    # the PDK's card draws some tens of pA at 27 C, so the pixel pulses at kHz in the dark
    assert rate > 1e3
    assert finer["dark_hz"] == pytest.approx(rate, rel=0.01)


def zero_crossing(voltage, current):
    # the sweep runs down from VR, where the pixel discharges PD
    changes = np.flatnonzero((current[:-1] > 0) & (current[1:] <= 0))
    assert len(changes) == 1, f"{len(changes)} sign changes of the PD current"
    index = changes[0]
    fraction = current[index] / (current[index] - current[index + 1])
    return voltage[index] + fraction * (voltage[index + 1] - voltage[index])


def test_hold_at_leakage_balance(tmp_path, netlist):
    arguments = ["--post", POST]
    (tmp_path / "dark").mkdir()
    dark = run_standin(tmp_path / "dark", deck=DECK.read_text(), netlist=netlist, arguments=arguments)
    assert dark.returncode == 0, dark.stderr
    values = figures("\n".join(line for line in dark.stdout.splitlines() if "=" in line))
    assert values["dark_hz"] == 0.0 and "hold_v" in values, dark.stdout

    sweep = (ROOT / "benches" / "pd_leak.sp").read_text()
    assert sweep.count(".endc") == 1
    sweep = sweep.replace(".endc", "set wr_singlescale\nwrdata sweep.dat ipd\n.endc")
    (tmp_path / "leak").mkdir()
    leak = run_standin(tmp_path / "leak", deck=sweep, netlist=netlist)
    assert leak.returncode == 0, leak.stderr
    voltage, current = np.loadtxt(tmp_path / "leak" / "run" / "sweep.dat", unpack=True)
    assert values["hold_v"] == pytest.approx(zero_crossing(voltage, current), abs=0.05)
