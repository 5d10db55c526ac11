"""Real-number model tests: ideal codes, delays, noise seeds and bad inputs."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL_TB = ROOT / "build" / "model" / "model_tb"
LOGIC_TB = ROOT / "build" / "model" / "logic_tb"
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
LSB = 1.4 / 1024
CODES = [0, 1, 2, 255, 511, 512, 767, 1022, 1023]


def centre(code):
    return 1.0 + (code + 0.5) * LSB


def run(arguments, folder):
    command = [str(MODEL_TB)] + arguments
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    return result


def records(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        index, vin, code, count, under, over, valid = line.split()
        rows.append({"index": int(index), "vin": float(vin), "code": int(code), "count": int(count),
                     "under": int(under), "over": int(over), "valid": int(valid)})
    return rows


def convert(folder, levels, params=IDEAL, extra=()):
    (folder / "levels.txt").write_text("".join(f"{level:.12f}\n" for level in levels))
    result = run([f"+params={params}", "+out=out.txt", "+mode=levels", "+levels=levels.txt", "+noise=0",
                  *extra], folder)
    assert result.returncode == 0, "model_tb failed"
    assert f"model_tb: {len(levels)} conversions" in result.stdout
    return records(folder / "out.txt")


@pytest.fixture(scope="module", autouse=True)
def binaries():
    for binary in (MODEL_TB, LOGIC_TB):
        if not binary.is_file():
            pytest.fail(f"{binary.relative_to(ROOT)} is missing; build it with 'make model'")


def test_code_centres(tmp_path):
    levels = [centre(code) for code in CODES] + [2.6]
    rows = convert(tmp_path, levels)
    assert [row["index"] for row in rows] == list(range(len(levels)))
    for row, level in zip(rows, levels):
        assert row["vin"] == pytest.approx(level, abs=1e-9)
        assert row["valid"] == 1
    for row, code in zip(rows, CODES):
        print(f"code {code}: read {row['code']} count {row['count']}")
        assert (row["code"], row["under"], row["over"]) == (code, 0, 0)
    above = rows[-1]
    assert (above["code"], above["count"], above["under"], above["over"]) == (1023, 0, 0, 1)


def test_vin1_path_difference(tmp_path):
    # vin1's path holds 1 LSB high, so its codes read one up; vin0 is unaffected
    params = tmp_path / "params.txt"
    params.write_text(IDEAL.read_text().replace("sampler_path 0.0 0.0", "sampler_path 1.3671875 -5.0"))
    codes = [100, 511, 900]
    levels = [centre(code) for code in codes]
    first = convert(tmp_path, levels, params)
    second = convert(tmp_path, levels, params, extra=["+sel=1"])
    print(f"vin0 codes {[row['code'] for row in first]}, vin1 codes {[row['code'] for row in second]}")
    assert [row["code"] for row in first] == codes
    assert [row["code"] for row in second] == [code + 1 for code in codes]


def test_unequal_delays(tmp_path):
    # A fall delay 10 ns longer than the rise delay narrows the pulse by four samples
    params = tmp_path / "params.txt"
    text = IDEAL.read_text().replace("delay 1.0 10.0 10.0", "delay 1.0 20.0 10.0")
    params.write_text(text.replace("delay 2.4 10.0 10.0", "delay 2.4 20.0 10.0"))
    codes = [100, 511, 900]
    rows = convert(tmp_path, [centre(code) for code in codes], params)
    assert [row["code"] for row in rows] == [code - 2 for code in codes]


def test_pedestal_follows_the_level(tmp_path):
    # A pedestal falling to -1 LSB at 2.4 V raises the balance level by up to one LSB, so the
    # pulse widens and the codes read high by the share of the range
    params = tmp_path / "params.txt"
    rows = "sampler 1.0 0.0 1.0\nsampler 2.4 -1.3671875 1.0\n"
    params.write_text(IDEAL.read_text().replace("sampler 1.7 0.0 1.0\n", rows))
    codes = [100, 600, 900]
    rows = convert(tmp_path, [centre(code) for code in codes], params)
    assert [row["code"] for row in rows] == [100, 601, 901]


def test_plate_gain_scales_the_comparator_offset(tmp_path):
    # An offset of 0.6836 mV on a plate gain of 0.5 moves the trip level by 1.367 mV, one LSB
    # up, so the pulse widens by two counts
    params = tmp_path / "params.txt"
    text = IDEAL.read_text().replace("comparator_offset_mv 0.0", "comparator_offset_mv 0.68359375")
    params.write_text(text.replace("sampler 1.7 0.0 1.0", "sampler 1.7 0.0 0.5"))
    codes = [100, 511, 900]
    rows = convert(tmp_path, [centre(code) for code in codes], params)
    assert [row["code"] for row in rows] == [code + 1 for code in codes]


def test_ramp_noise_spreads_the_codes(tmp_path):
    # With 2 LSB of ramp noise one level reads several codes; without it, one code
    params = tmp_path / "params.txt"
    text = IDEAL.read_text().replace("comparator_noise_mv 0.041", "comparator_noise_mv 0.0")
    params.write_text(text)
    quiet = tmp_path / "quiet.txt"
    quiet.write_text(text)
    params.write_text(text.replace("ramp_noise 1.7 0.0 0.0 0.0", "ramp_noise 1.7 0.0 2.734375 0.0"))
    codes = {}
    for name, path in (("noisy", params), ("quiet", quiet)):
        result = run([f"+params={path}", f"+out={name}.txt", "+mode=sweep", "+start=1.70068", "+stop=1.70068",
                      "+points=40", "+noise=1", "+seed=5"], tmp_path)
        assert result.returncode == 0, "model_tb failed"
        codes[name] = {row["code"] for row in records(tmp_path / f"{name}.txt")}
    print(f"codes read: {codes}")
    assert len(codes["quiet"]) == 1
    assert len(codes["noisy"]) >= 3


def code_spread(folder, name, text):
    """Standard deviation of the codes of one level, 400 noisy conversions."""
    path = folder / f"{name}.txt"
    path.write_text(text)
    result = run([f"+params={path}", f"+out={name}_out.txt", "+mode=sweep", "+start=1.70068", "+stop=1.70068",
                  "+points=400", "+noise=1", "+seed=7"], folder)
    assert result.returncode == 0, "model_tb failed"
    codes = [row["code"] for row in records(folder / f"{name}_out.txt")]
    mean = sum(codes) / len(codes)
    return (sum((code - mean) ** 2 for code in codes) / len(codes)) ** 0.5


def test_ramp_noise_at_the_fall_crossing_moves_both_crossings(tmp_path):
    # One LSB at the fall crossing and one after it: correlated, the rise moves by twice the
    # fall and the codes spread by 1.5 LSB; anti-correlated, the rise stays and they spread by 0.5
    text = IDEAL.read_text().replace("comparator_noise_mv 0.041", "comparator_noise_mv 0.0")
    spreads = {}
    for name, correlation in (("together", 1.0), ("against", -1.0)):
        spreads[name] = code_spread(tmp_path, name, text.replace(
            "ramp_noise 1.7 0.0 0.0 0.0", f"ramp_noise 1.7 1.3671875 1.3671875 {correlation}"))
    print(f"code spreads: {spreads}")
    assert spreads["together"] == pytest.approx(1.5, rel=0.15)
    assert spreads["against"] == pytest.approx(0.5, rel=0.25)


def test_seeds(tmp_path):
    sweep = [f"+params={IDEAL}", "+mode=sweep", "+start=1.30", "+stop=1.31", "+points=300", "+noise=1"]
    texts = []
    for name, seed in (("first", 3), ("again", 3), ("other", 4)):
        result = run(sweep + [f"+seed={seed}", f"+out={name}.txt"], tmp_path)
        assert result.returncode == 0, "model_tb failed"
        texts.append((tmp_path / f"{name}.txt").read_text())
    assert texts[0] == texts[1]
    assert texts[0] != texts[2]


@pytest.mark.parametrize("old, new, message", [
    ("start_v 2.4875", "start_v 2.48x75", "line 6: '2.48x75' is not a number"),
    ("comparator_noise_mv 0.041\n", "", "comparator_noise_mv is missing"),
    ("temp_c 27.0", "temperature 27.0", "line 4: unknown key 'temperature'"),
    ("ramp 1.35 2080.0 800.0", "ramp 1.35 2080.0", "line 14: ramp needs LEVEL_V FALL_NS RISE_NS"),
    ("ramp 1.7 1440.0", "ramp 1.3 1440.0", "line 15: ramp levels must ascend"),
    ("delay 1.0 10.0 10.0\ndelay 2.4 10.0 10.0\n", "", "the delay table needs at least 1 line"),
    ("sampler 1.7 0.0 1.0\n", "", "the sampler table needs at least 1 line"),
    ("sampler 1.7 0.0 1.0", "sampler 1.7 0.0", "line 8: sampler needs LEVEL_V PEDESTAL_MV PLATE_GAIN"),
    ("sampler 1.7 0.0 1.0", "sampler 1.7 0.0 -1.0", "line 8: the plate gain must be positive"),
    ("ramp_noise 1.7 0.0 0.0 0.0\n", "", "the ramp_noise table needs at least 1 line"),
    ("ramp_noise 1.7 0.0 0.0 0.0", "ramp_noise 1.7 0.0 -0.1 0.0", "line 9: the ramp noise is negative"),
    ("ramp_noise 1.7 0.0 0.0 0.0", "ramp_noise 1.7 0.1 0.1 1.5", "line 9: the ramp noise correlation lies outside"),
    ("ramp_noise 1.7 0.0 0.0 0.0", "ramp_noise 1.7 0.0", "line 9: ramp_noise needs LEVEL_V FALL_MV REST_MV CORRELATION"),
    ("sampler_path 0.0 0.0\n", "", "sampler_path is missing"),
    ("sampler_path 0.0 0.0", "sampler_path 0.0", "line 21: sampler_path needs VIN1_MV VCAL_MV"),
    ("sampler_path 0.0 0.0", "sampler_path 0.0 -0.4mV", "line 21: '-0.4mV' is not a number"),
    ("sampler_path 0.0 0.0", "sampler_path 0.0 0.0\nsampler_path 0.1 0.1", "line 22: sampler_path is given twice"),
], ids=["garbled", "missing_scalar", "unknown_key", "short_line", "descending", "no_delay", "no_sampler",
        "short_sampler", "negative_gain", "no_ramp_noise", "negative_noise", "correlation", "short_noise",
        "no_path", "short_path", "garbled_path", "path_twice"])
def test_bad_params(tmp_path, old, new, message):
    assert old in IDEAL.read_text()
    params = tmp_path / "params.txt"
    params.write_text(IDEAL.read_text().replace(old, new))
    result = run([f"+params={params}", "+out=out.txt", "+mode=sweep", "+start=1", "+stop=2", "+points=2"],
                 tmp_path)
    assert result.returncode != 0
    assert f"{params}" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr


def test_missing_params(tmp_path):
    result = run([f"+params={tmp_path / 'none.txt'}", "+out=out.txt", "+mode=sweep", "+start=1", "+stop=2",
                  "+points=2"], tmp_path)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["+out=out.txt", "+mode=sweep", "+start=1", "+stop=2", "+points=2"], "+params is missing"),
    ([f"+params={IDEAL}", "+out=out.txt", "+mode=sweep", "+start=1", "+stop=2"], "+points is missing"),
    ([f"+params={IDEAL}", "+out=out.txt", "+mode=sine", "+samples=8", "+cycles=1", "+amplitude=0.5",
      "+centre=1.7", "+noise=2"], "+noise=2 must be 0 or 1"),
    ([f"+params={IDEAL}", "+out=out.txt", "+mode=sweep", "+start=1", "+stop=2", "+points=2", "+sel=2"],
     "+sel=2 must be 0 or 1"),
], ids=["params", "points", "noise", "sel"])
def test_bad_plusargs(tmp_path, arguments, message):
    result = run(arguments, tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
