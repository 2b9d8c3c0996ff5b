import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "chopper_skew.sp")
PERIOD = 40e-9
EDGE = 0.1e-9
STARTS = (60e-9, 140e-9)


def control_block():
    with open(BENCH) as handle:
        bench = handle.read()
    return bench[bench.index(".control"):bench.index(".endc") + 5]


def pwl(node, edges, start_high):
    points = [(0.0, 1.8 if start_high else 0.0)]
    level = start_high
    for t in sorted(edges):
        before = 1.8 if level else 0.0
        level = not level
        points += [(t - EDGE / 2, before), (t + EDGE / 2, 1.8 if level else 0.0)]
    return f"v{node} {node} 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def deck(drive, chp, chn, drop_chp_pol1=False, chp_late_pol1=0.0):
    """Ideal inputs, and outputs with known delays in ps: {pol: {"up": d, "down": d}}."""
    lines = ["* chopper_skew measurement case", ".param vdd=1.8", "vdd vddd 0 1.8",
             f"vdrive drive_in 0 pulse(0 1.8 20n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             f"vref0 ref0 0 pulse(0 1.8 {20e-9 + 0.3125 * PERIOD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             f"vref1 ref1 0 pulse(0 1.8 {20e-9 + 0.4375 * PERIOD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    p0, p1 = STARTS
    # drive_out follows drive_in with pol low and is inverted with pol high
    lines.append(pwl("drive_out", [p0 + drive[0]["up"] * 1e-12, p0 + PERIOD / 2 + drive[0]["down"] * 1e-12,
                                   100e-9, p1 + drive[1]["down"] * 1e-12,
                                   p1 + PERIOD / 2 + drive[1]["up"] * 1e-12], False))
    r0, r1 = p0 + 0.3125 * PERIOD, p1 + 0.4375 * PERIOD + chp_late_pol1
    plus = [r0 + chp[0]["up"] * 1e-12, r0 + PERIOD / 2 + chp[0]["down"] * 1e-12]
    if not drop_chp_pol1:
        plus += [r1 + chp[1]["up"] * 1e-12, r1 + PERIOD / 2 + chp[1]["down"] * 1e-12]
    r1 = p1 + 0.4375 * PERIOD
    minus = [r0 + chn[0]["down"] * 1e-12, r0 + PERIOD / 2 + chn[0]["up"] * 1e-12,
             r1 + chn[1]["down"] * 1e-12, r1 + PERIOD / 2 + chn[1]["up"] * 1e-12]
    lines += [pwl("chp", plus, False), pwl("chn", minus, True), "rload vddd 0 1k"]
    return "\n".join(lines) + "\n" + control_block() + "\n.end\n"


def run(tmp_path, text):
    path = tmp_path / "case.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(chopper_\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


DRIVE = {0: {"up": 300, "down": 320}, 1: {"up": 330, "down": 310}}


def test_worst_skew_in_pol_low(tmp_path):
    chp = {0: {"up": 380, "down": 330}, 1: {"up": 340, "down": 300}}
    chn = {0: {"up": 310, "down": 330}, 1: {"up": 320, "down": 350}}
    code, figures = run(tmp_path, deck(DRIVE, chp, chn))
    assert code == 0
    assert figures["chopper_skew_ps"] == pytest.approx(80, abs=2)
    assert figures["chopper_cross_ps"] == pytest.approx(50, abs=2)


def test_worst_skew_in_pol_high(tmp_path):
    chp = {0: {"up": 310, "down": 330}, 1: {"up": 340, "down": 300}}
    chn = {0: {"up": 310, "down": 330}, 1: {"up": 320, "down": 220}}
    code, figures = run(tmp_path, deck(DRIVE, chp, chn))
    assert code == 0
    assert figures["chopper_skew_ps"] == pytest.approx(90, abs=2)
    assert figures["chopper_cross_ps"] == pytest.approx(120, abs=2)


@pytest.mark.parametrize("damage", ["missing", "late"])
def test_missing_or_late_edge_fails(tmp_path, damage):
    chp = {0: {"up": 380, "down": 330}, 1: {"up": 340, "down": 300}}
    chn = {0: {"up": 310, "down": 330}, 1: {"up": 320, "down": 350}}
    if damage == "missing":
        text = deck(DRIVE, chp, chn, drop_chp_pol1=True)
    else:
        text = deck(DRIVE, chp, chn, chp_late_pol1=5e-9)
    code, figures = run(tmp_path, text)
    assert code != 0
    assert "chopper_skew_ps" not in figures
