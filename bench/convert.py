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


def convert_all(levels, trim_code, extra=()):
    """Codes and counts of one-conversion runs at the levels, side by side.

    Runs in extra go side by side with them, and their figures come back as a second value.
    """
    runs = []
    for level in levels:
        body = set_param(deck_text("bench/conversion.sp"), "trim_code", trim_code)
        body = set_param(body, "vin_level", level)
        runs.append((f"convert_{level_tag(level)}", body, CONVERSION_FIGURES))
    everything = simulate_all(runs + list(extra))
    results = {}
    for level, figures in zip(levels, everything):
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
    if extra:
        return results, everything[len(levels):]
    return results


def rewire_phases(body, phases):
    """The deck with the controller's vin0, vin1 and vcal phases on the converter's ports in this order."""
    wiring = " ibias trk0 trk1 trkc top "
    lines = body.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith("xadc ") and wiring in line]
    if len(found) != 1:
        sys.exit("convert: the conversion deck's converter instance was not found")
    lines[found[0]] = lines[found[0]].replace(wiring, f" ibias {phases} top ")
    return "\n".join(lines)


def vcal_run(trim_code, level=1.70):
    """One frame that tracks vcal at the level, from the same settled reset as a conversion.

    The controller's vin0 phase drives the vcal gate, and its idle vcal phase holds the vin0 gate off,
    so the frame converts vcal with exactly the timing of a vin0 frame.
    """
    body = set_param(set_param(deck_text("bench/conversion.sp"), "trim_code", trim_code), "vcal_level", level)
    return ("convert_vcal_1v70", rewire_phases(body, "trkc trk1 trk0"), CONVERSION_FIGURES)


def level_tag(level):
    return f"{level:.2f}".replace(".", "v")


def conversions(levels, with_vcal=False):
    """Codes and counts of one-conversion runs at the levels, after the trim search.

    With with_vcal, one vcal frame at 1.70 V runs beside them and its raw count is returned too.
    """
    trim_code = search_trim()
    if with_vcal:
        results, (vcal,) = convert_all(levels, trim_code, [vcal_run(trim_code)])
        if vcal["valid"] != 1:
            sys.exit("convert: the vcal frame ended without valid")
        print(f"vcal_count = {vcal['count']:.0f}")
    else:
        results = convert_all(levels, trim_code)
    worst, signed, level = measure.worst_error(levels, [results[level][0] for level in levels])
    print(f"max_error_lsb = {worst:.3f}")
    print(f"worst_level_v = {level:.2f}")
    if with_vcal:
        return trim_code, results, int(vcal["count"])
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


def sequence_body(trim_code, frames, release_ns=7000.0, **levels):
    """The sequence deck for frames without reset, with its levels and controls set."""
    body = set_param(set_param(deck_text("bench/sequence.sp"), "trim_code", trim_code), "release", f"{release_ns}n")
    for name, value in levels.items():
        body = set_param(body, name, value)
    for line, value in (("let frames = 2", f"let frames = {frames}"), ("let release = 7000e-9", f"let release = {release_ns}e-9")):
        if body.count(line) != 1:
            sys.exit(f"convert: the sequence deck lacks '{line}'")
        body = body.replace(line, value)
    return body


def sequence_names(frames):
    return [f"frame{number}_{figure}" for number in range(1, frames + 1)
            for figure in ("count", "code", "valid", "channel", "cal_done")]


def channel_run(name, trim_code, vin0, vin1, channel):
    """A lone one-frame conversion of one channel: the controller's vin0 phase drives that channel's gate."""
    body = set_param(set_param(deck_text("bench/conversion.sp"), "trim_code", trim_code), "vin_level", vin0)
    body = set_param(body, "vin1_level", vin1)
    if channel == 1:
        body = rewire_phases(body, "trk1 trk0 trkc")
    return (name, body, CONVERSION_FIGURES)


