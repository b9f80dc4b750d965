"""Tests of the real-number model and its X = Y sweep"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = Path(os.environ.get("MODEL_RUN", ROOT / "build" / "model" / "model_run"))
TYPICAL = ROOT / "model" / "params" / "typical.params"
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
SOURCES = ([ROOT / line for line in (ROOT / "rtl" / "logic.f").read_text().splitlines()
            if line.strip() and not line.startswith("//")]
           + [ROOT / "model" / name for name in ("loop.sv", "modulator.sv", "run.sv")])
sys.path.insert(0, str(ROOT / "tools"))
import model_deadband  # noqa: E402

FS = 1.25e6
BAND = 1e3


def run_model(tmp_path, *args, name="bits.txt", check=True):
    """Run model_run with plusargs; its bits, stdout and exit code."""
    if not os.access(MODEL, os.X_OK):
        pytest.fail(f"{MODEL} is not built (make model)")
    bits = tmp_path / name
    command = [str(MODEL), f"+bits={bits}", *args]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
        return np.array(model_deadband.read_bits(bits)), result.stdout
    return None, result.stdout + result.stderr, result.returncode


def sinc2(bits, skip=32):
    return model_deadband.sinc2_density(list(bits), skip)


def sndr_db(bits, fs=FS, band=BAND):
    """SNDR of a coherent sine in the band, Hann window, signal in five bins."""
    n = len(bits)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    top = int(band * n / fs)
    k = 3 + int(np.argmax(power[3:top + 1]))
    signal = power[k - 2:k + 3].sum()
    noise = power[3:top + 1].sum() - signal
    return 10 * np.log10(signal / noise), k


def peaks(stdout):
    """The settled peaks of |v1| and |v2| that model_run prints."""
    match = re.search(r"\|v1\| up to ([0-9.]+) V and \|v2\| up to ([0-9.]+) V after them", stdout)
    assert match, stdout
    return float(match.group(1)), float(match.group(2))


# ---- Known answers with ideal parameters ---------------------------------------------------

@pytest.mark.parametrize("gain, x_mv, y_mv, ideal", [(1, 300, 150, 1 / 3), (4, 240, 210, 4 / 15)])
def test_ideal_density(tmp_path, gain, x_mv, y_mv, ideal):
    bits, _ = run_model(tmp_path, f"+params={IDEAL}", f"+gain={gain}", f"+x_mv={x_mv}", f"+y_mv={y_mv}",
                        "+periods=4096")
    d = sinc2(bits)
    print(f"gain {gain}, X {x_mv} mV, Y {y_mv} mV: density {d:.6f} against {ideal:.6f}")
    assert abs(d - ideal) < 1e-3


def test_swapped_inputs_swap_the_sign(tmp_path):
    forward, _ = run_model(tmp_path, f"+params={IDEAL}", "+x_mv=300", "+y_mv=150", "+periods=2048")
    backward, _ = run_model(tmp_path, f"+params={IDEAL}", "+x_mv=150", "+y_mv=300", "+periods=2048")
    print(f"X 300, Y 150: {sinc2(forward):.6f}; X 150, Y 300: {sinc2(backward):.6f}")
    assert abs(sinc2(forward) - 1 / 3) < 1e-3
    assert abs(sinc2(backward) + 1 / 3) < 1e-3


def test_ideal_sndr(tmp_path):
    n = 65536
    bits, _ = run_model(tmp_path, f"+params={IDEAL}", "+sine_dbfs=-6", f"+sine_hz={17 * FS / n!r}",
                        f"+periods={n}")
    sndr, k = sndr_db(bits)
    print(f"ideal parameters, -6 dBFS at bin {k}: SNDR {sndr:.1f} dB")
    assert k == 17
    assert sndr >= 100.0


def test_sndr_finds_a_known_noise():
    # A -6 dBFS sine in white noise of known power
    n = 65536
    rng = np.random.default_rng(5)
    t = np.arange(n)
    amplitude = 0.5
    sigma = 1e-3
    signal = amplitude * np.sin(2 * np.pi * 17 * t / n) + sigma * rng.standard_normal(n)
    band = 20e3                 # about 1000 bins, so the estimate scatters by about 0.1 dB
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * (int(band * n / FS) - 7) / (n / 2)))
    sndr, _ = sndr_db(signal, band=band)
    print(f"sine in white noise: SNDR {sndr:.2f} dB against {expected:.2f} dB")
    assert abs(sndr - expected) < 0.3


# ---- Typical parameters ------------------------------------------------------------------

@pytest.mark.parametrize("gain, x_mv, y_mv, ideal", [(1, 300, 150, 1 / 3), (4, 240, 210, 4 / 15)])
def test_typical_density(tmp_path, gain, x_mv, y_mv, ideal):
    bits, _ = run_model(tmp_path, f"+params={TYPICAL}", f"+gain={gain}", f"+x_mv={x_mv}", f"+y_mv={y_mv}",
                        "+periods=4096")
    d = sinc2(bits)
    print(f"typical, gain {gain}, X {x_mv} mV, Y {y_mv} mV: density {d:.6f} against {ideal:.6f}")
    assert abs(d - ideal) < 1e-3


def test_typical_sndr(tmp_path):
    n = 65536
    bits, _ = run_model(tmp_path, f"+params={TYPICAL}", "+sine_dbfs=-6", f"+sine_hz={17 * FS / n!r}",
                        f"+periods={n}")
    sndr, _ = sndr_db(bits)
    print(f"typical parameters, -6 dBFS: SNDR {sndr:.1f} dB")
    assert 80.0 <= sndr <= 100.0


def test_seed_moves_only_the_noise(tmp_path):
    first, _ = run_model(tmp_path, f"+params={TYPICAL}", "+x_mv=300", "+y_mv=150", "+periods=1024", "+seed=1",
                         name="a.txt")
    again, _ = run_model(tmp_path, f"+params={TYPICAL}", "+x_mv=300", "+y_mv=150", "+periods=1024", "+seed=1",
                         name="b.txt")
    other, _ = run_model(tmp_path, f"+params={TYPICAL}", "+x_mv=300", "+y_mv=150", "+periods=1024", "+seed=2",
                         name="c.txt")
    print(f"seed 1 twice equal: {np.array_equal(first, again)}; seed 2 differs in {np.sum(first != other)} bits")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ---- Two-tap feedback --------------------------------------------------------------------

@pytest.mark.parametrize("x_mv, y_mv", [(427.5, 22.5), (22.5, 427.5)])
def test_twotap_stable_at_nine_tenths(tmp_path, x_mv, y_mv):
    ideal = (x_mv - y_mv) / (x_mv + y_mv)
    for twotap in (0, 1):
        bits, stdout = run_model(tmp_path, f"+params={TYPICAL}", f"+x_mv={x_mv}", f"+y_mv={y_mv}",
                                 f"+twotap={twotap}", "+periods=16384")
        d = sinc2(bits, 1024)
        v1, v2 = peaks(stdout)
        print(f"two-tap {twotap}, X {x_mv}, Y {y_mv}: density {d:.6f} against {ideal:.4f}, "
              f"settled |v1| {v1:.3f} V, |v2| {v2:.3f} V")
        assert abs(d - ideal) < 1e-3
        assert v1 < 1.2 and v2 < 1.0


def test_twotap_takes_the_ripple_out(tmp_path):
    n = 65536
    floors = {}
    for twotap in (0, 1):
        for ripple in (0, 10):
            bits, _ = run_model(tmp_path, f"+params={TYPICAL}", "+sine_dbfs=-6", f"+sine_hz={17 * FS / n!r}",
                                f"+periods={n}", f"+ripple_mv={ripple}", f"+twotap={twotap}")
            floors[twotap, ripple], _ = sndr_db(bits)
    rise = {t: floors[t, 0] - floors[t, 10] for t in (0, 1)}
    print(f"ripple rise: {rise[0]:.1f} dB with one tap, {rise[1]:.1f} dB with two; "
          f"SNDR {floors[0, 0]:.1f} and {floors[1, 0]:.1f} dB without the ripple")
    assert rise[0] > 15.0
    assert rise[1] < 3.0


# ---- Gains that fall with swing ------------------------------------------------------------

def test_saturated_second_stage_clips_v2(tmp_path):
    clipped = tmp_path / "clipped.params"
    lines = []
    for line in IDEAL.read_text(encoding="ascii").splitlines():
        if line.startswith("a2_v") and not line.startswith("a2_v400 "):
            line = line.split()[0] + " 1"
        lines.append(line)
    clipped.write_text("\n".join(lines) + "\n", encoding="ascii")
    found = {}
    for name, params in (("flat", IDEAL), ("clipped", clipped)):
        bits, stdout = run_model(tmp_path, f"+params={params}", "+x_mv=427.5", "+y_mv=22.5", "+periods=16384")
        found[name] = sinc2(bits, 1024), peaks(stdout)[1]
        print(f"{name}: density {found[name][0]:.6f} against 0.9, settled |v2| {found[name][1]:.3f} V")
    assert found["flat"][1] > 0.75
    assert found["clipped"][1] < 0.65
    assert abs(found["clipped"][0] - 0.9) < 1e-3


# ---- The parameter file ------------------------------------------------------------------

def typical_lines():
    return TYPICAL.read_text(encoding="ascii").splitlines()


@pytest.mark.parametrize("case", ["missing file", "unknown name", "missing name", "unparsed line",
                                  "trailing word", "twice", "gain under one", "no plusarg"])
def test_parameter_file_faults_fail(tmp_path, case):
    lines = typical_lines()
    path = tmp_path / "case.params"
    if case == "unknown name":
        lines.append("r_unti 50e3")
    elif case == "missing name":
        lines = [line for line in lines if not line.startswith("gbw2")]
    elif case == "unparsed line":
        lines = [line.replace("50e3", "50k") if line.startswith("r_unit") else line for line in lines]
    elif case == "trailing word":
        lines = [line + " ohm" if line.startswith("rs ") else line for line in lines]
    elif case == "twice":
        lines.append("c1 20e-12")
    elif case == "gain under one":
        lines = [line.split()[0] + " 0.5" if line.startswith("a2_v1600") else line for line in lines]
    if case != "missing file":
        path.write_text("\n".join(lines) + "\n", encoding="ascii")
    args = [] if case == "no plusarg" else [f"+params={path}"]
    _, output, code = run_model(tmp_path, *args, "+x_mv=300", "+y_mv=150", "+periods=16", check=False)
    said = [line for line in output.splitlines() if "loop_model:" in line]
    print(f"{case}: exit {code}, {said[-1].strip() if said else 'no message'}")
    assert code != 0
    assert "loop_model:" in output


def test_parameter_file_reads_comments(tmp_path):
    path = tmp_path / "comments.params"
    text = "\n".join(line + "   # a remark" if line and not line.startswith("#") else line
                     for line in typical_lines())
    path.write_text(text + "\n", encoding="ascii")
    plain, _ = run_model(tmp_path, f"+params={TYPICAL}", "+x_mv=300", "+y_mv=150", "+periods=256", name="a.txt")
    commented, stdout = run_model(tmp_path, f"+params={path}", "+x_mv=300", "+y_mv=150", "+periods=256",
                                  name="b.txt")
    assert "corner tt, netlist schematic" in stdout
    assert np.array_equal(plain, commented)


@pytest.mark.parametrize("args", [["+x_mv=300"], ["+x_mv=300", "+y_mv=150", "+gain=2"],
                                  ["+x_mv=300", "+y_mv=150", "+sine_dbfs=-6", "+sine_hz=300"]])
def test_stimulus_faults_fail(tmp_path, args):
    _, output, code = run_model(tmp_path, f"+params={TYPICAL}", *args, "+periods=16", check=False)
    print(f"{' '.join(args)}: exit {code}")
    assert code != 0
    assert "modulator_model:" in output


# ---- Automatic range and the words ---------------------------------------------------------

@pytest.mark.parametrize("args, word", [
    (["+dwell=0"], "+dwell"), (["+dwell=5"], "+dwell"), (["+rate=2"], "+rate"), (["+auto=2"], "+auto"),
    (["+change_us=100"], "together"), (["+change_us=100", "+x_end_mv=300"], "together"),
    (["+x_end_mv=300", "+y_end_mv=150"], "together"),
    (["+change_us=100", "+x_end_mv=300", "+y_end_mv=150", "+ramp_us=-5"], "+ramp_us"),
    (["+ramp_us=10"], "+ramp_us"), (["+return_us=50"], "+return_us"),
    (["+change_us=100", "+x_end_mv=300", "+y_end_mv=150", "+ramp_us=50", "+return_us=120"], "+return_us")])
def test_logic_plusargs_refuse_bad_values(tmp_path, args, word):
    _, output, code = run_model(tmp_path, f"+params={TYPICAL}", "+x_mv=240", "+y_mv=210", *args, "+periods=16",
                                check=False)
    said = [line for line in output.splitlines() if "modulator_model:" in line]
    print(f"{' '.join(args)}: exit {code}, {said[-1].strip() if said else 'no message'}")
    assert code != 0
    assert said and word in said[-1]


def gain_changes(stdout):
    """The model's gain changes as (gain, period) and the period that first sees the step."""
    changes = [("four" if gain == "four" else "one", int(period))
               for gain, period in re.findall(r"model_run: gain (four|one) at period (\d+)", stdout)]
    step = re.search(r"model_run: X and Y start to change at period (\d+)", stdout)
    return changes, int(step.group(1)) if step else None


