import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
MEASURE = os.path.join(HERE, "..", "measure")
sys.path.insert(0, MEASURE)

import readout_measure as rm  # noqa: E402

CASES = os.path.join(HERE, "cases")


def triangle(time, period, amplitude_pp, drift=0.0):
    phase = (time / period) % 1.0
    tri = np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5
    return amplitude_pp * tri + drift * time


# ripple

def test_ripple_of_triangle_is_its_peak_to_peak():
    time = np.linspace(0, 10e-3, 200001)
    vdiff = triangle(time, rm.PERIOD_S, 0.040, drift=3.0)
    edges = np.arange(1, 599) * rm.PERIOD_S / 2
    value = rm.ripple_pp(time, vdiff, edges, 1e-3, 9e-3, 1.0)
    assert value == pytest.approx(0.040, rel=0.01)


def test_ripple_picks_worst_wherever_it_sits():
    time = np.linspace(0, 10e-3, 200001)
    edges = np.arange(1, 599) * rm.PERIOD_S / 2
    small, large = 0.010, 0.050
    early = np.where(time < 5e-3, triangle(time, rm.PERIOD_S, large), triangle(time, rm.PERIOD_S, small))
    late = np.where(time < 5e-3, triangle(time, rm.PERIOD_S, small), triangle(time, rm.PERIOD_S, large))
    assert rm.ripple_pp(time, early, edges, 1e-3, 9e-3, 1.0) == pytest.approx(large, rel=0.02)
    assert rm.ripple_pp(time, late, edges, 1e-3, 9e-3, 1.0) == pytest.approx(large, rel=0.02)


def test_ripple_needs_edges_in_window():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(rm.MeasureError):
        rm.ripple_pp(time, time * 0, [1e-4, 2e-4], 5e-4, 6e-4, 1.0)


def test_ripple_fails_on_railed_integrator():
    # outp at the rail and outn at ground: no second difference, but no loop either
    time = np.linspace(0, 10e-3, 200001)
    edges = np.arange(1, 599) * rm.PERIOD_S / 2
    railed = 1.75 + 0.001 * triangle(time, rm.PERIOD_S, 0.001)
    with pytest.raises(rm.MeasureError, match="beyond"):
        rm.ripple_pp(time, railed, edges, 1e-3, 9e-3, 1.0)
    with pytest.raises(rm.MeasureError, match="beyond"):
        rm.ripple_pp(time, -railed, edges, 1e-3, 9e-3, 1.0)


def test_ripple_accepts_reference_switches():
    # periods alternating between the two references: gaps of 135, 180 and 225 deg
    starts = np.arange(0, 300) * rm.PERIOD_S
    lag = np.where(np.arange(300) % 2 == 0, 112.5, 157.5) / 360 * rm.PERIOD_S
    edges = np.sort(np.concatenate([starts + lag, starts + lag + rm.PERIOD_S / 2]))
    time = np.linspace(0, 10e-3, 200001)
    vdiff = triangle(time, rm.PERIOD_S, 0.020)
    assert rm.ripple_pp(time, vdiff, edges, 1e-3, 9e-3, 1.0) > 0


@pytest.mark.parametrize("damage", ["missing", "glitch", "missing_at_end"])
def test_ripple_fails_on_irregular_edges(damage):
    time = np.linspace(0, 10e-3, 200001)
    edges = list(np.arange(1, 599) * rm.PERIOD_S / 2)
    if damage == "missing":
        del edges[200]
    elif damage == "glitch":
        edges.insert(200, edges[199] + 0.2e-6)
    else:
        edges = [edge for edge in edges if edge < 8.5e-3]
    vdiff = triangle(time, rm.PERIOD_S, 0.020)
    with pytest.raises(rm.MeasureError, match="edges"):
        rm.ripple_pp(time, vdiff, np.array(edges), 1e-3, 9e-3, 1.0)


# ripple floor

