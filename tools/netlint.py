#!/usr/bin/env python3
"""Reject a leaf netlist with a floating pin, an unused port or a device that is not the kit's."""

import re
import sys
from collections import Counter
from pathlib import Path

# PINS OF THE KIT DEVICES WE ALLOW
KIT_PINS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "npn13g2": 4,
    "cap_cmim": 2,
    "rppd": 3,
    "cparasitic": 2,
}


def devices(lines):
    """(name, nodes, model) for every instance line of a subcircuit body."""
    found = []
    for line in lines:
        words = re.split(r"\s+", line.strip())
        if not words[0] or words[0][0] in "*.+":
            continue
        name = words[0]
        if name[0].lower() != "x":
            raise ValueError(f"{name}: only kit devices may stand in a leaf, and they are subcircuits")
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise ValueError(f"{name}: no model")
        model = plain[-1].lower()
        if model not in KIT_PINS:
            raise ValueError(f"{name}: {plain[-1]} is not a kit device")
        nodes = plain[:-1]
        if len(nodes) != KIT_PINS[model]:
            raise ValueError(f"{name}: {len(nodes)} nodes where {model} has {KIT_PINS[model]}")
        found.append((name, nodes, model))
    return found


def lint(text):
    """A list of faults in one netlisted leaf; empty when it is clean."""
    lines = [line for line in text.replace("\n+", " ").split("\n")]
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        return ["the netlist must hold exactly one .subckt ... .ends"]
    ports = lines[heads[0]].split()[2:]
    try:
        body = devices(lines[heads[0] + 1:ends[0]])
    except ValueError as error:
        return [str(error)]
    if not body:
        return ["the subcircuit holds no device"]
    uses = Counter(node for _, nodes, _ in body for node in nodes)
    names = Counter(name.lower() for name, _, _ in body)
    faults = [f"instance {name} is placed {count} times" for name, count in names.items() if count > 1]
    faults += [f"port {port} reaches no device" for port in ports if uses[port] == 0]
    faults += [f"net {node} reaches one pin only" for node, count in uses.items()
               if count == 1 and node not in ports and node.lower() not in ("0", "sub!")]
    return faults


def main(paths):
    bad = False
    for path in paths:
        for fault in lint(Path(path).read_text()):
            print(f"{path}: {fault}")
            bad = True
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