def read_words(path):
    rows = [tuple(int(field) for field in line.split()) for line in path.read_text().splitlines()]
    assert rows and all(len(row) == 3 for row in rows), path
    return rows


@pytest.mark.parametrize("dwell", [1, 4])
def test_auto_range_rises_then_drops_after_a_step(tmp_path, dwell):
    """From reset at X = 240, Y = 210 mV (4/15 at gain four) the gain rises after dwell quiet frames
    of 64 bits; X = 300, Y = 150 mV is 4/3 of gain four's full scale, and the gain drops on the
    sliding sum. Each word's word_range is the gain at its last bit, and a change flags three words."""
    periods = 64 * dwell + 400
    change_us = round((64 * dwell + 150) * 0.8, 1)
    words = tmp_path / "words.txt"
    _, stdout = run_model(tmp_path, f"+params={TYPICAL}", "+auto=1", f"+dwell={dwell}", "+x_mv=240", "+y_mv=210",
                          f"+change_us={change_us}", "+x_end_mv=300", "+y_end_mv=150", f"+words={words}",
                          f"+periods={periods}")
    changes, step = gain_changes(stdout)
    print(f"dwell {dwell}: changes {changes}, the step first seen at period {step}")
    assert [gain for gain, _ in changes] == ["four", "one"]
    rise, drop = changes[0][1], changes[1][1]
    assert 64 * dwell < rise <= 64 * dwell + 8
    assert step is not None and rise < step < drop <= step + 64

    # Check each word's gain and flag against the changes
    rows = read_words(words)
    assert len(rows) == periods // 125
    for k, (_, word_range, word_ok) in enumerate(rows, 1):
        last = 125 * k
        assert word_range == int(rise <= last < drop), (k, rows[k - 1])
        flagged = k <= 3 or any(0 <= last - period < 3 * 125 for _, period in changes)
        assert word_ok == int(not flagged), (k, rows[k - 1])


