#!/usr/bin/env python3
"""Writes copies of the integrator and ripple_loop leaves with their loops opened, for the stability bench."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TERMINALS = {"drain": 0, "gate": 1, "source": 2, "body": 3}


class OpeningError(Exception):
    pass


# Each copy takes the leaf's ports plus the new nets made by the rewiring and
# a few inner nets brought out for the bench.
OPENINGS = [
    {
        "leaf": "integrator",
        "name": "integrator_open",
        "ports": "vdda vssa vgp vgn gp gn outp outn rst rstb ib cmfb cmg",
        "rewire": [
            ("xn1", "gate", "vgp", "gp"),
            ("xn2", "gate", "vgn", "gn"),
            ("xp3", "gate", "cmfb", "cmg"),
            ("xp4", "gate", "cmfb", "cmg"),
        ],
    },
    {
        "leaf": "ripple_loop",
        "name": "ripple_loop_open",
        "ports": "vdda vssa outp outn chp chn fast fastb rst rstb ripp ripn ib gp gn cmfb cmg sp sn sref",
        "rewire": [
            ("xp1", "gate", "sp", "gp"),
            ("xp2", "gate", "sn", "gn"),
            ("xp7", "gate", "cmfb", "cmg"),
            ("xp8", "gate", "cmfb", "cmg"),
        ],
    },
    {
        "leaf": "ripple_loop",
        "name": "ripple_loop_sum_open",
        "ports": "vdda vssa outp outn chp chn fast fastb rst rstb ripp ripn ib sp sn sref vc sgp sgn",
        "rewire": [
            ("xpsa", "gate", "sp", "sgp"),
            ("xpsb", "gate", "sn", "sgn"),
        ],
    },
]

COMMENT = re.compile(r"(^|\s)[$;]")
TOKEN = re.compile(r"\S+")


def code_part(line):
    match = COMMENT.search(line)
    return line if match is None else line[:match.start()]


def statements(lines):
    """Groups line indices into statements, a line plus its '+' continuations."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def statement_tokens(lines, group):
    """Tokens of one statement as (line index, start, end, text), without the '+' marks."""
    found = []
    for index in group:
        code = code_part(lines[index])
        skip = code.index("+") + 1 if index != group[0] else 0
        for match in TOKEN.finditer(code, skip):
            found.append((index, match.start(), match.end(), match.group().lower()))
    return found


def read_leaf(folder, leaf):
    path = os.path.join(folder, leaf + ".sp")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OpeningError(f"cannot read {path}: {error.strerror}")

    start = end = None
    for index, line in enumerate(lines):
        words = code_part(line).split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == leaf:
            if start is not None:
                raise OpeningError(f"{path}: subcircuit {leaf} is defined twice")
            start = index
        elif start is not None and end is None and words[:1] and words[0].lower() == ".ends":
            end = index
    if start is None or end is None:
        raise OpeningError(f"{path}: no complete subcircuit {leaf}")
    return path, lines[start:end + 1]


def instance_nodes(words):
    """Node tokens of a device: everything between its name and its model, parameters left out."""
    plain = [word for word in words[1:] if "=" not in word[3]]
    return plain[:-1]


def open_leaf(folder, opening):
    path, body = read_leaf(folder, opening["leaf"])
    header = code_part(body[0]).split()
    leaf_ports = [word.lower() for word in header[2:]]
    ports = opening["ports"].split()
    groups = statements(body[1:-1])
    inner = body[1:-1]

    nets = set()
    devices = {}
    for group in groups:
        words = statement_tokens(inner, group)
        if not words or words[0][3].startswith((".", "*")):
            continue
        name = words[0][3]
        if name in devices:
            raise OpeningError(f"{path}: device {name} appears twice")
        devices[name] = words
        nets.update(word[3] for word in instance_nodes(words))
    nets.update(leaf_ports)

    missing = [port for port in leaf_ports if port not in ports]
    if missing:
        raise OpeningError(f"{opening['name']}: leaf ports {' '.join(missing)} are not in the port list")
    order = [port for port in ports if port in leaf_ports]
    if order != leaf_ports:
        raise OpeningError(f"{opening['name']}: leaf ports are reordered")

    new_nets = {new for _, _, _, new in opening["rewire"]}
    for port in ports:
        if port in leaf_ports:
            continue
        if port in new_nets and port in nets:
            raise OpeningError(f"{path}: new net {port} already exists in {opening['leaf']}")
        if port not in new_nets and port not in nets:
            raise OpeningError(f"{path}: net {port} does not exist in {opening['leaf']}")
    for net in new_nets:
        if net not in ports:
            raise OpeningError(f"{opening['name']}: new net {net} is not a port")

    edits = {}
    for device, terminal, old, new in opening["rewire"]:
        words = devices.get(device)
        if words is None:
            raise OpeningError(f"{path}: device {device} not found in {opening['leaf']}")
        nodes = instance_nodes(words)
        position = TERMINALS[terminal]
        if len(nodes) != 4 or position >= len(nodes):
            raise OpeningError(f"{path}: device {device} is not a four-terminal transistor")
        line, start, end, text = nodes[position]
        if text != old:
            raise OpeningError(f"{path}: {device} {terminal} is on {text}, expected {old}")
        edits.setdefault(line, []).append((start, end, new))

    opened = [f".subckt {opening['name']} {' '.join(ports)}"]
    for index, line in enumerate(inner):
        for start, end, new in sorted(edits.get(index, []), reverse=True):
            line = line[:start] + new + line[end:]
        opened.append(line)
    opened.append(body[-1])
    return opened


def generate(folder):
    text = ["* integrator and ripple_loop with their loops opened, made by benches/open_loops.py from spice/"]
    for opening in OPENINGS:
        text.append("")
        text.extend(open_leaf(folder, opening))
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default=os.path.join(ROOT, "spice"), help="folder of the leaf cells")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "stability", "open_loops.inc"))
    args = parser.parse_args()

    try:
        text = generate(args.spice)
    except OpeningError as error:
        print(f"open_loops: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
