"""Tests of tools/mergefingers.py"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "mergefingers.py"
sys.path.insert(0, str(ROOT / "tools"))
import mergefingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.split("\n"):
        device = re.match(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\w*fet\w*) (.*)$", line)
        if device:
            params = dict(word.split("=") for word in device.group(7).split())
            found[device.group(1)] = (device.group(2, 3, 4), {key: float(value) for key, value in params.items()})
    return found


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


# Merge parallel fingers with their own areas
def test_four_alternating_fingers_become_one_device():
    merged, fingers, count = mergefingers.merge((CASES / "fingers_pair.spice").read_text())
    found = devices(merged)
    print(f"{fingers} fingers as {count} devices")
    assert (fingers, count) == (8, 4)
    nodes, params = found["X0"]
    assert nodes == ("a", "g1", "s")
    assert params["w"] == 16 and params["l"] == 0.5 and params["nf"] == 4
    # drain a: X0 ad, X1 as, X2 ad, X3 as; source s: the others
    assert params["ad"] == pytest.approx(0.58 + 0.29 + 0.58 + 0.58)
    assert params["pd"] == pytest.approx(4.29 + 2.29 + 4.29 + 4.29)
    assert params["as"] == pytest.approx(0.58 + 0.58 + 0.29 + 0.58)
    assert params["ps"] == pytest.approx(4.29 + 4.29 + 2.29 + 4.29)


def test_swapped_finger_keeps_its_areas_on_their_own_nets():
    found = devices(mergefingers.merge((CASES / "fingers_pair.spice").read_text())[0])
    nodes, params = found["X4"]
    assert nodes == ("b", "g2", "s") and params["nf"] == 2
    # X4 drain b has ad 1, X5 drain s: b gets X5's as 4; s gets X4's as 2 and X5's ad 3
    assert (params["ad"], params["as"]) == (5, 5)
    assert (params["pd"], params["ps"]) == (13, 13)


def test_unequal_fingers_stay_apart():
    found = devices(mergefingers.merge((CASES / "fingers_pair.spice").read_text())[0])
    assert found["X6"][1]["nf"] == 1 and found["X6"][1]["w"] == 2
    assert found["X7"][1]["nf"] == 1 and found["X7"][1]["l"] == 1


def test_other_lines_are_kept():
    merged = mergefingers.merge((CASES / "fingers_pair.spice").read_text())[0]
    assert "X8 a b VSS VSS sky130_fd_pr__res_high_po_1p41 l=11.3" in merged
    assert "C0 a VSS 1.5e-15" in merged


# Fail on what can't be read
def test_garbled_line_fails(tmp_path):
    result = run(CASES / "fingers_garbled.spice", tmp_path / "out.spice")
    print(result.stderr)
    assert result.returncode != 0 and "unparsed word" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and "can't read" in result.stderr


def test_netlist_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    result = run(tmp_path / "empty.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and "no .subckt" in result.stderr


def test_command_writes_the_reduced_netlist(tmp_path):
    result = run(CASES / "fingers_pair.spice", tmp_path / "out.spice")
    print(result.stdout)
    assert result.returncode == 0 and "8 fingers as 4 devices" in result.stdout
    assert "nf=4" in (tmp_path / "out.spice").read_text()
