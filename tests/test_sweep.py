from pathlib import Path

from snopix.sweep import configuration


def test_only_built_tiles_are_listed():
    text = configuration(Path("build/sweep"), ["comparator", "schmitt"], {}, {"schmitt"})
    assert 'cells = ["comparator", "schmitt", "schmitt_2x2"]' in text
    assert 'name = "schmitt_2x2"' in text
    assert "comparator_2x2" not in text


def test_joined_supplies_follow_their_tile():
    text = configuration(Path("out"), ["schmitt", "pair"], {"schmitt": ["VDD"], "pair": []}, {"schmitt", "pair"})
    assert text.count("[[cell]]") == 2
    assert text.count('joined = ["VDD"]') == 1
