#!/usr/bin/env python3
"""Merges the parallel fingers of a Magic extraction into multiplied devices.

Each group of fingers with the same model, gate, body, size and the same pair of
channel nodes becomes one device with m=N and mult=N, so that the kit's mismatch
averages over N units as it did over N fingers. Junction areas and perimeters are
summed over the group and written per unit. Every capacitor is kept, with the
capacitors between the same two nets summed into one.
"""

import argparse
import collections
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# The kit's fixed-width resistors wrap the general one. ngspice does not pass m through
# that wrapper, so merged resistors are written as the general model with its width.
FIXED_WIDTH = re.compile(r"^(sky130_fd_pr__res_x?high_po)_(\d+)p(\d+)$")

# per-terminal parameters that follow the terminal when channel ends are exchanged
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # Magic marks nets with an inline comment such as "$ **FLOATING"
        line = raw.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name}")


def channel_pair(model):
    """Indices of the two terminals that may be exchanged, by device family."""
    if "fet" in model:
        return 0, 2
    if "res" in model:
        return 0, 1
    raise NetlistError(f"no merge rule for model {model}")


def parse(text, name, multiplied=False):
    """Devices and capacitors of subcircuit name in a flat netlist; multiplied allows m and mult."""
    devices, capacitors = [], []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"capacitor with {len(words)} fields: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise NetlistError(f"device without model or nets: {line}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            if not multiplied and ("m" in parameters or "mult" in parameters):
                raise NetlistError(f"device already multiplied: {line}")
            model = nodes[-1]
            fixed = FIXED_WIDTH.match(model)
            if fixed:
                if "w" in parameters:
                    raise NetlistError(f"fixed-width resistor with a width: {line}")
                model = fixed.group(1)
                parameters["w"] = f"{fixed.group(2)}.{fixed.group(3)}"
            devices.append({"nets": nodes[:-1], "model": model, "parameters": parameters})
        else:
            raise NetlistError(f"unexpected element: {line}")
    if not devices:
        raise NetlistError(f"subcircuit {name} has no devices")
    return devices, capacitors


def merge_devices(devices):
    """Groups of parallel fingers, in the order of their first finger."""
    groups = collections.OrderedDict()
    for device in devices:
        model = device["model"]
        first, second = channel_pair(model)
        nets = list(device["nets"])
        parameters = dict(device["parameters"])
        if nets[second] < nets[first]:
            nets[first], nets[second] = nets[second], nets[first]
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        sizes = tuple(sorted((key, number(value)) for key, value in parameters.items() if key not in SUMMED))
        key = (model, tuple(nets), sizes)
        group = groups.setdefault(key, {"model": model, "nets": nets, "sizes": sizes, "count": 0,
                                        "sums": dict.fromkeys(SUMMED, 0.0), "has": set()})
        group["count"] += 1
        for name in SUMMED:
            if name in parameters:
                group["sums"][name] += number(parameters[name])
                group["has"].add(name)
    return list(groups.values())


def merge_capacitors(capacitors):
    totals = collections.OrderedDict()
    for a, b, value in capacitors:
        if a == b:
            continue
        pair = (a, b) if a < b else (b, a)
        totals[pair] = totals.get(pair, 0.0) + value
    return totals


def net_capacitance(capacitors):
    """Total capacitance on each net, from (a, b, value) or {(a, b): value}."""
    items = capacitors.items() if isinstance(capacitors, dict) else (((a, b), v) for a, b, v in capacitors)
    totals = collections.defaultdict(float)
    for (a, b), value in items:
        if a == b:
            continue
        totals[a] += value
        totals[b] += value
    return dict(totals)


def write(name, ports, groups, capacitors, source):
    lines = [f"* {name}: Magic's extraction with parallel fingers merged",
             f"* generated by layout/reduce_netlist.py from {source}; not to be edited",
             f".subckt {name} {' '.join(ports)}"]
    for index, group in enumerate(groups):
        count = group["count"]
        words = [f"X{index}"] + group["nets"] + [group["model"]]
        words += [f"{key}={value:.6g}" for key, value in group["sizes"]]
        words += [f"{key}={group['sums'][key] / count:.6g}" for key in SUMMED if key in group["has"]]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(words))
    for index, ((a, b), value) in enumerate(capacitors.items()):
        lines.append(f"C{index} {a} {b} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def reduce(extracted_text, schematic_text, name, source="the extraction", extracted_name=None):
    ports = subckt_ports(schematic_text, name)
    devices, capacitors = parse(extracted_text, extracted_name or name)
    nets = {net for device in devices for net in device["nets"]} | {net for a, b, _ in capacitors for net in (a, b)}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"ports not in the extraction: {' '.join(missing)}")
    groups = merge_devices(devices)
    return write(name, ports, groups, merge_capacitors(capacitors), source), len(devices), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's flat SPICE netlist")
    parser.add_argument("schematic", help="the cell's schematic, for the port order")
    parser.add_argument("out")
    parser.add_argument("--cell", default="transconductor_core")
    parser.add_argument("--extracted-cell", help="the subcircuit's name in the extraction (default: --cell)")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            extracted = handle.read()
        with open(args.schematic) as handle:
            schematic = handle.read()
        text, fingers, devices = reduce(extracted, schematic, args.cell, args.extracted, args.extracted_cell)
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{args.cell}: {fingers} extracted devices merged into {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
