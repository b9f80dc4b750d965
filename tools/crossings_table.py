#!/usr/bin/env python3
"""Crossings table from the logs of `make crossings`

    python3 tools/crossings_table.py build/crossings ff_hot_lowv ss_cold_rclow ... > docs/crossings.md
"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), ([^:]+): (.*?):? at (\w+)(?: sample \d+)?(?:[;,] .*)?$")
FIGURE = re.compile(r"^(.*?) \((.*)\)$")
FAILED = re.compile(r"^(\w+) (\w+) mismatch: (\d+ of \d+ runs failed): ngspice: .*?(?:; see .*)?$")
CROSSINGS = {
    "ff_hot_lowv": "ff, 105 °C, 1.62 V",
    "ss_cold_rclow": "ss, −40 °C, 1.62 V, res and cap low",
    "ff_hot_rchigh": "ff, 105 °C, 1.98 V, res and cap high",
    "tt_lowv": "tt, 27 °C, 1.62 V",
    "tt_highv": "tt, 27 °C, 1.98 V",
}


class LogError(Exception):
    pass


def rows_of(log, corner):
    """Each row line that signoff printed for this corner: (row, verdict, figure, limit)."""
    found = []
    for line in log.read_text().splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise LogError(f"{log}: unparsed row line: {line}")
        name, verdict, rest, where = match.groups()
        if where != corner:
            raise LogError(f"{log}: row {name} is at {where}, not {corner}")
        figure = FIGURE.match(rest)
        value, limit = (figure.group(1), figure.group(2)) if figure else (rest, "")
        found.append((name, verdict, value, limit))
    if not found:
        raise LogError(f"{log}: no row was printed")
    return found


def failed_samples(log):
    """signoff's lines for benches whose mismatch samples printed no figure: (bench, corner, count)."""
    return [FAILED.match(line).groups() for line in log.read_text().splitlines() if FAILED.match(line)]


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    folder, corners = Path(argv[0]), argv[1:]
    table, failed = [], []
    try:
        for corner in corners:
            log = folder / f"{corner}.log"
            if not log.exists():
                raise LogError(f"no log {log}")
            print(f"crossings_table: reading {log}", file=sys.stderr)
            table += [(corner, *row) for row in rows_of(log, corner)]
            failed += failed_samples(log)
        extra = folder / "mod_g1.log"
        if extra.exists():
            print(f"crossings_table: reading {extra}", file=sys.stderr)
            table += [(corners[0], *row) for row in rows_of(extra, corners[0])]
    except (LogError, OSError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    # Write the page
    print("# Crossings\n")
    print("Written by tools/crossings_table.py from the logs of `make crossings`, which runs each")
    print("block's shortest bench once at the corners below (benches/crossings.toml), and mod_g1 once")
    print("at the first. Each figure and verdict is signoff's own line for that row. Rows with mismatch")
    print("samples take two here. ota1 is its extracted layout; every other cell is its schematic.\n")
    print("| crossing | corner |")
    print("|---|---|")
    for corner in corners:
        print(f"| {corner} | {CROSSINGS.get(corner, corner)} |")
    print("\n| row | crossing | figure | limit | verdict |")
    print("|---|---|---|---|---|")
    for corner, name, verdict, value, limit in sorted(table, key=lambda row: (row[1], corners.index(row[0]))):
        print(f"| {name} | {corner} | {value} | {limit} | {verdict} |")
    missed = [row for row in table if not row[2].startswith("met")]
    print(f"\n{len(table)} rows, {len(missed)} not met.")
    if failed:
        print("\nWith two samples asked for, signoff also ran every bench of the list on two mismatch")
        print("samples. These gate no row, and these runs printed no figure:\n")
        print("| bench | crossing | runs |")
        print("|---|---|---|")
        for bench, corner, count in failed:
            print(f"| {bench} | {corner} | {count} |")
    print(f"crossings_table: {len(table)} rows, {len(missed)} not met", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
