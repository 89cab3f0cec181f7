import os

import pytest

from snopix import tech
from snopix.tech import TechError


@pytest.fixture
def fresh():
    """Empty the kit caches before and after, so that no test sees another's files."""
    tech._layers.cache_clear()
    tech._rules.cache_clear()
    yield
    tech._layers.cache_clear()
    tech._rules.cache_clear()


def fake_kit(root, layers=None, rules=None):
    """A made-up kit 'nokit' under root with the given layer properties and rule file text."""
    base = root / "nokit" / "libs.tech" / "klayout"
    if layers is not None:
        (base / "tech").mkdir(parents=True)
        (base / "tech" / "sg13g2.lyp").write_text(layers)
    if rules is not None:
        (base / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
        (base / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").write_text(rules)


# the kit on this machine
@pytest.mark.parametrize("name, layer", [
    ("Activ", (1, 0)),
    ("GatPoly", (5, 0)),
    ("Cont", (6, 0)),
    ("Metal1", (8, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal2.pin", (10, 2)),
    ("pSD", (14, 0)),
    ("NWell", (31, 0)),
    ("Recog.diode", (99, 31)),
])
def test_layer(name, layer):
    assert tech.layer(name) == layer


def test_device_minimum():
    assert tech.minimum_width("nmos") == tech.minimum_width("pmos") == 0.15
    assert tech.minimum_length("nmos") == tech.minimum_length("pmos") == 0.13


def test_rule():
    assert tech.rule("Cnt_a") == 0.16
    assert tech.rule("M1_c1") == 0.05


# missing or garbled kit
def test_pdk_root_empty_folder(fresh, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="no kit 'ihp-sg13g2' under PDK_ROOT"):
        tech.layers()
    with pytest.raises(TechError, match="no kit 'ihp-sg13g2' under PDK_ROOT"):
        tech.rules()


def test_pdk_root_unset(fresh, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        tech.layers()


def test_pdk_root_changed_after_read(fresh, tmp_path, monkeypatch):
    assert "Activ.drawing" in tech.layers()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError):
        tech.layers()


def test_unknown_kit(fresh):
    assert os.environ.get("PDK_ROOT")
    for read in (tech.kit_root, tech.layers, tech.rules):
        with pytest.raises(TechError, match="no kit 'nokit'"):
            read("nokit")


def test_missing_layer_file(fresh, tmp_path, monkeypatch):
    fake_kit(tmp_path, rules="{}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="cannot read the layer properties"):
        tech.layers("nokit")


def test_garbled_layer_file(fresh, tmp_path, monkeypatch):
    fake_kit(tmp_path, layers="<layer-properties><properties><name>Activ.drawing")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="hold no Activ or Metal1 layer"):
        tech.layers("nokit")


def test_layer_file_without_metal1(fresh, tmp_path, monkeypatch):
    fake_kit(tmp_path, layers="<properties><name>Activ.drawing</name><source>1/0@1</source></properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="hold no Activ or Metal1 layer"):
        tech.layers("nokit")


def test_missing_rule_file(fresh, tmp_path, monkeypatch):
    fake_kit(tmp_path, layers="")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="cannot read the rule values"):
        tech.rules("nokit")


def test_garbled_rule_file(fresh, tmp_path, monkeypatch):
    fake_kit(tmp_path, rules='{"techParams": {"Cnt_a": 0.16,')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="cannot read the rule values"):
        tech.rules("nokit")


@pytest.mark.parametrize("text", ['{"rules": {}}', "[1, 2]"])
def test_rule_file_without_parameters(fresh, tmp_path, monkeypatch, text):
    fake_kit(tmp_path, rules=text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="has no techParams"):
        tech.rules("nokit")


def test_unknown_names():
    with pytest.raises(TechError, match="no layer 'NoSuchLayer.drawing'"):
        tech.layer("NoSuchLayer")
    with pytest.raises(TechError, match="no rule 'NoSuchRule'"):
        tech.rule("NoSuchRule")
    with pytest.raises(TechError, match="no minimum width for 'resistor'"):
        tech.minimum_width("resistor")
    with pytest.raises(TechError, match="no minimum length for 'resistor'"):
        tech.minimum_length("resistor")


@pytest.mark.parametrize("value, units", [(0.13, 130), (6.72, 6720), (0.001, 1)])
def test_database_units(value, units):
    assert tech.nm(value) == units


@pytest.mark.parametrize("value", [0.1305, 0.0005])
def test_database_units_off_grid(value):
    with pytest.raises(TechError, match="not on the database grid"):
        tech.nm(value)