def chopped_ramp(bumps=(), a=0.2e3, b=1.5e3, drift=0.0, invert=False):
    """Integrator ramp between chopper edges with slope a + b c + drift t, plus bumps.

    The edges follow reference switches (gaps of 135, 180 and 225 deg). bumps are
    (interval index, extra slope in V/s), a slope that does not follow the chopper.
    """
    starts = np.arange(0, 40) * rm.PERIOD_S
    lag = np.where(np.arange(40) % 3 == 0, 112.5, 157.5) / 360 * rm.PERIOD_S
    edges = np.sort(np.concatenate([starts + lag, starts + lag + rm.PERIOD_S / 2]))
    time = np.linspace(0, 40 * rm.PERIOD_S, 400001)
    interval = np.searchsorted(edges, time)
    state = np.where(interval % 2 == 0, 1.0, -1.0)
    rate = a + b * state + drift * time
    for index, extra in bumps:
        rate = rate + np.where(interval == index, extra, 0.0)
    vdiff = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))]) - 0.2
    chopper = np.where(state > 0, 1.8, 0.0)
    if invert:
        chopper = 1.8 - chopper
    return time, vdiff, chopper, edges


def floor_of(time, vdiff, chopper, edges):
    return rm.ripple_floor(time, vdiff, chopper, 0.9, edges, 4 * rm.PERIOD_S, 36 * rm.PERIOD_S, 1.0)


def test_ripple_floor_of_a_clean_chopped_ramp_is_zero():
    time, vdiff, chopper, edges = chopped_ramp(drift=2e5)
    assert rm.ripple_pp(time, vdiff, edges, 4 * rm.PERIOD_S, 36 * rm.PERIOD_S, 1.0) > 0.01
    assert floor_of(time, vdiff, chopper, edges) < 1e-6


def test_ripple_floor_reads_an_irregular_slope():
    # 100 V/s for one interval of 180 deg: a step of 1.67 mV, half of it at each edge
    bump = 100.0
    time, vdiff, chopper, edges = chopped_ramp(bumps=[(41, bump)])
    length = edges[41] - edges[40]
    assert length == pytest.approx(rm.PERIOD_S / 2, rel=1e-6)
    assert floor_of(time, vdiff, chopper, edges) == pytest.approx(bump * length / 2, rel=0.1)
    doubled = chopped_ramp(bumps=[(41, 2 * bump)])
    assert floor_of(*doubled) == pytest.approx(2 * floor_of(time, vdiff, chopper, edges), rel=0.02)


def test_ripple_floor_ignores_the_chopper_polarity():
    plain = floor_of(*chopped_ramp(bumps=[(41, 100.0)]))
    assert floor_of(*chopped_ramp(bumps=[(41, 100.0)], invert=True)) == pytest.approx(plain, rel=1e-6)
    assert floor_of(*chopped_ramp(bumps=[(41, 100.0)], b=-1.5e3)) == pytest.approx(plain, rel=0.02)


def test_ripple_floor_picks_the_worst_wherever_it_sits():
    small, large = 40.0, 160.0
    early = floor_of(*chopped_ramp(bumps=[(21, large), (51, small)]))
    late = floor_of(*chopped_ramp(bumps=[(21, small), (51, large)]))
    assert early == pytest.approx(late, rel=0.05)
    assert early == pytest.approx(floor_of(*chopped_ramp(bumps=[(41, large)])), rel=0.1)


def test_ripple_floor_fails_without_chopping():
    time, vdiff, chopper, edges = chopped_ramp()
    with pytest.raises(rm.MeasureError, match="one state"):
        floor_of(time, vdiff, np.full_like(time, 1.8), edges)
    with pytest.raises(rm.MeasureError, match="edges"):
        rm.ripple_floor(time, vdiff, chopper, 0.9, edges[:5], 0.0, 40 * rm.PERIOD_S, 1.0)
    with pytest.raises(rm.MeasureError, match="beyond"):
        floor_of(time, vdiff + 1.5, chopper, edges)


