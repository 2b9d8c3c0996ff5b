#!/usr/bin/env python3
"""Runs the real-number model (build/model/model_bench) and prints its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import post  # noqa: E402
import readout_measure as rm  # noqa: E402

BINARY = os.path.join(ROOT, "build", "model", "model_bench")
FIXED_LAG_FILE = os.path.join(ROOT, "model", "fixed_lag.txt")

PARAMETER_NAMES = (
    "temp_c", "vdd", "gm", "gm_lag", "cin", "rout", "gm_aux", "dac_lsb", "dac_zero_search",
    "dac_zero", "dac_ripple_gain", "ch1_charge", "int_gain", "int_gbw", "c_int", "int_swing",
    "c_sense", "c_fast", "c_int2", "rip_gain", "rip_offset", "ch3_charge", "sum_leak",
    "rip_swing", "cmp_offset", "cmp_noise", "noise_white", "noise_flicker", "drive_delay",
    "chopper_delay", "chopper_cross",
)

# a plain decimal number with an optional exponent, as the model's own reader takes it
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# bench settings
AMP_PP_V = 500e-6
R_SOURCE_OHM = 10e3
SPACING_UM = 24.0
VOS_V = 16e-3

# A conversion is 1 s of drive periods from the first drive edge. The ripple loop leaves
# fast mode at period 64, and the host drops 32 periods after it and after the pol
# toggle, which it makes so that the drive edge of period 15000 (0.5 s) loads it.
CONVERSION_PERIODS = 30000
TOGGLE_PERIOD = 15000
SETTLED_PERIOD = 64
DROPPED_PERIODS = 32
NOISE_SEEDS = 4

# ripple figures: over the whole conversion after period 80, and in the window of the
# transistor ripple bench, which runs 81 periods
CONVERSION_RIPPLE_FROM = 80
RIPPLE_WINDOW = (72, 80)
RIPPLE_RUN_PERIODS = 81


class ModelError(Exception):
    pass


# inputs

def read_parameters(path):
    """The model's parameter file: one name = value a line, every name once, '#' comment lines."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no parameter file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, equals, value = text.partition("=")
            name, value = name.strip(), value.strip()
            if not equals or not name:
                raise ModelError(f"{path}:{number}: not a name = value line")
            if name not in PARAMETER_NAMES:
                raise ModelError(f"{path}:{number}: unknown name {name}")
            if name in values:
                raise ModelError(f"{path}:{number}: {name} given twice")
            if not NUMBER.fullmatch(value):
                raise ModelError(f"{path}:{number}: {name} is not a number: {value}")
            values[name] = float(value)
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


def read_fixed_lag(path=FIXED_LAG_FILE):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no fixed lag file")
    found = None
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals and name.strip() == "fixed_lag_mdeg":
                if found is not None:
                    raise ModelError(f"{path}: fixed_lag_mdeg given twice")
                try:
                    found = float(value)
                except ValueError:
                    raise ModelError(f"{path}: fixed_lag_mdeg is not a number: {value.strip()}")
    if found is None or not math.isfinite(found):
        raise ModelError(f"{path}: no fixed_lag_mdeg")
    return found


# measurement

