#!/usr/bin/env python3
"""Writes the model's fixed lag from a parameter file of the typical corner."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parameter_file import ParameterError, read_parameters  # noqa: E402

DRIVE_HZ = 30e3
R_SOURCE = 10e3


def lag_parts_mdeg(parameters, drive_hz=DRIVE_HZ, r_source=R_SOURCE):
    """Linear phase at drive_hz from the filter's EMF to the integrator input current, in mdeg.

    The source pole is r_source per side against cin, the pair adds its own gm_lag, and the
    ripple loop takes its lead atan(f_c / f) off, with f_c = gm_aux |dac_ripple_gain| c_sense
    / (2 pi c_int c_int2).
    """
    omega = 2 * math.pi * drive_hz
    corner_hz = (parameters["gm_aux"] * abs(parameters["dac_ripple_gain"]) * parameters["c_sense"]
                 / (2 * math.pi * parameters["c_int"] * parameters["c_int2"]))
    parts = {
        "source_mdeg": math.degrees(math.atan(omega * r_source * parameters["cin"])) * 1e3,
        "pins_mdeg": math.degrees(omega * parameters["gm_lag"]) * 1e3,
        "lead_mdeg": math.degrees(math.atan(corner_hz / drive_hz)) * 1e3,
        "corner_hz": corner_hz,
    }
    parts["fixed_lag_mdeg"] = parts["source_mdeg"] + parts["pins_mdeg"] - parts["lead_mdeg"]
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file written by model/characterise.py at tt")
    parser.add_argument("out", help="file to write, model/fixed_lag.txt")
    args = parser.parse_args(argv)
    try:
        parameters = read_parameters(args.parameters)
    except ParameterError as error:
        print(f"fixed_lag: {error}", file=sys.stderr)
        return 1
    if parameters["temp_c"] != 27.0 or parameters["vdd"] != 1.8:
        print(f"fixed_lag: {args.parameters} is at {parameters['temp_c']} C and {parameters['vdd']} V, "
              "not at the typical corner", file=sys.stderr)
        return 1
    parts = lag_parts_mdeg(parameters)
    with open(args.out, "w") as handle:
        handle.write("# written by make model-fixed-lag from signoff sim signoff/rosephase.toml model_characterise "
                     "--corner tt (schematic blocks, extracted transconductor core)\n")
        handle.write(f"fixed_lag_mdeg = {parts['fixed_lag_mdeg']:.4f}\n")
    for name, value in parts.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
