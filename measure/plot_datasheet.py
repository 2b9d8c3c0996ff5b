"""Datasheet curves from the run folders of a signoff run (doc/datasheet_*.png are its output)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
import readout_measure as rm  # noqa: E402

CORNERS = (("tt", "tt, 1.8 V, 27 C"), ("ss_cold", "ss_cold, 1.62 V, -40 C"),
           ("ff_hot", "ff_hot, 1.98 V, 125 C"))
CORNER_TEMPS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
DPI = 100


def run_file(spec, bench, corner, name):
    path = os.path.join(spec, bench, corner, name)
    if not os.path.isfile(path):
        raise rm.MeasureError(f"{path}: missing")
    return path


def edge_ripple(time, vdiff, edges):
    """Second difference of vdiff at every inner chopper edge, as the ripple figure takes it."""
    x = rm.sample(time, vdiff, edges)
    return edges[1:-1], np.abs(x[1:-1] - 0.5 * (x[:-2] + x[2:]))


# ripple settling after reset

def ripple_settling(spec, png):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6))
    for corner, label in CORNERS:
        data = rm.read_wrdata(run_file(spec, "ripple", corner, "ripple.dat"))
        time = rm.column(data, "time")
        vdiff = rm.column(data, "outp") - rm.column(data, "outn")
        edges = rm.crossings(time, rm.column(data, "chp"), VDD[corner] / 2)
        periods = (time - post.FIRST_EDGE_S) / rm.PERIOD_S
        if corner == "tt":
            top.plot(periods, vdiff * 1e3, linewidth=0.4, color="tab:blue")
        at, second = edge_ripple(time, vdiff, edges)
        bottom.semilogy((at - post.FIRST_EDGE_S) / rm.PERIOD_S, np.maximum(second, 1e-5) * 1e3,
                        ".", markersize=2, label=label)

    top.set_ylabel("outp - outn at tt (mV)")
    top.set_xlim(0, 80)
    top.set_ylim(-1000, 1000)
    top.grid(True, linewidth=0.3)
    bottom.axhline(60, color="tab:red", linewidth=0.8, label="limit, 60 mV pp")
    bottom.axvspan(72, 80, color="0.9", label="window, periods 72 to 80")
    bottom.set_xlim(0, 80)
    bottom.set_ylim(1e-2, 2e3)
    bottom.set_xlabel("drive periods after the first drive edge")
    bottom.set_ylabel("ripple at each CH1 edge (mV pp)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7, loc="upper right")
    figure.suptitle("Integrator ripple settling after reset, 16 mV offset (ripple bench, extracted core)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# count against temperature

def count_temperature(spec, png, model_values=None):
    temps = np.linspace(-40, 125, 100)
    expected = [64 * rm.ones_fraction(rm.filter_phase_deg(t)) for t in temps]
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.plot(temps, expected, color="0.4", linewidth=1, label="64 mu(phi) of the filter phase")
    for corner, label in CORNERS:
        data = rm.read_wrdata(run_file(spec, "convert", corner, "convert.dat"))
        time = rm.column(data, "time")
        bits = rm.period_bits(time, rm.column(data, "bitstream"), post.FIRST_EDGE_S, post.COUNT_FIRST,
                              post.COUNT_LAST, VDD[corner] / 2)
        axes.plot(CORNER_TEMPS[corner], bits.sum(), "o", label=f"transistors, {label}")
    if model_values:
        for corner, count in model_values.items():
            axes.plot(CORNER_TEMPS[corner], count, "x", color="k", markersize=8)
        axes.plot([], [], "x", color="k", label="model, 1 s conversion, ones per 64 periods")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("ones in 64 drive periods")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Bitstream count against temperature (convert bench, extracted core; model bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# model's bitstream

def model_bits(spec, corner, run):
    """Bits the host reads (bitstream xor pol) of one 1 s conversion of the model bench."""
    path = run_file(spec, "model", corner, os.path.join("model_convert", f"{run}_bits.txt"))
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise rm.MeasureError(f"{path}: {error}")
    if table.shape[1] != 3 or len(table) < 1000:
        raise rm.MeasureError(f"{path}: expected period, bitstream and pol columns")
    return table[:, 1].astype(int) ^ table[:, 2].astype(int), table[:, 2].astype(int)


def model_counts(spec):
    """Ones per 64 periods of the noise-free 1 s conversion at each corner, both halves."""
    counts = {}
    for corner, _ in CORNERS:
        bits, pol = model_bits(spec, corner, "quiet")
        toggle = int(np.argmax(pol != pol[0]))
        if toggle == 0:
            raise rm.MeasureError(f"model {corner}: pol never toggles")
        kept = np.concatenate([bits[96:toggle], bits[toggle + 32:]])
        counts[corner] = 64 * kept.mean()
    return counts


def bitstream_spectrum(spec, png):
    """Spectrum of the first half of the model's 1 s conversion at tt, noise on."""
    bits, pol = model_bits(spec, "tt", "noise0")
    toggle = int(np.argmax(pol != pol[0]))
    half = 2 * bits[96:toggle] - 1.0
    window = np.hanning(len(half))
    spectrum = np.abs(np.fft.rfft((half - half.mean()) * window)) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(len(half), rm.PERIOD_S)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.semilogx(frequency[1:], 20 * np.log10(np.maximum(spectrum[1:], 1e-12)), linewidth=0.4)
    axes.set_xlabel("frequency (Hz), one bit a drive period")
    axes.set_ylabel("amplitude (dB of full scale)")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.grid(True, linewidth=0.3)
    axes.set_title("Bitstream spectrum of the model's 1 s conversion at tt, first half, noise on",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/rosephase")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    try:
        ripple_settling(spec, os.path.join(args.doc, "datasheet_ripple.png"))
        count_temperature(spec, os.path.join(args.doc, "datasheet_count.png"), model_counts(spec))
        bitstream_spectrum(spec, os.path.join(args.doc, "datasheet_spectrum.png"))
    except rm.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
