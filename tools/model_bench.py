#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ("bias", "innet", "fbsw", "ota1", "cint1", "ota2", "rcint2", "comp")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# d_cosim's own delay in benches/inc/logic.spice, ahead of the output bridge's edge
COSIM_DELAY = 0.3e-9
# sensor source resistance per pin in the whole-circuit benches
SOURCE_RESISTANCE = 1e3
# differential output swings of the model's gain tables, millivolts (model/loop.sv's level table)
SWING_LEVELS_MV = (400, 700, 1000, 1200, 1400, 1600)
# nets of ota1 past all three choppers: a device on them keeps its 1/f noise
UNCHOPPED_NETS = {"sp", "sn", "ap", "an", "up", "un", "out1p", "out1n", "cmc", "ed", "et", "cms"}
CHOPPER_GATES = {"ph1", "ph2", "ph1b", "ph2b"}


class BenchError(Exception):
    """A block simulation gave no usable figure; the message says which and why."""


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def inline(path, seen=()):
    """Deck text with every .include replaced by its file, relative to the including file."""
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (path.parent / match.group(1)).resolve()
        # The leaf cells come from the sign-off netlist (ota1 extracted), never from build/cells
        if target.parent == (ROOT / "build" / "cells") and target.stem in CELLS:
            continue
        if not target.is_file():
            raise BenchError(f"{path}: included file {target} not found")
        lines.extend(inline(target, seen + (path,)))
    return lines


