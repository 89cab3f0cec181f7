import os
import subprocess
from functools import partial

import pytest

import standin_run
from standin_run import CARD, MODELS, NETLIST, figures, header


LEAK = """\
leak: reverse current of d1
vss vss 0 0
vpd pd vss dc 0.6
Xdut PD VSS photodiode
.control
op
let ileak = -i(vpd) * 1e12
print ileak
.endc
.end
"""

run = partial(standin_run.run, deck=LEAK)


def test_photodiode(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    leak = figures(result.stdout)["ileak"]
    # gmin across three diodes at 0.6 V plus a few aA of junction current
    assert leak == pytest.approx(3 * 1e-15 * 0.6 * 1e12, rel=0.01)

    deck = (tmp_path / "run" / "run.sp").read_text()
    assert "cornerDIO" not in deck
    assert f'.include "{CARD}"' in deck and f'.include "{NETLIST}"' in deck
    assert deck.splitlines()[0] == "leak: reverse current of d1"
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_kit_card_differs(tmp_path):
    # the same run with the kit's diode library back in place shows the card's breakdown current
    standin = run(tmp_path)
    folder = tmp_path / "run"
    deck = (folder / "run.sp").read_text().replace(f'.include "{CARD}"', f".lib {MODELS}/cornerDIO.lib dio_tt")
    (folder / "kit.sp").write_text(deck)
    kit = subprocess.run(["ngspice", "-b", "kit.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    assert kit.returncode == 0, kit.stdout
    kit_leak = [float(line.split("=")[1]) for line in kit.stdout.splitlines() if line.startswith("ileak")]
    assert len(kit_leak) == 1 and kit_leak[0] > 10
    assert figures(standin.stdout)["ileak"] < 0.01


@pytest.mark.parametrize("count, message", [
    (0, "no cornerDIO.lib line"),
    (2, "2 cornerDIO.lib lines (lines 7, 8)"),
])
def test_header_refused(tmp_path, count, message):
    result = run(tmp_path, header_text=header(diode_lines=count))
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr


def test_commented_diode_line_not_counted(tmp_path):
    text = header().replace("cornerDIO.lib dio_tt", "cornerDIO.lib dio_tt\n* .lib cornerDIO.lib dio_ss")
    result = run(tmp_path, header_text=text)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_environment(tmp_path, name):
    result = run(tmp_path, drop=[name])
    assert result.returncode == 1 and f"${name} is not set" in result.stderr


def test_missing_card(tmp_path):
    result = run(tmp_path, arguments=["--card", str(tmp_path / "absent.lib")])
    assert result.returncode == 1 and "derived card" in result.stderr


def test_missing_deck(tmp_path):
    result = run(tmp_path, deck=None)
    assert result.returncode == 1 and "deck.sp: No such file" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("vss vss 0 0\n", ".include /tmp/own_models.lib\nvss vss 0 0\n", "loads its own models"),
    ("vss vss 0 0\n", ".lib /tmp/own.lib tt\nvss vss 0 0\n", "loads its own models"),
    (".end\n", "", "no .end line"),
    ("leak: reverse current of d1\n", "\n", "no title line"),
])
def test_deck_refused(tmp_path, old, new, message):
    assert old in LEAK
    result = run(tmp_path, deck=LEAK.replace(old, new, 1))
    assert result.returncode == 1 and message in result.stderr


@pytest.mark.parametrize("old, new", [
    ("Xdut PD VSS photodiode", "Xdut PD VSS no_such_cell"),
    ("print ileak", "print no_such_vector"),
    ("op\n", "tran 1n 1u\nmeas tran never when v(pd)=5\n"),
])
def test_simulation_error_fails(tmp_path, old, new):
    result = run(tmp_path, deck=LEAK.replace(old, new, 1))
    assert result.returncode == 1 and result.stdout == ""
    assert "standin: " in result.stderr


# figures go out as printed
def test_figure_just_past_limit(tmp_path):
    deck = LEAK.replace("print ileak", "echo ileak_06_pa = 1.000001e-01")
    result = run(tmp_path, deck=deck)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ileak_06_pa = 1.000001e-01\n"


@pytest.mark.parametrize("line, message", [
    ("echo ileak_06_pa = abc", "not a number"),
    ("echo ileak_06_pa = nan", "ileak_06_pa = nan"),
    ("echo nothing here", "printed no figure"),
])
def test_garbled_figure(tmp_path, line, message):
    result = run(tmp_path, deck=LEAK.replace("print ileak", line))
    assert result.returncode == 1 and message in result.stderr


def test_post(tmp_path):
    post = "cat $SIGNOFF_DIR/run.log > /dev/null && echo range_db = 42.5"
    result = run(tmp_path, arguments=["--post", post])
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"ileak", "range_db"}


def test_post_failure(tmp_path):
    result = run(tmp_path, arguments=["--post", "echo range_db = 42.5; exit 3"])
    assert result.returncode == 1 and "post command exited with 3" in result.stderr


def test_figure_from_post_alone(tmp_path):
    deck = LEAK.replace("print ileak", "echo done")
    result = run(tmp_path, deck=deck, arguments=["--post", "echo f_khz = 3.9995"])
    assert result.returncode == 0, result.stderr
    assert result.stdout == "f_khz = 3.9995\n"


def test_post_withholds_its_figure(tmp_path):
    deck = LEAK.replace("print ileak", "echo done")
    message = "pixel_rate: 4 resets within the window, 5 needed; no figure"
    result = run(tmp_path, deck=deck, arguments=["--post", f"echo '{message}'"])
    assert result.returncode == 0, result.stderr
    assert result.stdout == message + "\n"
