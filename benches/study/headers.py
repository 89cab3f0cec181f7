"""The header that signoff puts at the head of a command bench's deck, for study runs outside it."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def header(process, temp, vdd=1.2, seed=1, mismatch=False, title=None, more_options=""):
    with open(ROOT / "signoff" / "pfm.toml", "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    if more_options:
        options = f"{options} {more_options}"
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f"* {title or f'{process} {temp} C {vdd} V'}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_typ{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_typ{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed} {options}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"
