#!/usr/bin/env python3
"""Runs the block decks of model/decks at the corner that signoff sets and writes the model's parameter file."""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import open_loops  # noqa: E402
import readout_measure as rm  # noqa: E402
from parameter_file import NAMES, ParameterError, write_parameters  # noqa: E402

DECKS = os.path.join(HERE, "decks")
DRIVE_HZ = 30e3
VOS_V = 16e-3

# the ripple leaf with ammeter ports between CH3 and its summing nodes
PROBE_OPENING = {
    "leaf": "ripple_loop",
    "name": "ripple_loop_probe",
    "ports": "vdda vssa outp outn chp chn fast fastb rst rstb ripp ripn ib spc snc sp sn",
    "rewire": [
        ("xnc1", "source", "sp", "spc"),
        ("xnc4", "source", "sp", "spc"),
        ("xnc2", "source", "sn", "snc"),
        ("xnc3", "source", "sn", "snc"),
    ],
}

# charge deck: edges from this time on, and the windows around each edge (s)
FIRST_CHARGE_EDGE_S = 2e-6
BASELINE_BEFORE = (-0.6e-6, -0.05e-6)
INTEGRAL = (-0.05e-6, 0.6e-6)
BASELINE_AFTER = (0.6e-6, 1.5e-6)

# The linear swing ends where the incremental gain has fallen to this share of its
# small-signal value. The swing deck turns each ramp up and then down at these times.
SWING_GAIN_SHARE = 0.5
INT_TURNS_S = (15e-6, 150e-6)
RIP_TURNS_S = (36e-6, 400e-6)

TIMING_NAMES = [f"{net}_{edge}_pol{pol}" for pol in (0, 1) for net in ("drive", "chp", "chn")
                for edge in ("rise", "fall")]

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


class CharacteriseError(Exception):
    pass


# netlist

def subckt_lines(netlist_text, name):
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise CharacteriseError(f"the netlist has no subcircuit {name}")


def device_parameters(lines, device):
    """Model and parameters of one device of a subcircuit, its nodes left out."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == device:
            plain = [index for index, word in enumerate(words) if "=" not in word]
            if len(plain) < 3:
                raise CharacteriseError(f"device {device} has no model")
            return " ".join(words[plain[-1]:])
    raise CharacteriseError(f"device {device} not found in {lines[0].split()[1]}")


def size_only(parameters):
    """The w= and l= of a device's parameters."""
    words = [word for word in parameters.split() if word.lower().startswith(("w=", "l="))]
    if len(words) != 2:
        raise CharacteriseError(f"no single w and l in '{parameters}'")
    return " ".join(words)


def write_leaf_copies(netlist_text, folder):
    """The integrator and ripple leaves of this netlist, opened for the loop deck and probed for the charge deck."""
    leaves = os.path.join(folder, "leaves")
    os.makedirs(leaves, exist_ok=True)
    for leaf in ("integrator", "ripple_loop"):
        with open(os.path.join(leaves, leaf + ".sp"), "w") as handle:
            handle.write("\n".join(subckt_lines(netlist_text, leaf)) + "\n")
    openings = [opening for opening in open_loops.OPENINGS
                if opening["name"] in ("integrator_open", "ripple_loop_open")]
    text = ["* opened and probed copies of this corner's integrator and ripple_loop"]
    try:
        for opening in openings + [PROBE_OPENING]:
            text.append("")
            text.extend(open_loops.open_leaf(leaves, opening))
    except open_loops.OpeningError as error:
        raise CharacteriseError(str(error))
    path = os.path.join(folder, "leaf_copies.inc")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return path