def test_linear_extremes_skip_the_railed_part():
    time = np.linspace(0, 10e-6, 10001)
    level = 0.8 + 0.05 * np.sin(2 * np.pi * time / 10e-6)
    vdiff = np.where((time > 5e-6) & (time < 6e-6), 1.5, 0.1)
    level = np.where((time > 5e-6) & (time < 6e-6), 0.4, level)
    low, high = rm.linear_extremes(time, level, vdiff, 0, 10e-6, 1.0)
    assert low == pytest.approx(0.75, abs=1e-3)
    assert high == pytest.approx(0.85, abs=1e-3)
    # the same dip with the other sign of the railed output
    low, high = rm.linear_extremes(time, level, -vdiff, 0, 10e-6, 1.0)
    assert low == pytest.approx(0.75, abs=1e-3)


def test_linear_extremes_keep_a_dip_while_linear():
    time = np.linspace(0, 10e-6, 10001)
    level = np.where((time > 5e-6) & (time < 6e-6), 0.6, 0.8)
    low, high = rm.linear_extremes(time, level, time * 0, 0, 10e-6, 1.0)
    assert (low, high) == (pytest.approx(0.6), pytest.approx(0.8))


def test_linear_extremes_skip_the_reset_clocks():
    time = np.linspace(0, 10e-6, 10001)
    resetting = (time > 3e-6) & (time < 4e-6)
    level = np.where(resetting, 0.35, 0.8)
    low, high = rm.linear_extremes(time, level, time * 0, 0, 10e-6, 1.0, ~resetting)
    assert (low, high) == (pytest.approx(0.8), pytest.approx(0.8))
    low, high = rm.linear_extremes(time, level, time * 0, 0, 10e-6, 1.0)
    assert low == pytest.approx(0.35)


def test_linear_extremes_fail_when_mostly_railed():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(rm.MeasureError, match="linear"):
        rm.linear_extremes(time, time * 0 + 0.8, time * 0 + 1.7, 0, 10e-6, 1.0)
    with pytest.raises(rm.MeasureError, match="no samples"):
        rm.linear_extremes(time, time * 0 + 0.8, time * 0, 20e-6, 30e-6, 1.0)


def test_crossings_by_edge():
    time = np.linspace(0, 4, 4001)
    square = (np.sin(2 * math.pi * (time - 0.25)) > 0).astype(float)
    rise = rm.crossings(time, square, 0.5, "rise")
    fall = rm.crossings(time, square, 0.5, "fall")
    assert rise[0] == pytest.approx(0.25, abs=2e-3)
    assert fall[0] == pytest.approx(0.75, abs=2e-3)
    assert len(rm.crossings(time, square, 0.5)) == len(rise) + len(fall)


# phase and count

def test_filter_phase_at_both_ends_and_typical():
    assert rm.filter_phase_deg(27) == pytest.approx(45.5, abs=0.1)
    assert rm.filter_phase_deg(-40) == pytest.approx(36.3, abs=0.1)
    assert rm.filter_phase_deg(125) == pytest.approx(58.7, abs=0.1)


def test_ones_fraction_follows_phase():
    assert rm.ones_fraction(45.0) == pytest.approx(0.5)
    low = rm.ones_fraction(30.0)
    high = rm.ones_fraction(60.0)
    assert low < 0.5 < high
    assert low == pytest.approx(1 - high)
    assert rm.ones_fraction(30.0) == pytest.approx(
        math.sin(math.radians(7.5)) / (math.sin(math.radians(7.5)) + math.sin(math.radians(37.5))))


def test_phase_decode_inverts_fraction():
    for phase in (25.0, 36.26, 45.5, 58.7, 65.0):
        assert rm.phase_from_fraction(rm.ones_fraction(phase)) == pytest.approx(phase, abs=1e-9)


def test_phase_outside_references_fails():
    with pytest.raises(rm.MeasureError):
        rm.ones_fraction(70.0)
    with pytest.raises(rm.MeasureError):
        rm.phase_from_fraction(1.0)


