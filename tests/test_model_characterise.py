import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import agreement_bench as ab  # noqa: E402
import characterise as ch  # noqa: E402
import fixed_lag  # noqa: E402
import model_bench  # noqa: E402
from parameter_file import NAMES, ParameterError, format_parameters, parse_parameters, read_parameters  # noqa: E402

CASES = os.path.join(HERE, "cases")


# parameter file

def test_parameter_file_round_trip():
    values = read_parameters(os.path.join(CASES, "characterise_parameters.txt"))
    assert values["gm"] == pytest.approx(1.360513671e-3)
    assert values["dac_lsb"] < 0
    assert parse_parameters(format_parameters(values, ["a comment"])) == values


def test_parameter_file_refuses_garbled_values():
    with pytest.raises(ParameterError, match="given twice|not a number"):
        read_parameters(os.path.join(CASES, "characterise_parameters_garbled.txt"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gm_aux = ", "# gm_aux = "), "missing gm_aux"),
    (lambda text: text + "gm_extra = 1\n", "unknown name"),
    (lambda text: text + "gm = 1\n", "given twice"),
    (lambda text: text.replace("rout = 5524698.105", "rout = nan"), "rout is nan"),
    (lambda text: text.replace("vdd = 1.8", "vdd 1.8"), "not a 'name = value'"),
])
def test_parameter_file_refuses_each_fault(edit, message):
    with open(os.path.join(CASES, "characterise_parameters.txt")) as handle:
        text = handle.read()
    with pytest.raises(ParameterError, match=message):
        parse_parameters(edit(text))


def test_parameter_file_writer_needs_every_name():
    values = {name: 1.0 for name, _ in NAMES}
    del values["chopper_cross"]
    with pytest.raises(ParameterError, match="missing"):
        format_parameters(values)
    with pytest.raises(ParameterError, match="unknown"):
        format_parameters(dict(values, chopper_cross=1.0, spare=2.0))
    with pytest.raises(ParameterError, match="inf"):
        format_parameters(dict(values, chopper_cross=math.inf))


# ngspice output and decks

def test_figures_read_print_echo_and_meas_lines():
    text = ("trim_code = 46\n"
            "gm_pins_re = 1.360513671e-03\n"
            "int_loop_unity_hz   =  2.992221e+07 at= 1\n"
            "cmp_integration_s   =  1.266980e-10 targ=  2.589549e-08 trig=  2.576879e-08\n"
            "v(b)[5] = 4.9e-01\n")
    figures = ch.parse_figures(text, "test")
    assert figures == {"trim_code": 46.0, "gm_pins_re": 1.360513671e-3, "int_loop_unity_hz": 2.992221e7,
                       "cmp_integration_s": 1.26698e-10}


def test_figures_fail_on_an_error_line():
    with pytest.raises(ch.CharacteriseError, match="no such vector"):
        ch.parse_figures("gm = 1\nError: no such vector gm_pins\n", "test")


def test_figures_fail_on_two_values_for_one_name():
    assert ch.parse_figures("code = 46\ncode = 46.0\n", "test") == {"code": 46.0}
    with pytest.raises(ch.CharacteriseError, match="twice"):
        ch.parse_figures("code = 46\ncode = 47\n", "test")


def test_missing_figure_fails():
    with pytest.raises(ch.CharacteriseError, match="noise_30k"):
        ch.need({"noise_low": 1.0}, ["noise_low", "noise_30k"], "test")


def test_deck_fill_leaves_no_placeholder():
    assert ch.fill("x @A@ y @B@", {"A": 1, "B": "two"}) == "x 1 y two"
    with pytest.raises(ch.CharacteriseError, match="@CODE_BITS@"):
        ch.fill("x @A@ @CODE_BITS@", {"A": 1})


def test_netlist_devices_and_sizes():
    with open(os.path.join(CASES, "characterise_netlist.spice")) as handle:
        text = handle.read()
    integrator = ch.subckt_lines(text, "integrator")
    assert integrator[-1].startswith(".ends")
    assert ch.size_only(ch.device_parameters(integrator, "xcip")) == "w=118.17 l=118.17"
    comparator = ch.subckt_lines(text, "comparator")
    assert ch.device_parameters(comparator, "xinp").startswith("sky130_fd_pr__nfet_01v8 w=4 l=0.5")
    with pytest.raises(ch.CharacteriseError, match="ripple_loop"):
        ch.subckt_lines(text, "ripple_loop")
    with pytest.raises(ch.CharacteriseError, match="xcfp"):
        ch.device_parameters(integrator, "xcfp")


