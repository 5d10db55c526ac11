"""Conversion measures of lysramp: codes, errors, ramp share and trim search."""

import math
import re

LSB_V = 1.4 / 1024
VIN_LOW_V = 1.0
VSTART_V = 2.4875
TARGET_SLOPE_MV_US = 546.9
COUNT_OFFSET = 128
TRIM_CODES = 64
TRIM_FIRST_FRACTION = 0.79
TRIM_STEP_FRACTION = 0.0078
TRIM_MAX_RUNS = 7

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    """A simulation output or input that can't give a figure."""


def read_figures(text, names, optional=()):
    """Return the named 'name = number' figures of a log; any missing or garbled one is an error.

    Figures named in optional are returned where the log prints them, and are errors only
    when garbled.
    """
    found = {}
    wanted = set(names) | set(optional)
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"figure {match.group(1)} is not finite: {match.group(2)!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("no value printed for " + ", ".join(missing))
    return found


def ideal_code(vin):
    """Ideal transfer: code = (vin - 1.0 V) / LSB, unrounded."""
    return (vin - VIN_LOW_V) / LSB_V


def count_to_code(count):
    """Code of a count of both clock edges: two counts a LSB above an offset of 128."""
    if count != int(count) or count < 0:
        raise MeasureError(f"count must be a whole number of edges, got {count}")
    return min(max((int(count) - COUNT_OFFSET) // 2, 0), 1023)


def calibrated(vcal_counts, count, cal_count=1152):
    """Correction and corrected count and code, as the controller forms them from four vcal counts.

    The controller presets its sum to four ideal counts plus one, subtracts each raw vcal count and
    shifts right twice, so it preloads floor((4 cal_count + 1 - sum) / 4), minus the rounded mean
    error, and a corrected count below zero reads 0.
    """
    if len(vcal_counts) != 4:
        raise MeasureError(f"a calibration takes four vcal counts, got {len(vcal_counts)}")
    for value in list(vcal_counts) + [count]:
        if value != int(value) or value < 0:
            raise MeasureError(f"counts must be whole numbers of edges, got {value}")
    preload = (4 * cal_count + 1 - sum(int(value) for value in vcal_counts)) // 4
    corrected = max(int(count) + preload, 0)
    return -preload, corrected, count_to_code(corrected)


def worst_error(levels, codes):
    """Largest code error against the ideal transfer, as (abs error, signed error, level)."""
    if len(levels) != len(codes) or not levels:
        raise MeasureError("levels and codes must pair up")
    worst = None
    for vin, code in zip(levels, codes):
        error = code - ideal_code(vin)
        if worst is None or abs(error) > worst[0]:
            worst = (abs(error), error, vin)
    return worst


def deviation_1v70(code_1v05, code_1v70, code_2v35):
    """Deviation of the 1.70 V code from the line through the 1.05 V and 2.35 V codes, in LSB."""
    line = code_1v05 + (code_2v35 - code_1v05) * (1.70 - 1.05) / (2.35 - 1.05)
    return code_1v70 - line


def gain_error_pct(code_1v05, code_2v35):
    """Gain error in % of full scale, from the code slope between 1.05 V and 2.35 V."""
    ideal_span = ideal_code(2.35) - ideal_code(1.05)
    return 100.0 * ((code_2v35 - code_1v05) - ideal_span) / ideal_span


def ramp_share_mv(t_fall_ns, t_rise_ns, fall_time_ns, slope_mv_ns, vin=1.70, vstart=VSTART_V):
    """Offset at vin from the ramp, in mV, from its crossings of vin and its fall time.

    A delay common to both crossings cancels. A lower vertex or a faster fall than rise widens
    the pulse, so it reads positive, as the code does; a high start level narrows it and reads
    negative.
    """
    if slope_mv_ns <= 0 or fall_time_ns <= 0 or t_rise_ns <= t_fall_ns:
        raise MeasureError("ramp crossings, fall time and slope must describe a falling then rising ramp")
    width = t_rise_ns - t_fall_ns
    ideal_width = 2.0 * fall_time_ns - 2.0 * (vstart - vin) * 1e3 / slope_mv_ns
    return (width - ideal_width) * slope_mv_ns / 2.0


def trim_fraction(code):
    """Resistor of a trim code against its nominal value."""
    return TRIM_FIRST_FRACTION + TRIM_STEP_FRACTION * code


def trim_search(slope_of_code, target=TARGET_SLOPE_MV_US, first=26, max_runs=TRIM_MAX_RUNS, log=print):
    """Trim code whose ramp slope is nearest the target, in at most max_runs calls of slope_of_code.

    The slope goes as 1/R, so 1/slope is nearly linear in the code. The search predicts the code
    from that line, then runs the codes on both sides of the target. A target beyond either end
    of the range is an error, because the code would then be clipped and the gain untrimmed.
    """
    slopes = {}

    def run(code):
        if len(slopes) >= max_runs:
            raise MeasureError(f"trim search needed more than {max_runs} runs: {sorted(slopes.items())}")
        slope = float(slope_of_code(code))
        if not math.isfinite(slope) or slope <= 0:
            raise MeasureError(f"trim code {code} gave slope {slope}")
        slopes[code] = slope
        log(f"trim code {code}: slope {slope:.2f} mV/us")
        return slope

    run(first)
    while True:
        codes = sorted(slopes, key=lambda code: abs(1.0 / slopes[code] - 1.0 / target))
        if len(codes) == 1:
            scale = slopes[codes[0]] * trim_fraction(codes[0])
            estimate = (scale / target - TRIM_FIRST_FRACTION) / TRIM_STEP_FRACTION
        else:
            near, other = codes[0], codes[1]
            gradient = (1.0 / slopes[other] - 1.0 / slopes[near]) / (other - near)
            if gradient <= 0:
                raise MeasureError(f"ramp slope does not fall with the trim code: {sorted(slopes.items())}")
            estimate = near + (1.0 / target - 1.0 / slopes[near]) / gradient
        if estimate < 0 or estimate > TRIM_CODES - 1:
            raise MeasureError(f"target slope {target} mV/us lies beyond the trim range (code {estimate:.1f})")
        below, above = math.floor(estimate), math.ceil(estimate)
        pending = [code for code in (below, above) if code not in slopes]
        if not pending:
            break
        run(pending[0] if len(pending) == 1 else min(pending, key=lambda code: abs(code - estimate)))
    bracket = [code for code in slopes if code in (below, above)]
    best = min(bracket, key=lambda code: abs(slopes[code] - target))
    if best in (0, TRIM_CODES - 1):
        raise MeasureError(f"trim search landed on the end code {best}")
    return best, slopes


def model_differences(transistor, model):
    """Largest code difference and largest count difference in LSB between two lists of (code, count).

    The counts are unclipped and run two a LSB, so their difference shows half an LSB.
    """
    if len(transistor) != len(model) or not transistor:
        raise MeasureError("the transistor and model results must pair up")
    worst_code = 0
    worst_count = 0
    for (code, count), (model_code, model_count) in zip(transistor, model):
        for value in (code, count, model_code, model_count):
            if value != int(value) or value < 0:
                raise MeasureError(f"codes and counts must be whole and not negative, got {value}")
        worst_code = max(worst_code, abs(int(model_code) - int(code)))
        worst_count = max(worst_count, abs(int(model_count) - int(count)))
    return worst_code, worst_count / 2
