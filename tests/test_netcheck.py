"""Tests of tools/netcheck.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "netcheck.py"
GOOD = (CASES / "netcheck_good.spice").read_text()


def check(path):
    result = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


# Pass the kit's sizes and expressions
def test_drawable_netlist_passes():
    result = check(CASES / "netcheck_good.spice")
    assert result.returncode == 0 and "2 MOSFETs" in result.stdout


# Catch each undrawable size, one change at a time
@pytest.mark.parametrize("old, new, message", [
    ("res_high_po W=0.69", "res_high_po W=1", "not a drawable width"),
    ("res_high_po_1p41", "res_high_po_1p00", "not a drawable width"),
    ("W=30 L=30 MF=1", "W=40 L=30 MF=1", "over 30 um"),
    ("W=30 L=30 MF=1", "W=30 L=30.5 MF=1", "over 30 um"),
    ("pfet_01v8_lvt L=0.35", "pfet_01v8_lvt L=0.15", "pfet_01v8_lvt L=0.15"),
    ("nfet_01v8_lvt L=0.15 W=4 nf=2", "nfet_01v8_lvt L=0.15 W=0.6 nf=2", "finger W=0.3"),
    ("ad=0.58 as=0.58", "as=0.58", "no ad"),
    ("ps=4.58 mult=1 m=1", "ps=0 mult=1 m=1", "ps=0 is not positive"),
    ("MF=1 m=1", "MF=2 m=2", "repeat the instance"),
    ("ad='int((nf+1)/2) * W/nf * 0.29'", "ad='foo(W)'", "can't be evaluated"),
])
def test_undrawable_size_fails(tmp_path, old, new, message):
    assert old in GOOD
    path = tmp_path / "bad.spice"
    path.write_text(GOOD.replace(old, new, 1))
    result = check(path)
    assert result.returncode == 1 and message in result.stderr


# Fail on what can't be read
def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "none.spice")
    assert result.returncode == 1 and "can't read" in result.stderr


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    result = check(path)
    assert result.returncode == 1 and "no subcircuit" in result.stderr
