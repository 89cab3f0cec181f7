import os
import subprocess
import sys
import tomllib
from pathlib import Path

from snopix import tech

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "benches" / "standin.py"
CARD = ROOT / "build" / "models" / "dantenna_no_breakdown.lib"
NETLIST = ROOT / "build" / "spice" / "photodiode.spice"
MODELS = tech.kit_root() / "libs.tech" / "ngspice" / "models"


def options():
    with open(ROOT / "signoff" / "pfm.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def header(diode_lines=1, temp=27):
    # the lines that signoff puts at the head of a command bench's deck
    lines = ["* tt",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ"]
    lines += [f".lib {MODELS}/cornerDIO.lib dio_tt"] * diode_lines
    lines += [f".include {MODELS}/sg13g2_bondpad.lib",
              f".option seed=1 {options()}",
              f".temp {temp}",
              ".param vdd=1.2"]
    return "\n".join(lines) + "\n"


def run(tmp_path, deck, header_text=None, arguments=(), drop=(), netlist=NETLIST):
    (tmp_path / "header.spice").write_text(header() if header_text is None else header_text)
    if deck is not None:
        (tmp_path / "deck.sp").write_text(deck)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    for name in drop:
        environment.pop(name)
    return subprocess.run([sys.executable, str(STANDIN), str(tmp_path / "deck.sp"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}
