"""SPICE subcircuits of the project's xschem schematics, netlisted by xschem without a display."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import missing, tech

ROOT = Path(__file__).resolve().parent.parent
PROJECT_RCFILE = ROOT / "xschem" / "xschemrc"

PORTS = {
    "comparator": ["IN", "REF", "OUT", "VBP", "VDD", "VSS"],
    "pfm_pixel": ["PD", "VR", "VTH", "VBP", "ROW", "COL", "VDD", "VSS"],
    "pfm_bias": ["VBP", "VBN", "VDD", "VSS"],
}

# what xschem and the kit's xschemrc print on every start
STARTUP = re.compile(r"^(Using run time directory |Sourcing .* init file$|MODELS_NGSPICE: |MODELS_XYCE: )")

# the rules that frame each schematic's messages of the electrical rule check
SEPARATOR = re.compile(r"^-{5,}")

PATH_COMMENT = re.compile(r"^\*+\s*(sch_path|sym_path):")
ABSOLUTE_PATH = re.compile(r"(?<![\w.~-])/[\w.+-]+/")
FORBIDDEN = re.compile(r"^\.(end|control|endc|lib|include|inc|model|options?|temp)\b", re.IGNORECASE)


class SchematicError(Exception):
    """A schematic that gives no usable netlist. The message names the file and the reason."""


def display_name(path):
    resolved = path.resolve()
    try:
        return resolved.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return f"{resolved.parent.name}/{resolved.name}"


def rcfile_for(path):
    beside = path.resolve().parent / "xschemrc"
    return beside if beside.is_file() else PROJECT_RCFILE


def xschem_environment(home):
    environment = dict(os.environ, HOME=str(home), PWD=str(home), PDK=tech.KIT)

    # the kit's xschemrc appends this folder to the symbol path, which would make the netlist
    # depend on the caller's environment
    environment.pop("XSCHEM_USER_LIBRARY_PATH", None)
    return environment


def run_xschem(path, cell, folder):
    rcfile = rcfile_for(path)
    if not rcfile.is_file():
        raise SchematicError(f"{path}: no xschemrc beside it and none at {PROJECT_RCFILE}")

    # xschem writes its recent files and selection into ~/.xschem, which parallel runs would share,
    # so each run gets a HOME of its own, which also covers an empty HOME
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    out = folder / "netlist"
    out.mkdir()

    # undo in memory, so that no undo folder is made under /tmp
    settings = "set undo_type memory; set top_is_subckt 1"
    command = ["xschem", "-x", "-q", "-r", "-n", "-s", "--rcfile", str(rcfile), "--tcl", settings,
               "-o", str(out), "-N", f"{cell}.spice", str(path.resolve())]
    try:
        result = subprocess.run(command, cwd=home, env=xschem_environment(home), stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise SchematicError(f"{path}: cannot run xschem ({error.strerror or error})") from None

    # xschem exits 0 after a missing symbol or a malformed file, so anything it says beyond its
    # start-up lines counts as an error
    said = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines()]
    said = [line for line in said if line and not STARTUP.match(line) and not SEPARATOR.match(line)]
    if result.returncode != 0:
        detail = f": {'; '.join(said[:5])}" if said else ""
        raise SchematicError(f"{path}: xschem exited with {result.returncode}{detail}")
    if said:
        raise SchematicError(f"{path}: xschem says {'; '.join(said[:5])}")

    netlist = out / f"{cell}.spice"
    if not netlist.is_file():
        raise SchematicError(f"{path}: xschem wrote no netlist")
    return netlist.read_text(errors="replace")


def clean(text, path):
    kept = []
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("*"):
            if PATH_COMMENT.match(line) or ABSOLUTE_PATH.search(line):
                continue
        elif ABSOLUTE_PATH.search(line):
            raise SchematicError(f"{path}: the netlist line '{line}' holds an absolute path")
        if not line and (not kept or not kept[-1]):
            continue
        kept.append(line)
    while kept and not kept[-1]:
        kept.pop()
    return kept


def statements(lines):
    joined = []
    for line in lines:
        code = line.strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+") and joined:
            joined[-1] += " " + code[1:].strip()
        else:
            joined.append(code)
    return joined


def instance(words):
    """Nodes and subcircuit of an X line, whose parameters are the words with '='."""
    names = [index for index, word in enumerate(words) if "=" not in word]
    last = names[-1]
    return words[1:last], words[last]


def port_order(cell):
    """The ports of a drawn cell, and of a variant of it named after it (pfm_pixel_double_pd)."""
    if cell in PORTS:
        return PORTS[cell]
    for name in sorted(PORTS, key=len, reverse=True):
        if cell.startswith(name + "_"):
            return PORTS[name]
    return None


def check(lines, cell, path):
    if port_order(cell) is None:
        raise SchematicError(f"{path}: no port order is known for a cell '{cell}'")

    defined, instances, current = {}, [], None
    for code in statements(lines):
        words = code.split()
        keyword = words[0].lower()
        if FORBIDDEN.match(code):
            raise SchematicError(f"{path}: the netlist holds '{code}', which belongs in a testbench")
        if keyword == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{path}: a .subckt line without a name")
            if current is not None:
                raise SchematicError(f"{path}: .subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            if current in defined:
                raise SchematicError(f"{path}: .subckt {current} is given twice")
            defined[current] = ([word for word in words[2:] if "=" not in word], set())
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{path}: .ends outside a .subckt")
            current = None
        elif current is None:
            raise SchematicError(f"{path}: '{code}' lies outside a .subckt")
        else:
            names = defined[current][1]
            if words[0] in names:
                raise SchematicError(f"{path}: two instances named {words[0]} in .subckt {current}")
            names.add(words[0])
            if keyword.startswith("x") and len(words) > 1:
                nodes, subcircuit = instance(words)
                instances.append((current, words[0], nodes, subcircuit, words))
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current} has no .ends")

    expected = [cell] + sorted({subcircuit for *_, subcircuit, _ in instances if subcircuit in PORTS})
    for name in expected:
        if name not in defined:
            raise SchematicError(f"{path}: the netlist has no .subckt {name}")
        ports = defined[name][0]
        if ports != port_order(name):
            raise SchematicError(f"{path}: .subckt {name} has the ports {' '.join(ports)}, "
                                 f"not {' '.join(port_order(name))}")

    for parent, name, nodes, subcircuit, words in instances:
        if subcircuit not in PORTS:
            continue
        if len(nodes) != len(PORTS[subcircuit]):
            raise SchematicError(f"{path}: {name} in .subckt {parent} connects {len(nodes)} nodes "
                                 f"to the {len(PORTS[subcircuit])} ports of {subcircuit}")
        # ngspice can drop an m= on a subcircuit silently, so the instance is repeated instead
        if any(word.lower().startswith("m=") for word in words):
            raise SchematicError(f"{path}: {name} in .subckt {parent} has an m= on {subcircuit}")


def netlist(path, folder):
    path = Path(path)
    cell = path.stem
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    # a missing tool is no fault of the schematic, so it is not a refusal
    missing.tool("xschem")

    lines = clean(run_xschem(path, cell, folder), path)
    check(lines, cell, path)
    title = (f"* generated by python -m snopix.schematic from {display_name(path)}; "
             f"edit the schematic, not this file")
    return cell, "\n".join([title] + lines) + "\n"


def write_output(path, text):
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise SchematicError(f"{path}: cannot write ({error.strerror or error})") from None


@missing.one_line("snopix.schematic")
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snopix.schematic")
    parser.add_argument("--out", type=Path, required=True, help="folder of the netlists")
    parser.add_argument("schematics", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    missing.kit()
    missing.tool("xschem")

    failed = 0
    for path in arguments.schematics:
        try:
            with tempfile.TemporaryDirectory(prefix="snopix-schematic-") as folder:
                cell, text = netlist(path, Path(folder))
            write_output(arguments.out / f"{cell}.spice", text)
        except SchematicError as error:
            print(f"snopix.schematic: {error}", file=sys.stderr)
            # a failed cell leaves no netlist of an earlier run behind
            (arguments.out / f"{path.stem}.spice").unlink(missing_ok=True)
            failed += 1
            continue
        print(f"netlisted {cell} from {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
