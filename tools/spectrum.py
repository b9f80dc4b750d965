#!/usr/bin/env python3
"""In-band spectrum of a modulator bitstream"""

import argparse
import math
import os
import sys

# Keep to one thread, because OpenBLAS starts one a core and the runs go side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

FS = 1.25e6     # bit rate, Hz
BAND = 1e3      # signal band, Hz

# 7-term Blackman-Harris: sidelobes below -177 dB, first null 7 bins out. The shaped noise at
# fs/2 is about 100 dB above the in-band floor, so a window with higher sidelobes leaks it in.
BLACKMAN_HARRIS_7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                     0.01081174209837, 0.00077658482522, 0.00001388721735)

# Bins each side of a tone (and of DC) that count as its own. The main lobe ends 7 bins from the
# true frequency, which may lie half a bin from the peak bin.
LOBE = 8

# Power of a full-scale sine, the 0 dBFS reference for a bitstream of +-1
FULL_SCALE = 0.5

# In-band power below this share of the record's mean square is the FFT's round-off, not a tone.
# A tone at -150 dBFS still stands 10^5 above it.
ROUNDOFF = 1e-20

LEVELS = {"1": 1.0, "+1": 1.0, "0": -1.0, "-1": -1.0}


class SpectrumError(Exception):
    """The record can't give a spectrum; the message says why."""


def say(text):
    print(f"spectrum.py: {text}", file=sys.stderr)


def read_bits(path):
    """Bits of a file with one bit a line as +-1. A file holds 0/1 or -1/+1, never both."""
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as exc:
        raise SpectrumError(f"{path}: can't be read: {exc}")

    # Check every line
    bits = []
    seen = set()
    for num, line in enumerate(lines, 1):
        token = line.strip()
        if not token:
            continue
        if token not in LEVELS:
            try:
                float(token)
            except ValueError:
                raise SpectrumError(f"{path}:{num}: not a number: {token!r}")
            raise SpectrumError(f"{path}:{num}: {token} is not a bit (0/1 or -1/+1)")
        seen.add(token.lstrip("+"))
        bits.append(LEVELS[token])
    if not bits:
        raise SpectrumError(f"{path}: empty, no bits")
    if "0" in seen and "-1" in seen:
        raise SpectrumError(f"{path}: mixes 0 and -1, so a low bit can't be told from the format")
    return np.array(bits)


def window(n):
    """Periodic 7-term Blackman-Harris window of n points."""
    phase = 2.0 * np.pi * np.arange(n) / n
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS_7))


def power_per_bin(x):
    """One-sided power in each bin, so that a tone's lobe adds up to its mean square."""
    n = len(x)
    w = window(n)
    spectrum = np.abs(np.fft.rfft(w * x)) ** 2 / (n * np.sum(w ** 2))
    spectrum[1:] *= 2.0
    if n % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def band_bins(n, fs, band):
    """Last bin inside the band, checked to leave room for DC and a tone."""
    last = int(math.floor(band * n / fs))
    if last >= n // 2:
        raise SpectrumError(f"band {band:g} Hz reaches fs/2 = {fs / 2:g} Hz")
    least = 4 * LOBE + 2
    if last < least:
        need = int(math.ceil(least * fs / band))
        raise SpectrumError(f"{n} bits put {last} bins in a {band:g} Hz band at {fs:g} Hz; "
                            f"a tone apart from DC needs {least}, so at least {need} bits")
    return last


