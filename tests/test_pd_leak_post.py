import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pd_leak.py"
POINTS = ("i_vminus_pa", "i_mid_pa", "i_reset_pa")


def write_log(folder, currents, extra=""):
    # the layout of ngspice's meas lines
    lines = ["No. of Data Rows : 1161", "vminus              =  2.462500e-01"]
    lines += [f"{name:<20}=  {value}" for name, value in zip(POINTS, currents)]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def run(folder, environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(folder, currents):
    write_log(folder, currents)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("currents", [
    ("-2.000000e-01", "1.000000e-01", "3.000000e-01"),
    ("3.000000e-01", "1.000000e-01", "-2.000000e-01"),
])
def test_both_signs_either_order(tmp_path, currents):
    found = figures(tmp_path, currents)
    assert found == pytest.approx({"icharge_pa": 0.2, "idischarge_pa": 0.3, "ileak_spread_pa": 0.5})


@pytest.mark.parametrize("currents", [
    ("-1.000000e-01", "-2.500000e-01", "5.000000e-02"),
    ("-2.500000e-01", "-1.000000e-01", "5.000000e-02"),
])
def test_largest_into_pd_either_order(tmp_path, currents):
    found = figures(tmp_path, currents)
    assert found["icharge_pa"] == pytest.approx(0.25)
    assert found["idischarge_pa"] == pytest.approx(0.05)
    assert found["ileak_spread_pa"] == pytest.approx(0.3)


@pytest.mark.parametrize("currents", [
    ("-1.000000e-02", "2.000000e-01", "4.500000e-01"),
    ("-1.000000e-02", "4.500000e-01", "2.000000e-01"),
])
def test_largest_out_of_pd_either_order(tmp_path, currents):
    found = figures(tmp_path, currents)
    assert found["idischarge_pa"] == pytest.approx(0.45)
    assert found["icharge_pa"] == pytest.approx(0.01)
    assert found["ileak_spread_pa"] == pytest.approx(0.46)


def test_all_out_of_pd(tmp_path):
    found = figures(tmp_path, ("1.000000e-01", "2.000000e-01", "3.000000e-01"))
    assert found["icharge_pa"] == 0 and found["idischarge_pa"] == pytest.approx(0.3)


def test_all_into_pd(tmp_path):
    found = figures(tmp_path, ("-1.000000e-01", "-2.000000e-01", "-3.000000e-01"))
    assert found["idischarge_pa"] == 0 and found["icharge_pa"] == pytest.approx(0.3)


def test_just_past_charge_limit(tmp_path):
    found = figures(tmp_path, ("-3.000001e-01", "0.000000e+00", "1.000000e-01"))
    assert found["icharge_pa"] == 0.3000001


def test_just_past_discharge_limit(tmp_path):
    found = figures(tmp_path, ("-1.000000e-01", "0.000000e+00", "5.000001e-01"))
    assert found["idischarge_pa"] == 0.5000001


def test_missing_value(tmp_path):
    write_log(tmp_path, ("-1.000000e-01", "2.000000e-01"))
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "no i_reset_pa" in result.stderr


@pytest.mark.parametrize("currents, message", [
    (("-1.000000e-01", "abc", "2.000000e-01"), "i_mid_pa = abc is not a number"),
    (("-1.000000e-01", "2.0e-01 pA", "2.000000e-01"), "is not a number"),
    (("-1.000000e-01", "nan", "2.000000e-01"), "i_mid_pa = nan is not a current"),
])
def test_garbled_value(tmp_path, currents, message):
    write_log(tmp_path, currents)
    result = run(tmp_path)
    assert result.returncode == 1 and message in result.stderr


def test_value_printed_twice(tmp_path):
    write_log(tmp_path, ("-1.0e-01", "2.0e-01", "3.0e-01"), extra="i_vminus_pa = 1.0e-01\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "i_vminus_pa is printed 2 times" in result.stderr


def test_missing_log(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and "cannot read" in result.stderr and "run.log" in result.stderr


def test_missing_folder_variable(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run(tmp_path, environment)
    assert result.returncode == 1 and "$SIGNOFF_DIR is not set" in result.stderr
