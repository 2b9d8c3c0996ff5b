import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "tb", "logic_bench.sh")
NETLIST = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "trim_sequencer", "base", "6_final.v")


def fake_bench(tmp_path, text, status=0):
    """A stand-in for the model bench that prints text and exits with status."""
    path = tmp_path / "fake_bench"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def run(tmp_path, bench, netlist=NETLIST):
    assert os.path.exists(NETLIST), "no routed netlist, run make flow first"
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), LOGIC_BENCH=bench, FLOW_NETLIST=netlist)
    result = subprocess.run(["sh", SCRIPT], capture_output=True, text=True, env=env, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: int(value) for name, value in figures.items()}


def test_figures_passed_on(tmp_path):
    bench = fake_bench(tmp_path, "FAIL at 1.000 us: one\nFAIL at 2.000 us: two\nchecks = 40\nfailures = 2")
    status, figures = run(tmp_path, bench)
    assert status == 0
    assert figures["failures"] == 2
    assert figures["logic_checks"] == 40
    assert figures["reset_unknowns"] == 0
    assert figures["sequencer_tb_failures_rtl"] == 0
    assert figures["sequencer_tb_failures_gates"] == 0


def test_bench_without_figure_fails(tmp_path):
    status, figures = run(tmp_path, fake_bench(tmp_path, "checks = 40\nfailures = many"))
    assert status != 0
    assert "failures" not in figures


def test_bench_that_stops_fails(tmp_path):
    status, figures = run(tmp_path, fake_bench(tmp_path, "model parameters: gm is missing", status=1))
    assert status != 0
    assert "failures" not in figures


def test_missing_bench_fails(tmp_path):
    assert run(tmp_path, str(tmp_path / "nothing"))[0] != 0


def test_missing_netlist_fails(tmp_path):
    bench = fake_bench(tmp_path, "checks = 40\nfailures = 0")
    status, figures = run(tmp_path, bench, netlist=str(tmp_path / "none.v"))
    assert status != 0
    assert "reset_unknowns" not in figures


def test_unknown_outputs_counted(tmp_path):
    netlist = tmp_path / "unknown.v"
    netlist.write_text(
        "module trim_sequencer(input clk, input rst_n, input comp, input drive_in, input rrl_en,\n"
        "  output trim_done, output trim_limit, output int_rst, output rip_rst, output fast,\n"
        "  output strobe, output [5:0] code);\n"
        "  assign {trim_done, trim_limit, int_rst, rip_rst, fast, strobe} = 6'b000110;\n"
        "  assign code = 6'bxxxxxx;\n"
        "endmodule\n")
    status, figures = run(tmp_path, fake_bench(tmp_path, "checks = 40\nfailures = 0"), netlist=str(netlist))
    assert status == 0
    assert figures["reset_unknowns_rtl"] == 0
    assert figures["reset_unknowns_gates"] > 0
    assert figures["reset_unknowns"] == figures["reset_unknowns_gates"]
