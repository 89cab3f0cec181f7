import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import headers  # noqa: E402
import mismatch_samples  # noqa: E402


def test_seeds_and_ranges():
    assert mismatch_samples.seed_list(["183"]) == [183]
    assert mismatch_samples.seed_list(["5-7", "150"]) == [5, 6, 7, 150]


@pytest.mark.parametrize("texts", [["7-5"], ["0"], ["1-"], ["x"], ["1.5"], ["3", "2-4"]])
def test_garbled_seeds_fail(texts):
    with pytest.raises(SystemExit, match="mismatch_samples"):
        mismatch_samples.seed_list(texts)


def test_more_options_follow_those_of_the_signoff():
    plain = headers.header("ss", -20, seed=183, mismatch=True)
    added = headers.header("ss", -20, seed=183, mismatch=True, more_options="vntol=1e-7")
    line = next(line for line in added.splitlines() if line.startswith(".option "))
    assert line == next(line for line in plain.splitlines() if line.startswith(".option ")) + " vntol=1e-7"
    assert line.startswith(".option seed=183 gmin=1e-15 ")


def test_a_sample_without_a_figure_is_listed():
    line = mismatch_samples.summary("netlist", "ss_cold", [(182, 4.1), (183, None), (184, 4.3)])
    assert line.startswith("netlist ss_cold: 2 of 3 samples, mean 4.2000 kHz")
    assert line.endswith("outside 3.0 to 5.0 kHz: 183 (no figure)")


@pytest.mark.parametrize("values, listed", [([(183, 5.01)], "183 (5.010)"), ([(183, 2.99)], "183 (2.990)"),
                                            ([(183, 4.99)], "none")])
def test_one_sample_is_listed_against_the_window(values, listed):
    line = mismatch_samples.summary("netlist", "ss_cold", values)
    assert line.startswith("netlist ss_cold: 1 of 1 samples")
    assert line.endswith(f"outside 3.0 to 5.0 kHz: {listed}")


def test_a_lone_failed_sample_gives_no_mean():
    line = mismatch_samples.summary("netlist", "ss_cold", [(183, None)])
    assert line == "netlist ss_cold: 0 of 1 samples, outside 3.0 to 5.0 kHz: 183 (no figure)"
