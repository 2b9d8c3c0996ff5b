#!/usr/bin/env python3
"""Ripple with a trim code found at one end of the temperature range and used at the other."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import crossed_corners  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/rosephase.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLD, HOT = -40, 125
INJECTED_MV = 16.0
RIPPLE_LIMIT_MV = 60.0

FIGURE = re.compile(r"([\w-]+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


class RetrimError(Exception):
    pass


def figures(lines, bench):
    """Figures of the one run line that signoff sim prints for a bench."""
    runs = [line for line in lines if line.startswith(bench + " ") and ":" in line]
    if len(runs) != 1:
        raise RetrimError(f"{bench}: expected one result line, found {len(runs)}")
    return {name: float(value) for name, value in FIGURE.findall(runs[0].split(":", 1)[1])}


def sim(bench, corner, settings, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    # A row that misses also makes signoff sim exit non-zero, so only a run without its
    # figures counts as failed here.
    try:
        return " ".join(command), figures(lines, bench)
    except RetrimError as error:
        raise RetrimError(" ".join(command) + f" gave no figures (exit {result.returncode}): "
                          + " | ".join(lines[-3:])) from error


def trim_step_mv(corner):
    """Input-referred trim step at both temperature ends, from the transconductor's trim deck."""
    deck = os.path.join(ROOT, "blocks", "transconductor", "trim.sp")
    work = os.path.join(ROOT, "build", "retrim", corner, "block")
    chosen = [entry for entry in crossed_corners.CORNERS if entry[0] == corner]
    ok, lines = crossed_corners.run_deck(deck, chosen[0], work)
    if not ok:
        raise RetrimError(f"trim deck at {corner} failed: {' | '.join(lines[-3:])}")
    values = dict(line.split(" = ", 1) for line in lines if " = " in line)
    steps = {}
    for temp, key in ((COLD, "trim_lsb_uv_at_-40"), (HOT, "trim_lsb_uv_at_125")):
        if key not in values:
            raise RetrimError(f"trim deck at {corner} printed no {key}")
        steps[temp] = float(values[key]) * 1e-3
    return steps


def carried_input_mv(found, here, step_mv):
    """SAR input that lands on the code found elsewhere, at the centre of its step.

    The trim at this temperature cancelled INJECTED - offset with its own code,
    and each code further cancels one more step.
    """
    return INJECTED_MV - here["offset_mv"] + (found["trim_code"] - here["trim_code"]) * step_mv


def run_corner(corner, report):
    steps = trim_step_mv(corner)
    trims = {}
    for temp in (COLD, HOT):
        out = f"build/retrim/{corner}/trim_{temp}"
        command, values = sim("trim", corner, {"vos_mv": INJECTED_MV, "temp": temp}, out)
        trims[temp] = values
        report.append(f"{command}")
        report.append(f"    trim_code = {values['trim_code']:.0f}, offset_mv = {values['offset_mv']:.4f}")
    failures = 0
    for here, other in ((HOT, COLD), (COLD, HOT)):
        vos = carried_input_mv(trims[other], trims[here], steps[here])
        out = f"build/retrim/{corner}/ripple_{here}"
        command, values = sim("ripple_carried", corner, {"vos_trim_mv": f"{vos:.4f}", "temp": here}, out)
        code_ok = round(values["trim_code"]) == round(trims[other]["trim_code"])
        ripple_ok = values["ripple_mv"] < RIPPLE_LIMIT_MV
        failures += not (code_ok and ripple_ok)
        report.append(command)
        report.append(f"    code {values['trim_code']:.0f} found at {other} C ({'as intended' if code_ok else 'NOT the intended code'}),"
                      f" used at {here} C: ripple_mv = {values['ripple_mv']:.3f}"
                      f" ({'under' if ripple_ok else 'NOT under'} {RIPPLE_LIMIT_MV:.0f} mV)")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "retrim_over_temperature.txt"))
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: all three")
    args = parser.parse_args()

    report = ["# written by blocks/retrim_temperature.py (make retrim-temperature); transconductor core extracted, no mismatch"]
    corners = args.corner or CORNERS

    def one(corner):
        lines = ["", f"## {corner}"]
        try:
            return run_corner(corner, lines), lines
        except RetrimError as error:
            return 1, lines + [f"FAILED: {error}"]

    # the corners run side by side, each one simulation at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = list(pool.map(one, corners))
    failures = 0
    for count, lines in results:
        failures += count
        report.extend(lines)
    report.append("")
    report.append(f"cases failed: {failures}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
