"""Datasheets of the primitives, written from a description and the values of a sign-off run."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

from . import describe, tech

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

SUMMARY = {
    "schmitt": (
        "The cell is an inverting Schmitt trigger whose pull-up and pull-down stacks are fed through "
        "starving devices (MPS on VBP, MNS on VBN), so that its crowbar current cannot exceed the "
        "starving current while the input ramps slowly. Feedback devices MN3 and MP3 lift the internal "
        "nodes of the stacks and set the hysteresis. In the pixel it is X1, driven by the source "
        "follower on PF, with its output on S."
    ),
    "photodiode": (
        "The cell holds the photodiode D1, the PDK's dantenna, under a Metal5 shield tied to VSS with "
        "one aperture centred over the diode. The diode's contacts run along its left edge, outside "
        "the aperture, and the PDK's no-fill layers keep metal fill out of the light path. A p-tap "
        "ring at the boundary ties the substrate, which is the diode's anode, to VSS."
    ),
    "comparator": (
        "The cell is the pixel's comparator X1. A PMOS pair MI and MR in the VDD well, fed by the tail "
        "MT from VBP, drives NMOS diode loads MDA and MDB, and cross-coupled NMOS MXA and MXB of three "
        "times their width give the latch its hysteresis. MO turns A into the output against the "
        "starved pull-up MS. IN falls past V- (VTH less the offset) to pull OUT low, and must rise past "
        "V+ to release it. In the pixel IN is PD, REF is VTH and OUT is REL."
    ),
    "pfm_pixel": (
        "The cell is the pulse-frequency-modulation pixel. The photocurrent discharges D1 from VR until PD "
        "falls to V-, where the comparator X1 flips, REL falls, X3 raises RST and the NMOS pair "
        "M1A and M1B resets PD to VR. X1 releases at V+, and the starved pull-up MS sets the width of "
        "the reset. While RST is high, M2 pulls COL low through the row select M3. The rate is about "
        "4 kHz at 20 pA and scales with the photocurrent."
    ),
    "starved_inverter": (
        "The cell is an inverter whose pull-up runs through a starving device (MPS on VBP). Its rising "
        "edge is slow and sets the reset time of the pixel, its falling edge is fast. In the pixel it "
        "is X2, with its input on S and its output on RSTB, the gate of the reset switch M1."
    ),
}

PORTS = {
    "schmitt": [
        ("IN", "input", "trigger input (PF in the pixel)"),
        ("OUT", "output", "inverted output (S in the pixel)"),
        ("VBN", "input", "gate of the NMOS starving device"),
        ("VBP", "input", "gate of the PMOS starving device"),
        ("VDD", "supply", "1.2 V"),
        ("VSS", "supply", "ground and substrate"),
    ],
    "photodiode": [
        ("PD", "inout", "cathode of D1"),
        ("VSS", "supply", "anode of D1 (the substrate), ring and shield"),
    ],
    "comparator": [
        ("IN", "input", "compared input (PD in the pixel)"),
        ("REF", "input", "threshold (VTH in the pixel)"),
        ("OUT", "output", "low while IN is below the threshold (REL in the pixel)"),
        ("VBP", "input", "gate of the tail MT and of the pull-up MS"),
        ("VDD", "supply", "1.2 V"),
        ("VSS", "supply", "ground and substrate"),
    ],
    "pfm_pixel": [
        ("PD", "inout", "cathode of D1, the integrating node"),
        ("VR", "input", "reset level, 0.6 V at 1.2 V"),
        ("VTH", "input", "comparator threshold, 0.3 V at 1.2 V"),
        ("VBP", "input", "bias from pfm_bias"),
        ("ROW", "input", "row select, active high"),
        ("COL", "output", "open drain, pulled up in the column, low during a reset"),
        ("VDD", "supply", "1.2 V"),
        ("VSS", "supply", "ground, substrate and shield"),
    ],
    "starved_inverter": [
        ("IN", "input", "inverter input (S in the pixel)"),
        ("OUT", "output", "output with a starved rising edge (RSTB in the pixel)"),
        ("VBP", "input", "gate of the PMOS starving device"),
        ("VDD", "supply", "1.2 V"),
        ("VSS", "supply", "ground and substrate"),
    ],
}

LIMITATIONS = {
    "pfm_pixel": (
        "Rows without the suffix ``_standin`` are simulated on the PDK's dantenna card, which ngspice 45 "
        "evaluates with an area-independent dark current of tens to hundreds of pA, so ``f_20pa`` and "
        "``linear_range`` miss there and stay open as ``tool:`` rows. The ``_standin`` rows run the same "
        "benches on the card without its breakdown branch. Rows of the comparator alone are in its "
        "own datasheet.\n\n"
        "D1 is silicided over its whole area, as the PDK's dantenna PCell draws it, because a salicide "
        "block would not be read as a dantenna. The PDK's Magic CIF input rules, which the sign-off's "
        "extraction uses, derive the layer ``schottkyarea`` from Recog.diode and SalBlock, and the PDK's "
        "KLayout LVS deck takes SalBlock out of the diode marker (``antenna_d_mk = "
        "recog_diode.not(antenna_d_exc)``, where ``antenna_d_exc`` holds ``salblock_drw``). In either "
        "reading only the silicided strip along D1's contacts, about 12 % of its area, would remain a "
        "dantenna. The silicide keeps part of the light from the junction. The benches drive PD with a "
        "current source, so no figure here includes that loss."
    ),
    "schmitt": (
        "With the source follower of the planned pixel in front, v_low lies below the lowest level "
        "that PF reaches, so the pixel would have no V- at PD. The figures are given in the report "
        "on the sizing of X1 and X2 (section Limitations), and the pixel's front end is to be "
        "redesigned before the pixel is drawn."
    ),
    "photodiode": (
        "The leakage rows are simulated on two cards. ``photodiode_leak`` uses the PDK's dantenna card, "
        "which ngspice 45 evaluates with its breakdown current taken unscaled by area, so D1 draws tens "
        "to hundreds of pA at any reverse bias beyond about 0.1 V, whatever its size. That row is "
        "printed as a stretch row. ``photodiode_leak_standin`` uses a copy of the card without the "
        "breakdown parameters of darea, written by ``make`` from the PDK's file, and is bound at 0.1 pA. "
        "On that card the figure at 27 C and below is mostly the simulator's gmin of 1e-15 S across each "
        "of the three diodes of the dantenna, and the junction's own current is a few aA at 27 C and a "
        "few fA at 85 C. The fA level of D1's own leakage therefore holds on the derived card only."
    ),
}

# figures without a limit that the datasheet also shows: bench, figure, unit
FIGURES = {
    "schmitt": [("schmitt_levels", "v_low", "V", "run.log"), ("schmitt_levels", "v_high", "V", "run.log")],
    "starved_inverter": [],
    "comparator": [("comparator_dc", "v_low", "V", "run.log"), ("comparator_dc", "v_high", "V", "run.log")],
    "pfm_pixel": [("pixel_sweep", "range_db", "dB", "post.log")],
    "photodiode": [("photodiode_cap", "c_hand_ff", "fF", "post.log"),
                   ("photodiode_cap", "c_wiring_ff", "fF", "post.log"),
                   ("photodiode_leak", "ileak_03_pa", "pA", "run.log"),
                   ("photodiode_leak", "ileak_10_pa", "pA", "run.log"),
                   ("photodiode_leak_standin", "ileak_03_pa", "pA", "run.log"),
                   ("photodiode_leak_standin", "ileak_10_pa", "pA", "run.log")],
}

DEVICE_NAMES = {
    "nmos": "input NMOS",
    "pmos": "input PMOS",
    "nfeedback": "feedback NMOS (MN3)",
    "pfeedback": "feedback PMOS (MP3)",
    "nstarve": "starving NMOS (MNS)",
    "pstarve": "starving PMOS (MPS)",
    "pair": "pair MI and MR",
    "load": "load unit (MDA, MDB, each finger of MXA, MXB)",
    "tail": "tail MT",
    "pullup": "pull-up MS",
    "output": "output NMOS MO",
    "reset": "reset pair M1A and M1B, each",
    "inverter_p": "X3 PMOS MP3",
    "inverter_n": "X3 NMOS stack MN3 and MN4, each",
    "feedback_n": "X3 feedback NMOS MN5",
    "pulldown": "column pull-down M2",
    "select": "row select M3",
}

# benches whose rows belong to a cell although the locked rows name no cell
BENCHES = {
    "pfm_pixel": ("pixel_rate", "pixel_rate_standin", "pixel_supply", "pixel_sweep", "pixel_sweep_standin",
                  "pixel_dark", "pixel_dark_standin", "pd_leak"),
}

# kinds drawn without a 2x2 tile
UNTILED = ("comparator",)


class DatasheetError(RuntimeError):
    pass


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def read_values(path, rows, corners_of=None, optional=()):
    """Values of the named rows at each corner; every row must hold each of its corners
    (every corner unless corners_of names fewer), except the optional rows, which a datasheet
    prints as 'no value' where the run gave none."""
    corners_of = corners_of or {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise DatasheetError(f"{path} has no row, where and value columns")
    values = {}
    for record in records:
        if record["row"] in rows:
            # a row run at one other supply is listed under its corner ("tt vdd=0.6" as tt)
            # a mismatch row's place reads "tt, sigma/mean of 40 samples", a layout row's has no corner
            place = record["where"].split(",")[0].split()
            corner = place[0] if len(place) == 1 or place[1].startswith("vdd=") else "layout"
            key = (record["row"], corner)
            if key in values:
                raise DatasheetError(f"{path} holds two values of {record['row']} at {key[1]}")
            try:
                values[key] = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: '{record['value']}' of {record['row']} is not a number") from None
    for row in rows:
        if row in optional or (row, "layout") in values:
            continue
        for corner in corners_of.get(row, CORNERS):
            if (row, corner) not in values:
                raise DatasheetError(f"{path} holds no value of {row} at {corner}")
    return values


def read_figures(run_folder, figures, optional=False):
    """Printed bench figures at each corner, from the run logs of a sign-off run. With optional,
    a log that prints no figure leaves its corner out, and the datasheet says 'no figure'."""
    values = {}
    for bench, name, _, log_name in figures:
        for corner in CORNERS:
            log = run_folder / "spec" / bench / corner / log_name
            try:
                text = log.read_text()
            except OSError:
                raise DatasheetError(f"cannot read {log}") from None
            match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
            if not match and optional:
                continue
            if not match:
                raise DatasheetError(f"{log} prints no {name}")
            try:
                values[(f"{bench}.{name}", corner)] = float(match.group(1))
            except ValueError:
                raise DatasheetError(f"{log}: '{match.group(1)}' of {name} is not a number") from None
    return values


def render(description, rows, values, run):
    kind = description.kind
    lines = [description.cell, "=" * len(description.cell), "", SUMMARY[kind], ""]

    lines += ["Ports", "-----", "", table(["Port", "Direction", "Meaning"], PORTS[kind]), ""]

    if description.devices:
        sizes = [(DEVICE_NAMES.get(key, key), f"{device['w']:g}", f"{device['l']:g}", device["fingers"])
                 for key, device in description.devices.items()]
        lines += ["Devices", "-------", "", "Widths are given for one finger, in um.", "",
                  table(["Device", "W", "L", "Fingers"], sizes), ""]
    if description.sizes:
        shapes = [(key, f"{size[0]:g}", f"{size[1]:g}") for key, size in description.sizes.items()]
        lines += ["Sizes", "-----", "", "Sizes are given in um.", "", table(["Shape", "W", "L"], shapes), ""]
    width, height = description.pitch
    area = f"The cell is {width:g} um x {height:g} um ({width * height:.2f} um2)."
    if kind in UNTILED:
        lines += [area, ""]
    else:
        lines += [f"{area} Its 2x2 tile ``{description.cell}_2x2`` abuts four cells with the upper row mirrored.", ""]

    measured = []
    for row in rows:
        limit = []
        if row.get("min") is not None:
            limit.append(f">= {row['min']:g}")
        if row.get("max") is not None:
            limit.append(f"<= {row['max']:g}")
        if (row["name"], "layout") in values:
            cells = [f"{values[(row['name'], 'layout')]:.5g}"] + ["same"] * (len(CORNERS) - 1)
        else:
            cells = [f"{values[(row['name'], corner)]:.4g}" if (row["name"], corner) in values
                     else ("no value" if corner in row.get("corners", CORNERS) else "not run")
                     for corner in CORNERS]
        bound = " and ".join(limit) or "none"
        if row.get("stretch"):
            bound += " (stretch)"
        if row.get("at"):
            bound += " at " + ", ".join(f"{name} {value}" for name, value in row["at"].items())
        measured.append([row["name"], row.get("unit", "")] + cells + [bound])
    for bench, name, unit, _ in FIGURES[kind]:
        cells = [f"{values[(f'{bench}.{name}', corner)]:.4g}" if (f"{bench}.{name}", corner) in values
                 else "no figure" for corner in CORNERS]
        measured.append([f"{bench}.{name}", unit] + cells + ["none"])
    lines += ["Measured", "--------", "",
              f"Figures on the extracted layout, from ``{run['command']}`` (signoff {run['version']}), "
              f"verdict {run['verdict']}, at commit {run['commit']} on {run['date']}.", "",
              table(["Row", "Unit"] + CORNERS + ["Limit"], measured), ""]
    if description.matched.get("ratio"):
        lines += [f"Each load diode has {description.matched['ratio']} cross-coupled fingers of its unit size.", ""]
    if kind in LIMITATIONS:
        lines += ["Limitations", "-----------", "", LIMITATIONS[kind], ""]
    lines += [".. generated by python -m snopix.datasheet from the description and the run's values; "
              "edit the generator, not this file", ""]
    return "\n".join(lines)


def read_config(config):
    """The [[spec]] rows of a configuration and of the files it includes, and its bench names."""
    import tomllib
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {config}: {error}") from None
    specs, benches = list(data.get("spec", [])), {bench["name"] for bench in data.get("bench", [])}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        more, names = read_config(Path(path))
        specs += more
        benches |= names
    return specs, benches


def rows_of(config, cell):
    specs, benches = read_config(config)
    own = BENCHES.get(cell, ())
    rows = [row for row in specs if row.get("cell") == cell
            or (row.get("cell") is None and (row["figure"].split(".")[0] in own
                                             or row["figure"] == f"{cell}.area_um2"))]
    missing = [row["name"] for row in rows if row["figure"].split(".")[0] not in benches | {cell}]
    if missing:
        raise DatasheetError(f"{config} runs no bench for the rows {', '.join(missing)}")
    if not rows:
        raise DatasheetError(f"{config} has no [[spec]] row for the cell {cell}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snopix.datasheet")
    parser.add_argument("description", type=Path)
    parser.add_argument("--config", type=Path, default=Path("signoff/pfm.toml"))
    parser.add_argument("--run", type=Path, default=Path("build/signoff/pfm"))
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        description = describe.load(arguments.description)
        rows = rows_of(arguments.config, description.cell)
        # a row that the run could not measure at some corner is printed as 'no value' there
        optional = [row["name"] for row in rows if description.cell in BENCHES]
        values = read_values(arguments.run / "spec" / "values.csv", [row["name"] for row in rows],
                             {row["name"]: row["corners"] for row in rows if "corners" in row}, optional)
        values.update(read_figures(arguments.run, FIGURES[description.kind], optional=description.cell in BENCHES))
        report = json.loads((arguments.run / "report.json").read_text())
    except (DatasheetError, describe.DescriptionError, tech.TechError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    run = {
        "command": f"signoff run {arguments.config}",
        "version": report.get("version", "?"),
        "verdict": report.get("verdict", "?"),
        "commit": arguments.commit,
        "date": arguments.date,
    }
    arguments.out.write_text(render(description, rows, values, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