def measure(x, fs=FS, band=BAND):
    """Figures of one record x of +-1 (or any real samples, full scale +-1)."""
    x = np.asarray(x, dtype=float)
    n = len(x)

    # Refuse a record with no tone, such as one of all ones
    if n and np.ptp(x) == 0.0:
        raise SpectrumError(f"every sample is {x[0]:+g}: a constant record holds no tone")
    last = band_bins(n, fs, band)
    power = power_per_bin(x)

    # Find the fundamental away from DC
    search = power[LOBE + 1:last + 1]
    peak = LOBE + 1 + int(np.argmax(search))
    if peak - LOBE <= LOBE:
        raise SpectrumError(f"the largest in-band tone, at {peak * fs / n:g} Hz, lies within the "
                            f"lobe of DC; record more bits")
    lobe = np.arange(peak - LOBE, peak + LOBE + 1)
    lobe = lobe[lobe < len(power)]

    # Split the band into signal and the rest
    signal = float(np.sum(power[lobe]))
    rest = np.ones(last + 1, dtype=bool)
    rest[:LOBE + 1] = False
    rest[lobe[lobe <= last]] = False
    noise = float(np.sum(power[:last + 1][rest]))
    if signal <= ROUNDOFF * float(np.mean(x ** 2)) or noise <= 0.0:
        raise SpectrumError("no tone in the band, only round-off: the record is periodic with no "
                            "in-band content")

    # Centre the tone on its lobe
    frequency = float(np.sum(lobe * power[lobe]) / signal) * fs / n
    return {
        "sndr_db": 10.0 * math.log10(signal / noise),
        "signal_dbfs": 10.0 * math.log10(signal / FULL_SCALE),
        "signal_hz": frequency,
        "noise_dbfs": 10.0 * math.log10(noise / FULL_SCALE),
        "mean": float(np.mean(x)),
        "samples": n,
        "band_bins": last,
    }


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name}={value}")
        else:
            print(f"{name}={value:.6g}")


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="SNDR of a bitstream in a band, from a file with one bit a line (0/1 or -1/+1, "
                    "with 1 as +1). With --rise, the rise of the in-band noise floor of OTHER over CLEAN.")
    ap.add_argument("file", nargs="?", help="bitstream file")
    ap.add_argument("--rise", nargs=2, metavar=("CLEAN", "OTHER"),
                    help="two bitstream files; prints ripple_rise_db, OTHER's floor over CLEAN's")
    ap.add_argument("--fs", type=float, default=FS, help=f"bit rate in Hz (default {FS:g})")
    ap.add_argument("--band", type=float, default=BAND, help=f"signal band in Hz (default {BAND:g})")
    args = ap.parse_args(argv)

    # Check the arguments
    if (args.file is None) == (args.rise is None):
        say("give either one FILE or --rise CLEAN OTHER")
        return 2
    if not (math.isfinite(args.fs) and args.fs > 0):
        say(f"--fs must be a positive rate in Hz, not {args.fs}")
        return 2
    if not (math.isfinite(args.band) and args.band > 0):
        say(f"--band must be a positive width in Hz, not {args.band}")
        return 2

    # Measure one record
    try:
        if args.file is not None:
            bits = read_bits(args.file)
            say(f"{args.file}: {len(bits)} bits, band {args.band:g} Hz at {args.fs:g} Hz")
            figures = measure(bits, args.fs, args.band)
            say(f"fundamental at {figures['signal_hz']:.2f} Hz")
            print_figures(figures)
            return 0

        # Compare two floors, of records of one length so that their bins are alike
        records = [read_bits(path) for path in args.rise]
        lengths = [len(bits) for bits in records]
        if lengths[0] != lengths[1]:
            raise SpectrumError(f"{args.rise[0]} has {lengths[0]} bits and {args.rise[1]} has "
                                f"{lengths[1]}: a rise compares records of equal length")
        floors = []
        for path, bits in zip(args.rise, records):
            say(f"{path}: {len(bits)} bits, band {args.band:g} Hz at {args.fs:g} Hz")
            floors.append(measure(bits, args.fs, args.band)["noise_dbfs"])
    except SpectrumError as exc:
        say(exc)
        return 1
    print_figures({"ripple_rise_db": floors[1] - floors[0],
                   "clean_noise_dbfs": floors[0], "other_noise_dbfs": floors[1]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
