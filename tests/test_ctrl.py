"""Controller tests: RTL known answers, calibration, reset and the d_cosim smoke deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lysramp_ctrl.sv"
TESTBENCHES = ROOT / "tests" / "rtl"

# Window samples run from 0 to 2303 and the vertex is sample 1152, so a
# centred pulse of n samples starts at 1152 - (n - 1) / 2.
CASES = [
    # name, first sample, samples, count, code, under, over
    ("code_0", 1088, 129, 129, 0, 0, 0),
    ("code_512", 576, 1153, 1153, 512, 0, 0),
    ("code_513_even", 576, 1154, 1154, 513, 0, 0),
    ("code_1023", 65, 2175, 2175, 1023, 0, 0),
    ("short_under", 1089, 127, 127, 0, 1, 0),
    ("no_pulse", 0, 0, 0, 0, 1, 0),
    ("long_over", 64, 2177, 2177, 1023, 0, 1),
    ("longest_over", 1, 2303, 2303, 1023, 0, 1),
    ("second_sample", 1, 10, 10, 0, 1, 0),
    ("last_sample", 2303, 1, 1, 0, 1, 0),
    ("after_window", 2304, 100, 0, 0, 1, 0),
    ("cut_at_close", 1500, 1000, 804, 338, 0, 0),
    ("high_at_opening", -40, 100, 0, 1023, 0, 1),
    ("high_all_frame", -200, 2600, 0, 1023, 0, 1),
]

# The correction is a quarter of the summed error against 1152, rounded half up, and
# frame 6 converts a 1153-sample pulse with it.
CAL_CASES = [
    # name, vcal samples, corrected count, code
    ("positive", (1160, 1163, 1157, 1171), 1142, 507),
    ("negative_half", (1150, 1141, 1148, 1147), 1158, 515),
    ("positive_half", (1152, 1152, 1152, 1158), 1151, 511),
    ("ideal", (1152, 1152, 1152, 1152), 1153, 512),
]


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed")
    return path


def run(command, cwd, timeout=120):
    print("running", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    print(result.stdout[-4000:])
    print(result.stderr[-4000:])
    return result


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    require("iverilog")
    require("vvp")
    folder = tmp_path_factory.mktemp("ctrl_tb")
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "ctrl_tb", str(RTL),
                  str(TESTBENCHES / "ctrl_tb.sv")], folder)
    assert result.returncode == 0, "ctrl_tb did not compile"
    return folder / "ctrl_tb"


def test_lint():
    require("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "lysramp_ctrl_cosim", str(RTL),
                  str(ROOT / "rtl" / "lysramp_ctrl_cosim.sv")], ROOT)
    assert result.returncode == 0


@pytest.mark.parametrize("name, first, samples, count, code, under, over", CASES,
                         ids=[case[0] for case in CASES])
def test_known_answer(testbench, name, first, samples, count, code, under, over):
    result = run(["vvp", "-n", str(testbench), f"+first={first}", f"+samples={samples}",
                  f"+count={count}", f"+code={code}", f"+under={under}", f"+over={over}"],
                 testbench.parent)
    assert result.returncode == 0
    assert "FAIL" not in result.stdout
    assert figures(result.stdout).get("failures") == 0
    assert f"case: count = {count} code = {code} under = {under} over = {over}" in result.stdout


@pytest.mark.parametrize("name, vcal, corrected, code", CAL_CASES, ids=[case[0] for case in CAL_CASES])
def test_calibration_known_answer(testbench, name, vcal, corrected, code):
    arguments = [f"+cal{index}={samples}" for index, samples in enumerate(vcal)]
    result = run(["vvp", "-n", str(testbench), "+calibrate=1", *arguments, f"+corrected={corrected}",
                  f"+corrected_code={code}"], testbench.parent)
    assert result.returncode == 0
    assert "FAIL" not in result.stdout
    assert figures(result.stdout).get("failures") == 0
    assert f"corrected: count = {corrected} code = {code} under = 0 over = 0" in result.stdout


def test_calibration_wrong_answer_fails(testbench):
    result = run(["vvp", "-n", str(testbench), "+calibrate=1", "+cal0=1160", "+cal1=1163", "+cal2=1157",
                  "+cal3=1171", "+corrected=1143", "+corrected_code=507"], testbench.parent)
    assert "FAIL corrected" in result.stdout
    assert figures(result.stdout).get("failures") == 1


def test_reset_leaves_no_unknown(tmp_path):
    require("iverilog")
    require("vvp")
    result = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "ctrl_reset_tb", str(RTL),
                  str(TESTBENCHES / "ctrl_reset_tb.sv")], tmp_path)
    assert result.returncode == 0, "ctrl_reset_tb did not compile"
    result = run(["vvp", "-n", "ctrl_reset_tb"], tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values.get("checks", 0) > 10000
    assert values.get("unknown_outputs") == 0
    assert values.get("failures") == 0


def test_cosim_smoke(tmp_path):
    require("make")
    require("ngspice")
    require("verilator")
    result = run(["make", "rtl"], ROOT, timeout=600)
    assert result.returncode == 0, "make rtl failed"

    # Inline the controller and put the project root in place of $ROOT
    deck = (ROOT / "bench" / "ctrl_smoke.sp").read_text()
    include = (ROOT / "bench" / "ctrl.inc").read_text()
    assert ".include $ROOT/bench/ctrl.inc" in deck
    deck = deck.replace(".include $ROOT/bench/ctrl.inc", include).replace("$ROOT", str(ROOT))
    (tmp_path / "ctrl_smoke.sp").write_text(deck)

    result = run(["ngspice", "-b", "ctrl_smoke.sp"], tmp_path)
    assert result.returncode == 0
    assert "Error" not in result.stdout + result.stderr
    values = figures(result.stdout)
    assert values.get("code") == 512
    assert values.get("count") == 1153
    assert values.get("valid") == 1
    assert values.get("over") == 0
    assert values.get("under") == 0
    assert values.get("channel") == 0
    assert values.get("cal_done") == 0
    assert values.get("tracking") == 2
