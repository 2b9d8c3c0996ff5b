#!/usr/bin/env python3
"""Solver floor of the whole-readout decks: the same runs at the kept and at tighter settings.

Each part takes one run folder from signoff sim as its template, then runs copies of its
deck with other solver settings and compares the figures:
  ripple   24 periods at tt: half-period slopes of outp - outn in periods 14 to 24 against
           the tightest setting, and the CPU time of each run
  trim     offset after trim at tt, +16 mV
  convert  count error and step scatter at ff_hot
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import readout_measure as rm  # noqa: E402

CONFIG = "signoff/rosephase.toml"
KEPT = "bypass=0 reltol=2e-3"
TRIM_KEPT = "bypass=0 reltol=1e-3"
OPTIONS = re.compile(r"^\.options bypass=\S+ reltol=\S+\s*$", re.MULTILINE)
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)\s*$", re.MULTILINE)

# name, options, longest step (None keeps the deck's)
RIPPLE_SETTINGS = [
    ("tightest", "bypass=0 reltol=3e-4", "100n"),
    ("bypass_on", "bypass=1 reltol=1e-3", "100n"),
    ("reltol_1e-3_100n", "bypass=0 reltol=1e-3", "100n"),
    ("reltol_1e-3", "bypass=0 reltol=1e-3", None),
    ("kept", KEPT, None),
    ("reltol_5e-3", "bypass=0 reltol=5e-3", None),
    ("kept_gear", KEPT + " method=gear", None),
]
# The template run itself has the kept setting in the trim and convert parts.
TRIM_SETTINGS = [("reltol_3e-4_100n", "bypass=0 reltol=3e-4", "100n"), ("reltol_2e-3", "bypass=0 reltol=2e-3", None),
                 ("reltol_5e-3", "bypass=0 reltol=5e-3", None)]
# mismatch samples whose trim the comparator's latch decided at a looser setting
TRIM_SAMPLES = ["tt_vos_mv_0_sample_6", "tt_vos_mv_0_sample_18"]
CONVERT_SETTINGS = [("reltol_1e-3", "bypass=0 reltol=1e-3", None), ("reltol_3e-4", "bypass=0 reltol=3e-4", None)]

FIRST_EDGE_S = 10e-6
SLOPE_WINDOW = (14, 24)


class FloorError(Exception):
    pass


def template(bench, corner, out, extra=(), pick=None):
    """Runs one bench at one corner through signoff and returns its run folder.

    signoff runs ngspice with its own .spiceinit (HSPICE compatibility among others) in
    out/spice, which the copies must read too, so that they simulate the same circuit.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    spec = os.path.join(out, "spec", bench)
    folders = sorted(os.path.join(spec, name) for name in os.listdir(spec)) if os.path.isdir(spec) else []
    if result.returncode != 0 and not folders:
        raise FloorError(f"signoff sim {bench} --corner {corner} failed: {result.stderr.strip()[-300:]}")
    if pick:
        folders = [folder for folder in folders if os.path.basename(folder) == pick]
    if len(folders) != 1:
        raise FloorError(f"expected one run folder {pick or ''} under {spec}, found {len(folders)}")
    if not os.path.isfile(os.path.join(out, "spice", ".spiceinit")):
        raise FloorError(f"signoff left no .spiceinit in {os.path.join(out, 'spice')}")
    return folders[0]


def variant(source, folder, options, step):
    if os.path.exists(folder):
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    deck = os.path.join(folder, "run.sp")
    with open(deck) as handle:
        text = handle.read()
    if len(OPTIONS.findall(text)) != 1 or len(TRAN.findall(text)) != 1:
        raise FloorError(f"{deck}: expected one solver .options line and one tran line")
    text = OPTIONS.sub(f".options {options}", text)
    if step:
        text = TRAN.sub(lambda match: f"tran {match.group(1)} {match.group(2)} 0 {step}", text)
    with open(deck, "w") as handle:
        handle.write(text)
    return folder


def run_deck(folder, init):
    """Runs the deck in folder with the .spiceinit in init and returns its CPU seconds; a failed run raises."""
    env = dict(os.environ, SPICE_USERINIT_DIR=init)
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise FloorError(f"ngspice failed in {folder} (exit {process.returncode})")
    return usage.ru_utime + usage.ru_stime


def post(folder, bench, vdd, temp):
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "post.py"), bench], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FloorError(f"post.py {bench} in {folder}: {result.stderr.strip()}")
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def run_all(source, root, settings, jobs):
    folders = [variant(source, os.path.join(root, name), options, step) for name, options, step in settings]
    # the template's own signoff out folder holds the .spiceinit
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(source))), "spice")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda folder: run_deck(folder, init), folders)), folders