def channels():
    """A change of channel between two frames without reset, both ways, against lone conversions.

    vin0 sits at 1.05 V and vin1 at 2.35 V. The first frame after reset always converts vin0, so the
    change from vin1 to vin0 takes a third frame: vin0, then vin1, then vin0.
    """
    trim_code = search_trim()
    frame_ns = 6250.0
    start = 7002.5
    orders = {
        # vin1 selected from the start, vin0 again during the second frame
        "vin1_to_vin0": (3, dict(sel_first=1, sel_second=0, sel_change=f"{start + frame_ns + 3000}n"), (2, 3)),
        # vin0 first, vin1 selected during the first frame
        "vin0_to_vin1": (2, dict(sel_first=0, sel_second=1, sel_change=f"{start + 3000}n"), (1, 2)),
    }
    runs = [channel_run("lone_vin0_1v05", trim_code, 1.05, 2.35, 0), channel_run("lone_vin1_2v35", trim_code, 1.05, 2.35, 1)]
    for name, (frames, controls, _) in orders.items():
        body = sequence_body(trim_code, frames, vin_level=1.05, vin1_level=2.35, **controls)
        runs.append((f"channels_{name}", body, sequence_names(frames)))
    lone_vin0, lone_vin1, *sequences = simulate_all(runs)
    lone = {0: lone_vin0["code"], 1: lone_vin1["code"]}
    print(f"lone_vin0_1v05_code = {lone[0]:.0f}")
    print(f"lone_vin1_2v35_code = {lone[1]:.0f}")
    worst = 0.0
    for (name, (frames, _, (before, after))), figures in zip(orders.items(), sequences):
        for number in range(1, frames + 1):
            if figures[f"frame{number}_valid"] != 1:
                sys.exit(f"convert: frame {number} of {name} ended without valid")
            print(f"{name}_frame{number}_channel = {figures[f'frame{number}_channel']:.0f}")
            print(f"{name}_frame{number}_code = {figures[f'frame{number}_code']:.0f}")
        channel = int(figures[f"frame{after}_channel"])
        if channel not in lone or channel == int(figures[f"frame{before}_channel"]):
            sys.exit(f"convert: {name} did not change channel between frames {before} and {after}")
        difference = figures[f"frame{after}_code"] - lone[channel]
        worst = max(worst, abs(difference))
        print(f"{name}_difference_lsb = {difference:.0f}")
    print(f"channels_max_difference_lsb = {worst:.0f}")


def calibrate():
    """The whole calibration on transistors: reset released at the supply edge, cal_req at once,
    the start-up hold, four vcal frames at 1.70 V and a conversion of vin0 at 1.70 V.
    """
    trim_code = search_trim()
    frames = 7
    body = sequence_body(trim_code, frames, release_ns=100.0, vin_level=1.70, vcal_level=1.70, cal_rise="150n")
    lone = set_param(set_param(deck_text("bench/conversion.sp"), "trim_code", trim_code), "vin_level", 1.70)
    sequence, raw = simulate_all([("calibrate", body, sequence_names(frames)), ("lone_1v70", lone, CONVERSION_FIGURES)])
    for number in range(1, frames + 1):
        for figure in ("channel", "count", "code", "cal_done"):
            print(f"frame{number}_{figure} = {sequence[f'frame{number}_{figure}']:.0f}")
    vcal = [int(sequence[f"frame{number}_count"]) for number in range(1, frames + 1) if sequence[f"frame{number}_channel"] == 2]
    if len(vcal) != 4:
        sys.exit(f"convert: the calibration converted vcal in {len(vcal)} frames, not four")
    try:
        correction, count, code = measure.calibrated(vcal, raw["count"])
    except measure.MeasureError as error:
        sys.exit(f"convert: calibration: {error}")
    print(f"stored_correction_counts = {correction}")
    print(f"raw_code_1v70 = {raw['code']:.0f}")
    print(f"expected_code_1v70 = {code}")
    print(f"corrected_code_1v70 = {sequence[f'frame{frames}_code']:.0f}")
    print(f"corrected_error_lsb = {abs(sequence[f'frame{frames}_code'] - 512):.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["conv1", "conv5", "conv3", "offset", "trim_ends", "overrange", "frames", "channels", "calibrate"])
    mode = parser.parse_args().mode
    print(f"convert: {mode} at {environment('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
    if mode == "conv1":
        conversions([1.70])
    elif mode == "conv5":
        conversions(CONV5_LEVELS)
    elif mode == "conv3":
        trim_code, results, vcal_count = conversions(CONV3_LEVELS, with_vcal=True)
        codes = {level: code for level, (code, _) in results.items()}
        deviation = measure.deviation_1v70(codes[1.05], codes[1.70], codes[2.35])
        gain = measure.gain_error_pct(codes[1.05], codes[2.35])
        print(f"dev_1v70_lsb = {abs(deviation):.3f}")
        print(f"dev_1v70_signed_lsb = {deviation:.3f}")
        print(f"gain_error_pct = {abs(gain):.3f}")
        print(f"gain_error_signed_pct = {gain:.3f}")

        # Form the calibrated code of 1.70 V from one vcal frame, as four equal frames would give it
        # The transient is noiseless, so four vcal frames read the same count.
        try:
            correction, corrected, code = measure.calibrated([vcal_count] * 4, results[1.70][1])
        except measure.MeasureError as error:
            sys.exit(f"convert: calibration: {error}")
        print(f"cal_correction_counts = {correction}")
        print(f"cal_count_1v70 = {corrected}")
        print(f"cal_code_1v70 = {code}")
        print(f"cal_error_lsb = {abs(code - 512)}")

        # Compare the model at the same corner and trim code
        agreement(trim_code, results)
    elif mode == "overrange":
        overrange()
    elif mode == "frames":
        frames()
    elif mode == "channels":
        channels()
    elif mode == "calibrate":
        calibrate()
    elif mode == "offset":
        offset()
    else:
        trim_ends()


if __name__ == "__main__":
    main()