def test_code_bits_put_bit_zero_first():
    assert ch.code_bits(46, "hi", "lo") == "lo hi hi hi lo hi"
    assert ch.code_bits(1, "1", "0") == "1 0 0 0 0 0"


# measurements

def test_gain_and_lag_of_a_lagging_transfer():
    lag = math.radians(13.4e-3)
    gain, found = ch.signed_gain_and_lag(1.36e-3 * math.cos(lag), -1.36e-3 * math.sin(lag))
    assert gain == pytest.approx(1.36e-3, rel=1e-12)
    assert found == pytest.approx(lag, rel=1e-9)


def test_gain_and_lag_keep_an_inverting_sign():
    lag = math.radians(0.05)
    gain, found = ch.signed_gain_and_lag(-2e-3 * math.cos(lag), 2e-3 * math.sin(lag))
    assert gain == pytest.approx(-2e-3)
    assert found == pytest.approx(lag, rel=1e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.signed_gain_and_lag(0.0, 0.0)


def test_flicker_fit_recovers_white_and_flicker():
    white, flicker = 13.4e-9, 5.36e-12
    density = [math.sqrt(white ** 2 + flicker / f) for f in (1e3, 30e3)]
    found_white, found_flicker = ch.flicker_fit(1e3, density[0], 30e3, density[1])
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_flicker == pytest.approx(flicker, rel=1e-9)


def test_flicker_fit_refuses_bad_points():
    with pytest.raises(ch.CharacteriseError, match="order"):
        ch.flicker_fit(30e3, 20e-9, 1e3, 70e-9)
    with pytest.raises(ch.CharacteriseError, match="no white floor"):
        ch.flicker_fit(1e3, 10e-9, 30e3, 20e-9)
    with pytest.raises(ch.CharacteriseError, match="positive"):
        ch.flicker_fit(1e3, 0.0, 30e3, 20e-9)


@pytest.mark.parametrize("step", [-14.9e-3, 15.8e-3])
def test_dac_fit_recovers_step_and_both_zeros(step):
    codes = np.arange(64)
    bow = 0.02 * step * np.sin(np.pi * codes / 63)
    levels = np.array([step * (codes - 31.75) + bow, step * (codes - 31.25) + bow])
    found_step, zero_search, zero, worst = ch.dac_fit(levels)
    assert found_step == pytest.approx(step, rel=2e-3)
    assert zero_search == pytest.approx(31.75, abs=0.02)
    assert zero == pytest.approx(31.25, abs=0.02)
    assert worst < 0.03


def test_dac_fit_refuses_a_broken_dac():
    codes = np.arange(64)
    levels = np.array([0.01 * codes, 0.01 * codes])
    levels[1, 40] = levels[1, 39] - 0.001
    with pytest.raises(ch.CharacteriseError, match="monotonic"):
        ch.dac_fit(levels)
    levels = np.array([0.01 * codes, 0.01 * codes])
    levels[0, 5] = np.nan
    with pytest.raises(ch.CharacteriseError, match="2 x 64"):
        ch.dac_fit(levels)
    with pytest.raises(ch.CharacteriseError, match="2 x 64"):
        ch.dac_fit(levels[:, :63])


def test_aux_gm_leaves_the_measured_residual():
    gm, aux_voltage, residual = 1.36e-3, -0.22, 78e-9
    value = ch.effective_aux_gm(gm, residual, aux_voltage)
    assert gm * 0.016 + value * aux_voltage == pytest.approx(residual, rel=1e-9)
    assert value == pytest.approx(98.56e-6, rel=1e-3)
    with pytest.raises(ch.CharacteriseError, match="oppose"):
        ch.effective_aux_gm(gm, residual, -aux_voltage)


def test_comparator_noise_of_white_density():
    assert ch.comparator_noise(10e-9, 1e-9) == pytest.approx(math.sqrt(0.5e-7), rel=1e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.comparator_noise(10e-9, 0.0)


def timing_delays(drive=450e-12, chopper=460e-12, cross=20e-12):
    delays = {}
    for pol in (0, 1):
        delays[f"drive_rise_pol{pol}"] = drive + 10e-12
        delays[f"drive_fall_pol{pol}"] = drive - 10e-12
        delays[f"chp_rise_pol{pol}"] = chopper - cross / 2 + 5e-12
        delays[f"chp_fall_pol{pol}"] = chopper - cross / 2 - 5e-12
        delays[f"chn_fall_pol{pol}"] = chopper + cross / 2 + 5e-12
        delays[f"chn_rise_pol{pol}"] = chopper + cross / 2 - 5e-12
    return delays


def test_chopper_timing_averages_and_signs():
    drive, chopper, cross = ch.chopper_timing(timing_delays())
    assert drive == pytest.approx(450e-12)
    assert chopper == pytest.approx(460e-12)
    assert cross == pytest.approx(20e-12)
    _, _, cross = ch.chopper_timing(timing_delays(cross=-30e-12))
    assert cross == pytest.approx(-30e-12)


def test_chopper_timing_refuses_missing_or_failed_delays():
    delays = timing_delays()
    del delays["chn_rise_pol1"]
    with pytest.raises(ch.CharacteriseError, match="chn_rise_pol1"):
        ch.chopper_timing(delays)
    with pytest.raises(ch.CharacteriseError, match="outside"):
        ch.chopper_timing(dict(timing_delays(), chp_fall_pol0=-1.0))


def tanh_ramp(limit, gain, start, stop, points=4000):
    vout = np.linspace(start, stop, points)
    vin = limit / gain * np.arctanh(np.clip(vout / limit, -0.999999, 0.999999))
    return vin, vout


def test_swing_of_a_tanh_stage():
    # the incremental gain of limit tanh(gain vin / limit) halves at limit / sqrt(2)
    vin, vout = tanh_ramp(1.5, 1e4, -0.3, 1.49)
    assert ch.swing_limit(vin, vout, 1e4, 1) == pytest.approx(1.5 / math.sqrt(2), abs=0.01)
    vin, vout = tanh_ramp(1.2, 150.0, 0.3, -1.19)
    assert ch.swing_limit(vin, vout, 150.0, -1) == pytest.approx(1.2 / math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("high, low", [(1.5, 1.1), (1.1, 1.5)])
def test_ramp_swing_picks_the_smaller_side(high, low):
    up_in, up_out = tanh_ramp(high, 1e4, -0.3, high * 0.999)
    down_in, down_out = tanh_ramp(low, 1e4, high * 0.99, -low * 0.999)
    time_s = np.concatenate((np.linspace(1e-6, 9e-6, len(up_in)), np.linspace(11e-6, 20e-6, len(down_in))))
    vin = np.concatenate((up_in, down_in))
    vout = np.concatenate((up_out, down_out))
    assert ch.ramp_swing(time_s, vin, vout, 1e4, (0.5e-6, 10e-6)) == pytest.approx(
        min(high, low) / math.sqrt(2), abs=0.01)


def test_swing_refuses_a_ramp_that_misses_zero_or_is_garbled():
    vin, vout = tanh_ramp(1.5, 1e4, 0.2, 1.49)
    with pytest.raises(ch.CharacteriseError, match="zero"):
        ch.swing_limit(vin, vout, 1e4, 1)
    vin, vout = tanh_ramp(1.5, 1e4, -0.3, 1.49)
    vin[100] = np.nan
    with pytest.raises(ch.CharacteriseError, match="garbled"):
        ch.swing_limit(vin, vout, 1e4, 1)
    vin, vout = tanh_ramp(1.5, 1e4, -0.3, 0.5)
    with pytest.raises(ch.CharacteriseError, match="never falls"):
        ch.swing_limit(vin, vout, 1e4, 1)


def test_edge_charges_of_pulses_on_steps():
    time_s = np.linspace(0, 8e-6, 80001)
    edges = [2e-6, 4e-6, 6e-6]
    charges = [0.3e-15, -0.1e-15, 0.25e-15]
    # steady current that flips at each edge in 1 ns, as the residual does when CH1 swaps
    current = -80e-9 * np.ones_like(time_s)
    for edge in edges:
        current *= -np.tanh((time_s - edge) / 1e-9)
    for edge, charge in zip(edges, charges):
        width = 5e-9
        current += charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((time_s - edge - 20e-9) / width) ** 2)
    found = ch.edge_charges(time_s, current, edges)
    assert found == pytest.approx(charges, abs=0.005e-15)


def test_edge_charges_need_room_around_each_edge():
    time_s = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ch.CharacteriseError, match="room"):
        ch.edge_charges(time_s, time_s * 0, [2.5e-6])


# fixed lag

def test_fixed_lag_parts_from_the_typical_parameters():
    values = read_parameters(os.path.join(CASES, "characterise_parameters.txt"))
    parts = fixed_lag.lag_parts_mdeg(values)
    omega = 2 * math.pi * 30e3
    assert parts["pins_mdeg"] == pytest.approx(math.degrees(omega * 1.242312832e-9) * 1e3, rel=1e-9)
    assert parts["source_mdeg"] == pytest.approx(math.degrees(math.atan(omega * 10e3 * 5.023374368e-13)) * 1e3,
                                                 rel=1e-9)
    # gm_aux / 75 c_sense / (2 pi c_int c_int2) is about 1 Hz, a lead of about 2 mdeg
    assert parts["corner_hz"] == pytest.approx(1.069, rel=2e-3)
    assert parts["lead_mdeg"] == pytest.approx(2.04, rel=3e-3)
    assert parts["fixed_lag_mdeg"] == pytest.approx(parts["source_mdeg"] + parts["pins_mdeg"] - parts["lead_mdeg"])
    assert 60 < parts["fixed_lag_mdeg"] < 70


def test_fixed_lag_needs_the_typical_corner(tmp_path):
    with open(os.path.join(CASES, "characterise_parameters.txt")) as handle:
        text = handle.read().replace("temp_c = 27", "temp_c = -40")
    cold = tmp_path / "cold.txt"
    cold.write_text(text)
    assert fixed_lag.main([str(cold), str(tmp_path / "fixed_lag.txt")]) == 1
    assert fixed_lag.main([os.path.join(CASES, "characterise_parameters.txt"), str(tmp_path / "lag.txt")]) == 0
    lines = (tmp_path / "lag.txt").read_text().splitlines()
    assert lines[0].startswith("# written by make model-fixed-lag")
    assert lines[1].startswith("fixed_lag_mdeg = 6")


# agreement

def test_agreement_tolerance_is_the_larger_of_share_and_floor():
    assert ab.agreement(10.0, 12.0) == pytest.approx(2.0 / 5.0)
    assert ab.agreement(30.0, 40.0) == pytest.approx(10.0 / 8.0)
    # the transistors' ripple sets the tolerance, so the order matters
    assert ab.agreement(40.0, 30.0) == pytest.approx(10.0 / 6.0)
    with pytest.raises(ch.CharacteriseError):
        ab.agreement(-1.0, 12.0)
    with pytest.raises(ch.CharacteriseError):
        ab.agreement(float("nan"), 12.0)


def test_flatten_inlines_includes_and_fills_root():
    lines = ab.flatten(os.path.join(CASES, "agreement_flatten", "top.sp"), {"comparator"}, root="/project")
    text = "\n".join(lines)
    assert 'sim_args=["/project/build/x.vvp"]' in text
    assert "r1 a 0 1k" in text
    assert ".include" not in text
    assert [line for line in lines if line.strip() == ".end"] == [".end"]
    assert lines[-1] == ".end"


def test_flatten_refuses_a_leaf_copy_and_a_missing_file():
    with pytest.raises(ch.CharacteriseError, match="comparator"):
        ab.flatten(os.path.join(CASES, "agreement_flatten", "leaf_top.sp"), {"comparator"})
    with pytest.raises(ch.CharacteriseError, match="none.inc"):
        ab.flatten(os.path.join(CASES, "agreement_flatten", "missing_top.sp"), set())


# model run

def test_model_run_figures_and_failure(tmp_path):
    out = str(tmp_path / "run")
    figures = model_bench.run_model("parameters.txt", "ripple", out, os.path.join(CASES, "model_stand_in.py"))
    assert figures == {"ripple_mv": 3.25, "vos": 0.016}
    with pytest.raises(ch.CharacteriseError, match="exited with 1"):
        model_bench.run_model("parameters.txt", "ripple", out, os.path.join(CASES, "model_stand_in_fails.py"))
