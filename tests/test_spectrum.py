"""Tests of tools/spectrum.py"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "spectrum.py"
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402

FS = 1.25e6
N = 2 ** 18       # bits in a written record: 209 bins in 1 kHz


def times(n=N):
    return np.arange(n) / FS


def random_bits(x, seed):
    """+-1 bits whose mean is x: their error is white, with variance 1 - x^2 a sample."""
    rng = np.random.default_rng(seed)
    return np.where(rng.random(len(x)) < (1.0 + x) / 2.0, 1.0, -1.0)


def modulator(u):
    """Second-order 1-bit modulator, NTF (1 - 1/z)^2."""
    x1 = x2 = 0.0
    bits = np.empty(len(u))
    for i, ui in enumerate(u.tolist()):
        v = 1.0 if x2 >= 0.0 else -1.0
        bits[i] = v
        x1 += ui - v
        x2 += x1 - v
    return bits


def write_bits(name, bits, low="0"):
    """Write +-1 bits one a line, with low as the text of -1 (0 or -1)."""
    path = CASES / f"spectrum_gen_{name}.txt"
    text = {1.0: "1", -1.0: low}
    path.write_text("\n".join(text[b] for b in bits) + "\n")
    return path


def run(*args):
    command = [sys.executable, str(TOOL), *map(str, args)]
    print("running", " ".join(str(a) for a in command[1:]))
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures(res):
    assert res.returncode == 0, res.stderr
    found = {}
    for line in res.stdout.splitlines():
        name, sep, value = line.partition("=")
        assert sep, f"not a figure: {line!r}"
        found[name] = float(value)
    print(found)
    return found


def db(ratio):
    return 10.0 * math.log10(ratio)


# ---- the window -----------------------------------------------------------------------------------

def test_window_sidelobes_and_null():
    """Zero-padded 64 times: first null 7 bins out, every sidelobe below -170 dB."""
    n, pad = 256, 64
    w = spectrum.window(n)
    assert sum(spectrum.BLACKMAN_HARRIS_7) == pytest.approx(1.0, abs=1e-12)
    assert w[0] == pytest.approx(0.0, abs=1e-6) and w[n // 2] == pytest.approx(1.0)
    response = np.abs(np.fft.rfft(w, n * pad))
    level = 20 * np.log10(response / response[0] + 1e-300)
    null = int(np.argmax(np.diff(level) > 0))
    print(f"first null {null / pad} bins, highest sidelobe {level[null:].max():.1f} dB")
    assert null / pad == pytest.approx(7.0, abs=0.05)
    assert level[null:].max() < -170.0


# ---- known answers --------------------------------------------------------------------------------

def test_sine_in_white_noise_known_sndr():
    """A -6.02 dBFS sine plus white noise of 1e-4 rms: SNDR = 0.125 / (1e-8 * 2 B / fs)."""
    rng = np.random.default_rng(7)
    x = 0.5 * np.sin(2 * np.pi * 1234.5 * times()) + 1e-4 * rng.standard_normal(N)
    band = 50e3
    found = spectrum.measure(x, FS, band)
    print(found)
    assert found["sndr_db"] == pytest.approx(db(0.125 / (1e-8 * 2 * band / FS)), abs=0.5)
    assert found["signal_dbfs"] == pytest.approx(db(0.125 / 0.5), abs=0.01)
    assert found["signal_hz"] == pytest.approx(1234.5, abs=0.5)


def test_shaped_noise_and_far_tone_do_not_leak_in():
    """White noise 1e-4 rms, noise 0.3 rms shaped by (1 - 1/z)^2 and a 0.3 tone at 300 kHz, which
    put about 0.6 of power out of band. In band the shaped noise adds 0.09 * 2/fs times the
    integral of (2 sin(pi f / fs))^4 up to B, here by the trapezoid rule."""
    n = 2 ** 20
    rng = np.random.default_rng(11)
    error = 0.3 * rng.standard_normal(n + 2)
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    t = times(n)
    x = (0.5 * np.sin(2 * np.pi * 1234.5 * t) + 1e-4 * rng.standard_normal(n) + shaped
         + 0.3 * np.sin(2 * np.pi * 300e3 * t))
    band = 5e3
    f = np.linspace(0.0, band, 10001)
    ntf = (2 * np.sin(np.pi * f / FS)) ** 4
    inband = 1e-8 * 2 * band / FS + 0.09 * 2 / FS * float(np.sum((ntf[1:] + ntf[:-1]) / 2) * (f[1] - f[0]))
    found = spectrum.measure(x, FS, band)
    print(found, f"expected noise {db(inband / 0.5):.2f} dBFS")
    assert found["noise_dbfs"] == pytest.approx(db(inband / 0.5), abs=0.5)
    assert found["sndr_db"] == pytest.approx(db(0.125 / inband), abs=0.5)


def test_random_bits_known_sndr():
    """Bits of mean 0.5 sin: signal 0.125, white error 0.875 a sample, so 0.07 in 50 kHz."""
    x = 0.5 * np.sin(2 * np.pi * 1234.5 * times())
    path = write_bits("white", random_bits(x, 3))
    found = figures(run(path, "--band", 50e3))
    assert found["sndr_db"] == pytest.approx(db(0.125 / (0.875 * 2 * 50e3 / FS)), abs=0.5)
    assert found["samples"] == N


# A tone of 0.5 at 300 Hz and spurs of 0.15 at 400, 700 and 1500 Hz: 500 Hz, 1 kHz and 2 kHz bands
# hold one, two and three spurs beside the bits' own white error.
SPURS = (400.0, 700.0, 1500.0)
SPUR = 0.15 ** 2 / 2


def spur_case_expected(band):
    error = 1.0 - 0.125 - len(SPURS) * SPUR
    return db(0.125 / (sum(SPUR for f in SPURS if f < band) + error * 2 * band / FS))


@pytest.fixture(scope="module")
def spur_case():
    t = times()
    x = 0.5 * np.sin(2 * np.pi * 300.0 * t) + sum(0.15 * np.sin(2 * np.pi * f * t) for f in SPURS)
    return write_bits("spurs", random_bits(x, 5))


def test_default_band_is_1khz(spur_case):
    found = figures(run(spur_case))
    assert found["sndr_db"] == pytest.approx(spur_case_expected(1e3), abs=0.5)
    assert found["band_bins"] == math.floor(1e3 * N / FS)
    assert found["signal_hz"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("band", [500.0, 2000.0])
def test_band_off_by_two_reads_otherwise(spur_case, band):
    found = figures(run(spur_case, "--band", band))
    assert found["sndr_db"] == pytest.approx(spur_case_expected(band), abs=0.5)
    assert abs(found["sndr_db"] - spur_case_expected(1e3)) > 1.5


def test_default_rate_is_1250khz(spur_case):
    """Told twice the rate, every frequency doubles: the 300 Hz tone reads 600 Hz."""
    found = figures(run(spur_case, "--fs", 2.5e6))
    assert found["signal_hz"] == pytest.approx(600.0, abs=1.0)


# ---- signs and scales -----------------------------------------------------------------------------

def test_negative_density_and_amplitude():
    """Bits of mean -0.4 + 0.5 sin: mean -0.4 (0.3 if 0/1 were averaged, +0.4 if swapped) and the
    tone at -6.02 dBFS (-12 dBFS if bits were read as 0/1). The bits' own error, beating with the
    tone in its lobe, moves the tone's power by about 0.25 dB."""
    x = -0.4 + 0.5 * np.sin(2 * np.pi * 437.3 * times())
    bits = random_bits(x, 9)
    zero_one = figures(run(write_bits("negative", bits)))
    plus_minus = figures(run(write_bits("negative_pm", bits, low="-1")))
    assert zero_one["mean"] == pytest.approx(-0.4, abs=0.01)
    assert zero_one["signal_dbfs"] == pytest.approx(-6.02, abs=0.5)
    assert zero_one == plus_minus


