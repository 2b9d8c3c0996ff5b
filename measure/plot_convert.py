"""Plot of the integrator output and the bitstream from a convert run (make sim writes doc/convert_tt.png)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import readout_measure as rm  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_convert.py CONVERT_DAT PNG", file=sys.stderr)
        return 2
    try:
        data = rm.read_wrdata(argv[1])
        time = rm.column(data, "time")
        vdiff = rm.column(data, "outp") - rm.column(data, "outn")
        bitstream = rm.column(data, "bitstream")
    except rm.MeasureError as error:
        print(f"plot_convert: {error}", file=sys.stderr)
        return 1

    zoom = time > time[-1] - 8 * rm.PERIOD_S
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 6.5))
    top.plot(time * 1e3, vdiff * 1e3, linewidth=0.5)
    top.set_ylabel("outp - outn (mV)")
    top.set_xlabel("time (ms)")
    top.grid(True, linewidth=0.3)
    middle.plot(time[zoom] * 1e3, vdiff[zoom] * 1e3, linewidth=0.8)
    middle.set_ylabel("outp - outn (mV)")
    middle.grid(True, linewidth=0.3)
    bottom.plot(time[zoom] * 1e3, bitstream[zoom], linewidth=0.8, color="tab:red")
    bottom.set_ylabel("bitstream (V)")
    bottom.set_xlabel("time (ms), last 8 drive periods")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Whole readout at tt from reset, 16 mV filter offset (extracted core)")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
