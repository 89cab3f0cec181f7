"""Hand calculation of the photodiode capacitance from the kit's dantenna model, plus the wiring
capacitance of PD in the extracted netlist, held against the c_ff figure of the photodiode_cap
bench."""

import math
import os
import re
import sys
from pathlib import Path

from snopix import describe, tech

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "cells" / "photodiode.yaml"
MODELS = Path("libs.tech") / "ngspice" / "models" / "diodes.lib"
DEVICE = "dantenna"
REVERSE_V = 0.7
FIGURE = "c_ff"

# the kit's size expressions for which the area is w*l and the perimeter 2 (w + l), in um
AREA_EXPRESSION = "(l*w)/1p"
PERIMETER_EXPRESSION = "(l+w)/0.5u"

# ngspice spellings of the depletion parameters
ALIASES = {"cj": ("cj", "cj0", "cjo"), "m": ("m", "mj"), "vj": ("vj", "pb")}

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")
PARAMETER = re.compile(r"([a-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=']+)", re.IGNORECASE)
MODEL_LINE = re.compile(r"\.model\s+(\S+)\s+([a-z]\w*)\s*(.*)", re.IGNORECASE)


class InputError(Exception):
    """An input that is missing or cannot be read. The message names it."""


def spice_number(text, where="value"):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise InputError(f"{where}: '{text}' is not a number")
    value = float(match[1]) * SCALES.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the {what} {path} ({error.strerror or error})") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw.strip())[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"a continuation line opens the file: '{raw.strip()}'")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_parameters(text, where):
    values = {}
    for match in PARAMETER.finditer(text):
        key = match[1].lower()
        if key in values:
            raise InputError(f"{where}: {key} is given twice")
        values[key] = match[2]
    rest = PARAMETER.sub(" ", text).strip()
    if rest:
        raise InputError(f"{where}: cannot read '{rest}'")
    return values


def read_device(text, device=DEVICE):
    """The model card of each scale (dev_a, dev_p, dev_c) in the kit's subcircuit of the device,
    and its corner count."""
    found = inside = False
    parameters = None
    scales = {}
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == device:
            if found:
                raise InputError(f"the models hold two subcircuits named {device}")
            found = inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
        elif words[0] in (".param", ".params"):
            parameters = parse_parameters(line.split(None, 1)[1] if len(words) > 1 else "", f"{device} .params")
        elif words[0].startswith("d"):
            if len(words) < 4:
                raise InputError(f"{device}: cannot read the diode line '{line}'")
            model = words[3]
            settings = parse_parameters(" ".join(line.split()[4:]), f"{device} {words[0]}")
            if set(settings) != {"area"}:
                raise InputError(f"{device} {words[0]}: expected area= alone, not {', '.join(sorted(settings)) or 'nothing'}")
            scale = settings["area"].lower()
            if scale in scales:
                raise InputError(f"{device}: two diodes scale with {scale}")
            scales[scale] = model
        else:
            raise InputError(f"{device}: the hand calculation does not know the line '{line}'")
    if not found:
        raise InputError(f"the models hold no subcircuit named {device}")
    if inside:
        raise InputError(f"{device}: the subcircuit has no .ends")
    if parameters is None:
        raise InputError(f"{device}: no .params line")
    if set(scales) != {"dev_a", "dev_p", "dev_c"}:
        raise InputError(f"{device}: diodes scale with {', '.join(sorted(scales)) or 'nothing'}, not dev_a, dev_p and dev_c")

    for key, expected in (("dev_a", AREA_EXPRESSION), ("dev_p", PERIMETER_EXPRESSION)):
        given = re.sub(r"\s", "", parameters.get(key, "")).lower()
        if given != expected:
            raise InputError(f"{device}: {key} is '{parameters.get(key)}', where the hand calculation needs {expected}")
    if "dev_c" not in parameters:
        raise InputError(f"{device}: no dev_c")
    corners = spice_number(parameters["dev_c"], f"{device} dev_c")
    if corners < 0 or corners != int(corners):
        raise InputError(f"{device}: dev_c {parameters['dev_c']} is not a corner count")
    return scales, int(corners)