def test_dc_is_not_noise():
    """Bits of mean -0.4 + 0.5 sin: DC (0.16) left out, the floor is the white error alone,
    (1 - 0.16 - 0.125) * 2 B / fs. Counted as noise, DC would take 21 dB off the SNDR."""
    x = -0.4 + 0.5 * np.sin(2 * np.pi * 437.3 * times())
    found = figures(run(write_bits("negative", random_bits(x, 9))))
    assert found["sndr_db"] == pytest.approx(db(0.125 / ((1 - 0.16 - 0.125) * 2 * 1e3 / FS)), abs=1.5)


def test_rise_known_answer_and_sign():
    """A spur of 0.3 at 20 kHz beside the tone: in 50 kHz the floor goes from 0.875 * 0.08 to
    (0.875 - 0.045) * 0.08 + 0.045, and back by as much in the other order."""
    t = times()
    tone = 0.5 * np.sin(2 * np.pi * 1234.5 * t)
    clean = write_bits("rise_clean", random_bits(tone, 21))
    other = write_bits("rise_other", random_bits(tone + 0.3 * np.sin(2 * np.pi * 20e3 * t), 22))
    share = 2 * 50e3 / FS
    expected = db(((0.875 - 0.045) * share + 0.045) / (0.875 * share))
    up = figures(run("--rise", clean, other, "--band", 50e3))
    down = figures(run("--rise", other, clean, "--band", 50e3))
    assert up["ripple_rise_db"] == pytest.approx(expected, abs=0.3)
    assert down["ripple_rise_db"] == pytest.approx(-up["ripple_rise_db"], abs=1e-5)
    assert up["ripple_rise_db"] > 1.0


