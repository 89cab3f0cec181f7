import os
import subprocess
import sys
from pathlib import Path

import pytest

from snopix.build import build_file

ROOT = Path(__file__).resolve().parents[1]

# every command that the Makefile runs, with inputs that exist; OUT stands for a fresh folder
COMMANDS = {
    "build": ["snopix.cli", "build", "--out", "OUT", "cells/schmitt.yaml"],
    "check": ["snopix.cli", "check", "GDS"],
    "extract": ["snopix.cli", "extract", "GDS"],
    "cards": ["snopix.cards", "--out", "OUT/dantenna_no_breakdown.lib"],
    "schematic": ["snopix.schematic", "--out", "OUT", "xschem/pfm_bias.sch"],
    "sweep": ["snopix.sweep", "--out", "OUT", "--required", "cells/schmitt.yaml"],
    "benchmark": ["snopix.benchmark", "cells/schmitt.yaml"],
    "datasheet": ["snopix.datasheet", "cells/schmitt.yaml", "--commit", "abc1234", "--date", "2026-12-23",
                  "--out", "OUT/schmitt.rst"],
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build_file(ROOT / "cells" / "schmitt.yaml", folder)
    return folder / "gds" / "schmitt.gds"


def run(words, tmp_path, gds, **environment):
    out = tmp_path / "out"
    arguments = [str(out) if word == "OUT" else word.replace("OUT/", f"{out}/") for word in words]
    arguments = [str(gds) if word == "GDS" else word for word in arguments]
    env = dict(os.environ, **environment)
    for name, value in environment.items():
        if value is None:
            del env[name]
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def one_line(result, program, *parts):
    assert result.returncode != 0, result.stdout
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{program}: "), lines[0]
    for part in parts:
        assert part in lines[0], lines[0]
    return lines[0]


PROGRAMS = {"build": "snopix build", "check": "snopix check", "extract": "snopix extract", "cards": "snopix.cards",
            "schematic": "snopix.schematic", "sweep": "sweep", "benchmark": "snopix.benchmark",
            "datasheet": "datasheet"}


@pytest.mark.parametrize("name", COMMANDS)
def test_pdk_root_unset(name, tmp_path, gds):
    result = run(COMMANDS[name], tmp_path, gds, PDK_ROOT=None)
    one_line(result, PROGRAMS[name], "PDK_ROOT is not set")


@pytest.mark.parametrize("name", COMMANDS)
def test_pdk_root_without_the_kit(name, tmp_path, gds):
    root = tmp_path / "nokit"
    root.mkdir()
    result = run(COMMANDS[name], tmp_path, gds, PDK_ROOT=str(root))
    one_line(result, PROGRAMS[name], f"no kit 'ihp-sg13g2' under PDK_ROOT ({root})")


# xschem netlists the schematic of a drawn cell; an optional description must not pass as refused
@pytest.mark.parametrize("name, words", [
    ("schematic", COMMANDS["schematic"]),
    ("build", ["snopix.cli", "build", "--out", "OUT", "cells/comparator.yaml"]),
    ("sweep", ["snopix.sweep", "--out", "OUT", "--optional", "cells/comparator.yaml"]),
    ("benchmark", ["snopix.benchmark", "cells/comparator.yaml"]),
])
def test_without_xschem(name, words, tmp_path, gds):
    tools = tmp_path / "tools"
    tools.mkdir()
    result = run(words, tmp_path, gds, PATH=str(tools))
    one_line(result, PROGRAMS[name], "xschem is not on PATH")
    assert not (tmp_path / "out" / "sweep.toml").exists()


@pytest.mark.parametrize("name, words, parts", [
    ("build", ["snopix.cli", "build", "--out", "OUT", "cells/schmitt.yaml", "cells/absent.yaml"],
     ["cells/absent.yaml: no such file"]),
    ("check", ["snopix.cli", "check", "GDS", "build/absent.gds"], ["build/absent.gds: no such file"]),
    ("check", ["snopix.cli", "check", "--cells", "absent", "GDS"], ["absent: no such folder"]),
    ("extract", ["snopix.cli", "extract", "build/absent.gds"], ["build/absent.gds: no such file"]),
    ("extract", ["snopix.cli", "extract", "GDS", "--magic", "absent.tech"],
     ["absent.tech: cannot read the Magic extraction file"]),
    ("cards", ["snopix.cards", "--out", "OUT/x.lib", "--source", "absent.lib"], ["absent.lib: cannot read"]),
    ("schematic", ["snopix.schematic", "--out", "OUT", "xschem/absent.sch"], ["xschem/absent.sch: no such schematic"]),
    ("sweep", ["snopix.sweep", "--out", "OUT", "--required", "cells/schmitt.yaml", "--optional", "absent.yaml"],
     ["absent.yaml: no such file"]),
    ("benchmark", ["snopix.benchmark", "cells/schmitt.yaml", "absent.yaml"], ["absent.yaml: no such file"]),
    ("datasheet", ["snopix.datasheet", "absent.yaml", "--commit", "abc1234", "--date", "2026-12-23",
                   "--out", "OUT/x.rst"], ["absent.yaml", "cannot be read"]),
    ("datasheet", COMMANDS["datasheet"] + ["--run", "absent"], ["absent/spec/values.csv", "No such file"]),
])
def test_missing_input(name, words, parts, tmp_path, gds):
    result = run(words, tmp_path, gds)
    one_line(result, PROGRAMS[name], *parts)
    assert not (tmp_path / "out").exists()