def compose(deck, header, netlist, before_endc=()):
    """A runnable deck: the bench's title, the corner's header and netlist, then the bench."""
    lines = inline(deck)
    body = lines[1:]
    if before_endc:
        ends = [k for k, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise BenchError(f"{deck}: expected one .endc, found {len(ends)}")
        body[ends[0]:ends[0]] = list(before_endc)
    return "\n".join([lines[0], header.read_text(), f".include {netlist}", *body, ""])


def child_cpu():
    """CPU seconds, user and system, of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CPU and wall seconds of the decks run so far, for the characterisation's total
SPENT = {"cpu": 0.0, "wall": 0.0}


def run_deck(name, deck, work, header, netlist, before_endc=()):
    """Run one deck in its own folder; return the figures that its print lines gave."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, before_endc))
    start, cpu = time.time(), child_cpu()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    wall, cpu = time.time() - start, child_cpu() - cpu
    SPENT["cpu"] += cpu
    SPENT["wall"] += wall
    say(f"{name}: ngspice exited {result.returncode} after {wall:.0f} s, {cpu:.1f} CPU-s")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {folder / 'run.log'}")
    figures = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, folder


def need(figures, names, bench):
    """The named figures, each finite, or an error naming the first one missing."""
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{bench}: no figure {name}")
        values.append(value)
    return values


def read_ota1_devices(netlist):
    """ota1's devices in the netlist: (name, nets, model) for each X line of its subcircuit."""
    devices, inside, last = [], False, None
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt ota1 "):
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and last is not None:
            continue
        fields = line.split()
        if fields[0][0] in "xX":
            model = next((f for f in fields[1:] if f.lower().startswith("sky130_fd_pr__")), None)
            if model is None:
                raise BenchError(f"ota1 device {fields[0]} has no kit model")
            nets = [f.lower() for f in fields[1:fields.index(model)]]
            devices.append((fields[0].lower(), nets, model.lower()))
            last = fields[0]
    if not devices:
        raise BenchError(f"{netlist}: no ota1 subcircuit")
    return devices


def unchopped(devices):
    """Names of ota1's devices whose 1/f noise no chopper removes."""
    names = []
    for name, nets, model in devices:
        if "res_high_po" in model:
            names.append(name)
        elif "fet" in model:
            drain, gate, source = nets[0], nets[1], nets[2]
            if gate not in CHOPPER_GATES and ({drain, source} & UNCHOPPED_NETS):
                names.append(name)
    return names


def read_raw_ascii(path):
    """Vectors of an ngspice ASCII raw file as {name: [values]} (real parts)."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(l.split(":")[1] for l in lines if l.startswith("No. Variables:")))
        points = int(next(l.split(":")[1] for l in lines if l.startswith("No. Points:")))
        top = next(k for k, l in enumerate(lines) if l.startswith("Variables:"))
        start = next(k for k, l in enumerate(lines) if l.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file")
    names = [lines[top + 1 + k].split()[1].lower() for k in range(count)]
    numbers = []
    for line in lines[start + 1:]:
        for field in line.split():
            numbers.append(field)
    values = {name: [] for name in names}
    cursor = 0
    for point in range(points):
        # each point opens with its index
        cursor += 1
        for name in names:
            if cursor >= len(numbers):
                raise BenchError(f"{path}: ends inside point {point}")
            values[name].append(float(numbers[cursor].split(",")[0]))
            cursor += 1
    return values


def noise_split(work, header, netlist, devices):
    """OTA1's thermal floor and the 1/f density at 100 Hz of its unchopped devices."""
    figures, folder = run_deck("ota1_noise", BENCHES / "ota1_noise.sp", work, header, netlist,
                               ("set filetype=ascii", "write noise1.raw"))
    (vn_nv,) = need(figures, ["vn_nv"], "ota1_noise")
    vectors = read_raw_ascii(folder / "noise1.raw")
    frequency = vectors.get("frequency")
    if frequency is None or abs(frequency[10] / 100 - 1) > 1e-6:
        raise BenchError("ota1_noise: the noise plot has no 100 Hz point at index 10")
    gain = vectors["onoise_spectrum"][10] / vectors["inoise_spectrum"][10]
    power = 0.0
    for name in unchopped(devices):
        found = [v for key, v in vectors.items()
                 if key.startswith("onoise") and f".xo1.{name}." in key + "."]
        if not found:
            raise BenchError(f"ota1_noise: no noise vector for ota1 device {name}")
        power += sum(v[10] ** 2 for v in found)
    return vn_nv * 1e-9, math.sqrt(power) / gain


def swing_gains(put, prefix, deck, work, header, netlist):
    """An OTA's DC gain at each swing of the table; a swing that its bench can't hold is saturated."""
    name = deck.stem
    figures, _ = run_deck(name, deck, work, header, netlist)
    held = True
    for level in SWING_LEVELS_MV:
        tag = level // 10
        reached = figures.get(f"reached_{tag}")
        if reached not in (0.0, 1.0):
            raise BenchError(f"{name}: no reached_{tag}")

        # Saturate every swing from the first one that the bench could not hold
        held = held and reached == 1.0
        if not held:
            put(f"{prefix}_v{level}", 1.0, f"model/{deck.name}: {level} mV not held, taken as saturated (gain 1)")
            continue
        (gain_db,) = need(figures, [f"dc_gain_db_{tag}"], name)
        if gain_db < 0:
            put(f"{prefix}_v{level}", 1.0, f"model/{deck.name}, dc_gain_db_{tag} below 0 dB, taken as gain 1")
        else:
            put(f"{prefix}_v{level}", 10 ** (gain_db / 20), f"model/{deck.name}, dc_gain_db_{tag}")


def characterise(work, header, netlist, corner):
    """Every parameter of the model at this corner, each with the block run that gave it."""
    params = {}
    SPENT.update(cpu=0.0, wall=0.0)

    def put(name, value, source):
        params[name] = (value, source)

    figures, _ = run_deck("network", BENCHES / "model" / "network.sp", work, header, netlist)
    r_unit, ron_in, ron_fb = need(figures, ["r_unit", "ron_in", "ron_fb"], "network")
    put("r_unit", r_unit, "model/network.sp, a lone unit")
    put("ron_in", ron_in, "model/network.sp, innet's always-on switch")
    put("ron_fb", ron_fb, "model/network.sp, fbsw's crossing, per unit")
    put("rs", SOURCE_RESISTANCE, "the whole-circuit benches' sensor source")

    figures, _ = run_deck("integrators", BENCHES / "model" / "integrators.sp", work, header, netlist)
    c1, r2, rz2, c2 = need(figures, ["c1", "r2", "rz2", "c2"], "integrators")
    put("c1", c1, "model/integrators.sp, cint1")
    put("c2", c2, "model/integrators.sp, rcint2")
    put("r2", r2, "model/integrators.sp, rcint2")
    put("rz2", rz2, "model/integrators.sp, rcint2")

    figures, _ = run_deck("ota1_ol", BENCHES / "ota1_ol.sp", work, header, netlist)
    gain_db, gbw_mhz = need(figures, ["dc_gain_db", "gbw_mhz"], "ota1_ol")
    put("a1", 10 ** (gain_db / 20), "ota1_ol.sp, dc_gain_db")
    put("gbw1", gbw_mhz * 1e6, "ota1_ol.sp, gbw_mhz")
    swing_gains(put, "a1", BENCHES / "model" / "ota1_swing.sp", work, header, netlist)

    figures, _ = run_deck("ota1_offset", BENCHES / "model" / "ota1_offset.sp", work, header, netlist)
    vos1, vos1_res, v1_mv = need(figures, ["vos1", "vos1_res", "v1_mv"], "ota1_offset")
    if v1_mv > 1:
        raise BenchError(f"ota1_offset: the servo left v1 at {v1_mv:.3g} mV")
    put("vos1", vos1, "model/ota1_offset.sp, the part that flips with chop")
    put("vos1_res", vos1_res, "model/ota1_offset.sp, the mean of both chop states")

    vn1, vf1 = noise_split(work, header, netlist, read_ota1_devices(netlist))
    put("vn1", vn1, "ota1_noise.sp, vn_nv at 100 kHz")
    put("vf1_100", vf1, "ota1_noise.sp, devices past the choppers at 100 Hz")

    figures, _ = run_deck("ota1_chop", BENCHES / "model" / "ota1_chop.sp", work, header, netlist)
    q_pos, q_neg = need(figures, ["q_toggle_pos_fc", "q_toggle_neg_fc"], "ota1_chop")
    put("q_toggle_pos", q_pos * 1e-15, "model/ota1_chop.sp, q_toggle_pos_fc (v1 = +0.5 V)")
    put("q_toggle_neg", q_neg * 1e-15, "model/ota1_chop.sp, q_toggle_neg_fc (v1 = -0.5 V)")

    figures, _ = run_deck("fbsw_edge", BENCHES / "model" / "fbsw_edge.sp", work, header, netlist)
    e_edge, e_chop = need(figures, ["e", "e_chop"], "fbsw_edge")
    put("e_edge", e_edge, "model/fbsw_edge.sp, e")
    put("e_chop", e_chop, "model/fbsw_edge.sp, e_chop")

    figures, _ = run_deck("fbsw_delay", BENCHES / "model" / "fbsw_delay.sp", work, header, netlist)
    (t_drv_ns,) = need(figures, ["t_drv_ns"], "fbsw_delay")
    put("t_drv", t_drv_ns * 1e-9 + COSIM_DELAY, "model/fbsw_delay.sp plus d_cosim's 0.3 ns")

    figures, _ = run_deck("ota2_loop", BENCHES / "ota2_loop.sp", work, header, netlist)
    gain2_db, ugf_mhz = need(figures, ["dc_gain_db", "ugf_mhz"], "ota2_loop")
    # The loop's crossover over its feedback factor at high frequency, R2/(R2 + Rz2) with C2 a short
    put("a2", 10 ** (gain2_db / 20), "ota2_loop.sp, dc_gain_db")
    put("gbw2", ugf_mhz * 1e6 * (r2 + rz2) / r2, "ota2_loop.sp, ugf_mhz over R2/(R2 + Rz2)")
    swing_gains(put, "a2", BENCHES / "model" / "ota2_swing.sp", work, header, netlist)

    # The model adds its offset to v2, so a threshold above zero is a negative offset
    figures, _ = run_deck("comp", BENCHES / "model" / "comp.sp", work, header, netlist)
    delay_ns, threshold_mv = need(figures, ["delay_ns", "threshold_mv"], "comp")
    put("cmp_offset", -threshold_mv * 1e-3, "model/comp.sp, minus threshold_mv")
    put("cmp_delay", delay_ns * 1e-9, "model/comp.sp, delay_ns")

    put("temp", float(os.environ["SIGNOFF_TEMP"]) + 273.15, "the corner's temperature")
    say(f"characterisation at {corner}: {SPENT['cpu'] / 60:.2f} CPU-minutes, {SPENT['wall'] / 60:.2f} minutes")
    return params


def write_params(path, params, corner, netlist_kind):
    lines = [f"# corner {corner}", f"# netlist {netlist_kind}",
             "# Written by tools/model_bench.py from block simulations at this corner"]
    for name, (value, source) in params.items():
        lines.append(f"{name} {value:.9g}  # {source}")
    Path(path).write_text("\n".join(lines) + "\n")


def netlist_kind(netlist):
    """Which netlist ota1 came from: Magic's extraction or the schematic."""
    lines = Path(netlist).read_text().splitlines()
    top = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt ota1 ")), None)
    if top is None:
        raise BenchError(f"{netlist}: no ota1 subcircuit")
    if any("extracted" in line.lower() for line in lines[max(0, top - 3):top]):
        return "ota1 extracted, the other cells schematic"
    return "schematic"


def run_model(binary, params, bits, periods, extra):
    command = [str(binary), f"+params={params}", f"+bits={bits}", f"+periods={periods}",
               "+gain=1", "+seed=1", *extra]
    start = time.time()
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    say(f"model {' '.join(extra)}: exited {result.returncode} after {time.time() - start:.0f} s")
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:])
        raise BenchError(f"the model exited {result.returncode}")


