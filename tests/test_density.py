"""Tests of tools/density.py"""

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "density.py"
sys.path.insert(0, str(ROOT / "tools"))
import density  # noqa: E402

T = 800e-9        # one period
TICK = 50e-9
EDGE = 0.5e-9


def write_stream(name, bits, vdd=1.8, hi=None, lo=0.0, flip_at=None):
    """Write bits as ngspice's `wrdata FILE v(bs) v(bs_strobe)` does, in the sequencer's timing.

    One bit a period of 800 ns: bs turns at tick 1, bs_strobe is high from tick 2 to tick 10.
    hi and lo are bs's levels. flip_at is a tick inside the strobe where bs turns over, so that
    the strobe's rising and falling edges see unequal values.
    """
    hi = vdd if hi is None else hi
    level = {1: hi, -1: lo}
    rows = [(0.0, lo, 0.0)]
    bs = lo
    for n, b in enumerate(bits):
        t0 = (n + 1) * T            # tick 0 of this period (one idle period first)
        new = level[b]
        # bs edge at tick 1
        rows.append((t0 + TICK, bs, 0.0))
        rows.append((t0 + TICK + EDGE, new, 0.0))
        bs = new
        # strobe rise at tick 2
        rows.append((t0 + 2 * TICK, bs, 0.0))
        rows.append((t0 + 2 * TICK + EDGE, bs, vdd))
        if flip_at is not None:
            other = level[-b]
            rows.append((t0 + flip_at * TICK, bs, vdd))
            rows.append((t0 + flip_at * TICK + EDGE, other, vdd))
            bs = other
        # strobe fall at tick 10
        rows.append((t0 + 10 * TICK, bs, vdd))
        rows.append((t0 + 10 * TICK + EDGE, bs, 0.0))
    rows.append(((len(bits) + 1) * T, bs, 0.0))
    path = CASES / f"density_gen_{name}.txt"
    with open(path, "w") as fh:
        for t, v_bs, v_st in rows:
            fh.write(f" {t:.9e}  {v_bs:.6e}  {t:.9e}  {v_st:.6e} \n")
    return path


def run(path, vdd="1.8", window=()):
    args = [sys.executable, str(TOOL)]
    if vdd is not None:
        args += ["--vdd", str(vdd)]
    args += [str(a) for a in window]
    args.append(str(path))
    return subprocess.run(args, capture_output=True, text=True, cwd=ROOT)


def figure(out, name):
    for line in out.splitlines():
        key, sep, value = line.partition(" = ")
        if sep and key.strip() == name:
            return float(value)
    raise AssertionError(f"no '{name} = ' in {out!r}")


def expected(bits, skip=32, count=256):
    """The window's exact triangular mean, written out here apart from the tool."""
    num = Fraction(0)
    den = Fraction(0)
    for k in range(count):
        w = min(k + 1, count - k)
        num += w * bits[skip + k]
        den += w
    return num / den


def repeat(pattern, n):
    return [pattern[i % len(pattern)] for i in range(n)]


# ---- known densities ------------------------------------------------------------------------------

def test_weights_are_triangular():
    w = density.weights()
    assert len(w) == 256
    assert w[0] == 1 and w[127] == 128 and w[128] == 128 and w[255] == 1
    assert sum(w) == 16512


@pytest.mark.parametrize("phase", [0, 1, 2])
def test_one_one_minus_one_reads_one_third(phase):
    """Worked out: the weighted sum is 5504 of 16512, 1/3 exactly at each phase of the pattern
    (the triangle is two 128-long boxes convolved, and each box's error cancels in the other)."""
    bits = repeat([1, 1, -1], 300 + phase)[phase:]
    exact = expected(bits)
    assert exact == Fraction(1, 3)
    res = run(write_stream(f"third_{phase}", bits))
    assert res.returncode == 0, res.stderr
    d = figure(res.stdout, "density")
    assert d == pytest.approx(float(exact), abs=1e-6)
    assert figure(res.stdout, "bits") == 300


def test_one_third_is_not_two_thirds_or_minus_one_third():
    """A factor of 2 (0/1 bits) or a swapped sign must not pass for the true density 1/3."""
    res = run(write_stream("third_sign", repeat([1, 1, -1], 300)))
    d = figure(res.stdout, "density")
    assert abs(d - 1 / 3) < 0.002
    assert abs(d - 2 / 3) > 0.3 and abs(d + 1 / 3) > 0.6


def test_minus_one_third():
    bits = repeat([-1, -1, 1], 300)
    res = run(write_stream("minus_third", bits))
    assert figure(res.stdout, "density") == pytest.approx(float(expected(bits)), abs=1e-6)
    assert figure(res.stdout, "density") < -0.33


def test_window_is_bits_33_to_288():
    """-1 in the 32 settling bits and after bit 288, +1 between: exactly 1 (an offset of one reads less)."""
    bits = [-1] * 32 + [1] * 256 + [-1] * 12
    res = run(write_stream("window", bits))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "density") == pytest.approx(1.0, abs=1e-9)
    shifted = [-1] * 33 + [1] * 256 + [-1] * 11
    res = run(write_stream("window_late", shifted))
    assert figure(res.stdout, "density") < 0.9999


