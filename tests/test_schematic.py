import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from snopix import schematic, tech
from standin_run import options

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"
CELLS = ["comparator", "pfm_pixel", "pfm_bias"]
SCHEMATICS = [f"xschem/{cell}.sch" for cell in CELLS]

PORTS = {
    "comparator": "IN REF OUT VBP VDD VSS",
    "pfm_pixel": "PD VR VTH VBP ROW COL VDD VSS",
    "pfm_bias": "VBP VBN VDD VSS",
}

# model, w and l in um, fingers, terminals (drain gate source bulk, or anode cathode)
DEVICES = {
    "comparator": {
        "MT": ("sg13_lv_pmos", 0.30, 0.5, 1, "TAIL VBP VDD VDD"),
        "MI": ("sg13_lv_pmos", 0.15, 1.0, 1, "A IN TAIL VDD"),
        "MR": ("sg13_lv_pmos", 0.15, 1.0, 1, "B REF TAIL VDD"),
        "MDA": ("sg13_lv_nmos", 0.30, 1.75, 1, "A A VSS VSS"),
        "MDB": ("sg13_lv_nmos", 0.30, 1.75, 1, "B B VSS VSS"),
        "MXA": ("sg13_lv_nmos", 0.90, 1.75, 3, "A B VSS VSS"),
        "MXB": ("sg13_lv_nmos", 0.90, 1.75, 3, "B A VSS VSS"),
        "MO": ("sg13_lv_nmos", 0.30, 1.5, 1, "OUT A VSS VSS"),
        "MS": ("sg13_lv_pmos", 0.15, 3.0, 1, "OUT VBP VDD VDD"),
    },
    "pfm_pixel": {
        "M1A": ("sg13_lv_nmos", 0.15, 0.13, 1, "VR RST MID VSS"),
        "M1B": ("sg13_lv_nmos", 0.15, 0.13, 1, "MID RST PD VSS"),
        "MP3": ("sg13_lv_pmos", 0.15, 0.13, 1, "RST REL VDD VDD"),
        "MN3": ("sg13_lv_nmos", 0.30, 0.13, 1, "N1 REL VSS VSS"),
        "MN4": ("sg13_lv_nmos", 0.30, 0.13, 1, "RST REL N1 VSS"),
        "MN5": ("sg13_lv_nmos", 0.15, 0.13, 1, "VDD RST N1 VSS"),
        "M2": ("sg13_lv_nmos", 0.30, 0.13, 1, "DRAIN RST VSS VSS"),
        "M3": ("sg13_lv_nmos", 0.30, 0.13, 1, "COL ROW DRAIN VSS"),
        "D1": ("dantenna", 3.6, 3.6, None, "VSS PD"),
        "X1": ("comparator", None, None, None, "PD VTH REL VBP VDD VSS"),
    },
    "pfm_bias": {
        "MBP": ("sg13_lv_pmos", 0.30, 1.0, 1, "VBP VBP VDD VDD"),
        "MBC": ("sg13_lv_pmos", 0.30, 1.0, 1, "VBN VBP VDD VDD"),
        "MBN": ("sg13_lv_nmos", 0.30, 1.0, 1, "VBN VBN VSS VSS"),
        "MCP": ("sg13_lv_pmos", 1.0, 4.0, 1, "VDD VBP VDD VDD"),
        "MCN": ("sg13_lv_nmos", 2.0, 2.5, 2, "VSS VBN VSS VSS"),
    },
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    assert match, f"not a SPICE number: {text}"
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def subcircuits(text):
    """Ports and instances of each .subckt, an instance as (subcircuit, nodes, parameters)."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], {})
        elif words[0].lower() == ".ends":
            current = None
        else:
            assert current is not None, line
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            assert words[0] not in found[current][1], f"{words[0]} twice in {current}"
            found[current][1][words[0]] = (positional[-1], positional[1:-1], parameters)
    return found


def run_netlister(folder, out, *schematics, path=None):
    environment = dict(os.environ, PDK=tech.KIT)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "snopix.schematic", "--out", str(out), *schematics],
                          cwd=folder, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("spice")
    result = run_netlister(ROOT, out, *SCHEMATICS)
    assert result.returncode == 0, result.stderr
    return {cell: (out / f"{cell}.spice").read_text() for cell in CELLS}


# copies of the schematics

def test_copies_give_identical_netlists(tmp_path, netlists):
    written = []
    for name in ("first", "a_much_longer_folder_name"):
        copy = tmp_path / name
        shutil.copytree(ROOT / "xschem", copy / "xschem")
        result = run_netlister(copy, copy / "build" / "spice", *SCHEMATICS)
        assert result.returncode == 0, result.stderr
        written.append({cell: (copy / "build" / "spice" / f"{cell}.spice").read_bytes() for cell in CELLS})

    assert written[0] == written[1]
    assert written[0] == {cell: text.encode() for cell, text in netlists.items()}
    for text in netlists.values():
        assert str(tmp_path) not in text and str(ROOT) not in text
        assert not re.search(r"sch_path|sym_path|(^|\s)/\w", text, re.MULTILINE)


@pytest.mark.parametrize("cell", CELLS)
def test_title_line(cell, netlists):
    assert netlists[cell].splitlines()[0] == (
        f"* generated by python -m snopix.schematic from xschem/{cell}.sch; edit the schematic, not this file")


@pytest.mark.parametrize("cell", CELLS)
def test_no_testbench_lines(cell, netlists):
    for line in netlists[cell].splitlines():
        assert not re.match(r"\.(end|control|lib|include|model|option)\b", line, re.IGNORECASE), line


# ports and devices

@pytest.mark.parametrize("cell", CELLS)
def test_ports(cell, netlists):
    assert netlists[cell].count(f".subckt {cell} {PORTS[cell]}\n") == 1
    assert subcircuits(netlists[cell])[cell][0] == PORTS[cell].split()


@pytest.mark.parametrize("cell", CELLS)
def test_devices(cell, netlists):
    # the kit's symbols put the X of a subcircuit before the device name
    instances = subcircuits(netlists[cell])[cell][1]
    names = {name: name if name.startswith("X") else "X" + name for name in DEVICES[cell]}
    assert sorted(instances) == sorted(names.values())
    for name, (model, width, length, fingers, nodes) in DEVICES[cell].items():
        found_model, found_nodes, parameters = instances[names[name]]
        assert (found_model, found_nodes) == (model, nodes.split()), name
        if width is not None:
            assert number(parameters["w"]) == pytest.approx(width * 1e-6, rel=1e-9), name
            assert number(parameters["l"]) == pytest.approx(length * 1e-6, rel=1e-9), name
        if fingers is not None:
            assert number(parameters["ng"]) == fingers, name
            assert number(parameters.get("m", "1")) == 1, name


def test_comparator_instance_has_no_multiplier(netlists):
    assert subcircuits(netlists["pfm_pixel"])["pfm_pixel"][1]["X1"][2] == {}


def test_pixel_carries_the_comparator(netlists):
    pixel = subcircuits(netlists["pfm_pixel"])
    assert sorted(pixel) == ["comparator", "pfm_pixel"]
    assert pixel["comparator"] == subcircuits(netlists["comparator"])["comparator"]


# refused inputs

def test_missing_schematic(tmp_path):
    result = run_netlister(ROOT, tmp_path, "xschem/absent.sch")
    assert result.returncode == 1
    assert "xschem/absent.sch: no such schematic" in result.stderr
    assert not list(tmp_path.iterdir())


def test_without_xschem(tmp_path):
    result = run_netlister(ROOT, tmp_path, "xschem/pfm_bias.sch", path=str(tmp_path))
    assert result.returncode == 1
    assert result.stderr == "snopix.schematic: xschem is not on PATH\n"
    assert not (tmp_path / "pfm_bias.spice").exists()


@pytest.mark.parametrize("case, message", [
    ("garbled", "malformed {...} string input, missing close brace"),
    ("unknown_symbol", "Symbol not found: sg13g2_pr/sg13_lv_nmoz.sym"),
    ("floating_bulk", "xschem exited with 10: Error: undriven node"),
    ("swapped_ports", ".subckt pfm_bias has the ports VBN VBP VDD VSS, not VBP VBN VDD VSS"),
])
def test_refused_schematic(tmp_path, case, message):
    (tmp_path / "pfm_bias.spice").write_text("* an earlier netlist\n")
    result = run_netlister(ROOT, tmp_path, f"tests/cases/schematic/{case}/pfm_bias.sch")
    assert result.returncode == 1
    assert f"tests/cases/schematic/{case}/pfm_bias.sch: " in result.stderr
    assert message in result.stderr
    assert not (tmp_path / "pfm_bias.spice").exists()


@pytest.mark.parametrize("script, message", [
    ("exit 0", "xschem wrote no netlist"),
    ("echo 'Segmentation fault' >&2; exit 139", "xschem exited with 139: Segmentation fault"),
])
def test_failing_xschem(tmp_path, script, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "xschem").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "xschem").chmod(0o755)
    result = run_netlister(ROOT, tmp_path, "xschem/pfm_bias.sch", path=f"{tools}:{os.environ['PATH']}")
    assert result.returncode == 1
    assert f"xschem/pfm_bias.sch: {message}" in result.stderr


def test_schematic_outside_the_current_folder(tmp_path):
    result = run_netlister(tmp_path, tmp_path, str(ROOT / "xschem" / "pfm_bias.sch"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "pfm_bias.spice").read_text().startswith(
        "* generated by python -m snopix.schematic from xschem/pfm_bias.sch;")


def test_one_refused_schematic_fails_the_run(tmp_path):
    result = run_netlister(ROOT, tmp_path, "xschem/comparator.sch", "tests/cases/schematic/garbled/pfm_bias.sch")
    assert result.returncode == 1
    assert (tmp_path / "comparator.spice").exists()
    assert not (tmp_path / "pfm_bias.spice").exists()


def test_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert schematic.main(["--out", str(tmp_path), str(ROOT / "xschem" / "pfm_bias.sch")]) == 1
    assert "no kit 'ihp-sg13g2'" in capsys.readouterr().err


# the netlist checks on their own

BIAS = """.subckt pfm_bias VBP VBN VDD VSS
XMBP VBP VBP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends
"""

PIXEL = """.subckt pfm_pixel PD VR VTH VBP ROW COL VDD VSS
X1 PD VTH REL VBP VDD VSS comparator
.ends
.subckt comparator IN REF OUT VBP VDD VSS
XMO OUT A VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=1
.ends
"""


def check(text, cell):
    schematic.check(text.splitlines(), cell, Path(f"{cell}.sch"))


def test_check_accepts():
    check(BIAS, "pfm_bias")
    check(PIXEL, "pfm_pixel")
    check(PIXEL.replace("X1 PD", "X1\n+ PD"), "pfm_pixel")
    # a variant named after the pixel, such as the sweep's doubled D1, keeps the pixel's ports
    check(PIXEL.replace(".subckt pfm_pixel ", ".subckt pfm_pixel_double_pd "), "pfm_pixel_double_pd")


def test_port_order_of_variants():
    assert schematic.port_order("pfm_pixel_double_pd") == schematic.PORTS["pfm_pixel"]
    assert schematic.port_order("comparator") == schematic.PORTS["comparator"]
    assert schematic.port_order("pfm_pixelx") is None
    assert schematic.port_order("pfm") is None


@pytest.mark.parametrize("text, cell, message", [
    (BIAS, "inverter", "no port order is known for a cell 'inverter'"),
    (PIXEL.replace(".subckt pfm_pixel ", ".subckt pfm_pixel_double_pd "), "pfm_pixel_double_pd_x",
     "the netlist has no .subckt pfm_pixel_double_pd_x"),
    (PIXEL.replace(".subckt pfm_pixel PD VR", ".subckt pfm_pixel_double_pd VR PD"), "pfm_pixel_double_pd",
     ".subckt pfm_pixel_double_pd has the ports VR PD"),
    (BIAS, "comparator", "the netlist has no .subckt comparator"),
    (BIAS.replace("VBP VBN VDD VSS", "VBP VBN VDD"), "pfm_bias", "has the ports VBP VBN VDD, not"),
    (BIAS.replace("VBP VBN VDD VSS", "VBP VBN VDD VSS VB"), "pfm_bias", "has the ports VBP VBN VDD VSS VB, not"),
    (BIAS.replace(".ends\n", ""), "pfm_bias", ".subckt pfm_bias has no .ends"),
    (BIAS + ".ends\n", "pfm_bias", ".ends outside a .subckt"),
    (BIAS + ".end\n", "pfm_bias", "'.end', which belongs in a testbench"),
    (".control\n" + BIAS, "pfm_bias", "'.control', which belongs in a testbench"),
    (".lib cornerMOSlv.lib mos_tt\n" + BIAS, "pfm_bias", "belongs in a testbench"),
    (BIAS + BIAS, "pfm_bias", ".subckt pfm_bias is given twice"),
    (".subckt\n" + BIAS, "pfm_bias", "a .subckt line without a name"),
    (BIAS.replace(".ends\n", "") + PIXEL, "pfm_bias", ".subckt pfm_pixel opens inside .subckt pfm_bias"),
    (BIAS.replace(".ends", "XMBP VBN VBP VDD VDD sg13_lv_pmos\n.ends"), "pfm_bias", "two instances named XMBP"),
    ("XMBP VBP VBP VDD VDD sg13_lv_pmos\n" + BIAS, "pfm_bias", "lies outside a .subckt"),
    (PIXEL.split(".subckt comparator")[0], "pfm_pixel", "the netlist has no .subckt comparator"),
    (PIXEL.replace("IN REF OUT", "REF IN OUT"), "pfm_pixel", ".subckt comparator has the ports REF IN OUT"),
    (PIXEL.replace("REL VBP VDD VSS comparator", "REL VBP VDD comparator"), "pfm_pixel", "connects 5 nodes"),
    (PIXEL.replace("VSS comparator", "VSS comparator m=1"), "pfm_pixel", "X1 in .subckt pfm_pixel has an m="),
])
def test_check_refuses(text, cell, message):
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        check(text, cell)


def test_clean_drops_folder_lines():
    text = ("** sch_path: /work/xschem/pfm_bias.sch\n" + BIAS.replace(".ends", "\n\n\n.ends")
            + "* expanding   symbol:  /work/xschem/comparator.sym # of pins=6\n\n\n")
    assert schematic.clean(text, Path("pfm_bias.sch")) == BIAS.replace(".ends", "\n.ends").splitlines()


def test_clean_refuses_a_statement_with_a_folder():
    text = BIAS.replace(".ends", ".include /work/models/extra.lib\n.ends")
    with pytest.raises(schematic.SchematicError, match="holds an absolute path"):
        schematic.clean(text, Path("pfm_bias.sch"))


# operating point of the pixel and its bias at tt

def operating_point(folder, netlists, pd):
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    for cell in ("pfm_bias", "pfm_pixel"):
        (folder / f"{cell}.spice").write_text(netlists[cell])
    (folder / "op.sp").write_text(f"""* pfm_bias and pfm_pixel at their operating point
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerDIO.lib dio_tt
.include pfm_bias.spice
.include pfm_pixel.spice
.option seed=1 {options()}
.temp 27
vdd vdd 0 1.2
iref vbp 0 100n
vr vr 0 0.6
vth vth 0 0.3
vrow row 0 1.2
vcol col 0 1.2
vpd pd 0 {pd}
xbias vbp vbn vdd 0 pfm_bias
xdut pd vr vth vbp row col vdd 0 pfm_pixel
.control
set num_threads=1
op
print v(xdut.rel) v(xdut.rst) v(vbp)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=dict(os.environ, PDK=tech.KIT),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"\berror\b|singular|iteration limit|\bfailed\b|no such vector", log, re.IGNORECASE), log
    values = dict(re.findall(r"^(v\([\w.]+\)) = (\S+)$", log, re.MULTILINE))
    assert sorted(values) == ["v(vbp)", "v(xdut.rel)", "v(xdut.rst)"], log
    return {name: float(value) for name, value in values.items()}


# PD below the lower trip point as well, so that a pixel stuck in either state would fail one case
@pytest.mark.parametrize("pd, rel, rst", [(0.45, 1.2, 0.0), (0.15, 0.0, 1.2)])
def test_operating_point(tmp_path, netlists, pd, rel, rst):
    values = operating_point(tmp_path, netlists, pd)
    assert values["v(xdut.rel)"] == pytest.approx(rel, abs=0.1), values
    assert values["v(xdut.rst)"] == pytest.approx(rst, abs=0.1), values
    assert 0.3 < values["v(vbp)"] < 1.1, values