def spectrum(*args):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), *args],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise BenchError(f"spectrum.py exited {result.returncode}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def signoff_env():
    """Header, netlist, run folder and corner that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise BenchError(f"no {missing} in the environment (run under signoff)")


def main():
    try:
        header, netlist, work, corner = signoff_env()
    except BenchError as error:
        say(str(error))
        return 1
    binary = ROOT / "build" / "model" / "model_run"
    periods = 2 ** 17
    try:
        if not binary.is_file():
            raise BenchError(f"{binary} not built (make model)")

        # Characterise the blocks at this corner
        params = characterise(work / "blocks", header, netlist, corner)
        params_file = work / "model.params"
        write_params(params_file, params, corner, netlist_kind(netlist))
        say(f"parameters in {params_file}")

        # Run the model without and with the ripple; the run without also writes its words at R = 125
        sine = ["+sine_dbfs=-6", "+sine_hz=353.1"]
        words = ["+rate=0", f"+words={work / 'words_clean.txt'}"]
        run_model(binary, params_file, work / "bits_clean.txt", periods, sine + words)
        run_model(binary, params_file, work / "bits_ripple.txt", periods, sine + ["+ripple_mv=10"])
        clean = spectrum(str(work / "bits_clean.txt"))
        rise = spectrum("--rise", str(work / "bits_clean.txt"), str(work / "bits_ripple.txt"))
        decimated = spectrum("--words", str(work / "words_clean.txt"), "--decimation", "125")
        (sndr,) = need(clean, ["sndr_db"], "spectrum.py")
        (ripple,) = need(rise, ["ripple_rise_db"], "spectrum.py --rise")
        (decim_sndr, kept, flagged) = need(decimated, ["sndr_db", "samples", "flagged_words"], "spectrum.py --words")
        say(f"words: {kept:.0f} read at R = 125 after {flagged:.0f} flagged")
    except BenchError as error:
        say(str(error))
        return 1
    print(f"sndr_db={sndr:.2f}")
    print(f"ripple_rise_db={ripple:.2f}")
    print(f"decim_sndr_db={decim_sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
