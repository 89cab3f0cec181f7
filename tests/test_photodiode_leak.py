import importlib.util
import math

import pytest

from snopix import tech
from standin_run import ROOT, figures, header, options, run

SPEC = importlib.util.spec_from_file_location("diode_cap", ROOT / "benches" / "diode_cap.py")
diode_cap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(diode_cap)

DECK = (ROOT / "benches" / "photodiode_leak.sp").read_text()
KIT_CARDS = tech.kit_root() / diode_cap.MODELS

# d1 of the photodiode: 2.9 um x 2.9 um
AREA = 2.9 * 2.9
PERIMETER = (2.9 + 2.9) / 0.5
CORNERS = 4
THERMAL_V = 8.617333262e-5 * (273.15 + 27)
BIAS = 0.3


def card(name):
    text = KIT_CARDS.read_text()
    cards = diode_cap.read_cards(text, [name])
    return lambda key: float(cards[name][key])


def breakdown_current(darea, bias):
    # ngspice 45 matches the breakdown knee to IBV unscaled, so past 3 N kT/q the reverse current is
    # IBV exp(-(BV - V)/(NBV kT/q)) whatever the area
    return darea("ibv") * math.exp(-(darea("bv") - bias) / (darea("nbv") * THERMAL_V))


def leak(tmp_path, card_file=None, option_text=None):
    text = header(temp=27)
    if option_text is not None:
        text = text.replace(options(), option_text)
    arguments = ["--card", str(card_file)] if card_file else []
    result = run(tmp_path, deck=DECK, header_text=text, arguments=arguments)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_kit_card_against_hand_value(tmp_path):
    hand_pa = breakdown_current(card("darea"), BIAS) * 1e12
    assert hand_pa == pytest.approx(44.4, rel=0.01)

    # the kit's own diodes.lib in place of the derived card, at the options of the sign-off
    figure = leak(tmp_path, card_file=KIT_CARDS)["ileak_03_pa"]
    assert figure == pytest.approx(hand_pa, rel=0.01)


def junction_current(bias):
    darea, dperim, dcorner = card("darea"), card("dperim"), card("dcorner")

    # darea and dcorner without breakdown: IS times the scale, the reverse branch's cubic term
    # is below 0.1 % at 0.3 V
    saturation = darea("is") * AREA + dcorner("is") * CORNERS

    # dperim keeps its breakdown parameters, and its matched knee also lies below zero bias
    return saturation + breakdown_current(dperim, bias)


def test_derived_card_against_hand_value(tmp_path):
    # gmin far below the junction current, so that the figure is the card's own current
    figure = leak(tmp_path, option_text=options().replace("gmin=1e-15", "gmin=1e-21"))["ileak_03_pa"]
    hand = junction_current(BIAS)
    assert figure * 1e-12 == pytest.approx(hand, rel=0.02)

    # darea's IS times the area is the larger part
    assert card("darea")("is") * AREA / hand == pytest.approx(0.624, abs=0.01)


def test_derived_card_at_signoff_options(tmp_path):
    # gmin of 1e-15 S across each of the three diodes dominates the figure at every bias
    assert "gmin=1e-15" in options()
    printed = leak(tmp_path)
    for name, bias in (("ileak_03_pa", 0.3), ("ileak_06_pa", 0.6), ("ileak_10_pa", 1.0)):
        hand = junction_current(bias) + 3 * 1e-15 * bias
        assert printed[name] * 1e-12 == pytest.approx(hand, rel=0.01)


def test_default_gmin_swamps_the_row(tmp_path):
    # ngspice's default gmin of 1e-12 S alone puts 1.8 pA on the row's 0.1 pA at 0.6 V
    printed = leak(tmp_path, option_text=options().replace("gmin=1e-15 ", ""))
    assert printed["ileak_06_pa"] == pytest.approx(3 * 1e-12 * 0.6 * 1e12, rel=0.01)
    assert printed["ileak_06_pa"] > 0.1
