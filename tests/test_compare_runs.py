import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import compare_runs  # noqa: E402

VALUES = "row,where,value,unit,netlist\nf_20pa_standin,tt,4.0,kHz,layout\npd_leak_charge,tt,0.16,pA,layout\n"


def run_folder(path, rate=4.0, leak=0.16, printed="f_khz = 4.0\n", values=VALUES):
    (path / "spec" / "pixel_rate_standin" / "tt").mkdir(parents=True)
    (path / "report.json").write_text(json.dumps({"figures": {"spec.f_20pa_standin": rate,
                                                               "spec.pd_leak_charge": leak}}))
    (path / "spec" / "values.csv").write_text(values)
    (path / "spec" / "pixel_rate_standin" / "tt" / "command.log").write_text(printed)
    return path


def differences(tmp_path, **candidate):
    base = compare_runs.figures(run_folder(tmp_path / "base"))
    return compare_runs.compare(base, compare_runs.figures(run_folder(tmp_path / "candidate", **candidate)), 0.1)


def test_equal_runs_differ_nowhere(tmp_path):
    assert differences(tmp_path) == []


def test_a_change_just_past_the_tolerance_is_listed(tmp_path):
    listed = differences(tmp_path, rate=4.0 * 1.00101)
    assert listed == ["report spec.f_20pa_standin: 4 -> 4.00404 (+0.101 %)"]


def test_a_change_just_within_the_tolerance_is_not_listed(tmp_path):
    assert differences(tmp_path, rate=4.0 * 1.00099) == []


@pytest.mark.parametrize("leak, sign", [(0.1602, "+"), (0.1598, "-")])
def test_changes_of_either_sign_are_listed(tmp_path, leak, sign):
    listed = differences(tmp_path, leak=leak)
    assert len(listed) == 1 and f"({sign}0.125 %)" in listed[0]


def test_base_and_candidate_in_both_orders(tmp_path):
    low = compare_runs.figures(run_folder(tmp_path / "low", rate=3.99))
    high = compare_runs.figures(run_folder(tmp_path / "high", rate=4.01))
    assert compare_runs.compare(low, high, 0.1) == ["report spec.f_20pa_standin: 3.99 -> 4.01 (+0.501 %)"]
    assert compare_runs.compare(high, low, 0.1) == ["report spec.f_20pa_standin: 4.01 -> 3.99 (-0.499 %)"]


def test_a_figure_that_leaves_zero_is_listed(tmp_path):
    base = compare_runs.figures(run_folder(tmp_path / "base", printed="dark_hz = 0\n"))
    candidate = compare_runs.figures(run_folder(tmp_path / "candidate", printed="dark_hz = 1e-9\n"))
    assert compare_runs.compare(base, candidate, 0.1) == [
        "printed pixel_rate_standin/tt/command.log dark_hz: 0 -> 1e-09 (+inf %)"]


def test_a_figure_missing_from_one_run_is_listed(tmp_path):
    listed = differences(tmp_path, printed="")
    assert listed == ["printed pixel_rate_standin/tt/command.log f_khz: 4 in the base run only"]


def test_a_corner_in_the_candidate_only_is_listed(tmp_path):
    listed = differences(tmp_path, values=VALUES + "f_20pa_standin,ss_cold,4.1,kHz,layout\n")
    assert listed == ["values f_20pa_standin at ss_cold (layout): 4.1 in the candidate run only"]


def test_repeated_lines_are_kept_apart(tmp_path):
    listed = differences(tmp_path, printed="f_khz = 4.0\nf_khz = 4.5\n")
    assert listed == ["printed pixel_rate_standin/tt/command.log f_khz #2: 4.5 in the candidate run only"]


def test_main_exits_with_one_when_anything_is_listed(tmp_path, capsys):
    run_folder(tmp_path / "base")
    run_folder(tmp_path / "candidate", rate=4.1)
    assert compare_runs.main([str(tmp_path / "base"), str(tmp_path / "candidate")]) == 1
    assert compare_runs.main([str(tmp_path / "base"), str(tmp_path / "base")]) == 0
    assert "0 of 5 figures differ" in capsys.readouterr().out


def test_a_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "report.json").unlink()
    with pytest.raises(SystemExit, match="report.json"):
        compare_runs.figures(folder)


@pytest.mark.parametrize("text", ["{", "[]", '{"figures": {}}', '{"figures": {"spec.f_20pa": "fast"}}',
                                  '{"figures": {"spec.f_20pa": NaN}}'])
def test_a_garbled_report_fails(tmp_path, text):
    folder = run_folder(tmp_path / "run")
    (folder / "report.json").write_text(text)
    with pytest.raises(SystemExit, match="compare_runs"):
        compare_runs.figures(folder)


@pytest.mark.parametrize("values", ["", "row,value\nf_20pa,4\n", VALUES + "f_20pa_standin,tt,4.0,kHz,layout\n",
                                    VALUES.replace("4.0,kHz", "four,kHz")])
def test_a_missing_or_garbled_table_fails(tmp_path, values):
    with pytest.raises(SystemExit, match="values.csv"):
        compare_runs.figures(run_folder(tmp_path / "run", values=values))


def test_a_garbled_printed_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="f_khz = 4.0.0"):
        compare_runs.figures(run_folder(tmp_path / "run", printed="f_khz = 4.0.0\n"))


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a run folder"):
        compare_runs.figures(tmp_path / "absent")
