import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "blocks"))

import crossed_corners as cc  # noqa: E402

CASE = os.path.join(HERE, "cases", "crossed_deck.sp")
FOLDER = "/project/blocks/bias"


def deck_text():
    with open(CASE) as handle:
        return handle.read()


def test_crossed_deck_takes_models_temperature_and_supply():
    header = cc.model_header("ff", "high", "low")
    text = cc.crossed_deck(deck_text(), FOLDER, header, 125, 1.62)
    lines = text.splitlines()
    assert not any(line.startswith(".lib") for line in lines)
    assert ".temp 125" in lines
    assert ".param vsup=1.62 auxcm=0.4" in lines
    assert ".include /project/spice/bias.sp" in lines
    joined = "\n".join(lines)
    assert "parameters_fet_ff.spice" in joined and "parameters_fet_tt" not in joined
    assert "parameters_res_high.spice" in joined and "parameters_cap_low.spice" in joined
    assert "rescap/res_high__cap_low.spice" in joined
    assert "corners/ff.spice" in joined


def test_swapped_passives_give_other_files():
    high = "\n".join(cc.model_header("ss", "high", "high"))
    low = "\n".join(cc.model_header("ss", "low", "low"))
    assert "res_high__cap_high" in high and "res_low" not in high
    assert "res_low__cap_low" in low and "res_high" not in low


@pytest.mark.parametrize("damage", ["no_lib", "two_temps", "no_supply"])
def test_deck_without_its_corner_lines_fails(damage):
    text = deck_text()
    if damage == "no_lib":
        text = "\n".join(line for line in text.splitlines() if not line.startswith(".lib"))
    elif damage == "two_temps":
        text = text.replace(".temp 27", ".temp 27\n.temp 85")
    else:
        text = text.replace(".param vsup=1.8 auxcm=0.4", ".param auxcm=0.4")
    with pytest.raises(cc.CrossingError):
        cc.crossed_deck(text, FOLDER, cc.model_header("tt", "high", "high"), 27, 1.8)


def test_figures_skip_notes():
    log = "Note: x = 1\ngm_ms = 1.41\n  tail_ua   =  126.2\nsomething else\nlsb_uv_at_-40 = 947.6\n"
    assert cc.figures(log) == ["gm_ms = 1.41", "tail_ua = 126.2", "lsb_uv_at_-40 = 947.6"]
