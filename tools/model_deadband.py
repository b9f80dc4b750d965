#!/usr/bin/env python3
"""X = Y sweep of the real-number model"""

import argparse
import os
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import density  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HALF_SCALE_MV = 225.0       # X = Y with X + Y = 450 mV
CHOP_NAMES = ("q_toggle_pos", "q_toggle_neg", "e_chop")
STUCK = 2e-5                # |density| under this counts as zero; two such points a step
                            # of 1e-4 apart can't both be the line's zero crossing


class SweepError(Exception):
    """The sweep can't give a figure; the message says why."""


def read_bits(path):
    """Bits of a model_run file as +1 and -1, one line a period, each 1 or 0."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as exc:
        raise SweepError(f"{path}: can't be read: {exc}")
    bits = []
    for number, line in enumerate(lines, 1):
        if line not in ("0", "1"):
            raise SweepError(f"{path}:{number}: expected 0 or 1, found {line!r}")
        bits.append(1 if line == "1" else -1)
    if not bits:
        raise SweepError(f"{path}: no bits")
    return bits


def sinc2_density(bits, skip):
    """sinc2-weighted mean of the bits after the first skip."""
    if len(bits) < skip + 2:
        raise SweepError(f"only {len(bits)} bits, {skip + 2} needed")
    return density.density(bits, skip, len(bits) - skip)


def read_params(path):
    """The parameter file's lines, its corner and its netlist."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise SweepError(f"{path}: can't be read: {exc}")
    corner = netlist = "not given"
    for line in lines:
        words = line.lstrip("#").split()
        if line.startswith("#") and len(words) >= 2 and words[0] == "corner":
            corner = " ".join(words[1:])
        if line.startswith("#") and len(words) >= 2 and words[0] == "netlist":
            netlist = " ".join(words[1:])
    return lines, corner, netlist


def without_chop(lines):
    """The same parameters with the chop charges set to zero."""
    out = []
    found = set()
    for line in lines:
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] in CHOP_NAMES:
            out.append(f"{words[0]} 0")
            found.add(words[0])
        else:
            out.append(line)
    missing = set(CHOP_NAMES) - found
    if missing:
        raise SweepError(f"the parameter file gives no {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def dead_band(rows, column):
    """Ratios whose density is zero within STUCK."""
    return [row[0] for row in rows if abs(row[column]) < STUCK]


def run_point(model, params, ratio, periods, seed, bits_path):
    x_mv = HALF_SCALE_MV * (1.0 + ratio)
    y_mv = HALF_SCALE_MV * (1.0 - ratio)
    command = [str(model), f"+params={params}", "+gain=1", f"+x_mv={x_mv:.6f}", f"+y_mv={y_mv:.6f}",
               f"+periods={periods}", f"+bits={bits_path}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"model_run exited {result.returncode} at ratio {ratio:+.1e}:\n"
                         f"{result.stdout}{result.stderr}")
    return command


def describe(rows, column, label):
    stuck = dead_band(rows, column)
    if len(stuck) < 2:
        return f"{label}, the density moves with the ratio at every point: no dead band."
    return (f"{label}, the density stays within {STUCK:.0e} of zero from ratio {min(stuck):+.1e} "
            f"to {max(stuck):+.1e}: a dead band at least {max(stuck) - min(stuck):.1e} wide.")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Sweep X = Y on the real-number model and write the table")
    ap.add_argument("--params", required=True, help="parameter file of the model")
    ap.add_argument("--model", default="build/model/model_run")
    ap.add_argument("--points", type=int, default=21)
    ap.add_argument("--span", type=float, default=1e-3, help="largest |X - Y|/(X + Y)")
    ap.add_argument("--periods", type=int, default=65536)
    ap.add_argument("--skip", type=int, default=256, help="periods left out before the sinc2 window")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--work", default="build/model/deadband")
    ap.add_argument("--out", default="docs/model-deadband.md")
    args = ap.parse_args(argv)

    try:
        # Check the inputs
        if args.points < 3 or args.points % 2 == 0:
            raise SweepError(f"--points must be odd and at least 3, not {args.points}")
        if not (0.0 < args.span < 1.0):
            raise SweepError(f"--span must lie between 0 and 1, not {args.span}")
        if args.periods < args.skip + 1024:
            raise SweepError("--periods must be at least --skip + 1024")
        if not os.access(args.model, os.X_OK):
            raise SweepError(f"{args.model}: no model binary (make model)")
        lines, corner, netlist = read_params(args.params)
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        quiet = work / "without_chop.params"
        quiet.write_text(without_chop(lines), encoding="ascii")

        # Run both sweeps
        ratios = [args.span * (2 * k / (args.points - 1) - 1) for k in range(args.points)]
        ratios[args.points // 2] = 0.0
        rows = []
        for ratio in ratios:
            densities = []
            for tag, params in (("chop", args.params), ("nochop", quiet)):
                bits_path = work / f"{tag}_{ratio:+.3e}.txt"
                command = run_point(args.model, params, ratio, args.periods, args.seed, bits_path)
                densities.append(sinc2_density(read_bits(bits_path), args.skip))
            rows.append((ratio, densities[0], densities[1]))
            print(f"model_deadband: ratio {ratio:+.2e}: density {densities[0]:+.6f}, "
                  f"without chop charges {densities[1]:+.6f}", flush=True)
    except SweepError as exc:
        print(f"model_deadband: {exc}", file=sys.stderr)
        return 1

    # Write the table
    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    example = " ".join(shlex.quote(str(word)) for word in command)
    text = [
        "# Model: density through X = Y",
        "",
        "The chop toggles of OTA1 and the charge that each toggle moves can hold the loop in "
        "its alternating pattern near X = Y, where the density would then stick at zero over a "
        "range of nonzero ratios (a dead band). This table shows the model swept through X = Y at "
        "gain one with X + Y = 450 mV. Each point is its own run from reset, and its density is the "
        f"sinc2-weighted mean of the bits after the first {args.skip} periods. The last two columns "
        "come from the same parameters with q_toggle_pos, q_toggle_neg and e_chop set to zero.",
        "",
        f"The parameters are {args.params} (corner {corner}, netlist {netlist}). Each run has "
        f"{args.periods} periods ({args.periods * 0.8e-3:.0f} ms) and seed {args.seed}, and the table "
        f"was written by `tools/model_deadband.py` at commit {commit}. The last point's command was:",
        "",
        f"    {example}",
        "",
        "You can repeat the sweep for another parameter file with `make model_deadband PARAMS=FILE`.",
        "",
        "| X - Y over X + Y | density | density - ratio | density without chop charges | density - ratio |",
        "|---|---|---|---|---|",
    ]
    for ratio, chopped, plain in rows:
        text.append(f"| {ratio:+.1e} | {chopped:+.6f} | {chopped - ratio:+.6f} | {plain:+.6f} | {plain - ratio:+.6f} |")
    text += ["", describe(rows, 1, "With the chop charges") + " " + describe(rows, 2, "Without them"), ""]
    Path(args.out).write_text("\n".join(text), encoding="utf-8")
    print(f"model_deadband: {describe(rows, 1, 'With the chop charges')}")
    print(f"model_deadband: {describe(rows, 2, 'Without them')}")
    print(f"model_deadband: table written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