def test_weighting_is_triangular_not_flat():
    """Outer quarters +1, middle half -1: a flat mean gives 0, the triangle (4160 - 12352)/16512."""
    window = [1] * 64 + [-1] * 128 + [1] * 64
    bits = [1] * 32 + window
    res = run(write_stream("triangle", bits))
    assert figure(res.stdout, "density") == pytest.approx((4160 - 12352) / 16512, abs=1e-6)


# ---- it picks the right thing where the choices differ ----------------------------------------------

@pytest.mark.parametrize("bit", [1, -1])
def test_rising_edge_not_falling_edge(bit):
    """bs turns over between the strobe's rise and its fall, in both orders: the rise's value counts."""
    res = run(write_stream(f"flip_{'pos' if bit > 0 else 'neg'}", [bit] * 290, flip_at=6))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "density") == pytest.approx(bit, abs=1e-9)


def test_rising_edge_mixed_stream():
    bits = repeat([1, 1, -1], 300)
    res = run(write_stream("flip_third", bits, flip_at=6))
    assert figure(res.stdout, "density") == pytest.approx(float(expected(bits)), abs=1e-6)


def test_threshold_is_half_of_vdd_high_supply():
    """At 1.98 V a 'low' of 0.95 V is below 0.99 V (a fixed 0.9 V threshold would call it high)."""
    bits = repeat([1, 1, -1], 300)
    res = run(write_stream("vdd198", bits, vdd=1.98, lo=0.95), vdd="1.98")
    assert figure(res.stdout, "density") == pytest.approx(float(expected(bits)), abs=1e-6)


def test_threshold_is_half_of_vdd_low_supply():
    """At 1.62 V a 'high' of 0.85 V is above 0.81 V (a fixed 0.9 V threshold would call it low)."""
    bits = repeat([1, 1, -1], 300)
    res = run(write_stream("vdd162", bits, vdd=1.62, hi=0.85), vdd="1.62")
    assert figure(res.stdout, "density") == pytest.approx(float(expected(bits)), abs=1e-6)


# ---- what must fail -------------------------------------------------------------------------------

def assert_fails(res, words):
    assert res.returncode != 0
    assert "density" not in res.stdout
    assert res.stderr.strip(), "no message on stderr"
    for w in words:
        assert w in res.stderr, res.stderr


def test_exactly_288_strobes_pass_287_fail():
    res = run(write_stream("n288", repeat([1, -1], 288)))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "bits") == 288
    assert_fails(run(write_stream("n287", repeat([1, -1], 287))), ["287", "288"])


def test_missing_file():
    assert_fails(run(CASES / "density_no_such_file.txt"), ["no such file"])


def test_empty_file():
    assert_fails(run(CASES / "density_empty.txt"), ["empty"])


def test_garbled_file():
    assert_fails(run(CASES / "density_garbled.txt"), ["not a number"])


def test_wrong_columns():
    assert_fails(run(CASES / "density_columns.txt"), ["4 columns"])


def test_missing_vdd():
    assert_fails(run(write_stream("novdd", repeat([1, 1, -1], 300)), vdd=None), ["--vdd"])


def test_bad_vdd():
    assert_fails(run(write_stream("badvdd", repeat([1, 1, -1], 300)), vdd="-1.8"), ["--vdd"])


# ---- a window given by --skip and --count ------------------------------------------------------------

# Strobes 81..208 are +1 and 209..336 are -1: the triangle over 81..336 is symmetric, so that window
# reads 0 exactly, one strobe early or late reads about +-0.0155, and the swapped window (--skip 256
# --count 80, strobes 257..336) reads -1.
RECOVERY = [1] * 208 + [-1] * 128 + [1] * 20


def test_window_with_known_answer():
    res = run(write_stream("recovery", RECOVERY), window=("--skip", 80, "--count", 256))
    assert res.returncode == 0, res.stderr
    assert expected(RECOVERY, 80, 256) == 0
    assert figure(res.stdout, "density") == pytest.approx(0.0, abs=1e-9)
    assert figure(res.stdout, "window_first") == 81
    assert figure(res.stdout, "window_count") == 256


@pytest.mark.parametrize("skip, count", [(79, 256), (81, 256), (256, 80)])
def test_window_off_by_one_or_swapped_reads_otherwise(skip, count):
    res = run(write_stream(f"recovery_{skip}_{count}", RECOVERY), window=("--skip", skip, "--count", count))
    assert res.returncode == 0, res.stderr
    d = figure(res.stdout, "density")
    assert d == pytest.approx(float(expected(RECOVERY, skip, count)), abs=1e-6)
    assert abs(d) > 0.015


def test_short_window_weights():
    """A 4-strobe window weighs 1, 2, 2, 1: +1 +1 -1 +1 reads (1 + 2 - 2 + 1)/6."""
    bits = [-1] * 5 + [1, 1, -1, 1] + [-1] * 3
    res = run(write_stream("short", bits), window=("--skip", 5, "--count", 4))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "density") == pytest.approx(2 / 6, abs=1e-6)


