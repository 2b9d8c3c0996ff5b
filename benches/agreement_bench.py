#!/usr/bin/env python3
"""agreement bench: the model's ripple against the ripple deck's, at the same corner."""

import os
import re
import subprocess
import time
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
from model_bench import run_model  # noqa: E402

RIPPLE_DECK = os.path.join(ROOT, "benches", "ripple.sp")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)

# the specification's tolerance: 20 % of the transistors' ripple or 5 mV, whichever is larger
SHARE = 0.2
FLOOR_MV = 5.0


def agreement(model_mv, transistor_mv):
    """|model - transistor| as a share of the tolerance; 1 is the limit."""
    if not (model_mv >= 0 and transistor_mv >= 0):
        raise characterise.CharacteriseError(f"ripple must be a non-negative number, got {model_mv} and "
                                             f"{transistor_mv}")
    return abs(model_mv - transistor_mv) / max(SHARE * transistor_mv, FLOOR_MV)


def flatten(path, cells, root=ROOT, depth=0):
    """The deck's lines with every .include replaced by the file's own lines, $ROOT filled in and
    the included files' .end dropped, as signoff prepares a plain deck."""
    if depth > 10:
        raise characterise.CharacteriseError(f"{path}: includes nest too deep")
    try:
        with open(path) as handle:
            lines = handle.read().replace("$ROOT", root).splitlines()
    except OSError as error:
        raise characterise.CharacteriseError(f"cannot read {path}: {error.strerror}")
    text = []
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1].lower() in cells:
            raise characterise.CharacteriseError(f"{path} defines the leaf {words[1]}, which the netlist holds")
        match = INCLUDE.match(line)
        if match:
            included = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
            text.extend(flatten(included, cells, root, depth + 1))
        elif depth > 0 and line.strip().lower() == ".end":
            continue
        else:
            text.append(line)
    return text


def netlist_cells(netlist):
    with open(netlist) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")}


def start_ripple_deck(folder, header, netlist):
    """Writes the ripple deck at this corner into folder and starts ngspice on it."""
    os.makedirs(folder, exist_ok=True)
    body = flatten(RIPPLE_DECK, netlist_cells(netlist))
    deck = os.path.join(folder, "ripple.sp")
    with open(deck, "w") as handle:
        handle.write("* agreement: the ripple bench's deck at this corner\n")
        handle.write(f'.include "{header}"\n.include "{netlist}"\n')
        handle.write("\n".join(body[1:] if body[0].startswith("*") else body) + "\n")
    log = open(os.path.join(folder, "ripple.log"), "w")
    errors = open(os.path.join(folder, "ripple.err"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=errors)
    log.close()
    errors.close()
    return process


def finish_ripple_deck(process, folder):
    if process.wait() != 0:
        raise characterise.CharacteriseError(f"the ripple deck exited with {process.returncode}")
    for name in ("ripple.log", "ripple.err"):
        with open(os.path.join(folder, name)) as handle:
            characterise.parse_figures(handle.read(), os.path.join(folder, name))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "post.py"), "ripple"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
    if result.returncode != 0:
        raise characterise.CharacteriseError(f"post.py ripple: {result.stderr.strip()}")
    figures = characterise.parse_figures(result.stdout, "post.py ripple")
    return characterise.need(figures, ["ripple_mv"], "post.py ripple")[0]


def main():
    process = None
    try:
        folder = characterise.environment("SIGNOFF_DIR")
        transistor = os.path.join(folder, "transistor")
        # The ripple deck is the long run, so the characterisation takes the other core alone.
        started = time.perf_counter()
        process = start_ripple_deck(transistor, characterise.environment("SIGNOFF_HEADER"),
                                    characterise.environment("SIGNOFF_NETLIST"))
        parameters = os.path.join(folder, "parameters.txt")
        characterise.characterise_from_environment(parameters, os.path.join(folder, "characterise"), parallel=1)
        model = run_model(parameters, "ripple", os.path.join(folder, "model_ripple"))
        model_mv = characterise.need(model, ["ripple_mv"], "run_model.py --mode ripple")[0]
        transistor_mv = finish_ripple_deck(process, transistor)
        transistor_wall_s = time.perf_counter() - started
        process = None
        share = agreement(model_mv, transistor_mv)
    except (characterise.CharacteriseError, OSError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1
    finally:
        if process is not None:
            process.kill()
            process.wait()
    print(f"ripple_model_mv = {model_mv:.4f}")
    print(f"ripple_transistor_mv = {transistor_mv:.4f}")
    print(f"ripple_agreement = {share:.4f}")

    # wall times of the two 80-period runs, for the benchmark table
    print(f"ripple_model_wall_s = {model.get('ripple_wall_s', float('nan')):.2f}")
    print(f"ripple_transistor_wall_s = {transistor_wall_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
