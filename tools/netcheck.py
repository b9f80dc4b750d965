#!/usr/bin/env python3
"""Check the netlists that xschem wrote for the leaf cells.

    python3 tools/netcheck.py build/cells/*.spice

Every MOSFET line must carry ad, as, pd and ps with positive values (ngspice takes zero junction
area and perimeter when they are missing, and the schematic then simulates faster than silicon),
and no kit device may carry a multiplier other than 1 (copies made with m share one mismatch
draw). Exits non-zero, naming the line, on the first file that breaks a rule or can't be read.
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"(?i)^x\S*\s.*\ssky130_fd_pr__[np]fet_\w+\s")
KIT = re.compile(r"(?i)\ssky130_fd_pr__\w+\s")


def problems(text):
    found = []
    joined = re.sub(r"\n\+", " ", text)
    devices = 0
    for line in joined.split("\n"):
        if line.startswith("*") or not line.strip():
            continue
        values = dict(re.findall(r"(?i)\b(ad|as|pd|ps|m|mult)=(\S+)", line))
        values = {key.lower(): value for key, value in values.items()}
        if MOSFET.match(line + " "):
            devices += 1
            for key in ("ad", "as", "pd", "ps"):
                try:
                    if float(values[key]) <= 0:
                        found.append(f"{key}={values[key]} is not positive: {line[:80]}")
                except KeyError:
                    found.append(f"no {key}: {line[:80]}")
                except ValueError:
                    found.append(f"{key}={values[key]} is not a number: {line[:80]}")
        if KIT.search(line + " "):
            for key in ("m", "mult"):
                if key in values and values[key] != "1":
                    found.append(f"{key}={values[key]} on a kit device: {line[:80]}")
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
        print(f"netcheck: {name}: {devices} MOSFETs, each with ad, as, pd and ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
