"""Tests of the real-number model (build/model/model_bench, made by make model) and model/run_model.py."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402
import readout_measure as rm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_params_tt.txt")
IDEAL = os.path.join(CASES, "model_params_ideal.txt")
RUN_MODEL = os.path.join(ROOT, "model", "run_model.py")


def edited(tmp_path, source, change):
    """A copy of a parameter file with its lines passed through change."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def replace(name, value):
    return lambda lines: [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in lines]


# parameter file

def test_reads_the_typed_parameters():
    params = run_model.read_parameters(TYPICAL)
    assert len(params) == len(run_model.PARAMETER_NAMES)
    assert params["gm"] == 1.4e-3
    assert params["gm_aux"] == -90e-6
    assert params["dac_zero_search"] == 31.75


BAD_FILES = {
    "missing": lambda lines: [line for line in lines if not line.startswith("c_int2")],
    "unknown": lambda lines: lines + ["c_parasitic = 1e-15"],
    "twice": lambda lines: lines + ["gm = 1.5e-3"],
    "garbled": replace("gm", "1.4 mS"),
    "not finite": replace("c_int", "inf"),
    "empty value": replace("rout", ""),
    "no equals": lambda lines: lines + ["sum_leak 0"],
}


@pytest.mark.parametrize("fault", sorted(BAD_FILES))
def test_bad_parameter_file_stops_the_reader_and_the_model(tmp_path, fault):
    path = edited(tmp_path, TYPICAL, BAD_FILES[fault])
    with pytest.raises(run_model.ModelError):
        run_model.read_parameters(path)
    result = subprocess.run([run_model.BINARY, f"+params={path}", "+periods=2", f"+out={tmp_path}/run"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "model parameters" in result.stdout + result.stderr


def test_missing_parameter_file_fails_the_run_script(tmp_path):
    result = subprocess.run([sys.executable, RUN_MODEL, "--params", str(tmp_path / "none.txt"), "--mode", "ripple"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no parameter file" in result.stderr


def test_fixed_lag_file(tmp_path):
    assert math.isfinite(run_model.read_fixed_lag())
    garbled = tmp_path / "fixed_lag.txt"
    garbled.write_text("fixed_lag_mdeg = sixty\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_fixed_lag(str(garbled))
    with pytest.raises(run_model.ModelError):
        run_model.read_fixed_lag(str(tmp_path / "none.txt"))


# measurement

def test_weighted_fraction_weights_the_middle():
    # triangle weights 1 2 2 1
    assert run_model.weighted_fraction([0, 1, 1, 1]) == pytest.approx(5 / 6)
    assert run_model.weighted_fraction([1, 1, 1, 0]) == pytest.approx(5 / 6)
    assert run_model.weighted_fraction([0, 1, 1, 0]) == pytest.approx(4 / 6)
    assert run_model.weighted_fraction([1, 0] * 500) == pytest.approx(0.5)


@pytest.mark.parametrize("bits", [[], [1], [0, 2, 1], [[0, 1], [1, 0]]])
def test_weighted_fraction_refuses_garbled_bits(bits):
    with pytest.raises(run_model.ModelError):
        run_model.weighted_fraction(bits)


def first_order_bits(fraction, count):
    accumulator, bits = 0.0, []
    for _ in range(count):
        accumulator += fraction
        bit = int(accumulator >= 0.5)
        accumulator -= bit
        bits.append(bit)
    return np.array(bits)


def test_conversion_phase_reads_each_half_through_pol():
    # The second half runs with pol high, where the bitstream carries the complement.
    low, high = 40.0, 50.0
    first = first_order_bits(rm.ones_fraction(low), 2000)
    second = 1 - first_order_bits(rm.ones_fraction(high), 2000)
    bits = np.concatenate([np.zeros(10, dtype=int), first, np.zeros(5, dtype=int), second])
    pol = np.concatenate([np.zeros(2010, dtype=int), np.ones(2005, dtype=int)])
    phase, halves = run_model.conversion_phase_deg(bits, pol, 2010, 10, len(bits) - 1, 5)
    assert halves[0] == pytest.approx(low, abs=1e-3)
    assert halves[1] == pytest.approx(high, abs=1e-3)
    assert phase == pytest.approx(45.0, abs=1e-3)


def test_conversion_phase_refuses_a_missing_toggle():
    bits = first_order_bits(0.5, 400)
    with pytest.raises(run_model.ModelError):
        run_model.conversion_phase_deg(bits, np.zeros(400, dtype=int), 200, 10, 399, 5)
    with pytest.raises(run_model.ModelError):
        run_model.conversion_phase_deg(bits[:300], np.zeros(300, dtype=int), 200, 10, 399, 5)


def test_linear_lag_of_the_typed_parameters():
    # source pole atan(2 pi 30 kHz x 10 kOhm x 0.5 pF) = 54.000 mdeg, gm_lag 1.25 ns = 13.500 mdeg,
    # ripple-loop lead atan(1.2 uS x 10 fF / (28 pF x 70 pF) / (2 pi 30 kHz)) = 1.861 mdeg
    params = run_model.read_parameters(TYPICAL)
    assert run_model.linear_lag_mdeg(params) == pytest.approx(54.000 + 13.500 - 1.861, abs=0.002)


# model runs

@pytest.mark.parametrize("ripple_gain", [0.013333, 0.0])
def test_ideal_model_reads_the_filter_phase(tmp_path, ripple_gain):
    # With no lag, delay, leak or charge and gains of 1e30, a 1 s conversion must read the
    # filter phase less the ripple loop's lead atan(f_c / f), and the filter phase itself
    # when the loop's path to the aux pair is cut.
    path = edited(tmp_path, IDEAL, replace("dac_ripple_gain", ripple_gain))
    params = run_model.read_parameters(path)
    run = run_model.run_binary(path, str(tmp_path / "ideal"), run_model.CONVERSION_PERIODS, 16e-3, 500e-6,
                               False, 1, run_model.TOGGLE_PERIOD)
    first = run_model.SETTLED_PERIOD + run_model.DROPPED_PERIODS
    phase, halves = run_model.conversion_phase_deg(run["bits"], run["pol"], run_model.TOGGLE_PERIOD, first,
                                                   run_model.CONVERSION_PERIODS - 1, run_model.DROPPED_PERIODS)
    rate = 90e-6 * ripple_gain * 10e-15 / (28e-12 * 70e-12)
    lead_deg = math.degrees(math.atan(rate / (2 * math.pi * 30e3)))
    expected = rm.filter_phase_deg(params["temp_c"]) - lead_deg
    assert abs(phase - expected) * 1e3 < 0.2
    for half in halves:
        assert abs(half - expected) * 1e3 < 0.2


def sar_code(vos, params):
    """The largest code that leaves a positive offset while the DAC's search level applies."""
    lsb = -params["gm_aux"] * params["dac_lsb"] / params["gm"]
    kept = [code for code in range(64) if vos - (code - params["dac_zero_search"]) * lsb > 0]
    return max(kept) if kept else 0


@pytest.mark.parametrize("vos", [16e-3, -16e-3, 0.0, -7.7e-3, 40e-3, -40e-3])
def test_trim_finds_the_sar_code(tmp_path, vos):
    params = run_model.read_parameters(TYPICAL)
    run = run_model.run_binary(TYPICAL, str(tmp_path / "trim"), 4, vos, 0.0, False, 1)
    assert run["printed"]["trim_code"] == sar_code(vos, params)
    assert run["printed"]["trim_done_periods"] < 8
    assert run["printed"]["trim_limit"] == (sar_code(vos, params) in (0, 63))


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_ripple_floor_is_twice_the_ripple_ota_offset(tmp_path, offset):
    # Each CH3 edge swaps the sense plates between summing nodes rip_offset apart, and the
    # loop settles where the sensed triangle returns that charge: 2 rip_offset pp, read up to
    # 12.5 % high next to a reference switch. With 4 mV the trim residual adds under 0.1 mV.
    path = edited(tmp_path, TYPICAL, replace("rip_offset", offset))
    result = subprocess.run([sys.executable, RUN_MODEL, "--params", path, "--mode", "ripple", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 2e3 * abs(offset) * 0.98 < float(figures["ripple_mv"]) < 2e3 * abs(offset) * 1.13


def test_clipped_integrator_fails_the_ripple_run(tmp_path):
    result = subprocess.run([sys.executable, RUN_MODEL, "--params", TYPICAL, "--mode", "ripple", "--vos", "0.04"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "clipped" in result.stderr


def test_noise_follows_the_seed(tmp_path):
    runs = [run_model.run_binary(TYPICAL, str(tmp_path / f"noise{index}"), 400, 16e-3, 500e-6, True, seed)
            for index, seed in enumerate((5, 5, 6))]
    assert np.array_equal(runs[0]["bits"], runs[1]["bits"])
    assert not np.array_equal(runs[0]["bits"], runs[2]["bits"])
