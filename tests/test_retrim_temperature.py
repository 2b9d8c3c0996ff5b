import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "blocks"))

import retrim_temperature as rt  # noqa: E402


def test_carried_input_lands_on_the_other_code():
    here = {"trim_code": 47, "offset_mv": 0.3}
    # the same code needs the input that this temperature's trim cancelled
    assert rt.carried_input_mv({"trim_code": 47}, here, 0.95) == pytest.approx(15.7)
    # one code higher cancels one step more, one lower one step less
    assert rt.carried_input_mv({"trim_code": 48}, here, 0.95) == pytest.approx(16.65)
    assert rt.carried_input_mv({"trim_code": 45}, here, 0.95) == pytest.approx(13.8)


def test_figures_of_one_run_line():
    lines = ["noise", "trim tt vos_mv=16 temp=-40: offset_mv=-0.0841, done_periods=3.212, trim_code=47",
             "row offset, met on the schematic: 0.08 mV"]
    values = rt.figures(lines, "trim")
    assert values == {"offset_mv": -0.0841, "done_periods": 3.212, "trim_code": 47.0}


@pytest.mark.parametrize("lines", [[], ["trim tt: offset_mv=1", "trim ss_cold: offset_mv=2"], ["ripple tt: ripple_mv=3"]])
def test_figures_need_exactly_one_line(lines):
    with pytest.raises(rt.RetrimError):
        rt.figures(lines, "trim")
