"""Bench post-processing: reads what a deck wrote in $SIGNOFF_DIR and prints figures."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import readout_measure as rm  # noqa: E402

# bench timing, shared with benches/readout_bench.inc
FIRST_EDGE_S = 10e-6
RESET_RELEASE_S = 4e-6

# linear range of the integrator output, differential (0.5 V a side at ss_cold)
INTEGRATOR_SWING_V = 1.0

# the 64 counted drive periods of the convert benches
COUNT_FIRST = 72
COUNT_LAST = 135

# the SAR's two drive periods in the trim bench
SAR_START_S = 44e-6
SAR_STOP_S = 109e-6


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise rm.MeasureError(f"{name} is not set")
    return float(value)


def waves(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return rm.read_wrdata(os.path.join(folder, name))


def half_supply():
    return environment("SIGNOFF_VDD") / 2


def ripple():
    data = waves("ripple.dat")
    time = rm.column(data, "time")
    vdiff = rm.column(data, "outp") - rm.column(data, "outn")
    edges = rm.crossings(time, rm.column(data, "chp"), half_supply())
    start = FIRST_EDGE_S + 72 * rm.PERIOD_S
    stop = FIRST_EDGE_S + 80 * rm.PERIOD_S
    value = rm.ripple_pp(time, vdiff, edges, start, stop, INTEGRATOR_SWING_V)
    floor = rm.ripple_floor(time, vdiff, rm.column(data, "chp"), half_supply(), edges, start, stop,
                            INTEGRATOR_SWING_V)
    print(f"ripple_mv = {value * 1e3:.4f}")
    print(f"ripple_floor_mv = {floor * 1e3:.4f}")


def convert(reversed_polarity=False):
    data = waves("convert.dat")
    time = rm.column(data, "time")
    levels = rm.period_bits(time, rm.column(data, "bitstream"), FIRST_EDGE_S, COUNT_FIRST, COUNT_LAST,
                            half_supply())
    # the host reads bitstream xor pol
    bits = 1 - levels if reversed_polarity else levels
    phase = rm.filter_phase_deg(environment("SIGNOFF_TEMP"))
    error = rm.count_error(bits, phase)
    vdiff = rm.column(data, "outp") - rm.column(data, "outn")
    scatter = rm.step_scatter(time, vdiff, levels, FIRST_EDGE_S, COUNT_FIRST)
    balance = rm.balance_ones(time, vdiff, levels, FIRST_EDGE_S, COUNT_FIRST)
    if reversed_polarity:
        balance = len(levels) - balance
    print(f"count = {int(bits.sum())}")
    print(f"count_expected = {64 * rm.ones_fraction(phase):.3f}")
    print(f"count_error = {error:.3f}")
    print(f"count_error_balance = {balance - 64 * rm.ones_fraction(phase):.3f}")
    print(f"step_scatter_mv = {scatter * 1e3:.3f}")


def convert_toggle():
    data = waves("convert_toggle.dat")
    time = rm.column(data, "time")
    bitstream = rm.column(data, "bitstream")
    phase = rm.filter_phase_deg(environment("SIGNOFF_TEMP"))
    toggles = rm.crossings(time, rm.column(data, "pol"), half_supply())
    if len(toggles) != 1 or not 160 < (toggles[0] - FIRST_EDGE_S) / rm.PERIOD_S < 161:
        raise rm.MeasureError(f"pol toggled {len(toggles)} times, not once in period 160")

    # the host reads bitstream xor pol, and pol is high in the second half
    halves = (("pol_low", 96, 159, 0), ("pol_high", 193, 256, 1))
    for name, first, last, pol in halves:
        bits = rm.period_bits(time, bitstream, FIRST_EDGE_S, first, last, half_supply()) ^ pol
        print(f"count_{name} = {int(bits.sum())}")
        print(f"count_error_{name} = {rm.count_error(bits, phase):.3f}")
    print(f"count_expected = {64 * rm.ones_fraction(phase):.3f}")


def trim():
    data = waves("trim.dat")
    time = rm.column(data, "time")
    done = rm.crossings(time, rm.column(data, "trim_done"), half_supply(), "rise")
    if len(done) != 1:
        raise rm.MeasureError(f"trim_done rose {len(done)} times")
    step = rm.crossings(time, rm.column(data, "vstep"), 0.5e-3)
    if len(step) != 1:
        raise rm.MeasureError("the calibration step is missing")
    step = step[0]
    if not done[0] + 0.8e-6 < step:
        raise rm.MeasureError(f"calibration step at {step:g} s is not after trim_done at {done[0]:g} s")
    vdiff = rm.column(data, "outp") - rm.column(data, "outn")
    offset = rm.residual_offset_mv(time, vdiff, (done[0] + 0.3e-6, step - 0.2e-6),
                                   (step + 0.4e-6, step + 1.4e-6), 1.0, 0.8)
    print(f"done_periods = {(done[0] - RESET_RELEASE_S) / rm.PERIOD_S:.3f}")
    print(f"offset_mv = {offset:.4f}")

    # virtual-ground level through the SAR, periods 1 and 2, while the integrator integrates linearly
    vg_cm = (rm.column(data, "vgp") + rm.column(data, "vgn")) / 2
    integrating = rm.column(data, "int_rst") < half_supply()
    low, high = rm.linear_extremes(time, vg_cm, vdiff, SAR_START_S, SAR_STOP_S, INTEGRATOR_SWING_V,
                                   integrating)
    print(f"vg_cm_linear_min = {low:.4f}")
    print(f"vg_cm_linear_max = {high:.4f}")


def main(argv):
    benches = {"ripple": ripple, "convert": convert, "trim": trim,
               "convert_reversed": lambda: convert(reversed_polarity=True),
               "convert_toggle": convert_toggle}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: post.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except rm.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
