import tomllib
from pathlib import Path

from snopix import sweep

ROOT = Path(__file__).resolve().parents[1]


def test_cells_without_a_tile_list_no_tile(tmp_path):
    out = tmp_path / "sweep"
    required = [ROOT / "cells" / "pfm_bias.yaml", ROOT / "tests" / "cases" / "sweep" / "sweep_schmitt_small.yaml"]
    assert sweep.main(["--out", str(out), "--required", *map(str, required)]) == 0
    for name in ("sweep.toml", "sweep_lvs.toml"):
        configuration = tomllib.loads((out / name).read_text())
        assert configuration["library"]["cells"] == ["pfm_bias", "sweep_schmitt_small", "sweep_schmitt_small_2x2"]
        assert [cell["name"] for cell in configuration["cell"]] == ["sweep_schmitt_small_2x2"]
        for cell in configuration["library"]["cells"]:
            assert (out / "gds" / f"{cell}.gds").is_file(), cell


def test_a_refused_required_description_fails(tmp_path, capsys):
    path = ROOT / "tests" / "cases" / "descriptions" / "bias_ratio_two.yaml"
    assert sweep.main(["--out", str(tmp_path / "sweep"), "--required", str(path)]) == 1
    assert "ratio: the bias cell's mirror is drawn one to one" in capsys.readouterr().err
    assert not (tmp_path / "sweep" / "sweep.toml").exists()