def ripple_slopes(folder):
    waves = rm.read_wrdata(os.path.join(folder, "ripple.dat"))
    time = rm.column(waves, "time")
    vdiff = rm.column(waves, "outp") - rm.column(waves, "outn")
    chopper = rm.column(waves, "chp")
    edges = rm.crossings(time, chopper, 0.9)
    start, stop = (FIRST_EDGE_S + n * rm.PERIOD_S for n in SLOPE_WINDOW)
    _, slopes, _ = rm.segment_slopes(time, vdiff, edges, start, stop, 1e-6)
    return slopes, rm.ripple_pp(time, vdiff, edges, start, stop, 1.0), len(time)


def ripple_part(work, jobs, lines):
    source = template("ripple_short", "tt", os.path.join(work, "ripple_template"))
    cpu, folders = run_all(source, os.path.join(work, "ripple"), RIPPLE_SETTINGS, jobs)
    reference, _, _ = ripple_slopes(folders[0])
    lines.append(f"ripple_short at tt, periods {SLOPE_WINDOW[0]} to {SLOPE_WINDOW[1]}, against "
                 f"'{RIPPLE_SETTINGS[0][1]}' with a 100 ns step")
    lines.append(f"{'setting':18s} {'options':34s} {'step':>5s} {'cpu_s':>7s} {'points':>7s} "
                 f"{'slope_rms_mV/us':>15s} {'nA_on_28pF':>10s} {'ripple_mv':>9s}")
    for (name, options, step), seconds, folder in zip(RIPPLE_SETTINGS, cpu, folders):
        slopes, ripple, points = ripple_slopes(folder)
        if len(slopes) != len(reference):
            raise FloorError(f"{name}: {len(slopes)} slope intervals against {len(reference)}")
        rms = float(np.sqrt(np.mean((slopes - reference) ** 2)))
        lines.append(f"{name:18s} {options:34s} {step or '1u':>5s} {seconds:7.1f} {points:7d} "
                     f"{rms * 1e-3:15.5f} {rms * 28e-12 * 1e9:10.3f} {ripple * 1e3:9.4f}")


