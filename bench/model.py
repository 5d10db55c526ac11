#!/usr/bin/env python3
"""lysramp real-number model bench, run by signoff once a corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import linearity  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
import simulation  # noqa: E402

# A coarse sweep finds the converter's range, and the fine sweep then covers it with 64
# points a LSB and 8 LSB to spare at either end.
COARSE_START_V = 0.70
COARSE_STOP_V = 2.70
COARSE_POINTS_PER_LSB = 2
SWEEP_POINTS_PER_LSB = 64
SWEEP_MARGIN_LSB = 8

# Coherent sine at -1 dBFS
SINE_SAMPLES = 4096
SINE_CYCLES = 1021
SINE_CENTRE_V = 1.70
SINE_AMPLITUDE_V = 0.7 * 10 ** (-1 / 20)


def print_parameters(parameters):
    for name in ("start_v", "vertex_v", "comparator_offset_mv"):
        print(f"{name} = {parameters[name]:.6g}")
    for level, fall, rise in parameters["delay"]:
        print(f"delay_fall_{model_run.delay_tag(level)}_ns = {fall:.4f}")
        print(f"delay_rise_{model_run.delay_tag(level)}_ns = {rise:.4f}")
    for level, pedestal, gain in parameters["sampler"]:
        print(f"pedestal_{model_run.delay_tag(level)}_mv = {pedestal:.4f}")
        print(f"plate_gain_{model_run.delay_tag(level)} = {gain:.5f}")


def coarse_points():
    return round((COARSE_STOP_V - COARSE_START_V) / measure.LSB_V * COARSE_POINTS_PER_LSB) + 1


def converter_range(parameters_path):
    """Inputs of the last code 0 and the first code 1023 in a coarse sweep, with its CPU seconds."""
    points = coarse_points()
    record, cpu = model_run.run_model("model_coarse", parameters_path,
                                      ["+mode=sweep", f"+start={COARSE_START_V}", f"+stop={COARSE_STOP_V}",
                                       f"+points={points}"], points, noise=False)
    zeros = [entry.vin for entry in record if entry.code == 0]
    fulls = [entry.vin for entry in record if entry.code == 1023]
    if not zeros or not fulls:
        sys.exit(f"model: the coarse sweep from {COARSE_START_V} V to {COARSE_STOP_V} V reaches "
                 f"{'no code 0' if not zeros else 'no code 1023'}, so the converter's range lies beyond it")
    low, high = max(vin for vin in zeros if vin < min(fulls)), min(fulls)
    print(f"model: codes 0 and 1023 end at {low:.5f} V and start at {high:.5f} V", flush=True)
    return low, high, cpu


def interpolate(table, level, column):
    """Linear interpolation in a (level, fall, rise) table, extended from its end segments.

    A table of one level is constant, as in the model.
    """
    if not table:
        raise ValueError("an empty table can't be interpolated")
    if len(table) == 1:
        return table[0][column]
    index = 1
    while index < len(table) - 1 and table[index][0] < level:
        index += 1
    low, high = table[index - 1], table[index]
    share = (level - low[0]) / (high[0] - low[0])
    return low[column] + share * (high[column] - low[column])


def endpoint_deviation(values):
    """Largest deviation of a list of values from the line through its first and last."""
    count = len(values) - 1
    worst = 0.0
    for index, value in enumerate(values):
        line = values[0] + (values[-1] - values[0]) * index / count
        if abs(value - line) > abs(worst):
            worst = value - line
    return worst


def inl_shares(parameters):
    """INL that the ramp's shape, the comparator's delays and the sampler each give alone, in LSB.

    The pulse width is the vertex time less the fall crossing plus the rise crossing, and
    each LSB widens it by two counts of 2.5 ns, so a width error of 5 ns is one LSB. The
    sampler moves the level that the ramp must reach by the pedestal and the comparator's
    offset, both divided by the plate gain, and a level 1 LSB higher is one LSB.
    """
    levels = [1.0 + 0.005 * step for step in range(281)]
    vertex_ns = 576 * 5.0
    ramp = [vertex_ns - interpolate(parameters["ramp"], level, 1) + interpolate(parameters["ramp"], level, 2)
            for level in levels]
    delay = [interpolate(parameters["delay"], level, 2) - interpolate(parameters["delay"], level, 1)
             for level in levels]
    offset_mv = parameters["comparator_offset_mv"]
    sampler = [(offset_mv - interpolate(parameters["sampler"], level, 1)) / interpolate(parameters["sampler"], level, 2)
               for level in levels]
    lsb_mv = 1e3 * measure.LSB_V
    return (endpoint_deviation(ramp) / 5.0, endpoint_deviation(delay) / 5.0,
            endpoint_deviation(sampler) / lsb_mv)


def noise_at(parameters, level):
    """The ramp's noise at a level, input-referred: half the summed deviation at both crossings."""
    table = [(entry_level, noise.total_mv, noise.current_mv, noise.integrator_mv)
             for entry_level, noise in parameters["ramp_noise"]]
    return [interpolate(table, level, column) / 2 for column in (1, 2, 3)]