def weighted_fraction(bits):
    """Share of ones under a triangular (sinc2) weighting of the bits."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 2:
        raise ModelError("a weighted fraction needs at least two bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ModelError("bits must be 0 or 1")
    rising = np.arange(1, len(bits) + 1)
    weights = np.minimum(rising, rising[::-1]).astype(float)
    return float(np.dot(weights, bits) / weights.sum())


def conversion_phase_deg(bits, pol, toggle_period, first_period, last_period, dropped):
    """Phase of a two-half conversion from per-period bitstream and pol levels.

    The host reads bitstream xor pol. Each half is weighted on its own, turned into a phase,
    and the two phases are averaged, so that errors that swap sign with pol cancel.
    """
    bits = np.asarray(bits, dtype=int)
    pol = np.asarray(pol, dtype=int)
    if bits.shape != pol.shape or len(bits) <= last_period:
        raise ModelError(f"{len(bits)} periods of bits, the conversion needs {last_period + 1}")
    selected = bits ^ pol
    halves = (selected[first_period:toggle_period], selected[toggle_period + dropped:last_period + 1])
    for half in halves:
        if len(half) < 2:
            raise ModelError("a conversion half holds fewer than two periods")
    first_pol = pol[first_period:toggle_period]
    second_pol = pol[toggle_period + dropped:last_period + 1]
    if np.any(first_pol != first_pol[0]) or np.any(second_pol != second_pol[0]) or first_pol[0] == second_pol[0]:
        raise ModelError("pol is not constant and opposite in the two halves")
    phases = [rm.phase_from_fraction(weighted_fraction(half)) for half in halves]
    return 0.5 * (phases[0] + phases[1]), phases


def linear_lag_mdeg(params):
    """Linear phase from the filter EMF to the integrator input current at f_drive.

    The source pole of the 10 kOhm arms with the pin capacitance, the lag gm_lag, and the
    ripple loop's lead atan(f_c / f_drive), f_c = gm_aux dac_ripple_gain c_sense / (2 pi c_int c_int2).
    """
    omega = 2.0 * math.pi * rm.DRIVE_HZ
    pole = math.atan(omega * R_SOURCE_OHM * params["cin"])
    rate = abs(params["gm_aux"] * params["dac_ripple_gain"]) * params["c_sense"] / (params["c_int"] * params["c_int2"])
    lead = math.atan(rate / omega)
    return 1e3 * math.degrees(pole + omega * params["gm_lag"] - lead)


def phase_slope_deg_per_k(temp_c, spacing_um=SPACING_UM):
    return (rm.filter_phase_deg(temp_c + 0.5, spacing_um) - rm.filter_phase_deg(temp_c - 0.5, spacing_um))


def ripple_mv(edges, first_period, last_period, part, swing):
    """Second difference of the integrator output at every CH1 edge, as the ripple bench takes it."""
    start = post.FIRST_EDGE_S + first_period * rm.PERIOD_S
    stop = post.FIRST_EDGE_S + last_period * rm.PERIOD_S
    time = edges["time"]
    return 1e3 * rm.ripple_pp(time, edges[part], time, start, stop, swing)


# model runs

def run_binary(params_path, out_prefix, periods, vos, amp_pp, noise, seed, pol_period=0, edges=None):
    if not os.path.isfile(BINARY):
        raise ModelError(f"{BINARY} is missing (make model)")
    command = [BINARY, f"+params={params_path}", f"+out={out_prefix}", f"+periods={periods}",
               f"+vos={vos!r}", f"+amp_pp={amp_pp!r}", f"+r_source={R_SOURCE_OHM!r}",
               f"+spacing={SPACING_UM * 1e-6!r}", f"+f_drive={rm.DRIVE_HZ!r}",
               f"+noise={int(noise)}", f"+seed={seed}", f"+pol_period={pol_period}"]
    if edges is not None:
        command += [f"+edges_from={edges[0]}", f"+edges_to={edges[1]}"]
    started = time.perf_counter()
    result = subprocess.run(command, capture_output=True, text=True)
    wall_s = time.perf_counter() - started
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError("model run failed: " + " / ".join(message[-4:]))
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().isidentifier():
            printed[name.strip()] = float(value)
    if "trim_code" not in printed:
        raise ModelError("model run ended without trim_done")
    bits = np.loadtxt(out_prefix + "_bits.txt", ndmin=2)
    if bits.shape != (periods, 3) or np.any(bits[:, 0] != np.arange(periods)):
        raise ModelError(f"{out_prefix}_bits.txt: expected {periods} periods")
    run = {"bits": bits[:, 1].astype(int), "pol": bits[:, 2].astype(int), "printed": printed, "wall_s": wall_s}
    if edges is not None:
        table = np.loadtxt(out_prefix + "_edges.txt", ndmin=2)
        if table.ndim != 2 or table.shape[1] != 4 or len(table) < 3:
            raise ModelError(f"{out_prefix}_edges.txt: no chopper edges")
        run["edges"] = {"time": table[:, 0], "total": table[:, 1], "rest": table[:, 1] - table[:, 2],
                        "clipped": table[:, 3] != 0}
    return run


def convert(params_path, params, folder, vos, noise, seed, fixed_lag_mdeg):
    last = CONVERSION_PERIODS - 1
    first = SETTLED_PERIOD + DROPPED_PERIODS
    edges = (CONVERSION_RIPPLE_FROM - 1, CONVERSION_PERIODS)
    figures = {}

    def conversion(run_noise, run_seed, name):
        run = run_binary(params_path, os.path.join(folder, name), CONVERSION_PERIODS, vos, AMP_PP_V,
                         run_noise, run_seed, TOGGLE_PERIOD, edges)
        phase, halves = conversion_phase_deg(run["bits"], run["pol"], TOGGLE_PERIOD, first, last, DROPPED_PERIODS)
        if np.any(run["edges"]["clipped"]):
            raise ModelError(f"{name}: the integrator clipped at int_swing during the conversion")
        # The modulator's own signal steps enter the edge-sampled second difference at every
        # reference switch, so the ripple is taken on the rest of the output (offset, aux
        # correction, injections, noise), which the model carries apart from the signal part.
        ripple = ripple_mv(run["edges"], CONVERSION_RIPPLE_FROM, last, "rest", math.inf)
        return phase, halves, ripple, run["printed"], run["wall_s"]

    phase, halves, quiet_ripple, printed, quiet_wall_s = conversion(False, seed, "quiet")
    target = rm.filter_phase_deg(params["temp_c"], SPACING_UM)
    figures["trim_code"] = printed["trim_code"]
    figures["filter_phase_deg"] = target
    figures["phase_deg"] = phase
    figures["phase_pol0_mdeg"] = 1e3 * (halves[0] - target) - fixed_lag_mdeg
    figures["phase_pol1_mdeg"] = 1e3 * (halves[1] - target) - fixed_lag_mdeg
    figures["fixed_lag_mdeg"] = fixed_lag_mdeg
    figures["phase_error_mdeg"] = 1e3 * (phase - target) - fixed_lag_mdeg
    figures["ripple_conversion_quiet_mv"] = quiet_ripple
    # wall time of the noise-free run, for the benchmark table
    figures["quiet_wall_s"] = quiet_wall_s
    figures["quiet_periods"] = CONVERSION_PERIODS

    if noise:
        offsets, ripples = [], []
        for index in range(NOISE_SEEDS):
            noisy, _, ripple, _, _ = conversion(True, seed + index, f"noise{index}")
            offsets.append(1e3 * (noisy - phase))
            ripples.append(ripple)
        figures["phase_noise_mdeg_rms"] = float(np.sqrt(np.mean(np.square(offsets))))
        figures["resolution_mk"] = figures["phase_noise_mdeg_rms"] / phase_slope_deg_per_k(params["temp_c"])
        figures["ripple_conversion_mv"] = max(ripples)
    return figures


def ripple(params_path, folder, vos, noise, seed):
    first, last = RIPPLE_WINDOW
    run = run_binary(params_path, os.path.join(folder, "ripple"), RIPPLE_RUN_PERIODS, vos, 0.0, noise, seed,
                     edges=(first - 1, last + 1))
    # The model clips at int_swing, where the transistor bench's output would keep going.
    if np.any(run["edges"]["clipped"]):
        raise ModelError("the integrator clipped at int_swing in the ripple window")
    return {"trim_code": run["printed"]["trim_code"],
            "ripple_mv": ripple_mv(run["edges"], first, last, "total", post.INTEGRATOR_SWING_V),
            "ripple_wall_s": run["wall_s"]}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--mode", required=True, choices=("convert", "ripple"))
    parser.add_argument("--vos", type=float, default=VOS_V, help="filter offset (V)")
    parser.add_argument("--noise", type=int, choices=(0, 1), help="noise runs (convert: 1, ripple: 0)")
    parser.add_argument("--seed", type=int, default=1, help="first noise seed")
    parser.add_argument("--out", help="folder for the run files (a temporary one if left out)")
    parser.add_argument("--fixed-lag", default=FIXED_LAG_FILE, help="fixed lag file")
    args = parser.parse_args(argv[1:])
    noise = args.noise if args.noise is not None else int(args.mode == "convert")

    try:
        params = read_parameters(args.params)
        if args.seed < 1:
            raise ModelError("--seed must be at least 1")
        params_path = os.path.abspath(args.params)
        with tempfile.TemporaryDirectory() as scratch:
            folder = os.path.abspath(args.out) if args.out else scratch
            os.makedirs(folder, exist_ok=True)
            if args.mode == "convert":
                figures = convert(params_path, params, folder, args.vos, noise, args.seed,
                                  read_fixed_lag(args.fixed_lag))
            else:
                figures = ripple(params_path, folder, args.vos, noise, args.seed)
    except (ModelError, rm.MeasureError, OSError, ValueError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    settings = {"vos_v": args.vos, "amp_pp_v": AMP_PP_V if args.mode == "convert" else 0.0,
                "r_source_ohm": R_SOURCE_OHM, "spacing_um": SPACING_UM, "f_drive_hz": rm.DRIVE_HZ,
                "temp_c": params["temp_c"], "seed": args.seed, "noise": noise}
    for name, value in settings.items():
        print(f"bench_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