# decks

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise CharacteriseError(f"placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def parse_figures(text, source):
    """Every "name = number" line of an ngspice log. An error line, or a name printed twice
    with two values, fails."""
    figures = {}
    for line in text.splitlines():
        if line.lstrip().startswith("Error") or "Error:" in line:
            raise CharacteriseError(f"{source}: {line.strip()[:120]}")
        match = NUMBER.match(line)
        if match is None:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures and figures[name] != value:
            raise CharacteriseError(f"{source}: {name} printed twice with different values")
        figures[name] = value
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacteriseError(f"{source}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


class Deck:
    """One ngspice run of a deck of model/decks, filled from values or from a function of
    the results of the decks it comes after."""

    def __init__(self, name, values, after=()):
        self.name = name
        self.values = values
        self.after = after
        self.seconds = None
        self.cpu_seconds = None

    def start(self, work, results):
        self.folder = os.path.join(work, self.name)
        os.makedirs(self.folder, exist_ok=True)
        values = self.values(results) if callable(self.values) else dict(self.values)
        values["WORK"] = self.folder
        with open(os.path.join(DECKS, self.name + ".sp")) as handle:
            text = fill(handle.read(), values)
        deck = os.path.join(self.folder, self.name + ".sp")
        with open(deck, "w") as handle:
            handle.write(text)
        # stdout alone, so that no message of ngspice's lands inside a printed line
        self.log = os.path.join(self.folder, self.name + ".log")
        self.errors = os.path.join(self.folder, self.name + ".err")
        with open(self.log, "w") as output, open(self.errors, "w") as errors:
            self.started = time.time()
            self.process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=output,
                                            stderr=errors)

    def finish(self, status, usage):
        self.seconds = time.time() - self.started
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        self.process.returncode = os.waitstatus_to_exitcode(status)
        if self.process.returncode != 0:
            raise CharacteriseError(f"{self.name}: ngspice exited with {self.process.returncode} (see {self.log})")
        with open(self.errors) as handle:
            parse_figures(handle.read(), self.errors)
        with open(self.log) as handle:
            return parse_figures(handle.read(), self.log)


def run_decks(decks, work, results, parallel=2):
    """Runs the decks in order, at most parallel at a time, each once the decks it comes after are done."""
    waiting = list(decks)
    running = {}
    try:
        while waiting or running:
            for deck in list(waiting):
                if len(running) >= parallel:
                    break
                if all(name in results for name in deck.after):
                    deck.start(work, results)
                    running[deck.process.pid] = deck
                    waiting.remove(deck)
            if not running:
                raise CharacteriseError(f"decks wait for results that never came: {[d.name for d in waiting]}")
            # Each deck's own pid, so that a caller's other children are left to it.
            finished = []
            while not finished:
                for pid in list(running):
                    done, status, usage = os.wait4(pid, os.WNOHANG)
                    if done:
                        finished.append((running.pop(pid), status, usage))
                if not finished:
                    time.sleep(0.1)
            for deck, status, usage in finished:
                results[deck.name] = deck.finish(status, usage)
    finally:
        for deck in running.values():
            deck.process.kill()
            deck.process.wait()
    return results


# measurements

def signed_gain_and_lag(real, imaginary):
    """A transfer near 0 or 180 deg as a signed gain and the lag behind that sign (rad)."""
    sign = 1.0 if real >= 0 else -1.0
    if real == 0 and imaginary == 0:
        raise CharacteriseError("zero transfer")
    return sign * math.hypot(real, imaginary), -math.atan2(sign * imaginary, sign * real)


def flicker_fit(low_hz, low_density, high_hz, high_density):
    """White density and flicker coefficient K of S(f) = white^2 + K / f through two points."""
    if not 0 < low_hz < high_hz:
        raise CharacteriseError(f"noise frequencies {low_hz} and {high_hz} Hz are not in order")
    if not (low_density > 0 and high_density > 0):
        raise CharacteriseError("noise densities must be positive")
    flicker = (low_density ** 2 - high_density ** 2) / (1 / low_hz - 1 / high_hz)
    white_power = high_density ** 2 - flicker / high_hz
    if flicker < 0 or white_power <= 0:
        raise CharacteriseError(f"noise {low_density:g} V/rtHz at {low_hz:g} Hz and {high_density:g} at "
                                f"{high_hz:g} Hz fit no white floor plus 1/f")
    return math.sqrt(white_power), flicker


def dac_fit(levels):
    """Common step and the two zero codes of the DAC from levels[state][code], state 0 searching and 1 kept.

    One least-squares line a state, sharing the step. The DAC must be monotonic in both states.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (2, 64) or not np.all(np.isfinite(levels)):
        raise CharacteriseError(f"DAC levels must be 2 x 64 numbers, got {levels.shape}")
    steps = np.diff(levels, axis=1)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CharacteriseError("the DAC is not monotonic")
    codes = np.arange(64, dtype=float)
    centred = codes - codes.mean()
    step = float(np.sum(centred * (levels - levels.mean(axis=1, keepdims=True))) / (2 * np.sum(centred ** 2)))
    zeros = [float(codes.mean() - row.mean() / step) for row in levels]
    worst = float(np.max(np.abs(levels - (step * (codes - np.array(zeros)[:, None])))) / abs(step))
    return step, zeros[0], zeros[1], worst


def comparator_noise(density, integration_s):
    """rms input noise of a comparator that integrates white noise of this density for this time."""
    if not (density > 0 and integration_s > 0):
        raise CharacteriseError("comparator noise needs a positive density and integration time")
    return math.sqrt(density ** 2 / (2 * integration_s))


def chopper_timing(delays):
    """drive_delay, chopper_delay and chopper_cross from the twelve edge delays of the timing deck."""
    values = need(delays, TIMING_NAMES, "timing")
    if any(not (0 < value < 25e-9) for value in values):
        raise CharacteriseError("a phase_logic delay is missing or outside 0 to 25 ns")
    drive = [delays[f"drive_{edge}_pol{pol}"] for pol in (0, 1) for edge in ("rise", "fall")]
    chopper = [delays[f"{net}_{edge}_pol{pol}"] for pol in (0, 1) for net in ("chp", "chn")
               for edge in ("rise", "fall")]
    # chn falls when chp rises, and the other way round
    cross = [delays[f"chn_fall_pol{pol}"] - delays[f"chp_rise_pol{pol}"] for pol in (0, 1)]
    cross += [delays[f"chn_rise_pol{pol}"] - delays[f"chp_fall_pol{pol}"] for pol in (0, 1)]
    return float(np.mean(drive)), float(np.mean(chopper)), float(np.mean(cross))


def swing_limit(vin, vout, small_signal_gain, direction, share=SWING_GAIN_SHARE, step=0.01):
    """Output level where the incremental gain of a ramp has fallen to share of small_signal_gain.

    vin and vout are one ramp of the output, rising through zero for direction 1 or falling
    through it for direction -1. The gain is taken over steps of the output.
    """
    vin = np.asarray(vin, dtype=float) * direction
    level = np.asarray(vout, dtype=float) * direction
    if len(vin) != len(level) or len(vin) < 5 or not (np.all(np.isfinite(vin)) and np.all(np.isfinite(level))):
        raise CharacteriseError("swing ramp is short or garbled")
    if not small_signal_gain > 0:
        raise CharacteriseError("swing needs a positive small-signal gain")
    # from the point nearest zero output to the furthest, keeping the rising samples
    stop = int(np.argmax(level))
    start = int(np.argmin(np.abs(level[:stop + 1])))
    if abs(level[start]) > step:
        raise CharacteriseError("swing ramp does not pass through zero output")
    vin, level = vin[start:stop + 1], level[start:stop + 1]
    keep = np.concatenate(([True], np.diff(level) > 0))
    vin, level = vin[keep], level[keep]
    grid = np.arange(level[0], level[-1], step)
    if len(grid) < 3:
        raise CharacteriseError("swing ramp is too short")
    gain = step / np.diff(np.interp(grid, level, vin))
    low = np.nonzero(~(gain >= share * small_signal_gain))[0]
    if len(low) == 0:
        raise CharacteriseError("the gain never falls along the swing ramp")
    index = int(low[0])
    middle = grid[:-1] + step / 2
    if index == 0:
        raise CharacteriseError("the swing ramp has no gain at zero output")
    above, below = gain[index - 1], gain[index]
    fraction = (above - share * small_signal_gain) / (above - below)
    return float(middle[index - 1] + fraction * step)


def ramp_swing(time_s, vin, vout, small_signal_gain, turns):
    """Smaller of the two limits of an output ramped up between the two turns and down after them."""
    time_s, vin, vout = (np.asarray(values, dtype=float) for values in (time_s, vin, vout))
    up = (time_s > turns[0]) & (time_s < turns[1])
    down = time_s > turns[1]
    return min(swing_limit(vin[up], vout[up], small_signal_gain, 1),
               swing_limit(vin[down], vout[down], small_signal_gain, -1))


def edge_charges(time_s, current, edges, baseline_before=BASELINE_BEFORE, integral=INTEGRAL,
                 baseline_after=BASELINE_AFTER):
    """Charge of each edge: the integral of current around it less the steady currents on either side."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for edge in edges:
        windows = [(edge + start, edge + stop) for start, stop in (baseline_before, integral, baseline_after)]
        for start, stop in windows:
            if start < time_s[0] or stop > time_s[-1]:
                raise CharacteriseError(f"the edge at {edge:g} s has no room for its windows")
        before = window_mean(time_s, current, *windows[0])
        after = window_mean(time_s, current, *windows[2])
        start, stop = windows[1]
        total = window_integral(time_s, current, start, stop)
        charges.append(total - before * (edge - start) - after * (stop - edge))
    return np.array(charges)


def window_integral(time_s, value, start, stop):
    inside = (time_s > start) & (time_s < stop)
    points = np.concatenate(([start], time_s[inside], [stop]))
    values = np.interp(points, time_s, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def window_mean(time_s, value, start, stop):
    return window_integral(time_s, value, start, stop) / (stop - start)


# parameters

def frontend_parameters(figures):
    names = ["trim_code", "residual_current", "gm_pins_re", "gm_pins_im", "gm_emf_re", "gm_emf_im",
             "pinp_admittance_im", "pinn_admittance_im", "rout_re", "gm_aux_re", "noise_low", "noise_low_hz",
             "noise_30k"]
    (code, residual, gm_re, gm_im, emf_re, emf_im, pinp_im, pinn_im, rout, gm_aux, noise_low, low_hz,
     noise_30k) = need(figures, names, "frontend")
    omega = 2 * math.pi * DRIVE_HZ
    gm, lag = signed_gain_and_lag(gm_re, gm_im)
    _, lag_emf = signed_gain_and_lag(emf_re, emf_im)
    white, flicker = flicker_fit(low_hz, noise_low, DRIVE_HZ, noise_30k)
    parameters = {
        "gm": gm,
        "gm_lag": lag / omega,
        # The two pins of the drawn core differ, and their mean sets the differential source pole.
        "cin": 0.5 * (pinp_im + pinn_im) / omega,
        "rout": rout,
        "noise_white": white,
        "noise_flicker": flicker,
    }
    checks = {
        "trim_code": code,
        "residual_current": residual,
        "gm_aux_small_signal": gm_aux,
        "lag_emf_mdeg": math.degrees(lag_emf) * 1e3,
        "cin_inp": pinp_im / omega,
        "cin_inn": pinn_im / omega,
    }
    return parameters, checks


def effective_aux_gm(gm, residual_current, aux_voltage, vos=VOS_V):
    """Aux transconductance that leaves the measured residual current at the code.

    Both pairs are far from balance at +16 mV, and the aux pair's small-signal gm there is
    below the ratio of its current to its input. This one makes the model's trim land
    where the transistors' does.
    """
    if aux_voltage == 0:
        raise CharacteriseError("no aux voltage at the code")
    value = (residual_current - gm * vos) / aux_voltage
    if not value > 0:
        raise CharacteriseError(f"the aux pair does not oppose the input at the code ({value:g} S)")
    return value


def dac_parameters(figures, log_text):
    levels = np.full((2, 64), np.nan)
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "dac_level":
            levels[int(float(words[1])), int(float(words[2]))] = float(words[3])
    step, zero_search, zero, worst = dac_fit(levels)
    gain, c_int, c_sense, c_fast, c_int2 = need(
        figures, ["dac_ripple_gain", "c_int", "c_sense", "c_fast", "c_int2"], "dac")
    parameters = {"dac_lsb": step, "dac_zero_search": zero_search, "dac_zero": zero, "dac_ripple_gain": gain,
                  "c_int": c_int, "c_sense": c_sense, "c_fast": c_fast, "c_int2": c_int2}
    return parameters, {"dac_worst_lsb": worst}


def comparator_parameters(figures):
    low, high, density, integration = need(
        figures, ["cmp_threshold_after_low", "cmp_threshold_after_high", "cmp_noise_density",
                  "cmp_integration_s"], "comparator")
    parameters = {"cmp_offset": 0.5 * (low + high), "cmp_noise": comparator_noise(density, integration)}
    return parameters, {"cmp_hysteresis": high - low, "cmp_decision_s": figures.get("cmp_decision_s", math.nan)}


def loop_parameters(figures):
    (int_input, int_output, rip_input, rip_output, leak, int_gain, int_unity, rip_gain) = need(
        figures, ["int_input_dc", "int_output_dc", "rip_input_dc", "rip_output_dc", "sum_leak", "int_gain_1hz",
                  "int_loop_unity_hz", "rip_gain_1hz"], "loops")
    parameters = {
        "int_gain": int_gain,
        "int_gbw": int_unity,
        "rip_gain": rip_gain,
        # input needed for zero output, with the DAC loading the outputs at the +16 mV code
        "rip_offset": rip_input - rip_output / rip_gain,
        "sum_leak": leak,
    }
    return parameters, {"int_offset": int_input - int_output / int_gain}


def swing_parameters(folder, int_gain, rip_gain):
    data = rm.read_wrdata(os.path.join(folder, "swing.dat"))
    time_s = rm.column(data, "time")
    return {
        "int_swing": ramp_swing(time_s, rm.column(data, "int_in"), rm.column(data, "int_out"), int_gain,
                                INT_TURNS_S),
        "rip_swing": ramp_swing(time_s, rm.column(data, "rip_in"), rm.column(data, "rip_out"), rip_gain,
                                RIP_TURNS_S),
    }


def charge_parameters(folder, c_sense, rip_offset, vdd):
    data = rm.read_wrdata(os.path.join(folder, "charges.dat"))
    time_s = rm.column(data, "time")
    edges = rm.crossings(time_s, rm.column(data, "chp"), vdd / 2)
    edges = edges[(edges >= FIRST_CHARGE_EDGE_S) & (edges + BASELINE_AFTER[1] <= time_s[-1])]
    if len(edges) < 2 or len(edges) % 2:
        raise CharacteriseError(f"the charge deck gave {len(edges)} usable chopper edges, not an even number")
    ch1 = edge_charges(time_s, rm.column(data, "i(vmp)") - rm.column(data, "i(vmn)"), edges)
    ch3 = edge_charges(time_s, rm.column(data, "i(vsp)") - rm.column(data, "i(vsn)"), edges)
    # The summing nodes hold rip_offset, and each swap moves c_sense across it by
    # -2 c_sense rip_offset. The model makes that part from rip_offset itself.
    ch3_injection = ch3 + 2 * c_sense * rip_offset
    parameters = {"ch1_charge": float(np.mean(ch1)), "ch3_charge": float(np.mean(ch3_injection))}
    checks = {"ch1_charge_edges": " ".join(f"{q:.4g}" for q in ch1),
              "ch3_charge_edges": " ".join(f"{q:.4g}" for q in ch3)}
    return parameters, checks


def code_bits(code, high, low):
    return " ".join(high if (int(code) >> bit) & 1 else low for bit in range(6))


def characterise(outfile, work, header, netlist, temp_c, vdd, parallel=2):
    os.makedirs(work, exist_ok=True)
    with open(netlist) as handle:
        netlist_text = handle.read()
    copies = write_leaf_copies(netlist_text, work)
    integrator = subckt_lines(netlist_text, "integrator")
    ripple = subckt_lines(netlist_text, "ripple_loop")
    comparator = subckt_lines(netlist_text, "comparator")
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    parameters = {"temp_c": temp_c, "vdd": vdd}
    checks = {}
    results = {}

    def code(results):
        return int(results["frontend"]["trim_code"])

    def loops_values(results):
        return dict(common, OPEN_LOOPS=copies, CODE_BITS=code_bits(code(results), "hi", "lo"))

    def swing_values(results):
        return dict(common, PROBES=copies, CODE_BITS=code_bits(code(results), "hi", "lo"))

    def charges_values(results):
        # The charge deck's input offset is what the code cancels, so the integrator stays
        # near its operating point between edges.
        front, checks = frontend_parameters(results["frontend"])
        residual = checks["residual_current"] / front["gm"]
        return dict(common, PROBES=copies, CODE_NETS=code_bits(code(results), "hi", "0"),
                    VOS_MV=f"{(VOS_V - residual) * 1e3:.6f}")

    decks = {
        "frontend": Deck("frontend", common),
        "dac": Deck("dac", dict(common, C_INT=size_only(device_parameters(integrator, "xcip")),
                                C_SENSE=size_only(device_parameters(ripple, "xcsp")),
                                C_FAST=size_only(device_parameters(ripple, "xcfp")),
                                C_INT2=size_only(device_parameters(ripple, "xcip")))),
        "timing": Deck("timing", common),
        "comparator": Deck("comparator", dict(common, CMP_TAIL=device_parameters(comparator, "xtail"),
                                              CMP_PAIR=device_parameters(comparator, "xinp"))),
        "charges": Deck("charges", charges_values, after=("frontend",)),
        "loops": Deck("loops", loops_values, after=("frontend",)),
        "swing": Deck("swing", swing_values, after=("frontend",)),
    }
    run_decks(decks.values(), work, results, parallel)

    for values, found in (frontend_parameters(results["frontend"]),
                          dac_parameters(results["dac"], read_log(decks["dac"])),
                          comparator_parameters(results["comparator"]),
                          loop_parameters(results["loops"])):
        parameters.update(values)
        checks.update(found)
    parameters.update(swing_parameters(decks["swing"].folder, parameters["int_gain"], parameters["rip_gain"]))
    aux_voltage = parameters["dac_lsb"] * (checks["trim_code"] - parameters["dac_zero"])
    parameters["gm_aux"] = effective_aux_gm(parameters["gm"], checks["residual_current"], aux_voltage)
    drive, chopper, cross = chopper_timing(results["timing"])
    parameters.update(drive_delay=drive, chopper_delay=chopper, chopper_cross=cross)
    values, found = charge_parameters(decks["charges"].folder, parameters["c_sense"], parameters["rip_offset"], vdd)
    parameters.update(values)
    checks.update(found)
    checks["code_residual_mv"] = checks["residual_current"] / parameters["gm"] * 1e3
    checks["cpu_s"] = sum(deck.cpu_seconds for deck in decks.values())
    checks.update({f"{name}_s": deck.seconds for name, deck in decks.items()})

    comments = [
        f"model parameters at {temp_c:g} C and {vdd:g} V, from model/characterise.py on this corner's netlist",
        "(the transconductor core from its extracted layout, the other blocks from their schematics)",
        "differential currents and charges are p minus n; aux voltages are auxn - auxp, the sense in which",
        "the aux pair acts like the input; offsets are the input at which the output or decision turns",
        "noise_white, noise_flicker and cmp_noise are estimates from .noise",
    ]
    write_parameters(outfile, parameters, comments)
    return parameters, checks


def read_log(deck):
    with open(deck.log) as handle:
        return handle.read()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacteriseError(f"{name} is not set")
    return value


def characterise_from_environment(outfile, work, parallel=2):
    """characterise() at the corner of signoff's environment; the checks go to work/checks.txt."""
    try:
        parameters, checks = characterise(
            outfile, work, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
            float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD")), parallel)
    except (ParameterError, rm.MeasureError, ValueError) as error:
        raise CharacteriseError(str(error))
    with open(os.path.join(work, "checks.txt"), "w") as handle:
        for name, value in checks.items():
            handle.write(f"{name} = {value}\n")
    return parameters, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outfile", help="parameter file to write")
    parser.add_argument("--work", help="folder for the decks and their logs (default: $SIGNOFF_DIR/characterise)")
    parser.add_argument("--parallel", type=int, default=2, help="decks at a time")
    parser.add_argument("--print", action="store_true", help="print each parameter as model_NAME = value")
    args = parser.parse_args(argv)
    try:
        work = args.work or os.path.join(environment("SIGNOFF_DIR"), "characterise")
        parameters, checks = characterise_from_environment(args.outfile, work, args.parallel)
    except (CharacteriseError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if args.print:
        for name, _ in NAMES:
            print(f"model_{name} = {parameters[name]:.10g}")
        print(f"characterise_cpu_s = {checks['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