def main():
    print(f"model: at {simulation.environment('SIGNOFF_CORNER')}", flush=True)
    trim_code = simulation.search_trim()
    parameters = model_run.block_parameters(trim_code)
    path = os.path.join(simulation.environment("SIGNOFF_DIR"), "model_parameters.txt")
    model_run.write_parameters(path, parameters, trim_code)
    print_parameters(parameters)
    ramp_share, comparator_share, sampler_share = inl_shares(parameters)
    print(f"inl_ramp_share_lsb = {ramp_share:.4f}")
    print(f"inl_comparator_share_lsb = {comparator_share:.4f}")
    print(f"inl_sampler_share_lsb = {sampler_share:.4f}")

    # Print each noise share, input-referred
    ktc = model_run.ktc_noise_mv(parameters)
    ramp_total, ramp_current, ramp_integrator = noise_at(parameters, 1.70)
    print(f"model: noise estimated from .noise and drawn in the model, since ngspice's transient is noiseless, "
          f"integrated from {model_run.NOISE_START_HZ:.4g} Hz: comparator {parameters['comparator_noise_mv']:.4f} mV "
          f"rms at each crossing, to its noise bandwidth of {parameters['comparator_bandwidth_mhz']:.2f} MHz "
          f"(comp_noise deck), ramp {ramp_total:.4f} mV rms input-referred at 1.70 V (ramp_noise deck, sources "
          f"{ramp_current:.4f} mV and integrator {ramp_integrator:.4f} mV), kT/C {ktc:.4f} mV rms "
          f"from {model_run.SAMPLE_CAP_PF} pF at {parameters['temp_c']} C", flush=True)
    print(f"comparator_noise_mv = {parameters['comparator_noise_mv']:.5f}")
    print(f"comparator_noise_bandwidth_mhz = {parameters['comparator_bandwidth_mhz']:.3f}")
    print(f"ktc_noise_mv = {ktc:.5f}")
    print(f"ramp_noise_mv = {ramp_total:.5f}")
    print(f"ramp_noise_sources_mv = {ramp_current:.5f}")
    print(f"ramp_noise_integrator_mv = {ramp_integrator:.5f}")
    for level in (1.05, 2.35):
        print(f"ramp_noise_{model_run.delay_tag(level)}_mv = {noise_at(parameters, level)[0]:.5f}")

    # Find the range, then measure static linearity from a fine sweep
    low, high, coarse_cpu = converter_range(path)
    start = low - SWEEP_MARGIN_LSB * measure.LSB_V
    stop = high + SWEEP_MARGIN_LSB * measure.LSB_V
    points = round((stop - start) / measure.LSB_V * SWEEP_POINTS_PER_LSB) + 1
    print(f"model: fine sweep from {start:.5f} V to {stop:.5f} V in {points} points", flush=True)
    sweep, sweep_cpu = model_run.run_model("model_sweep", path, ["+mode=sweep", f"+start={start:.6f}",
                                                                 f"+stop={stop:.6f}", f"+points={points}"], points)
    try:
        static = linearity.static_linearity([entry.code for entry in sweep])
    except linearity.LinearityError as error:
        sys.exit(f"model: sweep: {error}")
    print(f"inl_lsb = {abs(static.inl_worst):.4f}")
    print(f"inl_signed_lsb = {static.inl_worst:.4f}")
    print(f"inl_code = {static.inl_code}")
    print(f"dnl_lsb = {abs(static.dnl_worst):.4f}")
    print(f"dnl_signed_lsb = {static.dnl_worst:.4f}")
    print(f"dnl_code = {static.dnl_code}")

    # Dynamic range from a coherent sine
    sine, sine_cpu = model_run.run_model("model_sine", path, ["+mode=sine", f"+samples={SINE_SAMPLES}",
                                                              f"+cycles={SINE_CYCLES}",
                                                              f"+amplitude={SINE_AMPLITUDE_V:.9f}",
                                                              f"+centre={SINE_CENTRE_V}"], SINE_SAMPLES)
    try:
        dynamic = linearity.sine_sndr([entry.code for entry in sine], SINE_SAMPLES, SINE_CYCLES)
    except linearity.LinearityError as error:
        sys.exit(f"model: sine: {error}")
    print(f"sndr_db = {dynamic.sndr_db:.3f}")
    print(f"enob = {dynamic.enob:.3f}")
    print(f"signal_dbfs = {dynamic.signal_dbfs:.3f}")

    print(f"model_conversions = {coarse_points() + points + SINE_SAMPLES}")
    print(f"model_cpu_s = {coarse_cpu + sweep_cpu + sine_cpu:.2f}")


if __name__ == "__main__":
    main()
