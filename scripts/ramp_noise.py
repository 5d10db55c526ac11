"""Ramp noise at the comparator's two crossings, from .noise densities of the ramp blocks."""

import math
from typing import NamedTuple

import numpy as np

# Weighting grid, far finer than the oscillation of the window weights below 1 GHz
GRID_POINTS_PER_DECADE = 2000


class RampNoiseError(Exception):
    """A density file or request that can't give a noise figure."""


class Density(NamedTuple):
    frequency: np.ndarray
    density: np.ndarray


class CrossingNoise(NamedTuple):
    current_mv: float
    integrator_mv: float
    total_mv: float


def read_density(path):
    """Read a two-column ngspice wrdata file of frequency in Hz and noise density per root Hz."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RampNoiseError(f"{path} can't be read: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RampNoiseError(f"{path} line {number}: expected frequency and density, got {line.strip()!r}")
        try:
            frequency, density = float(words[0]), float(words[1])
        except ValueError:
            raise RampNoiseError(f"{path} line {number}: {line.strip()!r} is not two numbers") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
            raise RampNoiseError(f"{path} line {number}: frequency must be positive and density not negative")
        rows.append((frequency, density))
    if len(rows) < 2:
        raise RampNoiseError(f"{path} holds fewer than two points")
    frequency = np.array([row[0] for row in rows])
    if np.any(np.diff(frequency) <= 0):
        raise RampNoiseError(f"{path}: frequencies must ascend")
    return Density(frequency, np.array([row[1] for row in rows]))


def _on_grid(density, grid):
    """Power density on the grid, interpolated as a power law between the points."""
    power = np.maximum(density.density ** 2, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(density.frequency), np.log(power)))


def _segment(omega, weight, start, stop):
    """Fourier transform of a constant weight from start to stop, in seconds."""
    return weight * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega)


def crossing_noise(source, sink, integrator, fall_ns, rise_ns, fall_time_ns, reset_ns, source_ua, sink_ua,
                   fall_slope_mv_us, rise_slope_mv_us, bandwidth_mhz):
    """rms of the sum of the ramp's deviations at its fall and rise crossings of one level, in mV.

    The pulse narrows by that sum over the slope, so it is the ramp's share of the width noise
    expressed as a ramp level. The source's current noise is integrated from the start of the
    fall (dn) and the sink's from the vertex, so the source's noise before the fall crossing
    counts twice. The integrator's own output noise is sampled at both crossings against the
    level it held when its reset opened reset_ns before dn, which removes its slow noise. Both
    parts are weighted by a single pole at the comparator's bandwidth, and the densities are
    taken as independent, which is pessimistic for the reference's slow noise that the source
    and sink share.
    """
    if not 0 < fall_ns < fall_time_ns or rise_ns <= 0:
        raise RampNoiseError("the crossings must lie on the fall and on the rise")
    if min(source_ua, sink_ua, fall_slope_mv_us, rise_slope_mv_us, bandwidth_mhz, reset_ns) <= 0:
        raise RampNoiseError("currents, slopes, bandwidth and reset time must be positive")
    low = max(source.frequency[0], sink.frequency[0], integrator.frequency[0])
    high = min(source.frequency[-1], sink.frequency[-1], integrator.frequency[-1])
    if high <= low:
        raise RampNoiseError("the densities share no frequency range")
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), max(int(decades * GRID_POINTS_PER_DECADE), 2))
    omega = 2 * math.pi * grid
    pole = 1.0 / (1.0 + (grid / (bandwidth_mhz * 1e6)) ** 2)

    # Times from dn rising, in seconds
    fall = fall_ns * 1e-9
    vertex = fall_time_ns * 1e-9
    rise = vertex + rise_ns * 1e-9
    reset = -reset_ns * 1e-9

    # Current noise, in volts of ramp through each edge's slope over its current
    source_gain = (fall_slope_mv_us * 1e3 / (source_ua * 1e-6)) ** 2
    sink_gain = (rise_slope_mv_us * 1e3 / (sink_ua * 1e-6)) ** 2
    source_weight = np.abs(_segment(omega, 2.0, 0.0, fall) + _segment(omega, 1.0, fall, vertex)) ** 2
    sink_weight = np.abs(_segment(omega, 1.0, vertex, rise)) ** 2
    current = (source_gain * np.trapezoid(_on_grid(source, grid) * source_weight * pole, grid)
               + sink_gain * np.trapezoid(_on_grid(sink, grid) * sink_weight * pole, grid))

    # Integrator output noise at both crossings against the reset sample
    samples = np.abs(np.exp(-1j * omega * fall) + np.exp(-1j * omega * rise) - 2.0 * np.exp(-1j * omega * reset)) ** 2
    output = np.trapezoid(_on_grid(integrator, grid) * samples * pole, grid)

    return CrossingNoise(1e3 * math.sqrt(current), 1e3 * math.sqrt(output), 1e3 * math.sqrt(current + output))
