#!/usr/bin/env python3
"""Long records on the model"""

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spectrum
from model_bench import SWING_LEVELS_MV as SWINGS_MV

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE_MV = 450.0
# density row of the transistor benches, used as the bar of the linearity records
DENSITY_BAR = 0.01
GAIN4_DBFS = -6 - 20 * math.log10(4)          # -6 dBFS of gain four's full scale, on gain one's
SNDR_ROW_DB = 84.0
# words at 10 kS/s, the 1 kHz band's rate
DECIMATION = 125
# the model's first bit is taken at 4.375 us, one a period after it
FIRST_BIT_US = 4.375
PERIOD_US = 0.8
# automatic range: X - Y swept to 4/3 of gain four's full scale (X + Y = 450 mV) and back
BEYOND_MV = 150.0
RAMP_US = 20000.0
HOLD_US = 2400.0
# after the rise from reset at every dwell (at most 4 frames)
RAMP_START = 400
PHASES = range(0, 64, 8)
# a ramp record's gain changes: the rise after reset, the drop on the way out, the rise on the way back
RAMP_CHANGES = ["four", "one", "four"]


def say(message):
    print(f"records: {message}", file=sys.stderr, flush=True)


def child_cpu():
    """CPU seconds, user and system, of every model run waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


EDGE = re.compile(r"^e = ([0-9.eE+-]+)\s*$", re.MULTILINE)
GAIN = re.compile(r"^model_run: gain (four|one) at period (\d+)$", re.MULTILINE)
STEP = re.compile(r"^model_run: X and Y start to change at period (\d+)$", re.MULTILINE)
BACK = re.compile(r"^model_run: X and Y start back at period (\d+)$", re.MULTILINE)
PEAKS = re.compile(r"\|v1\| up to ([0-9.eE+-]+) V and \|v2\| up to ([0-9.eE+-]+) V after them")
# terms that the budget removes one at a time: name, then the parameters set and to what
# ("e_edge" means the corner's own e_edge, which leaves no chop charge that follows the current)
BUDGET = [
    ("resistor thermal noise", {"temp": "1e-3"}),
    ("OTA1 thermal noise", {"vn1": "0"}),
    ("OTA1 unchopped 1/f noise", {"vf1_100": "0"}),
    ("chop charge that follows the current", {"e_chop": "e_edge"}),
    ("chop charge per toggle at fixed v1", {"q_toggle_pos": "0", "q_toggle_neg": "0"}),
    ("OTA gains falling with swing", {**{f"a1_v{v}": "a1" for v in SWINGS_MV}, **{f"a2_v{v}": "a2" for v in SWINGS_MV}}),
]


def run_model(binary, params, bits, periods, args, seed=1, output=False):
    """Run the model; return the peaks of |v1| and |v2| after the first 1024 periods, or with
    output its printed lines."""
    command = [str(binary), f"+params={params}", f"+bits={bits}", f"+periods={periods}",
               f"+seed={seed}", *args]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout[-1000:]}")
    if output:
        return result.stdout
    match = PEAKS.search(result.stdout)
    if not match:
        raise RuntimeError(f"{' '.join(command)}: no line with the peaks of v1 and v2")
    return float(match.group(1)), float(match.group(2))


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2:
            values[fields[0]] = fields[1]
    return values


def with_terms(params, changes, out):
    """Write a copy of a parameter file with some parameters changed."""
    values = read_params(params)
    lines = []
    for line in Path(params).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] in changes:
            value = changes[fields[0]]
            line = f"{fields[0]} {values[value] if value in values else value}  # changed by model_records.py"
        lines.append(line)
    missing = set(changes) - set(values)
    if missing:
        raise RuntimeError(f"{params}: no {', '.join(sorted(missing))}")
    Path(out).write_text("\n".join(lines) + "\n")


def mean_density(path, settle):
    """Mean of the bits after the first settle, read by spectrum.py's checked reader."""
    window = spectrum.read_bits(str(path))[settle:]
    if not len(window):
        raise RuntimeError(f"{path}: no bits after {settle}")
    return float(window.mean())


