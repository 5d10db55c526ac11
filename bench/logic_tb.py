#!/usr/bin/env python3
"""Controller testbench around the model in Verilator, run by signoff once."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.getcwd()
BINARY = os.path.join(ROOT, "build", "model", "logic_tb")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_logic.txt")


def main():
    if not os.path.isfile(BINARY):
        sys.exit("logic_tb: build/model/logic_tb is missing; build it with 'make model'")
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_tb_")
    os.makedirs(folder, exist_ok=True)

    command = [BINARY, f"+params={PARAMS}"]
    print("logic_tb: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        sys.exit("logic_tb: the testbench did not finish within 300 s")
    print(result.stdout, flush=True)
    if result.returncode != 0:
        sys.exit(f"logic_tb: the testbench failed with exit code {result.returncode}:\n{result.stderr}")

    # Read the totals; a missing total means the testbench did not finish
    totals = dict(re.findall(r"^(checks|failures|cal_checks|cal_failures) = (\d+)\s*$", result.stdout, re.M))
    if set(totals) != {"checks", "failures", "cal_checks", "cal_failures"} or 0 in (int(totals["checks"]),
                                                                                  int(totals["cal_checks"])):
        sys.exit("logic_tb: the testbench printed no complete totals")


if __name__ == "__main__":
    main()
