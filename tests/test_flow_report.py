import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
REPORT = os.path.join(ROOT, "flow", "report.sh")
FLOW_WORK = os.path.join(ROOT, "build", "flow")
PART = os.path.join("sky130hd", "trim_sequencer", "base")
PERIOD_NS = 1e9 / 480e3


@pytest.fixture
def work(tmp_path):
    """A copy of the routed database with a DRC report of our own."""
    results = os.path.join(FLOW_WORK, "results", PART)
    assert os.path.exists(os.path.join(results, "6_final.odb")), "no routed database, run make flow first"
    copy = tmp_path / "flow"
    (copy / "results" / PART).mkdir(parents=True)
    (copy / "reports" / PART).mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef"):
        shutil.copy(os.path.join(results, name), copy / "results" / PART / name)
    (copy / "reports" / PART / "5_route_drc.rpt").write_text("")
    return copy


def run(work):
    env = dict(os.environ, FLOW_WORK=str(work), SIGNOFF_DIR=str(work))
    result = subprocess.run(["sh", REPORT], capture_output=True, text=True, env=env, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def drc_report(work):
    return work / "reports" / PART / "5_route_drc.rpt"


def test_clean_layout_and_slack(work):
    status, figures = run(work)
    assert status == 0
    assert figures["route_violations"] == 0
    # The worst setup path launches a code bit on the falling edge into the output delay of a
    # fifth of the clock, so it has half a period less a fifth and a few ns of gates.
    for corner in ("slow", "fast"):
        assert 0.3 * PERIOD_NS - 25 < figures[f"setup_slack_{corner}_ns"] < 0.3 * PERIOD_NS
        assert 0 < figures[f"hold_slack_{corner}_ns"] < 10
    assert figures["setup_slack_slow_ns"] < figures["setup_slack_fast_ns"]
    assert figures["hold_slack_fast_ns"] < figures["hold_slack_slow_ns"]


def test_violations_counted(work):
    drc_report(work).write_text(
        "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
        "violation type: Metal Spacing\n  srcs: net3 net4\n  bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    status, figures = run(work)
    assert status == 0
    assert figures["route_violations"] == 2


def test_garbled_drc_report_fails(work):
    drc_report(work).write_text("routing finished\n")
    assert run(work)[0] != 0


def test_missing_drc_report_fails(work):
    drc_report(work).unlink()
    assert run(work)[0] != 0


def test_garbled_parasitics_fail(work):
    (work / "results" / PART / "6_final.spef").write_text("*SPEF nothing\n")
    status, figures = run(work)
    assert status != 0
    assert "setup_slack_slow_ns" not in figures


def test_missing_database_fails(work):
    (work / "results" / PART / "6_final.odb").unlink()
    assert run(work)[0] != 0
