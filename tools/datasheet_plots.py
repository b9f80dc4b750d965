#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import spectrum

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)
DPI = 100


def say(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"{path}: {Path(path).stat().st_size // 1024} kB")


def plot_spectrum(bits_path, corner, sndr_db, out):
    """PSD of the model's bitstream, dBFS per bin, with the signal band marked."""
    x = np.asarray(spectrum.read_bits(str(bits_path)), dtype=float)
    n = len(x)
    w = spectrum.window(n)
    power = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    # Full scale: a sine of amplitude 1 gives 0 dBFS in its bins
    power /= (np.sum(w) / 2) ** 2
    f = np.arange(len(power)) * spectrum.FS / n
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(f[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5, color="tab:blue")
    axis.axvline(spectrum.BAND, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlim(f[1], spectrum.FS / 2)
    axis.set_ylim(-200, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"Model, {corner}: -6 dBFS, gain one, {n} bits, SNDR {sndr_db:.1f} dB")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, out)


def plot_density_error(records_csv, out):
    rows = [r for r in csv.DictReader(open(records_csv)) if r["kind"] == "linearity"]
    if not rows:
        raise SystemExit(f"plots: {records_csv} holds no linearity rows")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for gain, marker in (("1", "o"), ("4", "s")):
            points = [(float(r["x_mv"]), float(r["error"])) for r in rows
                      if r["corner"] == corner and r["gain"] == gain]
            if points:
                points.sort()
                axis.plot(*zip(*points), marker=marker, markersize=3, linewidth=0.8,
                          label=f"{corner}, gain {gain}")
    axis.axhline(0.01, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(-0.01, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("X (mV), Y = 450 mV - X")
    axis.set_ylabel("density - g(X - Y)/(X + Y)")
    axis.set_title("Model: density error against input")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out)


def plot_loop_gain(folder, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        path = Path(folder) / f"loopgain_{corner}.txt"
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 4:
            raise SystemExit(f"plots: {path} is not a wrdata file of tm and tph")
        magnitude.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), linewidth=0.9, label=corner)
        phase.semilogx(data[:, 0], data[:, 3], linewidth=0.9, label=corner)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("OTA1 differential loop gain in its integrator, ota1 extracted")
    magnitude.legend(fontsize=7)
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from `make datasheet`'s runs")
    parser.add_argument("--model", required=True, help="the model bench's folder, one subfolder a corner")
    parser.add_argument("--records", required=True, help="tools/model_records.py's CSV")
    parser.add_argument("--loop", required=True, help="folder of loopgain_CORNER.txt")
    parser.add_argument("--out", default="docs")
    args = parser.parse_args(argv)

    # Find the worst corner of the model's SNDR
    sndr = {}
    for corner in CORNERS:
        bits = Path(args.model) / corner / "bits_clean.txt"
        sndr[corner] = spectrum.measure(spectrum.read_bits(str(bits)))["sndr_db"]
        say(f"{corner}: SNDR {sndr[corner]:.2f} dB")
    worst = min(sndr, key=sndr.get)

    out = Path(args.out)
    plot_spectrum(Path(args.model) / worst / "bits_clean.txt", worst, sndr[worst],
                  out / "datasheet_spectrum.png")
    plot_density_error(args.records, out / "datasheet_density_error.png")
    plot_loop_gain(args.loop, out / "datasheet_ota1_loop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
