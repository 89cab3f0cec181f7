"""Cell descriptions: one YAML file a cell, or the same arguments to snopix.build()."""

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import tech

GUARD_RINGS = ("none", "ptap", "ntap", "double")
PIN_SIDES = ("left", "right", "top", "bottom")
COMMON_KEYS = ("cell", "kind", "pitch", "guard_ring", "pin_side")
DEVICE_KEYS = ("w", "l", "fingers")

# the devices of each kind: key -> device type, and keys that fill in others when absent
KINDS = {
    "photodiode": {
        "devices": {},
        "required": (),
        "defaults": {},
        "sizes": {"diode": "dantenna", "aperture": None},
        "rings": ("ptap", "double"),
        "ring": "ptap",
    },
    "tap_ring": {
        "devices": {},
        "required": (),
        "defaults": {},
        "sizes": {"inner": None},
        "rings": ("ptap", "ntap", "double"),
        "ring": None,
    },
    "schmitt": {
        "devices": {
            "nmos": "nmos",
            "pmos": "pmos",
            "nfeedback": "nmos",
            "pfeedback": "pmos",
            "nstarve": "nmos",
            "pstarve": "pmos",
            "starve": None,
        },
        "required": ("nmos", "pmos"),
        "defaults": {"nfeedback": "nmos", "pfeedback": "pmos", "nstarve": "starve", "pstarve": "starve"},
    },
    "starved_inverter": {
        "devices": {"nmos": "nmos", "pmos": "pmos", "starve": "pmos"},
        "required": ("nmos", "pmos", "starve"),
        "defaults": {"pstarve": "starve"},
    },
    "pair": {
        "devices": {},
        "required": (),
        "defaults": {},
        "matched": ("type", "device", "dummies"),
    },
    "mirror": {
        "devices": {},
        "required": (),
        "defaults": {},
        "matched": ("type", "unit", "ratios", "dummies"),
    },
    "comparator": {
        "devices": {"pair": "pmos", "load": "nmos", "tail": "pmos", "pullup": "pmos", "output": "nmos"},
        "required": ("pair", "load", "tail", "pullup", "output"),
        "defaults": {},
        "values": ("ratio", "schematic"),
    },
    "pfm_pixel": {
        "devices": {"reset": "nmos", "inverter_p": "pmos", "inverter_n": "nmos", "feedback_n": "nmos",
                    "pulldown": "nmos", "select": "nmos"},
        "required": ("reset", "inverter_p", "inverter_n", "feedback_n", "pulldown", "select"),
        "defaults": {},
        "sizes": {"diode": "dantenna", "aperture": None},
        "values": ("comparator", "schematic", "keep_out"),
    },
    "pfm_bias": {
        "devices": {"mirror": "pmos", "diode": "nmos", "vbp_decap": "pmos", "vbn_decap": "nmos"},
        "required": ("mirror", "diode", "vbp_decap", "vbn_decap"),
        "defaults": {},
        "values": ("ratio", "schematic"),
    },
}
MATCHED_TYPES = ("nmos", "pmos")
DUMMIES = ("device", "poly")


class DescriptionError(ValueError):
    """A refused description; the message names the file, the key and the reason."""

    def __init__(self, source, key, reason):
        super().__init__(f"{source}: {key}: {reason}")
        self.source = source
        self.key = key
        self.reason = reason


@dataclass
class Description:
    cell: str
    kind: str
    pitch: tuple
    guard_ring: str
    pin_side: str
    devices: dict
    source: str = "<call>"
    raw: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    matched: dict = field(default_factory=dict)

    @property
    def diode(self):
        return self.sizes["diode"]

    @property
    def aperture(self):
        return self.sizes["aperture"]

    @property
    def inner(self):
        return self.sizes["inner"]

    @property
    def pitch_nm(self):
        return tuple(int(round(value * 1000)) for value in self.pitch)


