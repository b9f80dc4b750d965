"""Tests of the Makefile's checks before a build"""

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")

# Every tool that a goal can ask for, and the shell utilities of the recipes
TOOLS = ("xschem", "ngspice", "magic", "netgen", "klayout", "verilator", "g++", "iverilog", "vvp",
         "yosys", "openroad", "signoff", "python3", "bash", "make", "tee", "grep", "head", "sed", "awk")

# The checks take well under a second; a build or a simulation takes minutes
QUICK_S = 30


def tool_path(folder, leave_out=()):
    """A PATH of one folder, with a link to each tool on this PATH except those left out."""
    folder.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        if found and tool not in leave_out:
            (folder / tool).symlink_to(found)
    return str(folder)


def run_make(*args, cwd=ROOT, path=None, pdk_root=None):
    """Run make with a clean make environment; its exit code, output and time."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    if path is not None:
        env["PATH"] = path
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    command = [MAKE, "--no-print-directory", *args]
    print("running", " ".join(command[2:]), "in", cwd, flush=True)

    # Stop the whole group if a check lets a build start
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=QUICK_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        pytest.fail(f"make {' '.join(args)} still ran after {QUICK_S} s:\n{output}")
    elapsed = time.monotonic() - start
    print(output, f"exit {process.returncode} after {elapsed:.2f} s", sep="")
    return process.returncode, output


def assert_stopped(code, output, *names):
    """Non-zero exit, a line for each name, and no recipe line before the stop."""
    assert code != 0
    lines = output.splitlines()
    for name in names:
        assert sum(name in line for line in lines) == 1, f"{name} not named on exactly one line"
    ran = [line for line in lines if not line.startswith("missing ")
           and "stopped before running anything" not in line]
    assert not ran, f"make went on past its checks: {ran}"


def test_demo_without_ngspice(tmp_path):
    code, output = run_make("demo", path=tool_path(tmp_path / "bin", ["ngspice"]))
    assert_stopped(code, output, "ngspice is not on PATH")


def test_demo_without_signoff(tmp_path):
    code, output = run_make("demo", path=tool_path(tmp_path / "bin", ["signoff"]))
    assert_stopped(code, output, "signoff is not on PATH")


def test_demo_with_pdk_root_on_a_missing_folder():
    missing = Path("/tmp/nokit")
    assert not missing.exists(), f"{missing} exists, so it can't stand for a missing kit"
    code, output = run_make("demo", pdk_root=missing)
    assert_stopped(code, output, "PDK_ROOT=/tmp/nokit holds no sky130A")


def test_demo_with_a_wrong_kit_name(tmp_path):
    """PDK_ROOT holds a kit called nokit and no sky130A."""
    (tmp_path / "pdk" / "nokit").mkdir(parents=True)
    code, output = run_make("demo", pdk_root=tmp_path / "pdk")
    assert_stopped(code, output, f"PDK_ROOT={tmp_path / 'pdk'} holds no sky130A")


def test_unit_asks_for_signoff_only_to_extract(tmp_path):
    """On a built tree `make unit` calls no signoff; with the extraction due it does, and says so."""
    extracted = subprocess.run([MAKE, "-q", "PREFLIGHT=done", "build/extracted/ota1_fingers.spice"],
                               cwd=ROOT, capture_output=True).returncode == 0
    print("extraction up to date:", extracted)
    code, output = run_make("-n", "unit", f"PYTHON={sys.executable}",
                            path=tool_path(tmp_path / "bin", ["signoff"]))
    if extracted:
        assert code == 0, output
        assert "signoff" not in output
    else:
        assert_stopped(code, output, "signoff is not on PATH")


def test_fresh_clone_names_each_missing_part(tmp_path):
    """A clone with nothing built, no xschem or Magic, and a kit that lacks both rc files."""
    clone = tmp_path / "clone"
    clone.mkdir()
    shutil.copy(ROOT / "Makefile", clone)
    for folder in ("cells", "rtl", "model", "layout", "tools"):
        shutil.copytree(ROOT / folder, clone / folder)
    kit = tmp_path / "pdk" / "sky130A"
    (kit / "libs.tech").mkdir(parents=True)
    code, output = run_make("unit", f"PYTHON={sys.executable}", cwd=clone,
                            path=tool_path(tmp_path / "bin", ["xschem", "magic"]),
                            pdk_root=tmp_path / "pdk")
    assert_stopped(code, output, "xschem is not on PATH", "magic is not on PATH",
                   f"{kit}/libs.tech/xschem/xschemrc", f"{kit}/libs.tech/magic/sky130A.magicrc")
    assert not (clone / "build").exists(), "the checks built something"