def test_window_defaults_are_33_to_288():
    bits = repeat([1, 1, -1, -1, 1], 300)
    plain = run(write_stream("defaults", bits))
    given = run(write_stream("defaults", bits), window=("--skip", 32, "--count", 256))
    assert figure(plain.stdout, "density") == figure(given.stdout, "density")
    assert figure(plain.stdout, "window_first") == 33


def test_window_beyond_the_record_fails():
    assert_fails(run(write_stream("recovery_short", RECOVERY[:300]), window=("--skip", 80, "--count", 256)),
                 ["300", "336", "81..336"])


@pytest.mark.parametrize("window, word", [(("--skip", -1), "--skip"), (("--count", 1), "--count"),
                                          (("--count", 0), "--count")])
def test_bad_window_fails(window, word):
    assert_fails(run(write_stream("badwindow", repeat([1, 1, -1], 300)), window=window), [word])


def test_rest_takes_every_strobe_after_the_skip():
    """Eight settling bits, then 30 of one in three: the plain mean is -1/3, over 30 bits."""
    bits = [1] * 8 + repeat([1, -1, -1], 30)
    res = run(write_stream("rest", bits), window=("--skip", 8, "--rest", "--mean"))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "mean") == pytest.approx(-1 / 3, abs=1e-6)
    assert figure(res.stdout, "window_first") == 9
    assert figure(res.stdout, "window_count") == 30


def test_mean_is_flat_not_triangular():
    """+1 +1 -1 -1 -1 -1: mean -1/3, weighted (1 + 2 - 3 - 3 - 2 - 1)/12 = -1/2."""
    bits = [1, 1, -1, -1, -1, -1]
    res = run(write_stream("flat", bits), window=("--skip", 0, "--rest", "--mean"))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "mean") == pytest.approx(-1 / 3, abs=1e-6)
    assert figure(res.stdout, "density") == pytest.approx(-1 / 2, abs=1e-6)


def test_rest_with_too_few_strobes_fails():
    assert_fails(run(write_stream("rest_short", [1] * 9), window=("--skip", 8, "--rest")), ["9", "2 or more"])


# ---- two windows, one a file, by label ----------------------------------------------------------

def run_files(paths, label, window=("--skip", 4, "--count", 12)):
    args = [sys.executable, str(TOOL), "--vdd", "1.8", *[str(a) for a in window]]
    if label is not None:
        args += ["--label", label]
    return subprocess.run(args + [str(p) for p in paths], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("order", ["four_first", "one_first"])
def test_labels_name_each_files_window(order):
    """A window of +1 +1 -1 (1/3) and one of +1 -1 -1 -1 (-1/2): each label keeps its own file's."""
    third = write_stream("label_third", [-1] * 4 + repeat([1, 1, -1], 12))
    half = write_stream("label_half", [1] * 4 + repeat([1, -1, -1, -1], 12))
    paths, label = ([third, half], "four,one") if order == "four_first" else ([half, third], "one,four")
    res = run_files(paths, label)
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "four_density") == pytest.approx(float(expected(repeat([1, 1, -1], 12), 0, 12)), abs=1e-6)
    assert figure(res.stdout, "one_density") == pytest.approx(float(expected(repeat([1, -1, -1, -1], 12), 0, 12)), abs=1e-6)
    assert figure(res.stdout, "four_window_first") == 5
    assert "\ndensity = " not in "\n" + res.stdout


@pytest.mark.parametrize("label", [None, "four", "four,one,two", "four,four", "four,1one"])
def test_labels_must_name_each_file_once(label):
    path = write_stream("label_count", repeat([1, -1], 20))
    res = run_files([path, path], label)
    assert res.returncode == 2
    assert "density" not in res.stdout
    assert "--label" in res.stderr or "repeat" in res.stderr


def test_one_missing_file_prints_no_window():
    path = write_stream("label_good", repeat([1, -1], 20))
    res = run_files([path, CASES / "density_no_such_file.txt"], "four,one")
    assert_fails(res, ["no such file"])


# ---- the format ngspice really writes --------------------------------------------------------------

def test_reads_the_cosimulation_output():
    """seq_smoke.sp writes wrdata v(bs) v(bs_strobe) from the real d_cosim run; its 16 bits are the
    cmp pattern of periods 4..19, and 16 strobes are too few for a density."""
    smoke = subprocess.run(["ngspice", "-b", "benches/seq_smoke.sp"], capture_output=True, text=True,
                           cwd=ROOT, timeout=300)
    assert smoke.returncode == 0, smoke.stdout[-2000:] + smoke.stderr[-2000:]
    path = ROOT / "build" / "seq_smoke" / "bits.txt"
    bits = density.bits_at_strobes(density.read_wrdata(str(path)), 1.8)
    assert bits == [1, 1, -1, 1, -1, -1, -1, 1, 1, 1, -1, -1, 1, -1, 1, 1]
    assert_fails(run(path), ["16", "288"])
