"""Ramp noise at the crossings: known densities, swapped edges and bad density files."""

import math

import numpy as np
import pytest

import ramp_noise

SLOPE_MV_US = 546.875
CURRENT_UA = 2.5
FALL_TIME_NS = 2880.0


def flat(value, low=10.0, high=1e9):
    frequency = np.logspace(math.log10(low), math.log10(high), 161)
    return ramp_noise.Density(frequency, np.full(frequency.size, value))


def noise(source, sink, integrator, fall_ns=1440.0, rise_ns=1440.0, bandwidth_mhz=1e9):
    return ramp_noise.crossing_noise(source, sink, integrator, fall_ns, rise_ns, FALL_TIME_NS, 190.0, CURRENT_UA,
                                     CURRENT_UA, SLOPE_MV_US, SLOPE_MV_US, bandwidth_mhz)


def white_mv(density, seconds):
    """rms of white current noise integrated with a weight whose square integrates to seconds."""
    gain = SLOPE_MV_US * 1e3 / (CURRENT_UA * 1e-6)
    return 1e3 * gain * density * math.sqrt(seconds / 2)


def test_white_current_noise_counts_the_fall_before_the_crossing_twice():
    print("1 pA/rtHz on both edges at 1.70 V: weight 2 for 1.44 us, then 1 for 2.88 us")
    result = noise(flat(1e-12), flat(1e-12), flat(0.0))
    expected = white_mv(1e-12, 4 * 1.44e-6 + 1.44e-6 + 1.44e-6)
    print(f"read {result.current_mv:.4f} mV, expected {expected:.4f} mV")
    assert result.current_mv == pytest.approx(expected, rel=0.01)
    assert result.integrator_mv < 1e-9
    assert result.total_mv == pytest.approx(result.current_mv)


@pytest.mark.parametrize("edge", ["source", "sink"])
def test_source_and_sink_noise_are_not_swapped(edge):
    print(f"noise on the {edge} only, fall crossing 1.0 us after dn")
    quiet, loud = flat(0.0), flat(1e-12)
    source, sink = (loud, quiet) if edge == "source" else (quiet, loud)
    result = noise(source, sink, flat(0.0), fall_ns=1000.0, rise_ns=1880.0)
    seconds = 4 * 1.0e-6 + 1.88e-6 if edge == "source" else 1.88e-6
    assert result.current_mv == pytest.approx(white_mv(1e-12, seconds), rel=0.01)


def test_white_integrator_noise_is_sampled_at_three_instants():
    print("10 nV/rtHz behind a 10 MHz pole, sampled twice against twice the reset sample")
    result = noise(flat(0.0), flat(0.0), flat(10e-9), bandwidth_mhz=10.0)
    expected = 1e3 * 10e-9 * math.sqrt(6 * 10e6 * math.pi / 2)
    print(f"read {result.integrator_mv:.4f} mV, expected {expected:.4f} mV")
    assert result.integrator_mv == pytest.approx(expected, rel=0.03)


def test_slow_integrator_noise_cancels_against_the_reset_sample():
    slow = ramp_noise.Density(np.array([10.0, 100.0, 1e3, 1e4]), np.array([1e-6, 1e-7, 1e-8, 0.0]))
    result = ramp_noise.crossing_noise(flat(0.0, high=1e4), flat(0.0, high=1e4), slow, 1440.0, 1440.0,
                                       FALL_TIME_NS, 190.0, CURRENT_UA, CURRENT_UA, SLOPE_MV_US, SLOPE_MV_US, 100.0)
    print(f"slow noise reads {result.integrator_mv:.6f} mV")
    assert result.integrator_mv < 0.001


def test_crossings_off_the_ramp_fail():
    with pytest.raises(ramp_noise.RampNoiseError):
        noise(flat(1e-12), flat(1e-12), flat(0.0), fall_ns=3000.0)
    with pytest.raises(ramp_noise.RampNoiseError):
        noise(flat(1e-12), flat(1e-12), flat(0.0), rise_ns=-5.0)


@pytest.mark.parametrize("text, message", [
    ("1e1 2e-12\n1e2 garbled\n", "not two numbers"),
    ("1e1 2e-12 3\n", "expected frequency and density"),
    ("1e1 2e-12\n", "fewer than two points"),
    ("1e2 2e-12\n1e1 2e-12\n", "must ascend"),
    ("1e1 -2e-12\n1e2 2e-12\n", "not negative"),
    ("", "fewer than two points"),
], ids=["garbled", "columns", "short", "descending", "negative", "empty"])
def test_bad_density_files_fail(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ramp_noise.RampNoiseError, match=message):
        ramp_noise.read_density(path)


def test_missing_density_file_fails(tmp_path):
    with pytest.raises(ramp_noise.RampNoiseError, match="can't be read"):
        ramp_noise.read_density(tmp_path / "none.txt")


def test_good_density_file_reads(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.00000000e+01  5.57437950e-11 \n 1.12201845e+01  5.22544772e-11 \n")
    density = ramp_noise.read_density(path)
    assert list(density.frequency) == [10.0, 11.2201845]
    assert density.density[1] == pytest.approx(5.22544772e-11)
