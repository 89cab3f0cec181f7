import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import finger_mismatch  # noqa: E402

NETLIST = """\
.subckt comparator IN REF OUT VBP VDD VSS
XMXA A B VSS VSS sg13_lv_nmos w=0.9u l=1.75u ng=3 m=1
XMDA A A VSS VSS sg13_lv_nmos w=0.3u l=1.75u ng=1 m=1
.ends
"""


def test_three_fingers_become_three_devices():
    lines = finger_mismatch.split_fingers(NETLIST).splitlines()
    assert lines[1:4] == [f"XMXA_{index} A B VSS VSS sg13_lv_nmos w=0.3u l=1.75u ng=1 m=1" for index in range(3)]
    assert lines[4] == "XMDA A A VSS VSS sg13_lv_nmos w=0.3u l=1.75u ng=1 m=1"


def test_a_netlist_without_fingers_fails():
    with pytest.raises(SystemExit, match="no device of several fingers"):
        finger_mismatch.split_fingers(NETLIST.replace("w=0.9u l=1.75u ng=3", "w=0.9u l=1.75u ng=1"))


def test_levels_are_read():
    assert finger_mismatch.levels("v_low = 2.45e-01\nv_high = 3.5e-01\n", "run") == (0.245, 0.35)


@pytest.mark.parametrize("text", ["v_low = 0.245\n", "", "v_low = 0.245\nv_high = nan0\n"])
def test_missing_or_garbled_levels_fail(text):
    with pytest.raises(SystemExit, match="finger_mismatch"):
        finger_mismatch.levels(text, "run")