def read_cards(text, names):
    """The parameters, as written, of each named diode model card."""
    wanted = {name.lower() for name in names}
    cards = {}
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] != ".model" or len(words) < 2 or words[1] not in wanted:
            continue
        match = MODEL_LINE.fullmatch(line)
        if not match:
            raise InputError(f"cannot read the model line '{line}'")
        name = match[1].lower()
        if match[2].lower() != "d":
            raise InputError(f"model {name} is of type {match[2]}, not a diode")
        if name in cards:
            raise InputError(f"model {name} is defined twice")
        body = match[3].strip()
        if body.startswith("("):
            if not body.endswith(")"):
                raise InputError(f"model {name}: the parameter list is not closed")
            body = body[1:-1]
        cards[name] = parse_parameters(body, f"model {name}")
    missing = sorted(wanted - set(cards))
    if missing:
        raise InputError(f"no model card for {', '.join(missing)}")
    return cards


def parameter(card, name, model):
    given = [alias for alias in ALIASES[name] if alias in card]
    if not given:
        raise InputError(f"model {model}: no {name} ({' or '.join(ALIASES[name])})")
    if len(given) > 1:
        raise InputError(f"model {model}: {name} is given as {' and '.join(given)}")
    return spice_number(card[given[0]], f"model {model} {given[0]}")


def junction_capacitance(cj, size, grading, potential, reverse_v):
    return cj * size / (1 + reverse_v / potential) ** grading


def hand_capacitance(cards, scales, width, length, corners, reverse_v=REVERSE_V):
    """Depletion capacitance in F at the cards' own nominal temperature, from sizes in um."""
    sizes = {"dev_a": width * length, "dev_p": 2 * (width + length), "dev_c": corners}
    total = 0.0
    for scale, model in sorted(scales.items()):
        card = cards[model.lower()]
        cj = parameter(card, "cj", model)
        if cj == 0:
            continue
        grading = parameter(card, "m", model)
        potential = parameter(card, "vj", model)
        if potential <= 0:
            raise InputError(f"model {model}: vj {potential:g} is not a positive potential")
        total += junction_capacitance(cj, sizes[scale], grading, potential, reverse_v)
    return total


def diode_size(description):
    size = getattr(description, "sizes", {}).get("diode")
    if size is None:
        raise InputError(f"{description.source}: no diode size")
    return float(size[0]), float(size[1])


def bench_figure(log_path, name=FIGURE):
    text = read_text(log_path, "run log")
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not values:
        raise InputError(f"{log_path}: no {name} figure")
    if len(values) > 1:
        raise InputError(f"{log_path}: {name} is printed {len(values)} times")
    # ngspice prints plain numbers, so a scale suffix here is a garbled line
    try:
        value = float(values[0])
    except ValueError:
        raise InputError(f"{log_path}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{log_path}: {name} = {values[0]} is not a capacitance")
    return value


def wiring_capacitance(netlist_text, cell="photodiode", node="PD", ground="VSS"):
    """Sum of the extracted wiring capacitors between node and ground inside the cell. A capacitor
    from node to any other net has no place in the hand value, so it fails the comparison."""
    inside, found, total = False, False, 0.0
    for line in logical_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise InputError(f"cannot read the capacitor line '{line}'")
        nets = {words[1], words[2]}
        if node not in nets:
            continue
        if nets != {node, ground}:
            raise InputError(f"the capacitor {words[0]} joins {node} to {(nets - {node}).pop()}, not {ground}")
        total += spice_number(words[3], f"capacitor {words[0]}")
    if not found:
        raise InputError(f"the netlist holds no subcircuit {cell}")
    return total


def error_percent(bench, hand):
    if not hand > 0:
        raise InputError(f"the hand value {hand:g} is not a capacitance")
    return abs(bench - hand) / hand * 100


def main(description_path=DESCRIPTION):
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise InputError("SIGNOFF_DIR is not set")
        width, length = diode_size(describe.load(description_path))
        models = tech.kit_root() / MODELS
        text = read_text(models, "model file")
        scales, corners = read_device(text)
        cards = read_cards(text, scales.values())
        hand_ff = hand_capacitance(cards, scales, width, length, corners) * 1e15
        # the extracted wiring of PD adds to the junction
        wiring_ff = wiring_capacitance(read_text(Path(run_dir) / "cells.spice", "netlist")) * 1e15
        bench_ff = bench_figure(Path(run_dir) / "run.log")
        error = error_percent(bench_ff, hand_ff + wiring_ff)
    except (InputError, describe.DescriptionError, tech.TechError) as error:
        print(f"diode_cap: {error}", file=sys.stderr)
        return 1

    print(f"c_hand_ff = {hand_ff:.4f}")
    print(f"c_wiring_ff = {wiring_ff:.4f}")
    print(f"cap_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
