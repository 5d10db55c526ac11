"""Ramp noise at the crossings: known densities, swapped edges and bad density files."""

import math

import numpy as np
import pytest

import ramp_noise

SLOPE_MV_US = 546.875
CURRENT_UA = 2.5
FALL_TIME_NS = 2880.0


START_HZ = 160e3 / 4096


def flat(value, low=10.0, high=1e9):
    frequency = np.logspace(math.log10(low), math.log10(high), 161)
    return ramp_noise.Density(frequency, np.full(frequency.size, value))


def lorentzian(value, corner_hz):
    """White density behind one pole, sampled densely enough for the power-law interpolation."""
    frequency = np.logspace(1, 9, 1601)
    return ramp_noise.Density(frequency, value / np.sqrt(1 + (frequency / corner_hz) ** 2))


def noise(source, sink, integrator, reset=None, fall_ns=1440.0, rise_ns=1440.0, bandwidth_mhz=1e9):
    return ramp_noise.crossing_noise(source, sink, integrator, reset or flat(0.0), fall_ns, rise_ns, FALL_TIME_NS,
                                     190.0, CURRENT_UA, CURRENT_UA, SLOPE_MV_US, SLOPE_MV_US, bandwidth_mhz, START_HZ)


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


def test_white_current_noise_splits_at_the_fall_crossing():
    print("1 pA/rtHz on the source: 1.0 us before the fall crossing, 1.88 us after it to the vertex")
    result = noise(flat(1e-12), flat(0.0), flat(0.0), fall_ns=1000.0, rise_ns=1880.0)
    print(f"read fall {result.fall_mv:.4f} mV, rest {result.rest_mv:.4f} mV, correlation {result.correlation:.4f}")
    assert result.fall_mv == pytest.approx(white_mv(1e-12, 1.0e-6), rel=0.01)
    assert result.rest_mv == pytest.approx(white_mv(1e-12, 1.88e-6), rel=0.01)
    assert abs(result.correlation) < 0.02
    total = math.sqrt(4 * result.fall_mv ** 2 + result.rest_mv ** 2
                      + 4 * result.correlation * result.fall_mv * result.rest_mv)
    assert result.total_mv == pytest.approx(total, rel=0.001)


@pytest.mark.parametrize("edge", ["source", "sink"])
def test_source_and_sink_noise_are_not_swapped(edge):
    print(f"noise on the {edge} only, fall crossing 1.0 us after dn")
    quiet, loud = flat(0.0), flat(1e-12)
    source, sink = (loud, quiet) if edge == "source" else (quiet, loud)
    result = noise(source, sink, flat(0.0), fall_ns=1000.0, rise_ns=1880.0)
    seconds = 4 * 1.0e-6 + 1.88e-6 if edge == "source" else 1.88e-6
    assert result.current_mv == pytest.approx(white_mv(1e-12, seconds), rel=0.01)
    if edge == "sink":
        assert result.fall_mv < 1e-9


def test_white_integrator_noise_is_sampled_at_both_crossings():
    print("10 nV/rtHz behind a 10 MHz pole, sampled at both crossings with a quiet reset")
    result = noise(flat(0.0), flat(0.0), flat(10e-9), bandwidth_mhz=10.0)
    expected = 1e3 * 10e-9 * math.sqrt(2 * 10e6 * math.pi / 2)
    print(f"read {result.integrator_mv:.4f} mV, expected {expected:.4f} mV, correlation {result.correlation:.3f}")
    assert result.integrator_mv == pytest.approx(expected, rel=0.03)

    # The rise crossing's sample less the fall crossing's is anti-correlated with the fall's
    assert result.correlation == pytest.approx(-1 / math.sqrt(2), abs=0.03)


def test_the_reset_sample_keeps_its_own_bandwidth():
    print("10 nV/rtHz behind the reset's own 10 MHz pole counts four times, whatever the comparator's pole")
    expected = 1e3 * 10e-9 * math.sqrt(4 * 10e6 * math.pi / 2)
    for bandwidth_mhz in (1.0, 100.0):
        result = noise(flat(0.0), flat(0.0), flat(0.0), lorentzian(10e-9, 10e6), bandwidth_mhz=bandwidth_mhz)
        print(f"comparator pole {bandwidth_mhz} MHz: read {result.integrator_mv:.4f} mV, expected {expected:.4f} mV")
        assert result.integrator_mv == pytest.approx(expected, rel=0.03)
        assert result.fall_mv == pytest.approx(expected / 2, rel=0.03)
        assert result.rest_mv < 1e-9


def test_slow_integrator_noise_cancels_against_the_reset_sample():
    slow = ramp_noise.Density(np.array([10.0, 100.0, 1e3, 1e4]), np.array([1e-6, 1e-7, 1e-8, 0.0]))
    result = ramp_noise.crossing_noise(flat(0.0, high=1e4), flat(0.0, high=1e4), slow, slow, 1440.0, 1440.0,
                                       FALL_TIME_NS, 190.0, CURRENT_UA, CURRENT_UA, SLOPE_MV_US, SLOPE_MV_US, 100.0,
                                       START_HZ)
    print(f"slow noise in both modes reads {result.integrator_mv:.6f} mV")
    assert result.integrator_mv < 0.001

    # The same slow noise in the reset sample alone does not cancel
    alone = ramp_noise.crossing_noise(flat(0.0, high=1e4), flat(0.0, high=1e4), flat(0.0, high=1e4), slow, 1440.0,
                                      1440.0, FALL_TIME_NS, 190.0, CURRENT_UA, CURRENT_UA, SLOPE_MV_US, SLOPE_MV_US,
                                      100.0, START_HZ)
    expected = 1e3 * 2 * math.sqrt(1e-10 / START_HZ)
    print(f"slow noise in the reset sample alone reads {alone.integrator_mv:.6f} mV, about {expected:.6f} mV")
    assert alone.integrator_mv == pytest.approx(expected, rel=0.1)
    assert alone.integrator_mv > 100 * result.integrator_mv


def test_noise_below_the_start_frequency_is_left_out():
    print("1 uV/rtHz from 10 Hz to 30 Hz and none above: nothing from 39 Hz on")
    density = ramp_noise.Density(np.array([10.0, 30.0, 31.0, 1e9]), np.array([1e-6, 1e-6, 0.0, 0.0]))
    result = noise(flat(0.0), flat(0.0), flat(0.0), density)
    assert result.integrator_mv < 1e-9


def test_crossings_off_the_ramp_fail():
    with pytest.raises(ramp_noise.RampNoiseError):
        noise(flat(1e-12), flat(1e-12), flat(0.0), fall_ns=3000.0)
    with pytest.raises(ramp_noise.RampNoiseError):
        noise(flat(1e-12), flat(1e-12), flat(0.0), rise_ns=-5.0)


def test_densities_below_the_start_frequency_fail():
    with pytest.raises(ramp_noise.RampNoiseError, match="no frequency range above the start"):
        noise(flat(1e-12, high=30.0), flat(1e-12), flat(0.0))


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
