#!/usr/bin/env python3
"""lysramp conversion and offset benches, run by signoff once a corner and sample."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402
import model_run  # noqa: E402
from simulation import deck_text, environment, ramp_run, search_trim, set_param, simulate, simulate_all  # noqa: E402

CONV5_LEVELS = [1.05, 1.40, 1.70, 2.00, 2.35]
CONV3_LEVELS = [1.05, 1.70, 2.35]
FRAME_LEVELS = (2.35, 1.05)
OFFSET_TRIM_CODE = 26
COUNT_STEP_MV = 1e3 * measure.LSB_V / 2
CONVERSION_FIGURES = ["count", "code", "valid", "over", "under"]


def convert_all(levels, trim_code):
    """Codes and counts of one-conversion runs at the levels, side by side."""
    runs = []
    for level in levels:
        body = set_param(deck_text("bench/conversion.sp"), "trim_code", trim_code)
        body = set_param(body, "vin_level", level)
        runs.append((f"convert_{level_tag(level)}", body, CONVERSION_FIGURES))
    results = {}
    for level, figures in zip(levels, simulate_all(runs)):
        if figures["valid"] != 1:
            sys.exit(f"convert: the conversion of {level} V ended without valid")
        expected = measure.count_to_code(figures["count"])
        if not figures["over"] and not figures["under"] and expected != figures["code"]:
            sys.exit(f"convert: code {figures['code']:.0f} does not match count {figures['count']:.0f}")
        tag = level_tag(level)
        print(f"code_{tag} = {figures['code']:.0f}")
        print(f"count_{tag} = {figures['count']:.0f}")
        print(f"error_{tag}_lsb = {figures['code'] - measure.ideal_code(level):.3f}")
        results[level] = (int(figures["code"]), int(figures["count"]))
    return results


def level_tag(level):
    return f"{level:.2f}".replace(".", "v")


def conversions(levels):
    """Codes and counts of one-conversion runs at the levels, after the trim search."""
    trim_code = search_trim()
    results = convert_all(levels, trim_code)
    worst, signed, level = measure.worst_error(levels, [results[level][0] for level in levels])
    print(f"max_error_lsb = {worst:.3f}")
    print(f"worst_level_v = {level:.2f}")
    return trim_code, results


def agreement(trim_code, results):
    """Model against the transistor runs of conv3 at the same corner and trim code.

    The codes are compared as the specification's row reads them, and the unclipped counts, two
    a LSB, as well, so that the difference shows at half-LSB resolution.
    """
    parameters = model_run.block_parameters(trim_code, prefix="agree")
    path = os.path.join(environment("SIGNOFF_DIR"), "model_parameters.txt")
    model_run.write_parameters(path, parameters, trim_code)
    levels = sorted(results)
    records = model_run.model_results(path, levels)
    try:
        worst_code, worst_count = measure.model_differences([results[level] for level in levels],
                                                            [(entry.code, entry.count) for entry in records])
    except measure.MeasureError as error:
        sys.exit(f"convert: model agreement: {error}")
    for level, entry in zip(levels, records):
        tag = model_run.delay_tag(level)
        print(f"model_code_{tag} = {entry.code}")
        print(f"model_count_{tag} = {entry.count}")
        print(f"model_difference_{tag}_lsb = {entry.code - results[level][0]}")
        print(f"model_count_difference_{tag}_lsb = {(entry.count - results[level][1]) / 2:.1f}")
    print(f"model_error_lsb = {worst_code}")
    print(f"model_error_counts_lsb = {worst_count:.1f}")


def offset():
    """Offset at 1.70 V of one mismatch sample: comparator, sampler and ramp shares summed."""
    comparator = simulate("comp_offset", deck_text("bench/comp_offset.sp"), ["offset_mv"])["offset_mv"]
    paths = simulate("sampler", deck_text("bench/sampler.sp"), ["sampler_offset_mv", "path_vin1_mv", "path_vcal_mv"])
    sampler = paths["sampler_offset_mv"]
    ramp = ramp_run("ramp", OFFSET_TRIM_CODE)
    slope = (ramp["fall_slope_mv_us"] + ramp["rise_slope_mv_us"]) / 2e3
    try:
        share = measure.ramp_share_mv(ramp["t_fall_170_ns"], ramp["t_rise_170_ns"], ramp["fall_time_ns"], slope)
    except measure.MeasureError as error:
        sys.exit(f"convert: ramp share: {error}")
    print(f"comparator_offset_mv = {comparator:.4f}")
    print(f"sampler_offset_mv = {sampler:.4f}")
    print(f"ramp_offset_mv = {share:.4f}")
    print(f"offset_mv = {comparator + sampler + share:.4f}")

    # Compare the channels and the calibration path under the same mismatch sample
    # The stored correction carries the vcal path, so each input keeps its own difference from it;
    # the larger one of the sample is judged, beside the count's step as a bound.
    residuals = [-paths["path_vcal_mv"], paths["path_vin1_mv"] - paths["path_vcal_mv"]]
    print(f"mux_difference_mv = {paths['path_vin1_mv']:.4f}")
    print(f"cal_path_mv = {max(residuals, key=abs):.4f}")
    print(f"count_step_mv = {COUNT_STEP_MV:.4f}")


def trim_ends():
    """Ramp fall slope at both end codes against the nominal slope, where the trim is chosen."""
    fast = ramp_run("trim_0", 0, at_trim=True)["fall_slope_mv_us"]
    slow = ramp_run(f"trim_{measure.TRIM_CODES - 1}", measure.TRIM_CODES - 1, at_trim=True)["fall_slope_mv_us"]
    print(f"slope_code0_mv_us = {fast:.3f}")
    print(f"slope_code63_mv_us = {slow:.3f}")
    print(f"fast_end_pct = {100.0 * (fast / measure.TARGET_SLOPE_MV_US - 1.0):.3f}")
    print(f"slow_end_pct = {100.0 * (1.0 - slow / measure.TARGET_SLOPE_MV_US):.3f}")


def overrange():
    """Top of the range (DR4): 2.40 V against the line through 1.05 V and 2.35 V, and 2.48 V reads over.

    2.40 V is code 1024, one past the last code, so the levels are compared by their unclipped
    count, (count - 128) / 2, rather than by the clipped code.
    """
    trim_code = search_trim()
    results = convert_all((1.05, 2.35, 2.40), trim_code)
    values = {level: (count - measure.COUNT_OFFSET) / 2 for level, (_, count) in results.items()}
    line = values[1.05] + (values[2.35] - values[1.05]) * (2.40 - 1.05) / (2.35 - 1.05)
    print(f"dev_2v40_lsb = {abs(values[2.40] - line):.3f}")
    body = set_param(set_param(deck_text("bench/conversion.sp"), "trim_code", trim_code), "vin_level", 2.48)
    figures = simulate("convert_2v48", body, CONVERSION_FIGURES)
    print(f"count_2v48 = {figures['count']:.0f}")
    print(f"over_2v48 = {figures['over']:.0f}")


def frames():
    """Two frames without reset in both orders; each second code against a lone conversion."""
    trim_code = search_trim()
    lone = {level: code for level, (code, _) in convert_all(FRAME_LEVELS, trim_code).items()}
    names = [f"{frame}_{figure}" for frame in ("first", "second") for figure in CONVERSION_FIGURES]
    orders = (FRAME_LEVELS, FRAME_LEVELS[::-1])
    runs = []
    for first, second in orders:
        body = set_param(deck_text("bench/frames.sp"), "trim_code", trim_code)
        body = set_param(set_param(body, "vin_first", first), "vin_second", second)
        runs.append((f"frames_{level_tag(first)}_{level_tag(second)}", body, names))
    worst = 0.0
    for (first, second), (name, _, _), figures in zip(orders, runs, simulate_all(runs)):
        tag = name[len("frames_"):]
        for frame in ("first", "second"):
            if figures[f"{frame}_valid"] != 1:
                sys.exit(f"convert: the {frame} frame of {tag} ended without valid")
        difference = figures["second_code"] - lone[second]
        worst = max(worst, abs(difference))
        print(f"frames_{tag}_first_code = {figures['first_code']:.0f}")
        print(f"frames_{tag}_second_code = {figures['second_code']:.0f}")
        print(f"frames_{tag}_second_count = {figures['second_count']:.0f}")
        print(f"frames_{tag}_difference_lsb = {difference:.0f}")
    print(f"frames_max_difference_lsb = {worst:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["conv1", "conv5", "conv3", "offset", "trim_ends", "overrange", "frames"])
    mode = parser.parse_args().mode
    print(f"convert: {mode} at {environment('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
    if mode == "conv1":
        conversions([1.70])
    elif mode == "conv5":
        conversions(CONV5_LEVELS)
    elif mode == "conv3":
        trim_code, results = conversions(CONV3_LEVELS)
        codes = {level: code for level, (code, _) in results.items()}
        deviation = measure.deviation_1v70(codes[1.05], codes[1.70], codes[2.35])
        gain = measure.gain_error_pct(codes[1.05], codes[2.35])
        print(f"dev_1v70_lsb = {abs(deviation):.3f}")
        print(f"dev_1v70_signed_lsb = {deviation:.3f}")
        print(f"gain_error_pct = {abs(gain):.3f}")
        print(f"gain_error_signed_pct = {gain:.3f}")

        # Compare the model at the same corner and trim code
        agreement(trim_code, results)
    elif mode == "overrange":
        overrange()
    elif mode == "frames":
        frames()
    elif mode == "offset":
        offset()
    else:
        trim_ends()


if __name__ == "__main__":
    main()
