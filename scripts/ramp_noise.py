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
    """rms deviations of the ramp at the two crossings of one level, in mV.

    total_mv is the rms of the deviations at both crossings summed, of which current_mv comes
    from the sources' current noise and integrator_mv from the integrator's own. fall_mv is the
    deviation at the fall crossing, which the rise crossing carries too, and rest_mv what the
    ramp adds between the two crossings; correlation is that of the two.
    """

    current_mv: float
    integrator_mv: float
    total_mv: float
    fall_mv: float
    rest_mv: float
    correlation: float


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


def crossing_noise(source, sink, integrator, reset, fall_ns, rise_ns, fall_time_ns, reset_ns, source_ua, sink_ua,
                   fall_slope_mv_us, rise_slope_mv_us, bandwidth_mhz, start_hz):
    """Deviations of the ramp at its fall and rise crossings of one level, in mV.

    The source's current noise is integrated from the start of the fall (dn) and the sink's
    from the vertex, so the source's noise before the fall crossing counts at both crossings.
    The integrator's output noise while integrating is sampled at both crossings against the
    charge that Cf froze when the reset opened reset_ns before dn, which is the noise of the
    reset density with the integrator's own bandwidth in reset. The two integrator densities
    are taken as one coherent source, since both are mostly the op-amp's input noise: below
    the frame rate they cancel, and far above it the cross terms average out. The sources'
    current and the integrator's output noise while integrating pass a single pole at the
    comparator's noise bandwidth; the frozen reset sample does not. Source, sink and
    integrator are taken as independent of each other, which is pessimistic for the
    reference's slow noise that source and sink share. Every density is integrated from
    start_hz.
    """
    if not 0 < fall_ns < fall_time_ns or rise_ns <= 0:
        raise RampNoiseError("the crossings must lie on the fall and on the rise")
    if min(source_ua, sink_ua, fall_slope_mv_us, rise_slope_mv_us, bandwidth_mhz, reset_ns, start_hz) <= 0:
        raise RampNoiseError("currents, slopes, bandwidth, reset time and start frequency must be positive")
    densities = (source, sink, integrator, reset)
    low = max([start_hz] + [density.frequency[0] for density in densities])
    high = min(density.frequency[-1] for density in densities)
    if high <= low:
        raise RampNoiseError("the densities share no frequency range above the start frequency")
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), max(int(decades * GRID_POINTS_PER_DECADE), 2))
    omega = 2 * math.pi * grid
    pole = 1.0 / (1.0 + (grid / (bandwidth_mhz * 1e6)) ** 2)

    # Times from dn rising, in seconds
    fall = fall_ns * 1e-9
    vertex = fall_time_ns * 1e-9
    rise = vertex + rise_ns * 1e-9
    opened = -reset_ns * 1e-9

    # Amplitudes of the current noise, in volts of ramp through each edge's slope over its current
    source_gain = fall_slope_mv_us * 1e3 / (source_ua * 1e-6)
    sink_gain = rise_slope_mv_us * 1e3 / (sink_ua * 1e-6)
    source_amplitude = source_gain * np.sqrt(_on_grid(source, grid) * pole)
    sink_amplitude = sink_gain * np.sqrt(_on_grid(sink, grid) * pole)
    source_fall = source_amplitude * _segment(omega, 1.0, 0.0, fall)
    source_rest = source_amplitude * _segment(omega, 1.0, fall, vertex)
    sink_rest = sink_amplitude * _segment(omega, 1.0, vertex, rise)

    # Integrator output at each crossing, less the reset sample
    running = np.sqrt(_on_grid(integrator, grid) * pole)
    frozen = np.sqrt(_on_grid(reset, grid))
    integrator_fall = running * np.exp(-1j * omega * fall) - frozen * np.exp(-1j * omega * opened)
    integrator_rest = running * (np.exp(-1j * omega * rise) - np.exp(-1j * omega * fall))

    def integral(values):
        return float(np.trapezoid(values, grid))

    # Variances of the summed deviation and of its two parts
    current = integral(np.abs(2 * source_fall + source_rest) ** 2 + np.abs(sink_rest) ** 2)
    output = integral(np.abs(2 * integrator_fall + integrator_rest) ** 2)
    fall_variance = integral(np.abs(source_fall) ** 2 + np.abs(integrator_fall) ** 2)
    rest_variance = integral(np.abs(source_rest) ** 2 + np.abs(sink_rest) ** 2 + np.abs(integrator_rest) ** 2)
    covariance = integral(np.real(source_fall * np.conj(source_rest) + integrator_fall * np.conj(integrator_rest)))
    scale = math.sqrt(fall_variance * rest_variance)
    correlation = min(1.0, max(-1.0, covariance / scale)) if scale > 0 else 0.0
    return CrossingNoise(1e3 * math.sqrt(current), 1e3 * math.sqrt(output), 1e3 * math.sqrt(current + output),
                         1e3 * math.sqrt(fall_variance), 1e3 * math.sqrt(rest_variance), correlation)
