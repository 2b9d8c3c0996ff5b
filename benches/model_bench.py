#!/usr/bin/env python3
"""model bench: characterises the blocks at the corner, then converts with the real-number model."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
from parameter_file import NAMES  # noqa: E402

VOS_V = 0.016
RUN_MODEL = os.path.join(ROOT, "model", "run_model.py")


def run_model(parameters, mode, out, script=RUN_MODEL):
    """Runs the model and returns its "name = number" lines as a dict; a failed run raises."""
    command = [sys.executable, script, "--params", parameters, "--mode", mode, "--vos", str(VOS_V), "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(os.path.dirname(out), f"model_{mode}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise characterise.CharacteriseError(
            f"run_model.py --mode {mode} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    return characterise.parse_figures(result.stdout, f"run_model.py --mode {mode}")


def main():
    try:
        folder = characterise.environment("SIGNOFF_DIR")
        parameters = os.path.join(folder, "parameters.txt")
        values, checks = characterise.characterise_from_environment(parameters,
                                                                    os.path.join(folder, "characterise"))
        figures = run_model(parameters, "convert", os.path.join(folder, "model_convert"))
        if "phase_error_mdeg" not in figures:
            raise characterise.CharacteriseError("the model printed no phase_error_mdeg")
    except (characterise.CharacteriseError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, _ in NAMES:
        print(f"model_{name} = {values[name]:.6g}")
    print(f"characterise_cpu_s = {checks['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