def test_rise_of_a_record_over_itself_is_zero(spur_case):
    assert figures(run("--rise", spur_case, spur_case))["ripple_rise_db"] == 0.0


# ---- a real modulator -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def modulator_case():
    bits = modulator(0.5 * np.sin(2 * np.pi * 437.3 * times(2 ** 16)))
    return write_bits("mod2", bits)


def test_modulator_above_100db_at_osr_625(modulator_case):
    found = figures(run(modulator_case))
    assert found["sndr_db"] > 100.0
    assert found["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert found["signal_hz"] == pytest.approx(437.3, abs=0.5)


def test_modulator_lower_at_osr_31(modulator_case):
    """A 20 kHz band lets in the shaped noise: about 50 log10(20) = 65 dB less, 40 at the least."""
    wide = figures(run(modulator_case, "--band", 20e3))
    narrow = figures(run(modulator_case))
    assert wide["sndr_db"] < 80.0
    assert narrow["sndr_db"] - wide["sndr_db"] > 40.0


@pytest.mark.parametrize("big, small", [(437.3, 781.1), (781.1, 437.3)])
def test_modulator_fundamental_is_the_larger_tone(big, small):
    """Tones of 0.5 and 0.1 in both orders: the larger is the signal and the other is distortion,
    so SNDR = 10 log10(0.125 / 0.005) = 13.98 dB."""
    t = times(2 ** 16)
    bits = modulator(0.5 * np.sin(2 * np.pi * big * t) + 0.1 * np.sin(2 * np.pi * small * t))
    found = figures(run(write_bits(f"two_tones_{int(big)}", bits)))
    assert found["signal_hz"] == pytest.approx(big, abs=0.5)
    assert found["sndr_db"] == pytest.approx(db(0.125 / 0.005), abs=0.1)


# ---- word records ---------------------------------------------------------------------------------

R = 125
WORD_RATE = FS / R    # 10 kS/s
WORDS = 2 ** 16       # 6553 bins in 1 kHz, so the noise estimate scatters by about 0.1 dB


def write_words(name, density, decimation=R, flagged=3, gain_bit=0):
    """Write densities as words (word / R^3 rounded), each `word word_range word_ok`, after
    flagged lines of full scale alternately positive and negative."""
    cube = decimation ** 3
    lines = [f"{(-1) ** k * cube} {gain_bit} 0" for k in range(flagged)]
    lines += [f"{int(round(d * cube))} {gain_bit} 1" for d in density]
    path = CASES / f"spectrum_gen_words_{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def edit_line(path, number, text, name):
    """A copy of a record with line number (from 1) replaced."""
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    copy = CASES / f"spectrum_gen_words_{name}.txt"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def sinc3_words(bits, decimation=R):
    """The decimator's words of a +-1 bitstream by direct convolution, one every R bits."""
    box = np.ones(decimation, dtype=np.int64)
    taps = np.convolve(np.convolve(box, box), box)
    return np.convolve(bits.astype(np.int64), taps)[decimation - 1:len(bits):decimation]


# -0.2 + 0.5 sin (-6.02 dBFS) and white noise of 2e-5 rms: SNDR = 0.125 / (4e-10 * 2 B / fs)
OFFSET, AMPLITUDE, SIGMA, TONE = -0.2, 0.5, 2e-5, 353.1
KNOWN_SNDR = db(AMPLITUDE ** 2 / 2 / (SIGMA ** 2 * 2 * 1e3 / WORD_RATE))


@pytest.fixture(scope="module")
def known_words():
    rng = np.random.default_rng(17)
    t = np.arange(WORDS) / WORD_RATE
    density = OFFSET + AMPLITUDE * np.sin(2 * np.pi * TONE * t) + SIGMA * rng.standard_normal(WORDS)
    return write_words("known", density)


def test_words_known_sndr(known_words):
    """The known record read at R = 125: every figure within the noise estimate's scatter. A
    factor of 2 in the density's scale moves signal_dbfs by 6 dB and the mean by 0.2, a factor
    of 2 in the noise's power moves the SNDR by 3 dB, and any other R moves the tone's frequency."""
    found = figures(run("--words", known_words))
    print(f"expected SNDR {KNOWN_SNDR:.2f} dB")
    assert found["sndr_db"] == pytest.approx(KNOWN_SNDR, abs=0.3)
    assert found["signal_dbfs"] == pytest.approx(db(AMPLITUDE ** 2 / 2 / 0.5), abs=0.02)
    assert found["mean"] == pytest.approx(OFFSET, abs=1e-4)
    assert found["signal_hz"] == pytest.approx(TONE, abs=0.2)
    assert found["samples"] == WORDS
    assert found["flagged_words"] == 3
    assert found["gain"] == 1
    assert found["band_bins"] == math.floor(1e3 * WORDS / WORD_RATE)


def test_words_at_gain_four(known_words):
    lines = [line.rsplit(" ", 2) for line in known_words.read_text().splitlines()]
    path = CASES / "spectrum_gen_words_four.txt"
    path.write_text("\n".join(f"{word} 1 {ok}" for word, _, ok in lines) + "\n")
    four = figures(run("--words", path))
    one = figures(run("--words", known_words))
    assert four["gain"] == 4
    assert {k: v for k, v in four.items() if k != "gain"} == {k: v for k, v in one.items() if k != "gain"}


def test_words_told_another_rate(known_words):
    """Read as R = 625, the words fall 125 times in density and come at 2 kS/s, where a 1 kHz
    band reaches fs/2: refused. In a 400 Hz band the tone reads at 70.6 Hz, 41.9 dB lower."""
    assert_fails(run("--words", known_words, "--decimation", 625), ["reaches fs/2"])
    found = figures(run("--words", known_words, "--decimation", 625, "--band", 400))
    assert found["signal_hz"] == pytest.approx(TONE / 5, abs=0.1)
    assert found["signal_dbfs"] == pytest.approx(db(AMPLITUDE ** 2 / 2 / 0.5) - 60 * math.log10(5), abs=0.02)


def test_words_of_a_625_record_are_refused_at_125():
    """Words written at R = 625 reach 0.7 * 625^3, far beyond 125^3."""
    t = np.arange(2048) / (FS / 625)
    path = write_words("r625", 0.7 * np.sin(2 * np.pi * 100.0 * t), decimation=625, flagged=0)
    assert_fails(run("--words", path), ["r625.txt:2:", "beyond R^3 = 1953125", "R = 125"])


def test_words_of_a_modulator_read_as_its_bits(modulator_case):
    """The second-order modulator's bits and their sinc3 words: one tone, and SNDR above 100 dB
    in both. The words' tone is 0.08 dB lower, sinc3's droop at 437 Hz."""
    bits = np.where(np.array(modulator_case.read_text().split()) == "1", 1, -1)
    words = sinc3_words(bits)
    path = CASES / "spectrum_gen_words_mod2.txt"
    path.write_text("".join(f"{w} 0 {int(k >= 3)}\n" for k, w in enumerate(words)))
    from_bits = figures(run(modulator_case))
    from_words = figures(run("--words", path))
    droop = 3 * 20 * math.log10(math.sin(math.pi * 437.3 * R / FS) / (R * math.sin(math.pi * 437.3 / FS)))
    assert from_words["sndr_db"] > 100.0
    assert from_words["signal_hz"] == pytest.approx(from_bits["signal_hz"], abs=0.5)
    assert from_words["signal_dbfs"] == pytest.approx(from_bits["signal_dbfs"] + droop, abs=0.01)


# ---- what must fail -------------------------------------------------------------------------------

def assert_fails(res, words):
    print(res.stderr.strip())
    assert res.returncode != 0
    assert res.stdout == "", "a failed run printed figures"
    assert res.stderr.strip(), "no message on stderr"
    for word in words:
        assert word in res.stderr, res.stderr


def test_missing_file():
    assert_fails(run(CASES / "spectrum_no_such_file.txt"), ["no such file"])


def test_empty_file():
    assert_fails(run(CASES / "spectrum_empty.txt"), ["empty"])


def test_garbled_file():
    assert_fails(run(CASES / "spectrum_garbled.txt"), ["spectrum_garbled.txt:4", "not a number"])


def test_value_not_a_bit():
    assert_fails(run(CASES / "spectrum_value.txt"), ["spectrum_value.txt:3", "not a bit"])


def test_zero_and_minus_one_mixed():
    assert_fails(run(CASES / "spectrum_mixed.txt"), ["mixes 0 and -1"])


def test_record_too_short_for_the_band():
    short = write_bits("short", modulator(0.5 * np.sin(2 * np.pi * 437.3 * times(20000))))
    assert_fails(run(short), ["20000 bits", "bins"])


def test_rise_with_one_bad_record_prints_nothing(modulator_case):
    assert_fails(run("--rise", modulator_case, CASES / "spectrum_garbled.txt"), ["not a number"])
    assert_fails(run("--rise", CASES / "spectrum_empty.txt", modulator_case), ["empty"])


@pytest.mark.parametrize("args, word", [((), "either"), (("--band", "-1", "x"), "--band"),
                                        (("--fs", "0", "x"), "--fs")])
def test_bad_arguments(args, word):
    assert_fails(run(*args), [word])


def test_all_ones_has_no_tone():
    """A record of all ones holds DC alone: no SNDR, whether it is long enough for the band or not."""
    assert_fails(run(write_bits("ones", np.ones(N))), ["constant", "no tone"])
    assert_fails(run(write_bits("ones_short", np.ones(2000))), ["constant", "no tone"])


def test_alternating_bits_have_no_tone():
    """1, 0, 1, 0: all the power at fs/2 and DC, only round-off in the band."""
    bits = np.where(np.arange(N) % 2 == 0, 1.0, -1.0)
    assert_fails(run(write_bits("alternating", bits)), ["no tone"])


def test_rise_of_unequal_lengths(modulator_case):
    """Records of 2^16 and 2^16 + 1 bits: their bins differ, so no rise, in either order."""
    longer = write_bits("mod2_longer", modulator(0.5 * np.sin(2 * np.pi * 437.3 * times(2 ** 16 + 1))))
    for pair in ((modulator_case, longer), (longer, modulator_case)):
        assert_fails(run("--rise", *pair), ["65536", "65537", "equal length"])


# ---- word records that must fail ------------------------------------------------------------------

def test_words_missing_or_empty():
    assert_fails(run("--words", CASES / "spectrum_no_such_file.txt"), ["no such file"])
    assert_fails(run("--words", CASES / "spectrum_empty.txt"), ["empty", "no words"])


@pytest.mark.parametrize("case, words", [("garbled", ["garbled.txt:5", "not a number"]),
                                         ("fields", ["fields.txt:4", "2 fields"]),
                                         ("range", ["range.txt:5", "must be 0 or 1"])])
def test_words_garbled(case, words):
    assert_fails(run("--words", CASES / f"spectrum_words_{case}.txt"), words)


def test_a_bitstream_is_not_a_word_record(modulator_case):
    assert_fails(run("--words", modulator_case), ["1 fields"])


def test_words_at_two_gains_are_refused(known_words):
    """One word at gain four in the middle of a record at gain one."""
    mixed = edit_line(known_words, 30000, "12345 1 1", "mixed")
    assert_fails(run("--words", mixed), ["mixed.txt:30000", "one gain"])


def test_a_flagged_word_after_the_start_is_refused(known_words):
    late = edit_line(known_words, 30000, "12345 0 0", "late")
    assert_fails(run("--words", late), ["late.txt:30000", "after the start"])


def test_every_word_flagged(known_words):
    path = CASES / "spectrum_gen_words_flagged.txt"
    path.write_text("".join(line.rsplit(" ", 1)[0] + " 0\n" for line in known_words.read_text().splitlines()))
    assert_fails(run("--words", path), ["every word is flagged"])


def test_word_beyond_29_bits(known_words):
    wide = edit_line(known_words, 100, f"{2 ** 28} 0 1", "wide")
    assert_fails(run("--words", wide), ["wide.txt:100", "does not fit 29 bits"])


def test_words_too_few_for_the_band():
    """300 words put 30 bins in 1 kHz at 10 kS/s; a tone apart from DC needs 34."""
    t = np.arange(300) / WORD_RATE
    short = write_words("short", 0.5 * np.sin(2 * np.pi * 353.1 * t))
    assert_fails(run("--words", short), ["300 words", "30 bins", "at least 340 words"])


@pytest.mark.parametrize("args, word", [(("--decimation", "125", "x"), "goes with --words"),
                                        (("--words", "x", "--decimation", "100"), "invalid choice"),
                                        (("--words", "x", "y"), "give either")])
def test_bad_word_arguments(args, word):
    assert_fails(run(*args), [word])
