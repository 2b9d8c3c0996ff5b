#!/usr/bin/env python3
"""Runs block decks at a corner of the locked ones or at the crossed corners, and writes what they print."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

# name, transistors, resistors, capacitors, temperature, supply
CORNERS = [
    ("tt", "tt", "nom", "nom", 27, 1.8),
    ("ss_cold", "ss", "high", "high", -40, 1.62),
    ("ff_hot", "ff", "low", "low", 125, 1.98),
]

CROSSINGS = [
    ("ss_cold_high_supply", "ss", "high", "high", -40, 1.98),
    ("ff_hot_low_supply", "ff", "low", "low", 125, 1.62),
    ("ff_hot_passives_high", "ff", "high", "high", 125, 1.98),
    ("ss_cold_passives_low", "ss", "low", "low", -40, 1.62),
]

# The shortest characterisation deck of each block. phase_logic is judged by the
# chopper_skew bench below, whose deck is shorter than its block deck.
DECKS = [
    "blocks/bias/supply.sp",
    "blocks/transconductor/op.sp",
    "blocks/transconductor/ac.sp",
    "blocks/trim_dac/dac.sp",
    "blocks/integrator/transient.sp",
    "blocks/ripple_loop/swing.sp",
    "blocks/comparator/decide.sp",
]

# signoff benches with rows, at the two crossings that a locked corner reaches with another supply
SIGNOFF_RUNS = [
    ("ss_cold", 1.98, ["startup", "stability", "lag", "lag_spread", "chopper_skew"]),
    ("ff_hot", 1.62, ["startup", "stability", "lag", "lag_spread", "chopper_skew"]),
]

LIB_LINE = re.compile(r"^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\s+\S+", re.IGNORECASE)
SUPPLY_PARAM = re.compile(r"^(\.param\s+(?:vsup|vdd))=\S+", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([\w-]+)\s*=\s*(\S+)")


class CrossingError(Exception):
    pass


def model_header(process, res, cap):
    """Model includes for one combination, as the kit's own corner sections write them."""
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
    ]
    return lines


def crossed_deck(text, deck_folder, header, temp, supply):
    """The deck with the crossing's models, temperature and supply, and absolute include paths."""
    out = []
    found = {"lib": 0, "temp": 0, "supply": 0}
    for line in text.splitlines():
        if LIB_LINE.match(line):
            out.extend(header)
            found["lib"] += 1
            continue
        if TEMP_LINE.match(line):
            line = f".temp {temp}"
            found["temp"] += 1
        elif SUPPLY_PARAM.match(line):
            line = SUPPLY_PARAM.sub(lambda match: f"{match.group(1)}={supply}", line)
            found["supply"] += 1
        line = re.sub(r"(\.include\s+)(\.\.?/\S+)",
                      lambda match: match.group(1) + os.path.normpath(os.path.join(deck_folder, match.group(2))),
                      line)
        out.append(line)
    for what, count in found.items():
        if count != 1:
            raise CrossingError(f"expected one {what} line, found {count}")
    return "\n".join(out) + "\n"


def figures(log):
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and not line.lstrip().lower().startswith(("note", "warning")):
            found.append(f"{match.group(1)} = {match.group(2)}")
    return found


def run_deck(deck, crossing, work):
    name, process, res, cap, temp, supply = crossing
    path = deck if os.path.isabs(deck) else os.path.join(ROOT, deck)
    if not os.path.isfile(path):
        return False, [f"missing deck {deck}"]
    with open(path) as handle:
        text = handle.read()
    try:
        body = crossed_deck(text, os.path.dirname(path), model_header(process, res, cap), temp, supply)
    except CrossingError as error:
        return False, [f"{deck}: {error}"]
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    base = os.path.relpath(path, os.path.join(ROOT, "blocks")).replace("/", "_").replace(".sp", "")
    copy = os.path.join(folder, base + ".sp")
    with open(copy, "w") as handle:
        handle.write(body)
    try:
        result = subprocess.run(["ngspice", "-b", copy], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except subprocess.TimeoutExpired:
        return False, ["time-out after 30 minutes"]
    log = result.stdout + result.stderr
    with open(os.path.join(folder, base + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    ok = result.returncode == 0 and not errors
    lines = figures(log)
    if not ok:
        lines.append(f"ngspice exit {result.returncode}; " + "; ".join(errors[:3]))
    if not lines:
        ok = False
        lines.append("no figures printed")
    return ok, lines


def run_signoff(corner, supply, bench):
    command = ["signoff", "sim", "signoff/rosephase.toml", bench, "--corner", corner, "--at", f"vdd={supply}",
               "-j", "2", "--out", f"build/crossed/signoff_{corner}_{bench}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return False, [" ".join(command), "time-out after 60 minutes"]
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    missed = [line for line in lines if line.startswith("row ") and ", met" not in line]
    return result.returncode == 0 and not missed, [" ".join(command)] + lines


def run_one(deck, corner, work):
    """One deck at one locked corner, its figures on standard output."""
    names = {"ss": "ss_cold", "ff": "ff_hot"}
    chosen = [entry for entry in CORNERS if entry[0] == names.get(corner, corner)]
    if not chosen:
        print(f"unknown corner {corner}", file=sys.stderr)
        return 2
    ok, lines = run_deck(deck, chosen[0], work)
    print("\n".join(lines))
    return 0 if ok else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossed_corners.txt"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "crossed"))
    parser.add_argument("--decks-only", action="store_true", help="skip the signoff benches")
    parser.add_argument("--deck", help="run this deck alone at --corner")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold (ss) or ff_hot (ff), with --deck")
    args = parser.parse_args()

    if args.deck:
        return run_one(args.deck, args.corner, args.work)

    report = ["# written by blocks/crossed_corners.py (make crossed-corners); schematic"]
    failed = 0
    for crossing in CROSSINGS:
        name, process, res, cap, temp, supply = crossing
        report.append("")
        report.append(f"## {name}: {process} transistors, res {res}, cap {cap}, {temp} C, {supply} V")
        for deck in DECKS:
            ok, lines = run_deck(deck, crossing, args.work)
            failed += not ok
            report.append(f"{deck}: {'ran' if ok else 'FAILED'}")
            report.extend("    " + line for line in lines)

    if not args.decks_only:
        for corner, supply, benches in SIGNOFF_RUNS:
            report.append("")
            report.append(f"## signoff benches at {corner} with {supply} V")
            for bench in benches:
                ok, lines = run_signoff(corner, supply, bench)
                failed += not ok
                report.append(f"{bench}: {'ran' if ok else 'FAILED'}")
                report.extend("    " + line for line in lines)

    report.append("")
    report.append(f"runs that failed to complete: {failed}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(report) + "\n")
    print(f"crossed corners: {failed} runs failed to complete, results in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
