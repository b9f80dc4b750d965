#!/usr/bin/env python3
"""In-band spectrum of a modulator bitstream or its words"""

import argparse
import math
import os
import re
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

# Decimation ratios of the sinc3 words: R = 125 gives 10 kS/s, the 1 kHz band's rate. R = 625
# gives 2 kS/s, the band's Nyquist rate, so its words serve a band of about 400 Hz only.
DECIMATIONS = (125, 625)
DECIMATION = 125
WORD_BITS = 29
INTEGER = re.compile(r"^[-+]?[0-9]+$")


class SpectrumError(Exception):
    """The record can't give a spectrum; the message says why."""


def say(text):
    print(f"spectrum.py: {text}", file=sys.stderr)


def read_lines(path):
    """Lines of an ASCII record."""
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            return fh.read().splitlines()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as exc:
        raise SpectrumError(f"{path}: can't be read: {exc}")


def read_bits(path):
    """Bits of a file with one bit a line as +-1. A file holds 0/1 or -1/+1, never both."""
    lines = read_lines(path)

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


def read_words(path, decimation=DECIMATION):
    """Densities (word / R^3) of a word record, one `word word_range word_ok` a line.

    The flagged words at the start (word_ok = 0, three after a reset) are left out. A record
    with a flagged word after the start, or with words at both gains, is refused, because its
    words don't come from one steady conversion. Returns the densities, the count of flagged
    words left out and the gain (1 or 4)."""
    lines = read_lines(path)
    cube = decimation ** 3
    low, high = -2 ** (WORD_BITS - 1), 2 ** (WORD_BITS - 1) - 1

    # Check every line
    words, ranges, flags, numbers = [], [], [], []
    for num, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise SpectrumError(f"{path}:{num}: {len(fields)} fields, not 'word word_range word_ok'")
        if not all(INTEGER.match(field) for field in fields):
            raise SpectrumError(f"{path}:{num}: not a number: {line.strip()!r}")
        word, gain_bit, ok = (int(field) for field in fields)
        if not low <= word <= high:
            raise SpectrumError(f"{path}:{num}: word {word} does not fit {WORD_BITS} bits")
        if abs(word) > cube:
            raise SpectrumError(f"{path}:{num}: word {word} is beyond R^3 = {cube}, so it is not a "
                                f"word at R = {decimation}")
        if gain_bit not in (0, 1) or ok not in (0, 1):
            raise SpectrumError(f"{path}:{num}: word_range and word_ok must be 0 or 1, not "
                                f"{gain_bit} and {ok}")
        words.append(word)
        ranges.append(gain_bit)
        flags.append(ok)
        numbers.append(num)
    if not words:
        raise SpectrumError(f"{path}: empty, no words")

    # Refuse a record at both gains
    changes = [k for k in range(1, len(ranges)) if ranges[k] != ranges[0]]
    if changes:
        raise SpectrumError(f"{path}:{numbers[changes[0]]}: word_range changes from {ranges[0]} to "
                            f"{ranges[changes[0]]}: a record must hold words at one gain")

    # Leave out the flagged words at the start, and refuse one later
    flagged = next((k for k, ok in enumerate(flags) if ok), None)
    if flagged is None:
        raise SpectrumError(f"{path}: every word is flagged (word_ok = 0)")
    late = [k for k in range(flagged, len(flags)) if not flags[k]]
    if late:
        raise SpectrumError(f"{path}:{numbers[late[0]]}: a flagged word (word_ok = 0) after the start; "
                            f"the record holds a reset, a gain change or a rate change")
    densities = np.array(words[flagged:], dtype=float) / cube
    return densities, flagged, 4 if ranges[0] else 1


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


def band_bins(n, fs, band, unit="bits"):
    """Last bin inside the band, checked to leave room for DC and a tone."""
    last = int(math.floor(band * n / fs))
    if last >= n // 2:
        raise SpectrumError(f"band {band:g} Hz reaches fs/2 = {fs / 2:g} Hz")
    least = 4 * LOBE + 2
    if last < least:
        need = int(math.ceil(least * fs / band))
        raise SpectrumError(f"{n} {unit} put {last} bins in a {band:g} Hz band at {fs:g} Hz; "
                            f"a tone apart from DC needs {least}, so at least {need} {unit}")
    return last


def measure(x, fs=FS, band=BAND, unit="bits"):
    """Figures of one record x of +-1 (or any real samples, full scale +-1)."""
    x = np.asarray(x, dtype=float)
    n = len(x)

    # Refuse a record with no tone, such as one of all ones
    if n and np.ptp(x) == 0.0:
        raise SpectrumError(f"every sample is {x[0]:+g}: a constant record holds no tone")
    last = band_bins(n, fs, band, unit)
    power = power_per_bin(x)

    # Find the fundamental away from DC
    search = power[LOBE + 1:last + 1]
    peak = LOBE + 1 + int(np.argmax(search))
    if peak - LOBE <= LOBE:
        raise SpectrumError(f"the largest in-band tone, at {peak * fs / n:g} Hz, lies within the "
                            f"lobe of DC; record more {unit}")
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
                    "with 1 as +1), or of the decimator's words with --words. With --rise, the rise "
                    "of the in-band noise floor of OTHER over CLEAN.")
    ap.add_argument("file", nargs="?", help="bitstream file")
    ap.add_argument("--words", metavar="FILE",
                    help="word record, one 'word word_range word_ok' a line; density = word / R^3")
    ap.add_argument("--decimation", type=int, choices=DECIMATIONS,
                    help=f"R of the words (default {DECIMATION}); the words come at the bit rate over R")
    ap.add_argument("--rise", nargs=2, metavar=("CLEAN", "OTHER"),
                    help="two bitstream files; prints ripple_rise_db, OTHER's floor over CLEAN's")
    ap.add_argument("--fs", type=float, default=FS, help=f"bit rate in Hz (default {FS:g})")
    ap.add_argument("--band", type=float, default=BAND, help=f"signal band in Hz (default {BAND:g})")
    args = ap.parse_args(argv)

    # Check the arguments
    if sum(given is not None for given in (args.file, args.words, args.rise)) != 1:
        say("give either one FILE, --words FILE or --rise CLEAN OTHER")
        return 2
    if args.decimation is not None and args.words is None:
        say("--decimation goes with --words")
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

        # Measure the words at their own rate
        if args.words is not None:
            decimation = args.decimation or DECIMATION
            rate = args.fs / decimation
            densities, flagged, gain = read_words(args.words, decimation)
            say(f"{args.words}: {len(densities)} words at gain {gain} after {flagged} flagged, "
                f"R = {decimation}, band {args.band:g} Hz at {rate:g} S/s")
            figures = measure(densities, rate, args.band, "words")
            say(f"fundamental at {figures['signal_hz']:.2f} Hz")
            print_figures({**figures, "flagged_words": flagged, "gain": gain})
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
