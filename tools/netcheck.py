#!/usr/bin/env python3
"""Leaf-cell netlist check

    python3 tools/netcheck.py build/cells/*.spice
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"(?i)^x\S*\s.*\ssky130_fd_pr__([np]fet_\w+)\s")
KIT = re.compile(r"(?i)\ssky130_fd_pr__(\w+)\s")
PARAM = re.compile(r"(?i)\b(\w+)=('[^']*'|\S+)")
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIM_MAX_UM = 30.0
LVT_PFET_MIN_L = 0.35
LVT_NFET_MIN_W = 0.42


def number(text, params):
    """A parameter's value: a number, or the kit symbol's expression in W, L and nf."""
    text = text.strip("'")
    try:
        return float(text)
    except ValueError:
        pass
    if not re.fullmatch(r"[\w\s.+\-*/()]+", text):
        raise ValueError(text)
    names = {key: float(params[key]) for key in ("W", "L", "nf") if key in params}
    try:
        return float(eval(text, {"__builtins__": {}, "int": int}, names))
    except Exception as error:
        raise ValueError(text) from error


def device_problems(line):
    found = []
    params = {key: value for key, value in PARAM.findall(line)}
    lower = {key.lower(): value for key, value in params.items()}
    kit = KIT.search(line + " ")
    if not kit:
        return 0, found
    model = kit.group(1).lower()
    for key in ("m", "mult", "mf"):
        if key in lower and lower[key] != "1":
            found.append(f"{key}={lower[key]} on a kit device (repeat the instance): {line[:80]}")

    # Check junction areas and perimeters
    if MOSFET.match(line + " "):
        for key in ("ad", "as", "pd", "ps"):
            if key not in lower:
                found.append(f"no {key}: {line[:80]}")
                continue
            try:
                if number(lower[key], params) <= 0:
                    found.append(f"{key}={lower[key]} is not positive: {line[:80]}")
            except ValueError:
                found.append(f"{key}={lower[key]} can't be evaluated: {line[:80]}")
        width = float(params["W"]) / float(params.get("nf", 1))
        length = float(params["L"])
        if model == "pfet_01v8_lvt" and length < LVT_PFET_MIN_L:
            found.append(f"pfet_01v8_lvt L={length} is under {LVT_PFET_MIN_L} um: {line[:80]}")
        if model == "nfet_01v8_lvt" and width < LVT_NFET_MIN_W:
            found.append(f"nfet_01v8_lvt finger W={width:g} is under {LVT_NFET_MIN_W} um: {line[:80]}")
        return 1, found

    # Check drawable resistor widths and MIM sizes
    if model.startswith("res_high_po"):
        match = re.fullmatch(r"res_high_po_(\d)p(\d+)", model)
        if match:
            width = float(f"{match.group(1)}.{match.group(2)}")
        elif "W" in params:
            width = float(params["W"])
        else:
            found.append(f"res_high_po with no width: {line[:80]}")
            return 0, found
        if not any(abs(width - drawable) < 1e-6 for drawable in RES_WIDTHS):
            found.append(f"res_high_po W={width:g} is not a drawable width {RES_WIDTHS}: {line[:80]}")
    elif model.startswith("res_"):
        found.append(f"{model} is not the design's resistor (res_high_po): {line[:80]}")
    if model.startswith("cap_mim"):
        for key in ("W", "L"):
            if float(params[key]) > MIM_MAX_UM:
                found.append(f"{model} {key}={params[key]} is over {MIM_MAX_UM:g} um (repeat the unit): {line[:80]}")
    return 0, found


def problems(text):
    found = []
    joined = re.sub(r"\n\+", " ", text)
    devices = 0
    for line in joined.split("\n"):
        if line.startswith("*") or not line.strip():
            continue
        count, more = device_problems(line)
        devices += count
        found += more
    return devices, found


def main(paths):
    if not paths:
        print("netcheck: name the netlists to check", file=sys.stderr)
        return 2
    for name in paths:
        path = Path(name)
        try:
            text = path.read_text()
        except OSError as error:
            print(f"netcheck: can't read {name}: {error}", file=sys.stderr)
            return 1
        if ".subckt" not in text.lower():
            print(f"netcheck: {name} holds no subcircuit", file=sys.stderr)
            return 1
        devices, found = problems(text)
        if found:
            print(f"netcheck: {name}: " + "\n  ".join(found), file=sys.stderr)
            return 1
        print(f"netcheck: {name}: {devices} MOSFETs with junctions, every size drawable")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
