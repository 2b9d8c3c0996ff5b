import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "benches", "open_loops.py")
SPICE = os.path.join(ROOT, "spice")

sys.path.insert(0, os.path.join(ROOT, "benches"))

import open_loops  # noqa: E402


def run(spice, out):
    return subprocess.run([sys.executable, SCRIPT, "--spice", str(spice), "--out", str(out)],
                          capture_output=True, text=True)


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


def leaves(tmp_path, edit=None):
    folder = tmp_path / "spice"
    folder.mkdir()
    for opening in open_loops.OPENINGS:
        shutil.copy(os.path.join(SPICE, opening["leaf"] + ".sp"), folder)
    if edit:
        name, change = edit
        path = folder / (name + ".sp")
        path.write_text(change(path.read_text()))
    return folder


@pytest.fixture
def generated(tmp_path):
    out = tmp_path / "open_loops.inc"
    result = run(SPICE, out)
    assert result.returncode == 0, result.stderr
    return out.read_text()


# copies against the leaves

@pytest.mark.parametrize("opening", open_loops.OPENINGS, ids=lambda o: o["name"])
def test_copy_differs_from_leaf_only_at_listed_terminals(generated, opening):
    with open(os.path.join(SPICE, opening["leaf"] + ".sp")) as handle:
        leaf = subcircuit(handle.read(), opening["leaf"])
    copy = subcircuit(generated, opening["name"])
    assert len(copy) == len(leaf)

    rewired = {device: (old, new) for device, _, old, new in opening["rewire"]}
    changed = set()
    for before, after in zip(leaf[1:], copy[1:]):
        if before == after:
            continue
        words = before.split()
        old, new = rewired[words[0]]
        assert words[2] == old
        words[2] = new
        assert after.split() == words
        changed.add(words[0])
    assert changed == set(rewired)


@pytest.mark.parametrize("opening", open_loops.OPENINGS, ids=lambda o: o["name"])
def test_copy_has_the_new_ports(generated, opening):
    header = subcircuit(generated, opening["name"])[0].split()
    assert header[2:] == opening["ports"].split()
    for _, _, _, new in opening["rewire"]:
        assert new in header


def test_comment_with_a_net_name_is_left_alone(tmp_path):
    def semicolons(text):
        return text.replace("$ weak inversion at 20 uA", "; vgp weak inversion at 20 uA")

    folder = leaves(tmp_path, ("integrator", semicolons))
    out = tmp_path / "open_loops.inc"
    assert run(folder, out).returncode == 0
    xn1 = next(line for line in out.read_text().splitlines() if line.startswith("xn1 "))
    assert xn1.startswith("xn1 xa gp tail ")
    assert xn1.endswith("; vgp weak inversion at 20 uA, long for first-stage gain")


# failures

def test_missing_device_fails(tmp_path):
    def drop_xp7(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith("xp7 "))

    folder = leaves(tmp_path, ("ripple_loop", drop_xp7))
    out = tmp_path / "open_loops.inc"
    result = run(folder, out)
    assert result.returncode != 0
    assert "xp7" in result.stderr
    assert not out.exists()


def test_unexpected_net_on_terminal_fails(tmp_path):
    def swap_gate(text):
        return text.replace("xn2 xb vgn tail", "xn2 xb vgp tail")

    folder = leaves(tmp_path, ("integrator", swap_gate))
    result = run(folder, tmp_path / "open_loops.inc")
    assert result.returncode != 0
    assert "xn2 gate is on vgp, expected vgn" in result.stderr
