"""Layer numbers and design rules of IHP SG13G2, read from the kit at run time."""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001

# routing grid of the library, the digital flow's track pitch
GRID_X = 0.48
GRID_Y = 0.42
MANUFACTURING_GRID = 0.005


class TechError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise TechError(f"no kit '{kit}' under PDK_ROOT ({root})")
    return path


def klayout_tech(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def layers(kit=KIT):
    """Map 'Name.purpose' to (layer, datatype) from the kit's KLayout layer properties."""
    return _layers(klayout_tech(kit) / "tech" / "sg13g2.lyp")


@lru_cache(maxsize=None)
def _layers(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise TechError(f"cannot read the layer properties {path}: {error}") from error
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            table[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in table or "Metal1.drawing" not in table:
        raise TechError(f"the layer properties {path} hold no Activ or Metal1 layer")
    return table


def layer(name, kit=KIT):
    """(layer, datatype) of 'Metal1' (drawing) or 'Metal1.pin'."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers(kit)[key]
    except KeyError:
        raise TechError(f"the kit has no layer '{key}'") from None


def rules(kit=KIT):
    return _rules(klayout_tech(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")


@lru_cache(maxsize=None)
def _rules(path):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TechError(f"cannot read the rule values {path}: {error}") from error
    try:
        return dict(data["techParams"])
    except (KeyError, TypeError):
        raise TechError(f"{path} has no techParams") from None


def rule(name, kit=KIT):
    """A rule value in um, such as rule('Cnt_a') for the contact size."""
    try:
        return float(rules(kit)[name])
    except KeyError:
        raise TechError(f"the kit has no rule '{name}'") from None


def nm(value_um):
    """um to database units, refusing values off the 1 nm database grid."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > 1e-9:
        raise TechError(f"{value_um} um is not on the database grid")
    return units


def _size(text):
    match = re.fullmatch(r"\s*([0-9.]+)\s*u\s*", str(text))
    if not match:
        raise TechError(f"cannot read the size '{text}'")
    return float(match.group(1))


def size(name, kit=KIT):
    """A size of the kit's device parameters, such as size('dantenna_minW'), in um."""
    try:
        return _size(rules(kit)[name])
    except KeyError:
        raise TechError(f"the kit has no size '{name}'") from None


def minimum_width(device):
    """Minimum drawn width of 'nmos' or 'pmos' (the LV devices), in um."""
    try:
        return _size(rules()[f"{device}_minW"])
    except KeyError:
        raise TechError(f"the kit gives no minimum width for '{device}'") from None


def minimum_length(device):
    try:
        return _size(rules()[f"{device}_minL"])
    except KeyError:
        raise TechError(f"the kit gives no minimum length for '{device}'") from None