def linearity_points():
    """(gain, X, Y) over X = 50 .. 400 mV with X + Y = 450 mV; gain four only within range."""
    points = []
    for step in range(15):
        x = 50 + 25 * step
        y = FULL_SCALE_MV - x
        points.append((1, x, y))
        if 4 * abs(x - y) / (x + y) <= 0.9:
            points.append((4, x, y))
    for x in (210, 215, 220, 230, 235, 240):
        points.append((4, x, FULL_SCALE_MV - x))
    return sorted(set(points))


def linearity(binary, corners, work, periods, jobs):
    tasks = []
    for corner, params in corners.items():
        for gain, x, y in linearity_points():
            tasks.append((corner, params, gain, x, y))

    def one(task):
        corner, params, gain, x, y = task
        bits = work / f"lin_{corner}_g{gain}_{x}.txt"
        run_model(binary, params, bits, periods, [f"+gain={gain}", f"+x_mv={x}", f"+y_mv={y}"])
        measured = mean_density(bits, 256)
        ideal = gain * (x - y) / (x + y)
        return corner, gain, x, y, ideal, measured

    say(f"linearity: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks))


def sndr_levels(binary, corners, work, periods, jobs):
    levels = [-80, -60, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1]
    tasks = [(corner, params, level) for corner, params in corners.items() for level in levels]

    def one(task):
        corner, params, level = task
        bits = work / f"sndr_{corner}_{-level}.txt"
        words = work / f"sndr_{corner}_{-level}_words.txt"
        run_model(binary, params, bits, periods,
                  ["+gain=1", f"+sine_dbfs={level}", "+sine_hz=353.1", "+rate=0", f"+words={words}"])
        figures = spectrum.measure(spectrum.read_bits(str(bits)))
        densities, _, _ = spectrum.read_words(str(words), DECIMATION)
        decimated = spectrum.measure(densities, spectrum.FS / DECIMATION, spectrum.BAND, "words")
        return corner, level, figures["sndr_db"], decimated["sndr_db"]

    say(f"SNDR against level: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks))


def two_tap(binary, corners, work, periods, jobs):
    """One tap against two taps at each corner: SNDR, ripple rise and the integrators' peaks."""
    sine = ["+gain=1", "+sine_hz=353.1"]
    tasks = []
    for corner, params in corners.items():
        for taps in (0, 1):
            for level in (-6, -1):
                for ripple in ((0, 10) if level == -6 else (0,)):
                    tasks.append((corner, params, taps, level, ripple))

    def one(task):
        corner, params, taps, level, ripple = task
        bits = work / f"taps_{corner}_{taps}_{-level}_{ripple}.txt"
        peaks = run_model(binary, params, bits, periods,
                          sine + [f"+sine_dbfs={level}", f"+twotap={taps}", f"+ripple_mv={ripple}"])
        return task[0], taps, level, ripple, bits, peaks

    say(f"two-tap: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(one, tasks))
    rows = []
    for corner, taps, level, ripple, bits, peaks in runs:
        if ripple:
            continue
        clean = spectrum.measure(spectrum.read_bits(str(bits)))
        rise = None
        if level == -6:
            (noisy,) = [r[4] for r in runs if r[:4] == (corner, taps, level, 10)]
            rise = spectrum.measure(spectrum.read_bits(str(noisy)))["noise_dbfs"] - clean["noise_dbfs"]
        rows.append((corner, taps, level, clean["sndr_db"], rise, peaks))
    return rows


def budget(binary, corners, work, periods, jobs):
    """SNDR at -6 dBFS with each error term removed in turn, at each corner."""
    tasks = [(corner, params, "nothing", {}) for corner, params in corners.items()]
    tasks += [(corner, params, name, changes) for corner, params in corners.items()
              for name, changes in BUDGET]

    def one(task):
        corner, params, name, changes = task
        tag = f"{corner}_{BUDGET.index((name, changes)) if changes else 'all'}"
        edited = work / f"budget_{tag}.params"
        with_terms(params, changes, edited)
        bits = work / f"budget_{tag}.txt"
        run_model(binary, edited, bits, periods, ["+gain=1", "+sine_dbfs=-6", "+sine_hz=353.1"])
        return corner, name, spectrum.measure(spectrum.read_bits(str(bits)))["sndr_db"]

    say(f"budget: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks))


def period_us(period):
    """Time of a period's middle, so that a change there is first seen by the next period's bit."""
    return FIRST_BIT_US + PERIOD_US * (period - 1.5)


def expected_words(changes, periods):
    """Each word's gain and flag from the gain changes: word k ends with bit k R, takes the gain
    in force then, and is flagged when it is one of the first three or ends within 3 R bits of a
    change."""
    rows = []
    for k in range(1, periods // DECIMATION + 1):
        last = k * DECIMATION
        gain = 0
        for direction, period in changes:
            if period <= last:
                gain = int(direction == "four")
        flagged = k <= 3 or any(0 <= last - period < 3 * DECIMATION for _, period in changes)
        rows.append((gain, int(not flagged)))
    return rows


def run_auto(binary, params, work, name, periods, args):
    """One run with automatic range: its gain changes, the periods that first see the step and
    the way back, and its flagged words checked against the changes."""
    bits = work / f"{name}.txt"
    words = work / f"{name}_words.txt"
    stdout = run_model(binary, params, bits, periods, ["+auto=1", "+rate=0", f"+words={words}", *args],
                       output=True)
    changes = [(direction, int(period)) for direction, period in GAIN.findall(stdout)]
    step = STEP.search(stdout)
    back = BACK.search(stdout)
    rows = []
    for number, line in enumerate(words.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise RuntimeError(f"{words}:{number}: not 'word word_range word_ok'")
        rows.append((int(fields[1]), int(fields[2])))
    flagged = sum(1 for _, ok in rows if not ok)
    as_asked = rows == expected_words(changes, periods)
    return {"changes": changes, "step": int(step.group(1)) if step else None,
            "back": int(back.group(1)) if back else None, "flagged": flagged, "as_asked": as_asked}


def ratio_at(period, start, back, sign):
    """(X - Y)/(X + Y) of a ramp record at a period."""
    t = period_us(period + 0.5)
    part = min(max((t - start) / RAMP_US, 0.0), 1.0)
    if t >= back:
        part = max(1.0 - (t - back) / RAMP_US, 0.0)
    return sign * part * BEYOND_MV / FULL_SCALE_MV


def autorange_ramps(binary, corners, work, jobs):
    """X - Y from 0 to 4/3 of gain four's full scale, both signs, and back, slowly."""
    start = period_us(RAMP_START)
    back = start + RAMP_US + HOLD_US
    periods = int((back + RAMP_US + HOLD_US - FIRST_BIT_US) / PERIOD_US)
    tasks = [(corner, params, sign, dwell) for corner, params in corners.items()
             for sign in (1, -1) for dwell in (1, 4)]

    def one(task):
        corner, params, sign, dwell = task
        half = FULL_SCALE_MV / 2
        x_end, y_end = half + sign * BEYOND_MV / 2, half - sign * BEYOND_MV / 2
        found = run_auto(binary, params, work, f"ramp_{corner}_{'p' if sign > 0 else 'n'}_{dwell}", periods,
                         [f"+dwell={dwell}", f"+x_mv={half}", f"+y_mv={half}", f"+change_us={start:.4f}",
                          f"+x_end_mv={x_end}", f"+y_end_mv={y_end}", f"+ramp_us={RAMP_US:g}",
                          f"+return_us={back:.4f}"])
        ratios = [ratio_at(period, start, back, sign) for _, period in found["changes"]]
        return corner, sign, dwell, found, ratios

    say(f"automatic range, ramps: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks)), periods


def autorange_steps(binary, corners, work, jobs):
    """Steps between 4/15 and 4/3 of gain four's full scale at each phase of a 64-bit frame.

    Up: from reset at 4/15 the gain rises at period 65, and the step to 4/3 comes k periods into
    the third frame after it. Down: from reset at 4/3 (gain one, frames from bit 1), the step to
    4/15 comes k periods into the fourth frame."""
    periods = 600
    tasks = [(corner, params, direction, sign, k) for corner, params in corners.items()
             for direction in ("up", "down") for sign in (1, -1) for k in PHASES]

    def one(task):
        corner, params, direction, sign, k = task
        low = (FULL_SCALE_MV / 2 + sign * 15, FULL_SCALE_MV / 2 - sign * 15)
        high = (FULL_SCALE_MV / 2 + sign * 75, FULL_SCALE_MV / 2 - sign * 75)
        start, end = (low, high) if direction == "up" else (high, low)
        step = 65 + 128 + k if direction == "up" else 1 + 192 + k
        found = run_auto(binary, params, work, f"step_{corner}_{direction}_{'p' if sign > 0 else 'n'}_{k}",
                         periods, ["+dwell=1", f"+x_mv={start[0]}", f"+y_mv={start[1]}",
                                   f"+change_us={period_us(step):.4f}", f"+x_end_mv={end[0]}",
                                   f"+y_end_mv={end[1]}"])
        if found["step"] != step:
            raise RuntimeError(f"{corner} {direction} {k}: the step came at period {found['step']}, not {step}")
        return corner, direction, sign, k, found

    say(f"automatic range, steps: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks))


def worst_edge(samples, count):
    """The mismatch sample with the largest |e| in fbsw_edge_sample's run folders: (name, e, samples)."""
    found = []
    for log in sorted(Path(samples).glob("*sample_*/run.log")):
        match = EDGE.search(log.read_text())
        if not match:
            raise RuntimeError(f"{log}: no line e = ...")
        found.append((log.parent.name, float(match.group(1))))
    if len(found) != count:
        raise RuntimeError(f"{samples}: {len(found)} samples' run.log, {count} expected")
    say(f"edge charge: {len(found)} samples, e from {min(e for _, e in found):.3g} to {max(e for _, e in found):.3g}")
    name, e = max(found, key=lambda item: abs(item[1]))
    return name, e, len(found)


def edge_mismatch(binary, corners, work, periods, jobs, worst):
    """SNDR at -6 dBFS with the worst sample's e in place of each corner's own e_edge."""
    _, e_worst, _ = worst

    def one(item):
        corner, params = item
        values = read_params(params)
        # Move e_chop with e_edge, so the chop charge that follows the current stays the corner's
        shift = e_worst - float(values["e_edge"])
        changes = {"e_edge": f"{e_worst:.6e}", "e_chop": f"{float(values['e_chop']) + shift:.6e}"}
        edited = work / f"edge_{corner}.params"
        with_terms(params, changes, edited)
        bits = work / f"edge_{corner}.txt"
        run_model(binary, edited, bits, periods, ["+gain=1", "+sine_dbfs=-6", "+sine_hz=353.1"])
        return corner, float(values["e_edge"]), spectrum.measure(spectrum.read_bits(str(bits)))["sndr_db"]

    say(f"edge charge: {len(corners)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, corners.items()))


def gain_four(binary, corners, work, periods, jobs):
    """SNDR at gain four, with a sine at -6 dBFS of gain four's own full scale."""

    def one(item):
        corner, params = item
        bits = work / f"gain4_{corner}.txt"
        run_model(binary, params, bits, periods, ["+gain=4", f"+sine_dbfs={GAIN4_DBFS:.4f}", "+sine_hz=353.1"])
        return corner, spectrum.measure(spectrum.read_bits(str(bits)))["sndr_db"]

    say(f"gain four: {len(corners)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, corners.items()))


def noise_uv(sine_dbfs, sndr_db):
    """In-band noise and distortion referred to X - Y, uV rms: the sine's X - Y over its SNDR."""
    amplitude = FULL_SCALE_MV * 1e-3 * 10 ** (sine_dbfs / 20)
    return amplitude / math.sqrt(2) * 10 ** (-sndr_db / 20) * 1e6


def seed_spread(binary, corners, work, periods, jobs):
    """SNDR at -6 dBFS over the noise seeds 1 to 6, at each corner."""
    tasks = [(corner, params, seed) for corner, params in corners.items() for seed in range(1, 7)]

    def one(task):
        corner, params, seed = task
        bits = work / f"seed_{corner}_{seed}.txt"
        run_model(binary, params, bits, periods, ["+gain=1", "+sine_dbfs=-6", "+sine_hz=353.1"], seed)
        return corner, seed, spectrum.measure(spectrum.read_bits(str(bits)))["sndr_db"]

    say(f"seeds: {len(tasks)} records of {periods} periods")
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks))


def step_delays(steps, corner, direction, sign):
    """Periods from the step to the gain change at each phase, and whether every record held
    exactly the changes that it asks for, with its words flagged as they ask."""
    delays, held = [], True
    for c, d, s, k, found in sorted(steps, key=lambda item: item[3]):
        if (c, d, s) != (corner, direction, sign):
            continue
        asked = ["four", "one"] if direction == "up" else ["four"]
        held = held and [g for g, _ in found["changes"]] == asked and found["as_asked"]
        delays.append(found["changes"][-1][1] - found["step"] if found["changes"] else None)
    return delays, held


def write_tables(out, table, run, lin, sndr, four, taps, terms, seeds, edge, worst, ramps, steps, corners,
                 periods_lin, periods_sndr, periods_ramp):
    with open(table, "w", newline="") as fh:
        writer = csv.writer(fh)
        writer.writerow(["kind", "corner", "gain", "x_mv", "y_mv", "ideal", "density", "error", "level_dbfs", "sndr_db"])
        for corner, gain, x, y, ideal, measured in lin:
            writer.writerow(["linearity", corner, gain, x, y, f"{ideal:.6f}", f"{measured:.6f}",
                             f"{measured - ideal:.6f}", "", ""])
        for corner, level, value, _ in sndr:
            writer.writerow(["sndr", corner, 1, "", "", "", "", "", level, f"{value:.2f}"])
        for corner, level, _, value in sndr:
            writer.writerow(["decim_sndr", corner, 1, "", "", "", "", "", level, f"{value:.2f}"])

    lines = ["# Long records on the model", "",
             f"Generated by {run} (tools/model_records.py) from the real-number model with each",
             "corner's parameters from the model bench's own block simulations (ota1 extracted). These runs",
             "are outside CI. Parameter files:", ""]
    for corner, params in corners.items():
        lines.append(f"- {corner}: {params}")
    lines += ["", f"## Density against input ({periods_lin} periods a point, 256 left out)", "",
              f"The error is the density minus g(X - Y)/(X + Y); a point misses where it exceeds "
              f"{DENSITY_BAR}, the transistor benches' bar.", "",
              "| corner | gain | X (mV) | Y (mV) | ideal | density | error | met |", "|---|---|---|---|---|---|---|---|"]
    for corner, gain, x, y, ideal, measured in lin:
        error = measured - ideal
        lines.append(f"| {corner} | {gain} | {x} | {y} | {ideal:.5f} | {measured:.5f} | {error:+.5f} | "
                     f"{'met' if abs(error) <= DENSITY_BAR else 'missed'} |")
    lines += ["", f"## SNDR against level (gain one, 1 kHz band, {periods_sndr} periods a record)", "",
              "The bits' SNDR is read from the bitstream at 1.25 MHz. The words' SNDR is read from the same",
              f"run's sinc3 words at R = {DECIMATION} (10 kS/s, density = word / R^3), the three flagged words",
              "after the reset left out. The last column is the bits' in-band noise and distortion referred",
              "to X - Y (X + Y = 450 mV): the sine's rms X - Y divided by its SNDR.", "",
              "| corner | level (dBFS) | SNDR of the bits (dB) | SNDR of the words (dB) | noise referred to X - Y (uV rms) |",
              "|---|---|---|---|---|"]
    for corner, level, value, decimated in sndr:
        lines.append(f"| {corner} | {level} | {value:.1f} | {decimated:.1f} | {noise_uv(level, value):.2f} |")
    lines += ["", f"## Gain four ({periods_sndr} periods a record)", "",
              f"A sine at -6 dBFS of gain four's full scale ({GAIN4_DBFS:.2f} dBFS of gain one's), X + Y = 450 mV.", "",
              "| corner | SNDR (dB) | noise referred to X - Y (uV rms) |", "|---|---|---|"]
    for corner, value in four:
        lines.append(f"| {corner} | {value:.1f} | {noise_uv(GAIN4_DBFS, value):.2f} |")
    lines += ["", f"## Two-tap feedback ({periods_sndr} periods a record)", "",
              "One tap is the circuit as built; two taps feed half of each feedback unit from the bit",
              "four periods earlier, with the direct path into the second integrator (model/loop.sv,",
              "+twotap=1). The ripple rise is the in-band floor with the 10 mV ripple on X over the",
              "floor without it; the peaks are of the differential integrator outputs after the first",
              "1024 periods. Each OTA's gain falls with its swing as in the table below.", "",
              "| corner | taps | level (dBFS) | SNDR (dB) | ripple rise (dB) | peak v1 (V) | peak v2 (V) |",
              "|---|---|---|---|---|---|---|"]
    for corner, count, level, value, rise, (v1, v2) in taps:
        rise_text = f"{rise:.1f}" if rise is not None else ""
        lines.append(f"| {corner} | {count + 1} | {level} | {value:.1f} | {rise_text} | {v1:.2f} | {v2:.2f} |")
    lines += ["", "## OTA gains against swing", "",
              "DC gain in dB at each differential output swing, from the model bench's ota1_swing and",
              "ota2_swing runs in each parameter file. 0 dB marks a swing that the bench could not hold,",
              "which the model takes as saturated.", "",
              "| corner | OTA | 0 V | " + " | ".join(f"{v / 1000:g} V" for v in SWINGS_MV) + " |",
              "|---|---|---|" + "---|" * len(SWINGS_MV)]
    for corner, params in corners.items():
        values = read_params(params)
        for ota in ("a1", "a2"):
            gains = [float(values[ota])] + [float(values[f"{ota}_v{v}"]) for v in SWINGS_MV]
            lines.append(f"| {corner} | {'OTA1' if ota == 'a1' else 'OTA2'} | "
                         + " | ".join(f"{20 * math.log10(g):.1f}" for g in gains) + " |")
    lines += ["", f"## Budget at -6 dBFS ({periods_sndr} periods a record)", "",
              "SNDR at gain one with one term of the parameter file removed at a time (one tap).", "",
              "| corner | term removed | SNDR (dB) |", "|---|---|---|"]
    for corner, name, value in terms:
        lines.append(f"| {corner} | {name} | {value:.1f} |")
    sample, e_worst, samples_run = worst
    lines += ["", f"## Edge charge of the worst mismatch sample (-6 dBFS, gain one, {periods_sndr} periods a record)", "",
              f"The mismatch samples of fbsw_edge run at typical only (fbsw_edge_sample, {samples_run} samples at tt).",
              f"The sample with the largest |e| ({sample}, e = {e_worst:.3e}) stands in for every corner:",
              "its e replaces each corner's e_edge, and e_chop moves with it, so the chop charge that",
              "follows the current stays the corner's own. Chop toggles in the loop and the part of e",
              "that ota1's input offset brings flips with it, so this is the loop with that part unchopped.", "",
              "| corner | e_edge of the corner | SNDR (dB) | e of the worst sample | SNDR (dB) |", "|---|---|---|---|---|"]
    nominal = {corner: value for corner, name, value in terms if name == "nothing"}
    for corner, e_own, value in edge:
        lines.append(f"| {corner} | {e_own:.2e} | {nominal[corner]:.1f} | {e_worst:.2e} | {value:.1f} |")
    lines += ["", f"## Spread over the noise seeds (-6 dBFS, gain one, {periods_sndr} periods a record)", "",
              "The model bench and the tables above use seed 1.", "",
              "| corner | seed 1 | 2 | 3 | 4 | 5 | 6 | lowest | highest |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        values = [value for c, _, value in sorted(seeds) if c == corner]
        lines.append(f"| {corner} | " + " | ".join(f"{v:.1f}" for v in values)
                     + f" | {min(values):.1f} | {max(values):.1f} |")
    lines += ["", f"## Automatic range on slow ramps ({periods_ramp} periods a record)", "",
              "X + Y = 450 mV. From reset at X = Y the gain rises after the dwell's quiet frames. From",
              f"period {RAMP_START} ({period_us(RAMP_START) / 1000:.3f} ms), X - Y ramps over {RAMP_US / 1000:g} ms "
              f"to {BEYOND_MV:g} mV of either sign",
              f"(4/3 of gain four's full scale), holds for {HOLD_US / 1000:g} ms and ramps back to 0 over "
              f"{RAMP_US / 1000:g} ms.",
              "Each gain change is given by its period (the period that takes the N-th bit) and the ratio",
              "(X - Y)/(X + Y) there. The gain drops when the sliding sum of 64 bits reaches |w| >= 56 at",
              "gain four (ratio 0.219 on the mean) and rises after frames with |w| <= 9 at gain one (ratio",
              "0.14), each crossing moved a little by the bits' own quantisation. One change is expected at",
              "each threshold crossing: the rise after reset, the drop on the way out and the rise on the",
              "way back. The last column says whether every word's word_range and word_ok follow the",
              "changes (the gain at the word's last bit, and three words flagged after the reset and after",
              "each change).", "",
              "| corner | sign of X - Y | dwell (frames) | gain changes (period: gain at ratio) | one a crossing | words flagged | flags and gains as the changes ask |",
              "|---|---|---|---|---|---|---|"]
    for corner, sign, dwell, found, ratios in ramps:
        listed = "; ".join(f"{period}: {gain} at {ratio + 0.0:+.4f}" for (gain, period), ratio in zip(found["changes"], ratios))
        single = [gain for gain, _ in found["changes"]] == RAMP_CHANGES
        lines.append(f"| {corner} | {'+' if sign > 0 else '-'} | {dwell} | {listed} | {'yes' if single else 'no'} | "
                     f"{found['flagged']} | {'yes' if found['as_asked'] else 'no'} |")
    lines += ["", "## Automatic range after steps at each phase of a frame (dwell 1)", "",
              "X + Y = 450 mV, steps between 4/15 and 4/3 of gain four's full scale (X - Y = 30 and 150 mV, both",
              "signs). To 4/3: from reset at 4/15 the gain rises at period 65, and the step is first seen at",
              "period 193 + k, k periods into the third 64-period frame counted from the rise. At gain four",
              "the sliding sum decides, so the phase should not matter.",
              "Back to 4/15: from reset at 4/3 the gain stays one with frames from the first bit, and the step",
              "is first seen k periods into the fourth frame; the gain rises at the end of the first quiet frame.",
              "Each row gives the periods from the step to the gain change at k = "
              + ", ".join(str(k) for k in PHASES) + ".", "",
              "| corner | step | sign of X - Y | periods to the change | changes and words as asked |", "|---|---|---|---|---|"]
    for corner in corners:
        for direction in ("up", "down"):
            for sign in (1, -1):
                delays, held = step_delays(steps, corner, direction, sign)
                lines.append(f"| {corner} | {'to 4/3' if direction == 'up' else 'to 4/15'} | {'+' if sign > 0 else '-'} | "
                             + ", ".join("none" if d is None else str(d) for d in delays)
                             + f" | {'yes' if held else 'no'} |")
    out.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="density against input and SNDR against level on the model")
    parser.add_argument("--binary", default=str(ROOT / "build" / "model" / "model_run"))
    parser.add_argument("--params", nargs="+", required=True, help="CORNER=FILE for each corner")
    parser.add_argument("--edge-samples", required=True,
                        help="fbsw_edge_sample's run folders from signoff sim with --samples (spec/fbsw_edge_sample)")
    parser.add_argument("--edge-count", type=int, default=20, help="samples that must each have printed e")
    parser.add_argument("--work", default=str(ROOT / "build" / "records"))
    parser.add_argument("--out", default=str(ROOT / "docs" / "model-records.md"))
    parser.add_argument("--periods-lin", type=int, default=2 ** 14)
    parser.add_argument("--periods-sndr", type=int, default=2 ** 17)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run", default="tools/model_records.py", help="the command and commit, for the records' header")
    args = parser.parse_args(argv)

    corners = {}
    for item in args.params:
        corner, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            print(f"records: no parameter file in {item!r}", file=sys.stderr)
            return 2
        corners[corner] = path
    if not Path(args.binary).is_file():
        print(f"records: {args.binary} not built (make model)", file=sys.stderr)
        return 2
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    worst = worst_edge(args.edge_samples, args.edge_count)

    # Run both sweeps, then write the tables
    lin = linearity(args.binary, corners, work, args.periods_lin, args.jobs)
    cpu = child_cpu()
    sndr = sndr_levels(args.binary, corners, work, args.periods_sndr, args.jobs)
    say(f"SNDR against level, bits and words: {child_cpu() - cpu:.1f} CPU-s")
    four = gain_four(args.binary, corners, work, args.periods_sndr, args.jobs)
    taps = two_tap(args.binary, corners, work, args.periods_sndr, args.jobs)
    terms = budget(args.binary, corners, work, args.periods_sndr, args.jobs)
    seeds = seed_spread(args.binary, corners, work, args.periods_sndr, args.jobs)
    edge = edge_mismatch(args.binary, corners, work, args.periods_sndr, args.jobs, worst)
    cpu = child_cpu()
    ramps, periods_ramp = autorange_ramps(args.binary, corners, work, args.jobs)
    steps = autorange_steps(args.binary, corners, work, args.jobs)
    say(f"automatic range: {child_cpu() - cpu:.1f} CPU-s")
    write_tables(Path(args.out), work / "model-records.csv", args.run, lin, sndr, four, taps, terms, seeds, edge,
                 worst, ramps, steps, corners, args.periods_lin, args.periods_sndr, periods_ramp)
    missed = sum(1 for _, _, _, _, ideal, measured in lin if abs(measured - ideal) > DENSITY_BAR)
    say(f"{len(lin)} linearity points, {missed} over {DENSITY_BAR}; tables in {args.out}")

    # Name every automatic range record that did not change as it asks
    odd = [f"ramp {c} sign {s:+d} dwell {d}" for c, s, d, found, _ in ramps
           if [g for g, _ in found["changes"]] != RAMP_CHANGES or not found["as_asked"]]
    odd += [f"step {c} {d} sign {s:+d} at phase {k}" for c, d, s, k, found in steps
            if [g for g, _ in found["changes"]] != (["four", "one"] if d == "up" else ["four"]) or not found["as_asked"]]
    say(f"automatic range: {len(ramps)} ramps and {len(steps)} steps, {len(odd)} not as asked"
        + "".join(f"\n  {name}" for name in odd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
