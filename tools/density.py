#!/usr/bin/env python3
"""Bitstream density of a modulator run"""

import argparse
import math
import sys

SETTLE = 32     # strobes left out before the window, by default
WINDOW = 256    # strobes in the sinc2 window, by default


class DensityError(Exception):
    """The file can't give a density; the message says why."""


def weights(n=WINDOW):
    """Triangular (sinc2) weights w_k = min(k + 1, n - k), k = 0..n-1."""
    return [min(k + 1, n - k) for k in range(n)]


def read_wrdata(path):
    """Rows (t, bs, strobe) from a `wrdata FILE v(bs) v(bs_strobe)` file."""
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise DensityError(f"{path}: no such file (did the deck run `wrdata {path} v(bs) v(bs_strobe)`?)")
    except (OSError, UnicodeDecodeError) as exc:
        raise DensityError(f"{path}: can't be read: {exc}")

    # Check every line: ngspice writes a time column before each vector
    rows = []
    t_last = -math.inf
    for num, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise DensityError(f"{path}:{num}: expected 4 columns (t v(bs) t v(bs_strobe)), found {len(fields)}")
        try:
            t1, bs, t2, strobe = (float(f) for f in fields)
        except ValueError:
            raise DensityError(f"{path}:{num}: not a number in {line.strip()!r}")
        if not all(math.isfinite(v) for v in (t1, bs, t2, strobe)):
            raise DensityError(f"{path}:{num}: a value is not finite")
        if t1 != t2:
            raise DensityError(f"{path}:{num}: the two time columns differ ({t1} and {t2})")
        if t1 < t_last:
            raise DensityError(f"{path}:{num}: time goes backwards ({t1} after {t_last})")
        t_last = t1
        rows.append((t1, bs, strobe))
    if not rows:
        raise DensityError(f"{path}: empty, no data rows")
    return rows


def bits_at_strobes(rows, vdd):
    """+1/-1 for bs at each rising crossing of bs_strobe through vdd/2, in time order."""
    thr = vdd / 2.0
    bits = []
    for (t0, b0, s0), (t1, b1, s1) in zip(rows, rows[1:]):
        if s0 < thr <= s1:
            # Read bs at the strobe's crossing, interpolated between the two points
            f = (thr - s0) / (s1 - s0)
            bs = b0 + f * (b1 - b0)
            bits.append(1 if bs > thr else -1)
    return bits


def density(bits, skip=SETTLE, count=WINDOW):
    """sinc2-weighted mean of bits skip+1..skip+count (1-based)."""
    last = skip + count
    if len(bits) < last:
        raise DensityError(f"only {len(bits)} bs_strobe rising edges; {last} needed "
                           f"({skip} left out + {count} in the window, strobes {skip + 1}..{last})")
    w = weights(count)
    window = bits[skip:last]
    return sum(wk * bk for wk, bk in zip(w, window)) / sum(w)


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="sinc2-weighted density of the bits that a deck wrote with "
                    "`wrdata FILE v(bs) v(bs_strobe)`: bs read at each rising edge of bs_strobe, "
                    "+1 above vdd/2 and -1 below")
    ap.add_argument("--vdd", type=float, required=True, help="supply in volts; the logic threshold is vdd/2")
    ap.add_argument("--skip", type=int, default=SETTLE,
                    help=f"strobes left out before the window (default {SETTLE}: the window starts at strobe {SETTLE + 1})")
    ap.add_argument("--count", type=int, default=WINDOW,
                    help=f"strobes in the window (default {WINDOW})")
    ap.add_argument("--rest", action="store_true",
                    help="take every strobe after the skipped ones into the window, in place of --count")
    ap.add_argument("--mean", action="store_true",
                    help="also print the plain mean of the window's bits (mean = ...)")
    ap.add_argument("--label", help="names for the files, comma-separated, one a file: each figure "
                    "is printed as LABEL_NAME (needed with more than one file)")
    ap.add_argument("file", nargs="+", help="file written by `wrdata FILE v(bs) v(bs_strobe)`")
    args = ap.parse_args(argv)

    # Check the arguments
    if not (math.isfinite(args.vdd) and args.vdd > 0):
        print(f"density.py: --vdd must be a positive number of volts, not {args.vdd}", file=sys.stderr)
        return 2
    if args.skip < 0:
        print(f"density.py: --skip must be 0 or more strobes, not {args.skip}", file=sys.stderr)
        return 2
    if args.count < 2:
        print(f"density.py: --count must be 2 or more strobes, not {args.count}", file=sys.stderr)
        return 2
    labels = args.label.split(",") if args.label is not None else [None]
    if len(labels) != len(args.file) or (args.label is not None and not all(
            label.isidentifier() for label in labels)):
        print(f"density.py: give --label with one name a file ({len(args.file)} files, "
              f"labels {args.label!r})", file=sys.stderr)
        return 2
    if len(set(labels)) != len(labels):
        print(f"density.py: the labels {args.label!r} repeat a name", file=sys.stderr)
        return 2

    # Weigh each file's window, and print only when every file gave one
    lines = []
    for label, path in zip(labels, args.file):
        prefix = f"{label}_" if label else ""
        try:
            lines += [prefix + line for line in window_figures(path, args)]
        except DensityError as exc:
            print(f"density.py: {exc}", file=sys.stderr)
            return 1
    for line in lines:
        print(line)
    return 0


def window_figures(path, args):
    """Lines 'name = value' of one file's window."""

    # Read the bits and weigh the window
    bits = bits_at_strobes(read_wrdata(path), args.vdd)
    count = len(bits) - args.skip if args.rest else args.count
    if count < 2:
        raise DensityError(f"{path}: only {len(bits)} bs_strobe rising edges; the window after the "
                           f"{args.skip} left out needs 2 or more")
    lines = [f"density = {density(bits, args.skip, count):.6f}"]
    if args.mean:
        lines.append(f"mean = {sum(bits[args.skip:args.skip + count]) / count:.6f}")
    lines += [f"bits = {len(bits)}", f"window_first = {args.skip + 1}", f"window_count = {count}"]
    return lines


if __name__ == "__main__":
    sys.exit(main())