def test_count_error_sign():
    bits = np.array([1] * 40 + [0] * 24)
    assert rm.count_error(bits, 45.0) == pytest.approx(8.0)
    assert rm.count_error(1 - bits, 45.0) == pytest.approx(-8.0)


def test_period_bits_sample_mid_period():
    time = np.linspace(0, 10 * rm.PERIOD_S, 10001)
    bitstream = np.where(((time / rm.PERIOD_S).astype(int) % 2) == 1, 1.8, 0.0)
    bits = rm.period_bits(time, bitstream, 0.0, 0, 7, 0.9)
    assert list(bits) == [0, 1, 0, 1, 0, 1, 0, 1]


# integrator steps of the convert benches

def stepped_integrator(steps_mv):
    """vdiff stepping once a period, mid-period, by the given mV."""
    time = np.linspace(0, (len(steps_mv) + 2) * rm.PERIOD_S, 20001)
    edges = 10e-6 + (np.arange(len(steps_mv)) + 0.5) * rm.PERIOD_S
    vdiff = sum(np.where(time > edge, step * 1e-3, 0.0) for edge, step in zip(edges, steps_mv))
    return time, vdiff


def test_step_scatter_reads_one_odd_period():
    bits = np.array([1, 0] * 10)
    steps = np.where(bits == 1, 12.0, -4.0)
    time, vdiff = stepped_integrator(steps)
    assert rm.step_scatter(time, vdiff, bits, 10e-6, 0) < 1e-9
    for odd in (3, 4):
        changed = steps.copy()
        changed[odd] += 3.0
        time, vdiff = stepped_integrator(changed)
        assert rm.step_scatter(time, vdiff, bits, 10e-6, 0) == pytest.approx(3e-3, rel=1e-6)


def test_step_scatter_takes_the_worse_bit():
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 0] * 3)
    for ones, zeros in ((1.0, 2.5), (2.5, 1.0)):
        steps = np.where(bits == 1, 12.0, -4.0)
        steps[0] += ones
        steps[2] += zeros
        time, vdiff = stepped_integrator(steps)
        assert rm.step_scatter(time, vdiff, bits, 10e-6, 0) == pytest.approx(2.5e-3, rel=1e-6)


def test_step_scatter_needs_repeated_bits():
    time, vdiff = stepped_integrator([5.0, -5.0])
    with pytest.raises(rm.MeasureError):
        rm.step_scatter(time, vdiff, [1, 0], 10e-6, 0)


def test_balance_ones_ignores_the_end_states():
    # steps of -30 and +90 mV balance at three quarters ones, 48 of 64
    for ones in (47, 48, 49):
        bits = np.random.default_rng(ones).permutation([1] * ones + [0] * (64 - ones))
        time, vdiff = stepped_integrator(np.where(bits == 1, -30.0, 90.0))
        assert rm.balance_ones(time, vdiff, bits, 10e-6, 0) == pytest.approx(48.0, abs=1e-6)
    # a bit's step twice as large moves the balance
    time, vdiff = stepped_integrator(np.where(bits == 1, -60.0, 90.0))
    assert rm.balance_ones(time, vdiff, bits, 10e-6, 0) == pytest.approx(64 * 0.6, abs=1e-6)


def test_balance_ones_needs_both_bits_of_opposite_steps():
    time, vdiff = stepped_integrator([5.0] * 10)
    with pytest.raises(rm.MeasureError, match="both bits"):
        rm.balance_ones(time, vdiff, [1] * 10, 10e-6, 0)
    with pytest.raises(rm.MeasureError, match="one sign"):
        rm.balance_ones(time, vdiff, [1, 0] * 5, 10e-6, 0)


# offset

def test_residual_offset_from_two_slopes():
    gain = 1.4e-3 / 28e-12
    time = np.linspace(0, 4e-6, 4001)
    for offset_mv in (0.37, -0.52):
        step = np.where(time > 2e-6, 1.0, 0.0)
        rate = gain * (offset_mv + step) * 1e-3
        vdiff = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
        value = rm.residual_offset_mv(time, vdiff, (0.2e-6, 1.8e-6), (2.2e-6, 3.8e-6), 1.0, 0.8)
        assert value == pytest.approx(offset_mv, rel=0.01)


