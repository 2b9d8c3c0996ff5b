import collections
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "layout", "reduce_netlist.py")

sys.path.insert(0, os.path.join(ROOT, "layout"))

import reduce_netlist as rn  # noqa: E402

EXTRACTED = os.path.join(ROOT, "build", "layout", "extract", "transconductor_core_flat.spice")
REDUCED = os.path.join(ROOT, "build", "layout", "transconductor_core.reduced.spice")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reduced_case(extracted=None, schematic=None):
    text, fingers, devices = rn.reduce(extracted or read("reduce_fingers.spice"),
                                       schematic or read("reduce_schematic.sp"), "cell", "case", "cell_flat")
    return text, fingers, devices


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def test_fingers_merge_into_multiplied_devices():
    text, fingers, devices = reduced_case()
    assert (fingers, devices) == (7, 4)
    lines = device_lines(text)
    merged = [words for words in lines if words[1:5] == ["a_10_20#", "bias", "out", "vss"]]
    assert len(merged) == 1
    values = parameters(merged[0])
    assert values["m"] == 3 and values["mult"] == 3
    assert values["w"] == 10 and values["l"] == 1

    # single devices keep their own line, with no multiplier
    single = [words for words in lines if words[1:5] == ["out", "bias", "vss", "vss"]]
    assert len(single) == 1 and "m" not in parameters(single[0])


def test_exchanged_channel_ends_carry_their_areas():
    text, _, _ = reduced_case()
    words = next(words for words in device_lines(text) if words[1:5] == ["a_10_20#", "bias", "out", "vss"])
    values = parameters(words)
    # drain side a_10_20#: 2.9 + 1.45 + 1.45 um2 over three units; source side out: 1.45
    assert values["ad"] == pytest.approx(5.8 / 3, rel=1e-5)
    assert values["as"] == pytest.approx(1.45 / 3, rel=1e-5)
    assert values["pd"] == pytest.approx(41.16 / 3, rel=1e-5)
    assert values["ps"] == pytest.approx(10.29 / 3, rel=1e-5)


def test_fixed_width_resistors_become_the_general_model():
    text, _, _ = reduced_case()
    resistors = [words for words in device_lines(text) if "sky130_fd_pr__res_high_po" in words]
    assert len(resistors) == 1
    words = resistors[0]
    assert words[1:4] == ["a_10_20#", "vss", "vss"]
    values = parameters(words)
    assert values["w"] == 0.35 and values["l"] == 20 and values["m"] == 2 and values["mult"] == 2


def test_capacitors_summed_by_pair_and_net():
    text, _, _ = reduced_case()
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    values = {tuple(sorted(words[1:3])): float(words[3]) for words in capacitors}
    assert len(capacitors) == 4
    assert values[("bias", "out")] == pytest.approx(4e-15)
    assert values[("a_10_20#", "vss")] == pytest.approx(4e-15)
    totals = rn.net_capacitance(rn.parse(text, "cell", multiplied=True)[1])
    assert totals == pytest.approx({"out": 14e-15, "bias": 7e-15, "vss": 17e-15, "a_10_20#": 4e-15})


def test_ports_in_the_schematic_order():
    text, _, _ = reduced_case()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "cell", "vss", "out", "bias"]


def test_port_missing_from_the_extraction_fails():
    schematic = read("reduce_schematic.sp").replace("+ bias", "+ bias spare")
    with pytest.raises(rn.NetlistError, match="spare"):
        reduced_case(schematic=schematic)


@pytest.mark.parametrize("line", ["C5 out vss many", "C5 out vss", "Q1 out bias vss npn",
                                  "X9 out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2",
                                  "X9 out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2"])
def test_garbled_or_unknown_lines_fail(line):
    extracted = read("reduce_fingers.spice").replace(".ends", line + "\n.ends")
    with pytest.raises(rn.NetlistError):
        reduced_case(extracted=extracted)


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             os.path.join(CASES, "reduce_schematic.sp"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def widths(devices):
    """Total width times multiplier for each model, gate, body and pair of channel nets."""
    totals = collections.defaultdict(float)
    for device in devices:
        nets = device["nets"]
        values = {key: rn.number(value) for key, value in device["parameters"].items()}
        ends = tuple(sorted((nets[0], nets[2]) if "fet" in device["model"] else (nets[0], nets[1])))
        gate = nets[1] if "fet" in device["model"] else ""
        key = (device["model"], gate, nets[-1], ends, values["l"])
        totals[key] += values["w"] * values.get("m", 1)
    return dict(totals)


def test_built_core_keeps_magic_capacitance_and_devices():
    # make test runs after make build, so a missing netlist is a failure
    for path in (EXTRACTED, REDUCED):
        assert os.path.isfile(path), f"{path} is missing: run make build"
    with open(EXTRACTED) as handle:
        magic = rn.parse(handle.read(), "transconductor_core_flat")
    with open(REDUCED) as handle:
        reduced = rn.parse(handle.read(), "transconductor_core", multiplied=True)

    magic_nets = rn.net_capacitance(magic[1])
    reduced_nets = rn.net_capacitance(reduced[1])
    assert set(reduced_nets) == set(magic_nets)
    for net, value in magic_nets.items():
        assert reduced_nets[net] == pytest.approx(value, rel=0.02), net

    assert widths(reduced[0]) == pytest.approx(widths(magic[0]), rel=1e-6)
    assert len(reduced[0]) < len(magic[0]) / 5