def test_auto_range_rises_again_on_the_way_back(tmp_path):
    """The step to 4/3 of full scale and back to 4/15: the gain drops, and rises again at the end
    of the first quiet frame, within two frames; the way back starts in the period of +return_us."""
    _, stdout = run_model(tmp_path, f"+params={TYPICAL}", "+auto=1", "+x_mv=240", "+y_mv=210", "+change_us=120",
                          "+x_end_mv=300", "+y_end_mv=150", "+return_us=240", "+periods=600")
    changes, step = gain_changes(stdout)
    back = re.search(r"model_run: X and Y start back at period (\d+)", stdout)
    print(f"changes {changes}, step at period {step}, back at {back.group(1) if back else None}")
    assert back and abs(int(back.group(1)) - (240 - 4.375) / 0.8 - 1.5) <= 1
    assert [gain for gain, _ in changes] == ["four", "one", "four"]
    assert changes[1][1] <= step + 64
    assert int(back.group(1)) < changes[2][1] <= int(back.group(1)) + 2 * 64 + 8


# ---- Icarus ------------------------------------------------------------------------------

def test_icarus_gives_the_same_bits(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path / "model_run.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "model_run", "-o", str(image)] + [str(s) for s in SOURCES]
    print("running:", " ".join(compile_command), flush=True)
    subprocess.run(compile_command, check=True, timeout=120)
    args = [f"+params={TYPICAL}", "+sine_dbfs=-6", "+sine_hz=1000", "+ripple_mv=10", "+twotap=1", "+seed=3",
            "+periods=200"]
    icarus_bits = tmp_path / "icarus.txt"
    command = ["vvp", "-n", str(image), f"+bits={icarus_bits}", *args]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    verilator_bits, _ = run_model(tmp_path, *args)
    icarus = np.array(model_deadband.read_bits(icarus_bits))
    print(f"Icarus and Verilator agree in {np.sum(icarus == verilator_bits)} of {len(icarus)} bits")
    assert np.array_equal(icarus, verilator_bits)

    # Compare the words and the gain changes of a short run with automatic range
    args = [f"+params={TYPICAL}", "+auto=1", "+x_mv=240", "+y_mv=210", "+change_us=120", "+x_end_mv=300",
            "+y_end_mv=150", "+periods=400"]
    found = {}
    for name, command in (("icarus", ["vvp", "-n", str(image)]), ("verilator", [str(MODEL)])):
        words = tmp_path / f"{name}_words.txt"
        run = command + [f"+bits={tmp_path / (name + '_auto.txt')}", f"+words={words}", *args]
        print("running:", " ".join(run), flush=True)
        result = subprocess.run(run, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        found[name] = read_words(words), gain_changes(result.stdout)
    print(f"Icarus: {found['icarus'][1]}; Verilator: {found['verilator'][1]}")
    assert found["icarus"] == found["verilator"]
    assert len(found["icarus"][1][0]) == 2


# ---- The sweep's reading -----------------------------------------------------------------

def test_sweep_reads_known_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n1\n1\n" * 64, encoding="ascii")
    assert model_deadband.sinc2_density(model_deadband.read_bits(path), 0) == pytest.approx(0.5, abs=0.02)
    path.write_text("1\n1\n1\n0\n" * 64, encoding="ascii")
    assert model_deadband.sinc2_density(model_deadband.read_bits(path), 0) == pytest.approx(0.5, abs=0.02)
    path.write_text("0\n" * 256, encoding="ascii")
    assert model_deadband.sinc2_density(model_deadband.read_bits(path), 0) == -1.0


@pytest.mark.parametrize("text", ["", "1\n2\n", "1\nx\n", "1\n 0\n"])
def test_sweep_rejects_garbled_bits(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text, encoding="ascii")
    with pytest.raises(model_deadband.SweepError):
        model_deadband.read_bits(path)


def test_sweep_rejects_a_missing_file(tmp_path):
    with pytest.raises(model_deadband.SweepError):
        model_deadband.read_bits(tmp_path / "none.txt")


def test_dead_band_finds_a_flat_run():
    ratios = [k * 1e-4 for k in range(-5, 6)]
    following = [(r, r + 0.3e-4, r) for r in ratios]
    stuck = [(r, 0.0 if -2e-4 <= r <= 0 else r + 1e-4, r) for r in ratios]
    assert len(model_deadband.dead_band(following, 1)) < 2
    assert model_deadband.dead_band(stuck, 1) == pytest.approx([-2e-4, -1e-4, 0.0])
    assert "no dead band" in model_deadband.describe(following, 1, "Here")
    assert "a dead band" in model_deadband.describe(stuck, 1, "Here")


def test_without_chop_zeroes_the_chop_charges():
    text = model_deadband.without_chop(typical_lines())
    values = dict(line.split()[:2] for line in text.splitlines()
                  if line.strip() and not line.startswith("#"))
    assert values["e_chop"] == "0" and values["q_toggle_pos"] == "0" and values["q_toggle_neg"] == "0"
    assert values["e_edge"] == "2e-7"
    with pytest.raises(model_deadband.SweepError):
        model_deadband.without_chop([line for line in typical_lines() if not line.startswith("e_chop")])
