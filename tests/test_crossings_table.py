"""Tests of tools/crossings_table.py"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "crossings_table.py"


def run(folder, *corners):
    result = subprocess.run([sys.executable, str(TOOL), str(folder), *corners], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def folder_with(tmp_path, text, corner="tt_lowv"):
    (tmp_path / f"{corner}.log").write_text(text)
    return tmp_path


# Copy each of signoff's row lines into the table
def test_rows_with_their_verdicts(tmp_path):
    folder = folder_with(tmp_path, (CASES / "crossings_tt_lowv.log").read_text())
    result = run(folder, "tt_lowv")
    assert result.returncode == 0
    assert "| ota1_dc_gain | tt_lowv | 101.2 dB | at least 66 | met |" in result.stdout
    assert "| reset_v2_mismatch | tt_lowv | 1.2 mV | at most 6 | met on the schematic |" in result.stdout
    assert "| startup | tt_lowv | 21.5 us | at most 20 | missed on the schematic |" in result.stdout
    assert "| ota1_cm_phase_margin | tt_lowv | 1 of 1 runs gave no value |  | not measured |" in result.stdout
    assert "4 rows, 2 not met." in result.stdout


# Fail on what can't be read
def test_row_at_another_corner_fails(tmp_path):
    folder = folder_with(tmp_path, (CASES / "crossings_tt_lowv.log").read_text().replace("at tt_lowv\n", "at tt\n", 1))
    result = run(folder, "tt_lowv")
    assert result.returncode == 1 and "not tt_lowv" in result.stderr


def test_garbled_row_fails(tmp_path):
    folder = folder_with(tmp_path, "row ota1_dc_gain met 101.2 dB\n")
    result = run(folder, "tt_lowv")
    assert result.returncode == 1 and "unparsed row line" in result.stderr


def test_log_without_rows_fails(tmp_path):
    folder = folder_with(tmp_path, "ota1_ol tt_lowv: no line 'name = number' was printed\n")
    result = run(folder, "tt_lowv")
    assert result.returncode == 1 and "no row was printed" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run(tmp_path, "tt_lowv")
    assert result.returncode == 1 and "no log" in result.stderr
