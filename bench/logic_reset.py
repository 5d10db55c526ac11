#!/usr/bin/env python3
"""Controller reset test in Icarus, run by signoff once."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.getcwd()


def run(command, folder):
    print("logic_reset: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"logic_reset: {command[0]} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_reset_")
    os.makedirs(folder, exist_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "ctrl_reset_tb",
         os.path.join(ROOT, "rtl", "lysramp_ctrl.sv"), os.path.join(ROOT, "tests", "rtl", "ctrl_reset_tb.sv")], folder)
    output = run(["vvp", "-n", "ctrl_reset_tb"], folder)
    print(output, flush=True)

    # Read the testbench's totals; a missing total means the test did not finish
    totals = dict(re.findall(r"^(checks|unknown_outputs|failures) = (\d+)\s*$", output, re.M))
    if set(totals) != {"checks", "unknown_outputs", "failures"} or int(totals["checks"]) == 0:
        sys.exit("logic_reset: the testbench printed no complete totals")


if __name__ == "__main__":
    main()
