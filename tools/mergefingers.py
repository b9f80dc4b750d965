#!/usr/bin/env python3
"""Parallel-finger reduction of an extracted netlist

    python3 tools/mergefingers.py build/extracted/ota1.spice build/extracted/ota1_fingers.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.I)
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_mosfet(line):
    match = MOSFET.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    params = {}
    for word in rest.split():
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"unparsed word {word!r} in: {line}")
        params[key.lower()] = value
    missing = [key for key in SIZES if key not in params]
    if missing:
        raise NetlistError(f"{name} has no {', '.join(missing)}: {line}")
    if params.get("nf", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{name} is already more than one finger: {line}")
    try:
        sizes = {key: float(params[key]) for key in SIZES}
    except ValueError as error:
        raise NetlistError(f"{name}: {error}: {line}") from error
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model, **sizes}


def merge(text):
    """Return the netlist with each set of parallel fingers as one device, and the counts."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    out, groups, order = [], OrderedDict(), []
    fingers = 0

    # Group the fingers: same gate, bulk, model, finger size and pair of diffusion nets
    for line in lines:
        device = parse_mosfet(line.strip())
        if device is None:
            out.append(line)
            continue
        fingers += 1
        key = (device["gate"], device["bulk"], device["model"], device["w"], device["l"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = []
            order.append((len(out), key))
            out.append(None)
        groups[key].append(device)

    # Write one device a group, each diffusion net keeping its own area and perimeter
    for index, key in order:
        devices = groups[key]
        first = devices[0]
        drain, source = first["drain"], first["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for device in devices:
            area[device["drain"]] += device["ad"]
            perimeter[device["drain"]] += device["pd"]
            area[device["source"]] += device["as"]
            perimeter[device["source"]] += device["ps"]
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        count = len(devices)
        out[index] = (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
                      f" w={first['w'] * count:.6g} l={first['l']:.6g} nf={count}"
                      f" ad={area[drain]:.6g} pd={perimeter[drain]:.6g}"
                      f" as={area[source]:.6g} ps={perimeter[source]:.6g}")
    return "\n".join(out), fingers, len(order)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    source, target = argv
    try:
        text = Path(source).read_text()
    except OSError as error:
        print(f"mergefingers: can't read {source}: {error}", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(text)
    except NetlistError as error:
        print(f"mergefingers: {source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"mergefingers: {source} holds no MOSFET", file=sys.stderr)
        return 1
    Path(target).write_text(f"* Written by tools/mergefingers.py from {source}: parallel fingers as one device each\n" + merged)
    print(f"mergefingers: {source}: {fingers} fingers as {devices} devices -> {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
