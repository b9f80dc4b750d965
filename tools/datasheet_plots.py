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
ERROR_AXIS = 1e-3
DPI = 100


def say(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def stamp(figure, run):
    """Name the run that made the plot in its lower right corner."""
    figure.text(0.995, 0.005, run, ha="right", va="bottom", fontsize=6, color="grey")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"{path}: {Path(path).stat().st_size // 1024} kB")


def plot_spectrum(bits_path, corner, sndr_db, run, out):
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
    stamp(figure, run)
    save(figure, out)


def plot_density_error(records_csv, run, out):
    rows = [r for r in csv.DictReader(open(records_csv)) if r["kind"] == "linearity"]
    if not rows:
        raise SystemExit(f"plots: {records_csv} holds no linearity rows")
    figure, axis = plt.subplots(figsize=SIZE)
    off_axis = 0
    for corner in CORNERS:
        for gain, marker in (("1", "o"), ("4", "s")):
            points = [(float(r["x_mv"]), float(r["error"])) for r in rows
                      if r["corner"] == corner and r["gain"] == gain]
            if not points:
                continue
            points.sort()
            x, error = (np.array(v) for v in zip(*points))

            # Pin a point beyond the axis to its edge, so that none is hidden
            off_axis += int(np.sum(np.abs(error) > ERROR_AXIS))
            shown = np.clip(error, -ERROR_AXIS, ERROR_AXIS)
            axis.plot(x, shown, marker=marker, markersize=3, linewidth=0.8,
                      label=f"{corner}, gain {gain}")
    axis.set_ylim(-ERROR_AXIS * 1.05, ERROR_AXIS * 1.05)
    axis.set_xlabel("X (mV), Y = 450 mV - X")
    axis.set_ylabel("density - g(X - Y)/(X + Y)")
    plural = "s" if off_axis > 1 else ""
    note = f", {off_axis} point{plural} pinned at the edge" if off_axis else ""
    axis.set_title(f"Model: density error against input (the bar is 0.01{note})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    stamp(figure, run)
    save(figure, out)
    if off_axis:
        say(f"{out}: {off_axis} points lie beyond +-{ERROR_AXIS:g} and are drawn at the edge")


def crossover(frequency, gain, phase_deg):
    """Frequency where |T| last falls through 1, and 180 degrees plus the phase there."""
    for k in range(len(gain) - 1, 0, -1):
        if gain[k - 1] >= 1 > gain[k]:
            x = np.log(gain[k - 1]) / (np.log(gain[k - 1]) - np.log(gain[k]))
            f = np.exp(np.log(frequency[k - 1]) + x * (np.log(frequency[k]) - np.log(frequency[k - 1])))
            return f, 180 + phase_deg[k - 1] + x * (phase_deg[k] - phase_deg[k - 1])
    raise SystemExit("plots: a loop-gain curve has no unity crossing")


def plot_loop_gain(folder, run, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        path = Path(folder) / f"loopgain_{corner}.txt"
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 4:
            raise SystemExit(f"plots: {path} is not a wrdata file of tm and tph")
        f_c, margin = crossover(data[:, 0], data[:, 1], data[:, 3])
        say(f"{corner}: crossover {f_c / 1e6:.2f} MHz, phase margin {margin:.1f} deg")

        # Draw the curves and mark the crossover on both
        label = f"{corner}: {f_c / 1e6:.1f} MHz, PM {margin:.1f} deg"
        line, = magnitude.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), linewidth=0.9, label=label)
        phase.semilogx(data[:, 0], data[:, 3], linewidth=0.9, color=line.get_color())
        magnitude.plot([f_c], [0], marker="o", markersize=4, color=line.get_color())
        phase.plot([f_c], [margin - 180], marker="o", markersize=4, color=line.get_color())
        phase.annotate(f"PM {margin:.0f}", (f_c, margin - 180), textcoords="offset points",
                       xytext=(4, 4), fontsize=7, color=line.get_color())
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("OTA1 differential loop gain in its integrator, ota1 extracted", fontsize=9)
    magnitude.legend(fontsize=7)
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.axhline(-180, color="grey", linewidth=0.6)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    stamp(figure, run)
    save(figure, out)


def sinc3_db(frequency, ratio):
    """Sinc3 magnitude in dB at the bit rate spectrum.FS and decimation ratio R."""
    x = np.pi * np.asarray(frequency, dtype=float) / spectrum.FS
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.where(x == 0, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    return 60 * np.log10(np.abs(gain) + 1e-30)


def plot_sinc3(run, out):
    """The decimator's response at both rates, from its transfer function."""
    f = np.linspace(1.0, 12e3, 24000)
    notes = {125: f"{sinc3_db(1e3, 125):.2f} dB at 1 kHz",
             625: f"{sinc3_db(900.0, 625):.1f} dB at 900 Hz"}
    figure, axis = plt.subplots(figsize=SIZE)
    for ratio, colour in ((125, "tab:blue"), (625, "tab:orange")):
        rate = spectrum.FS / ratio
        axis.plot(f, sinc3_db(f, ratio), color=colour, linewidth=0.9,
                  label=f"R = {ratio}, {rate / 1e3:g} kS/s: {notes[ratio]}")
    axis.axvline(spectrum.BAND, color="tab:red", linestyle="--", linewidth=0.8, label="1 kHz")
    axis.set_xlim(0, 12e3)
    axis.set_ylim(-120, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Sinc3 decimator, from its transfer function")
    axis.legend(fontsize=8, loc="lower left")
    axis.grid(True, linewidth=0.3)
    stamp(figure, run)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from `make datasheet`'s runs")
    parser.add_argument("--model", required=True, help="the model bench's folder, one subfolder a corner")
    parser.add_argument("--records", required=True, help="tools/model_records.py's CSV")
    parser.add_argument("--loop", required=True, help="folder of loopgain_CORNER.txt")
    parser.add_argument("--out", default="docs")
    parser.add_argument("--run", required=True, help="the run that made the data, printed on every plot")
    args = parser.parse_args(argv)

    # Find the worst corner of the model's SNDR
    sndr = {}
    for corner in CORNERS:
        bits = Path(args.model) / corner / "bits_clean.txt"
        sndr[corner] = spectrum.measure(spectrum.read_bits(str(bits)))["sndr_db"]
        say(f"{corner}: SNDR {sndr[corner]:.2f} dB")
    worst = min(sndr, key=sndr.get)

    out = Path(args.out)
    plot_spectrum(Path(args.model) / worst / "bits_clean.txt", worst, sndr[worst], args.run,
                  out / "datasheet_spectrum.png")
    plot_density_error(args.records, args.run, out / "datasheet_density_error.png")
    plot_loop_gain(args.loop, args.run, out / "datasheet_ota1_loop.png")
    plot_sinc3(args.run, out / "datasheet_sinc3.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