def load(path):
    path = Path(path)
    source = str(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DescriptionError(source, "(file)", f"cannot be read ({error.strerror or error})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise DescriptionError(source, "(file)", f"is not valid YAML{where}") from None
    if not isinstance(data, dict):
        raise DescriptionError(source, "(file)", "does not hold a mapping of keys")
    return check(data, source)


def from_arguments(kind, **arguments):
    data = dict(arguments)
    data["kind"] = kind
    data.setdefault("cell", kind)
    return check(data, "<call>")


def _number(source, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(source, key, f"must be a number in um, not {value!r}")
    return float(value)


def _on_grid(value, step):
    units = round(value / step)
    return abs(units * step - value) < 1e-9


def check_device(source, key, device_type, block):
    if not isinstance(block, dict):
        raise DescriptionError(source, key, "must be a mapping with w, l and fingers")
    for name in block:
        if name not in DEVICE_KEYS:
            raise DescriptionError(source, f"{key}.{name}", "is not a device key (w, l, fingers)")
    for name in ("w", "l"):
        if name not in block:
            raise DescriptionError(source, f"{key}.{name}", "is missing")
    width = _number(source, f"{key}.w", block["w"])
    length = _number(source, f"{key}.l", block["l"])
    kit_type = device_type or "nmos"
    minimum_width = tech.minimum_width(kit_type)
    minimum_length = tech.minimum_length(kit_type)
    if width < minimum_width - 1e-9:
        raise DescriptionError(source, f"{key}.w", f"{width:g} um is below the kit minimum of {minimum_width:g} um")
    if length < minimum_length - 1e-9:
        raise DescriptionError(source, f"{key}.l", f"{length:g} um is below the kit minimum of {minimum_length:g} um")
    for name, value in (("w", width), ("l", length)):
        if not _on_grid(value, tech.MANUFACTURING_GRID):
            raise DescriptionError(source, f"{key}.{name}", f"{value:g} um is not on the 5 nm grid")
    fingers = block.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DescriptionError(source, f"{key}.fingers", f"must be a whole number of at least 1, not {fingers!r}")
    return {"w": width, "l": length, "fingers": fingers}


def check(data, source):
    kind = data.get("kind")
    if kind is None:
        raise DescriptionError(source, "kind", "is missing")
    if kind not in KINDS:
        raise DescriptionError(source, "kind", f"'{kind}' is not a known kind ({', '.join(sorted(KINDS))})")
    spec = KINDS[kind]

    sizes_spec = spec.get("sizes", {})
    for key in data:
        if key not in COMMON_KEYS and key not in spec["devices"] and key not in sizes_spec \
                and key not in spec.get("matched", ()) and key not in spec.get("values", ()):
            raise DescriptionError(source, key, f"is not a key of a '{kind}' description")

    cell = data.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DescriptionError(source, "cell", f"must be a name of letters, digits and underscores, not {cell!r}")

    pitch = data.get("pitch")
    if pitch is None:
        raise DescriptionError(source, "pitch", "is missing")
    if not isinstance(pitch, (list, tuple)) or len(pitch) != 2:
        raise DescriptionError(source, "pitch", "must be a width and a height in um")
    pitch = tuple(_number(source, "pitch", value) for value in pitch)
    for value, step, axis in ((pitch[0], tech.GRID_X, "width"), (pitch[1], tech.GRID_Y, "height")):
        if value <= 0 or not _on_grid(value, step):
            raise DescriptionError(source, "pitch", f"the {axis} {value:g} um is not a multiple of the {step:g} um routing grid")

    guard_ring = data.get("guard_ring", spec.get("ring") or "none")
    if guard_ring not in GUARD_RINGS:
        raise DescriptionError(source, "guard_ring", f"{guard_ring!r} is not one of {', '.join(GUARD_RINGS)}")
    allowed = spec.get("rings")
    if allowed and guard_ring not in allowed:
        raise DescriptionError(source, "guard_ring", f"a '{kind}' needs one of {', '.join(allowed)}, not {guard_ring!r}")
    pin_side = data.get("pin_side", "left")
    if pin_side not in PIN_SIDES:
        raise DescriptionError(source, "pin_side", f"{pin_side!r} is not one of {', '.join(PIN_SIDES)}")

    devices = {}
    for key, device_type in spec["devices"].items():
        if key in data:
            devices[key] = check_device(source, key, device_type, data[key])
    for key in spec["required"]:
        if key not in devices:
            raise DescriptionError(source, key, "is missing")
    for key, fallback in spec["defaults"].items():
        if key not in devices:
            if fallback not in devices:
                raise DescriptionError(source, key, f"is missing, and so is {fallback}")
            devices[key] = dict(devices[fallback])
    devices.pop("starve", None)
    # a shared starving size must suit both device types
    for key in ("nstarve", "pstarve"):
        if key in devices:
            check_device(source, key, "nmos" if key == "nstarve" else "pmos", devices[key])

    sizes = {}
    for key, minimum_of in sizes_spec.items():
        if key not in data:
            raise DescriptionError(source, key, "is missing")
        sizes[key] = check_size(source, key, data[key], minimum_of)
    if "aperture" in sizes:
        check_aperture(source, sizes["aperture"])

    matched = {}
    if "matched" in spec:
        devices, matched = check_matched(source, kind, data, guard_ring)
    if "values" in spec:
        matched = check_pixel_values(source, data) if kind == "pfm_pixel" else check_values(source, data)

    return Description(cell, kind, pitch, guard_ring, pin_side, devices, source, dict(data), sizes, matched)


def check_matched(source, kind, data, guard_ring):
    """Device type and sizes of a matched pair or a mirror; returns the devices and the
    type with the unit counts of each device, reference first."""
    device_type = data.get("type")
    if device_type is None:
        raise DescriptionError(source, "type", "is missing")
    if device_type not in MATCHED_TYPES:
        raise DescriptionError(source, "type", f"{device_type!r} is not one of {', '.join(MATCHED_TYPES)}")
    # DRC joins wells only through metal and devices, and no device here runs from VDD to VSS
    if device_type == "pmos" and guard_ring == "ptap":
        raise DescriptionError(source, "guard_ring", f"a PMOS '{kind}' inside a lone p-tap ring keeps its n-well "
                               "under NW.b1 (1.8 um) from the next cell's well, which DRC takes as another net; "
                               "use ntap or double")

    dummies = data.get("dummies", "device")
    if dummies not in DUMMIES:
        raise DescriptionError(source, "dummies", f"{dummies!r} is not one of {', '.join(DUMMIES)}")

    if kind == "pair":
        if "device" not in data:
            raise DescriptionError(source, "device", "is missing")
        device = check_device(source, "device", device_type, data["device"])
        return {"device": device}, {"type": device_type, "units": [device["fingers"]] * 2, "dummies": dummies}

    if "unit" not in data:
        raise DescriptionError(source, "unit", "is missing")
    if isinstance(data["unit"], dict) and "fingers" in data["unit"]:
        raise DescriptionError(source, "unit.fingers", "is set by the ratios, one finger a unit")
    unit = check_device(source, "unit", device_type, data["unit"])
    ratios = data.get("ratios")
    if ratios is None:
        raise DescriptionError(source, "ratios", "is missing")
    if not isinstance(ratios, list) or len(ratios) < 2:
        raise DescriptionError(source, "ratios", "must list the reference and at least one output")
    units = []
    for index, ratio in enumerate(ratios):
        key = f"ratios[{index}]"
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
            raise DescriptionError(source, key, f"must be a whole number of unit fingers, not {ratio!r}")
        if ratio != int(ratio):
            raise DescriptionError(source, key, f"{ratio:g} is not an integer; every device is made of whole unit fingers")
        if ratio < 1:
            raise DescriptionError(source, key, f"{int(ratio)} unit fingers leave the device out; give at least 1")
        units.append(int(ratio))
    # a strip with shared drains gives a lone finger only at its two ends
    odd = [index for index, count in enumerate(units) if count % 2]
    if len(odd) > 2:
        listed = ":".join(str(count) for count in units)
        raise DescriptionError(source, "ratios", f"{listed} gives {len(odd)} devices an odd finger count, and the "
                               "interdigitated strip can hold only two; make all but two of them even")
    return {"unit": unit}, {"type": device_type, "units": units, "dummies": dummies}


def check_schematic(source, data):
    schematic = data.get("schematic")
    if schematic is None:
        raise DescriptionError(source, "schematic", "is missing")
    if not isinstance(schematic, str) or not schematic.endswith(".sch"):
        raise DescriptionError(source, "schematic", f"must name an xschem schematic (.sch), not {schematic!r}")
    return schematic


def check_values(source, data):
    """The ratio of a drawn cell (the comparator's cross-coupled fingers for each diode finger,
    the bias cell's mirror) and the schematic that its layout is compared with."""
    ratio = data.get("ratio")
    if ratio is None:
        raise DescriptionError(source, "ratio", "is missing")
    what = "cross-coupled fingers" if data.get("kind") == "comparator" else "mirror units"
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise DescriptionError(source, "ratio", f"must be a whole number of {what}, not {ratio!r}")
    return {"ratio": ratio, "schematic": check_schematic(source, data)}


def check_pixel_values(source, data):
    """The pixel's schematic, the comparator description that it places, and the margin of the
    light-path keep-out around the aperture."""
    schematic = check_schematic(source, data)
    inner = data.get("comparator")
    if inner is None:
        raise DescriptionError(source, "comparator", "is missing")
    if not isinstance(inner, str) or not inner.endswith(".yaml"):
        raise DescriptionError(source, "comparator", f"must name a comparator description (.yaml), not {inner!r}")
    if "keep_out" not in data:
        raise DescriptionError(source, "keep_out", "is missing")
    margin = _number(source, "keep_out", data["keep_out"])
    if margin < 0:
        raise DescriptionError(source, "keep_out", f"{margin:g} um is not a margin")
    if not _on_grid(margin, tech.MANUFACTURING_GRID):
        raise DescriptionError(source, "keep_out", f"{margin:g} um is not on the 5 nm grid")
    return {"schematic": schematic, "comparator": inner, "keep_out": margin}


def check_size(source, key, value, minimum_of=None):
    """A rectangle's size, as {w, l} or [w, l] in um, on the 5 nm grid and above the kit's
    minimum for the named device."""
    if isinstance(value, dict):
        for name in value:
            if name not in ("w", "l"):
                raise DescriptionError(source, f"{key}.{name}", "is not a size key (w, l)")
        if "w" not in value or "l" not in value:
            raise DescriptionError(source, key, "must give w and l")
        pair = (value["w"], value["l"])
    elif isinstance(value, (list, tuple)) and len(value) == 2:
        pair = tuple(value)
    else:
        raise DescriptionError(source, key, "must be a width and a length in um")
    width, length = (_number(source, key, item) for item in pair)
    for item in (width, length):
        if item <= 0:
            raise DescriptionError(source, key, f"{item:g} um is not a positive size")
        if not _on_grid(item, tech.MANUFACTURING_GRID):
            raise DescriptionError(source, key, f"{item:g} um is not on the 5 nm grid")
    if minimum_of:
        for item, limit in ((width, f"{minimum_of}_minW"), (length, f"{minimum_of}_minL")):
            minimum = tech.size(limit)
            if item < minimum - 1e-9:
                raise DescriptionError(source, key, f"{item:g} um is below the kit minimum of {minimum:g} um")
    return (width, length)


def check_aperture(source, aperture):
    """The aperture is a hole in the Metal5 shield, so each of its sides is a Metal5 space."""
    space = tech.rule("Mn_b")
    for item in aperture:
        if item < space - 1e-9:
            raise DescriptionError(source, "aperture", f"{item:g} um is below M5.b, the Metal5 space of "
                                   f"{space:g} um across the shield's aperture")
