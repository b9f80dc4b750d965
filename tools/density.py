#!/usr/bin/env python3
"""Bitstream density of a modulator run: the whole-circuit benches' post script.

    python3 tools/density.py --vdd VOLTS FILE

FILE is what a deck writes with `wrdata FILE v(bs) v(bs_strobe)`: one line per time point,
four numbers, "t v(bs) t v(bs_strobe)" (ngspice puts a time column before each vector).

Bits: at each rising edge of bs_strobe (its crossing of VOLTS/2 upwards), the level of bs at that
instant (interpolated between the two time points around the crossing) against VOLTS/2:
+1 for high, -1 for low; in order of time. The sequencer raises bs_strobe only in periods after
rst_int falls, so bit 1 is the first bit of the measured run.

Density: the sinc2 (triangular) weighted mean of bits 33..288, the 256 periods that follow 32
settling periods, with weights w_k = min(k + 1, 256 - k), k = 0..255 (sum 16512):

    density = sum_k w_k * b[32 + k] / sum_k w_k

Prints "density = x" and "bits = N" (N: strobes found). A missing, empty or garbled file, fewer
than 288 strobes or a missing --vdd: a message on stderr, no density, and a non-zero exit.
"""

import argparse
import math
import sys

SETTLE = 32     # settling periods left out
WINDOW = 256    # periods in the sinc2 window
NEEDED = SETTLE + WINDOW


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
            # crossing instant by linear interpolation of the strobe, bs read at that instant
            f = (thr - s0) / (s1 - s0)
            bs = b0 + f * (b1 - b0)
            bits.append(1 if bs > thr else -1)
    return bits


def density(bits):
    """sinc2-weighted mean of bits 33..288 (1-based)."""
    if len(bits) < NEEDED:
        raise DensityError(f"only {len(bits)} bs_strobe rising edges; {NEEDED} needed "
                           f"({SETTLE} settling + {WINDOW} in the window)")
    w = weights()
    window = bits[SETTLE:NEEDED]
    return sum(wk * bk for wk, bk in zip(w, window)) / sum(w)


def main(argv=None):
    ap = argparse.ArgumentParser(description="sinc2-weighted bitstream density from a wrdata file")
    ap.add_argument("--vdd", type=float, required=True, help="supply in volts; logic threshold is vdd/2")
    ap.add_argument("file", help="file written by `wrdata FILE v(bs) v(bs_strobe)`")
    args = ap.parse_args(argv)
    if not (math.isfinite(args.vdd) and args.vdd > 0):
        print(f"density.py: --vdd must be a positive number of volts, not {args.vdd}", file=sys.stderr)
        return 2
    try:
        bits = bits_at_strobes(read_wrdata(args.file), args.vdd)
        d = density(bits)
    except DensityError as exc:
        print(f"density.py: {exc}", file=sys.stderr)
        return 1
    print(f"density = {d:.6f}")
    print(f"bits = {len(bits)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
