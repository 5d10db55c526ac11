"""Tests of the conversion bench's handling of simulator output."""

import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def fake_ngspice(folder, case, exit_code=0):
    """Put an ngspice on the path that prints a stored log instead of simulating."""
    binary = os.path.join(folder, "bin")
    os.makedirs(binary, exist_ok=True)
    script = os.path.join(binary, "ngspice")
    with open(script, "w") as handle:
        handle.write(f"#!/bin/sh\ncat '{os.path.join(CASES, case)}'\nexit {exit_code}\n")
    os.chmod(script, os.stat(script).st_mode | stat.S_IEXEC)
    return binary


def run_trim_ends(tmp_path, case, exit_code=0):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="tt", PATH=fake_ngspice(str(tmp_path), case, exit_code) + os.pathsep + os.environ["PATH"])
    print(f"running convert.py trim_ends on {case}")
    return subprocess.run([sys.executable, os.path.join("bench", "convert.py"), "trim_ends"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_good_output_gives_figures(tmp_path):
    result = run_trim_ends(tmp_path, "ramp_log_good.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "slope_code0_mv_us = 546.310" in result.stdout
    assert "fast_end_pct = -0.108" in result.stdout


@pytest.mark.parametrize("case", ["ramp_log_garbled.txt", "ramp_log_missing.txt"])
def test_garbled_or_missing_output_fails(tmp_path, case):
    result = run_trim_ends(tmp_path, case)
    assert result.returncode != 0
    assert "fast_end_pct" not in result.stdout


def test_simulator_exit_code_fails(tmp_path):
    result = run_trim_ends(tmp_path, "ramp_log_good.txt", exit_code=1)
    assert result.returncode != 0


def test_missing_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join("bench", "convert.py"), "offset"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_" in result.stderr