def test_residual_offset_refuses_saturated_integrator():
    time = np.linspace(0, 4e-6, 401)
    vdiff = np.full_like(time, 1.2)
    with pytest.raises(rm.MeasureError):
        rm.residual_offset_mv(time, vdiff, (0.2e-6, 1.8e-6), (2.2e-6, 3.8e-6), 1.0, 0.8)


# waveform files

def test_read_wrdata_case():
    waves = rm.read_wrdata(os.path.join(CASES, "wrdata_small.dat"))
    assert list(waves) == ["time", "v(outp)", "v(outn)"]
    assert rm.column(waves, "outp")[2] == pytest.approx(0.95)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_missing.dat"])
def test_read_wrdata_bad_input_fails(name):
    with pytest.raises(rm.MeasureError):
        rm.read_wrdata(os.path.join(CASES, name))


def test_column_finds_an_inner_net_once(tmp_path):
    path = tmp_path / "inner.dat"
    path.write_text("time v(xreadout.outp) v(xother.outp) v(xreadout.outn)\n0 1 2 3\n1 1 2 3\n")
    waves = rm.read_wrdata(str(path))
    assert rm.column(waves, "outn")[0] == 3
    with pytest.raises(rm.MeasureError):
        rm.column(waves, "outp")


def test_missing_column_fails():
    waves = rm.read_wrdata(os.path.join(CASES, "wrdata_small.dat"))
    with pytest.raises(rm.MeasureError):
        rm.column(waves, "bitstream")


def test_post_fails_the_bench_on_missing_waveform(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    for bench in ("ripple", "convert", "trim"):
        result = subprocess.run([sys.executable, os.path.join(MEASURE, "post.py"), bench],
                                env=env, capture_output=True, text=True)
        assert result.returncode == 1
        assert "no waveform file" in result.stderr


@pytest.mark.parametrize("bench, ones", [("convert", 40), ("convert_reversed", 24)])
def test_post_convert_on_a_known_bitstream(tmp_path, bench, ones):
    time = np.linspace(0, 170 * rm.PERIOD_S, 34001)
    period = ((time - 10e-6) / rm.PERIOD_S).astype(int)
    # 40 ones in periods 72 to 135: the first 40 of them high
    bitstream = np.where((period >= 72) & (period < 112), 1.8, 0.0)
    # The integrator steps 10 mV a period on ones and -5 mV on zeros. A period's charge follows
    # its bit from its first chopper edge on, two clocks after the drive edge at the earliest.
    charging = ((time - 10e-6) / rm.PERIOD_S - 2 / 16).astype(int)
    rate = np.where((charging >= 72) & (charging < 112), 10e-3, -5e-3) / 200
    vdiff = np.concatenate([[0.0], np.cumsum(rate[1:])])
    with open(tmp_path / "convert.dat", "w") as handle:
        handle.write("time v(bitstream) v(xreadout.outp) v(xreadout.outn)\n")
        for t, b, v in zip(time, bitstream, vdiff):
            handle.write(f"{t:.9e} {b:.3f} {0.9 + v / 2:.9f} {0.9 - v / 2:.9f}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, os.path.join(MEASURE, "post.py"), bench],
                            env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["count"]) == ones
    # one grid point of the 200 a period is 0.075 mV of ramp
    assert float(figures["step_scatter_mv"]) < 0.1
    # steps of 10 and -5 mV balance at a third ones, whatever the window counted
    balance = 64 / 3 if bench == "convert" else 64 * 2 / 3
    expected = balance - 64 * rm.ones_fraction(rm.filter_phase_deg(27))
    assert float(figures["count_error_balance"]) == pytest.approx(expected, abs=0.05)
    expected = ones - 64 * rm.ones_fraction(rm.filter_phase_deg(27))
    assert float(figures["count_error"]) == pytest.approx(expected, abs=1e-3)