def device_counts(folder):
    """Kit devices and capacitors of the deck in folder, by block of the readout."""
    text = ""
    for name in ("cells.spice", "run.sp"):
        with open(os.path.join(folder, name)) as handle:
            text += handle.read() + "\n"
    statements, subcircuits, current = [], {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    top = []
    for line in statements:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif not words[0].startswith("."):
            (top if current is None else current).append(words)
    counts = {}

    def walk(body, block):
        for words in body:
            kind = words[0][0].lower()
            if kind == "x":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                if model in subcircuits:
                    walk(subcircuits[model], block or words[0].lower())
                    continue
            key = (block or "bench", "capacitors" if kind == "c" else "devices" if kind == "x" else "other")
            counts[key] = counts.get(key, 0) + 1

    for words in top:
        if words[0].lower() == "xreadout":
            walk(subcircuits["readout"], None)
        else:
            walk([words], None)
    return counts


def time_points(folder):
    """Time points a drive period in periods 14 to 24, by what sits in each quarter clock."""
    waves = rm.read_wrdata(os.path.join(folder, "ripple.dat"))
    time = rm.column(waves, "time")
    start, stop = (FIRST_EDGE_S + n * rm.PERIOD_S for n in SLOPE_WINDOW)
    phase = ((time[(time >= start) & (time < stop)] - FIRST_EDGE_S) % rm.PERIOD_S) / rm.PERIOD_S * 64
    quarters = np.bincount(phase.astype(int), minlength=64) / (SLOPE_WINDOW[1] - SLOPE_WINDOW[0])
    # drive edges at clocks 0 and 8, references at 5, 7, 13 and 15, the strobe at 15.5 and 0.5
    events = {"drive": [0, 32], "references": [20, 28, 52, 60], "strobe": [62, 2]}
    table = {name: float(quarters[bins].sum()) for name, bins in events.items()}
    table["rest"] = float(quarters.sum()) - sum(table.values())
    return table


def profile_part(work, jobs, lines):
    folder = os.path.join(work, "ripple", "kept")
    if not os.path.isfile(os.path.join(folder, "ripple.dat")):
        raise FloorError("run the ripple part first")
    lines.append("devices and capacitors of the ripple deck, by instance of the readout or the bench")
    for (block, kind), count in sorted(device_counts(folder).items()):
        lines.append(f"  {block:22s} {kind:10s} {count:5d}")
    points = time_points(folder)
    lines.append(f"time points a drive period, kept setting, periods {SLOPE_WINDOW[0]} to {SLOPE_WINDOW[1]}: "
                 + ", ".join(f"{name} {value:.0f}" for name, value in points.items())
                 + f", total {sum(points.values()):.0f}")


def trim_part(work, jobs, lines):
    source = template("trim", "tt", os.path.join(work, "trim_template"), ["--samples", "0", "--at", "vos_mv=16"])
    cpu, folders = run_all(source, os.path.join(work, "trim"), TRIM_SETTINGS, jobs)
    lines.append("trim at tt, +16 mV (cpu of the kept run not measured, since signoff ran it)")
    for name, options, seconds, folder in [("kept", TRIM_KEPT, float("nan"), source)] + [
            (name, options, seconds, folder) for (name, options, _), seconds, folder in zip(TRIM_SETTINGS, cpu, folders)]:
        figures = post(folder, "trim", 1.8, 27)
        lines.append(f"{name:18s} {options:34s} cpu_s {seconds:7.1f} offset_mv {figures['offset_mv']:8.4f} "
                     f"done_periods {figures['done_periods']:.3f} vg_cm_linear {figures['vg_cm_linear_min']:.4f} "
                     f"{figures['vg_cm_linear_max']:.4f}")


def trim_sample_part(work, jobs, lines):
    """The mismatch samples whose trim the comparator's latch decided at a looser setting."""
    template_out = os.path.join(work, "trim_sample_template")
    source = template("trim", "tt", template_out, ["--samples", "20", "--at", "vos_mv=0", "-j", str(jobs)],
                      pick=TRIM_SAMPLES[0])
    for sample in TRIM_SAMPLES:
        trim_sample(os.path.join(os.path.dirname(source), sample), os.path.join(work, "trim_" + sample), jobs,
                    lines)


def trim_sample(source, root, jobs, lines):
    sample = os.path.basename(source)
    if not os.path.isdir(source):
        raise FloorError(f"no run folder {source}")
    cpu, folders = run_all(source, root, TRIM_SETTINGS, jobs)
    lines.append(f"trim at tt, 0 mV, {sample} (cpu of the kept run not measured, since signoff ran it)")
    for name, options, seconds, folder in [("kept", TRIM_KEPT, float("nan"), source)] + [
            (name, options, seconds, folder) for (name, options, _), seconds, folder in zip(TRIM_SETTINGS, cpu, folders)]:
        with open(os.path.join(folder, "run.log")) as handle:
            code = re.search(r"^trim_code = (\S+)", handle.read(), re.MULTILINE)
        try:
            offset = f"{post(folder, 'trim', 1.8, 27)['offset_mv']:8.4f}"
        except FloorError as error:
            offset = f"none ({str(error).split(': ')[-1]})"
        lines.append(f"{name:18s} {options:34s} cpu_s {seconds:7.1f} trim_code "
                     f"{float(code.group(1)) if code else float('nan'):.0f} offset_mv {offset}")


def convert_part(work, jobs, lines):
    source = template("convert", "ff_hot", os.path.join(work, "convert_template"))
    cpu, folders = run_all(source, os.path.join(work, "convert"), CONVERT_SETTINGS, jobs)
    lines.append("convert at ff_hot (cpu of the kept run not measured, since signoff ran it)")
    for name, options, seconds, folder in [("kept", KEPT, float("nan"), source)] + [
            (name, options, seconds, folder) for (name, options, _), seconds, folder in zip(CONVERT_SETTINGS, cpu, folders)]:
        figures = post(folder, "convert", 1.98, 125)
        lines.append(f"{name:18s} {options:34s} cpu_s {seconds:7.1f} count {figures['count']:.0f} count_error "
                     f"{figures['count_error']:7.3f} count_error_balance {figures['count_error_balance']:7.3f} "
                     f"step_scatter_mv {figures['step_scatter_mv']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "solver_floor"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--part", choices=["ripple", "profile", "trim", "trim_sample", "convert", "all"],
                        default="all")
    args = parser.parse_args(argv)
    parts = {"ripple": ripple_part, "profile": profile_part, "trim": trim_part, "trim_sample": trim_sample_part,
             "convert": convert_part}
    lines = [f"# written by make solver-floor ({' '.join(sys.argv[1:])})"]
    status = 0
    for name in (parts if args.part == "all" else [args.part]):
        try:
            parts[name](args.work, args.jobs, lines)
        except (FloorError, rm.MeasureError, OSError) as error:
            lines.append(f"{name}: FAILED: {error}")
            status = 1
        lines.append("")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
