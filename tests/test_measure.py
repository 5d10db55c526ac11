"""Tests of the conversion measures."""

import os

import pytest

import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
RAMP_FIGURES = ["start_v", "fall_slope_mv_us", "rise_slope_mv_us", "t_fall_170_ns", "t_rise_170_ns", "fall_time_ns"]


def triangle(fall_slope, rise_slope, delay=0.0, fall_time=2880.0, start=measure.VSTART_V, vin=1.70):
    """Crossings of vin by an ideal triangle, in ns, with slopes in mV/ns."""
    vertex = start - fall_slope * fall_time / 1e3
    t_fall = delay + (start - vin) * 1e3 / fall_slope
    t_rise = delay + fall_time + (vin - vertex) * 1e3 / rise_slope
    return t_fall, t_rise


def share(fall_slope, rise_slope, **kwargs):
    t_fall, t_rise = triangle(fall_slope, rise_slope, **kwargs)
    return measure.ramp_share_mv(t_fall, t_rise, kwargs.get("fall_time", 2880.0), (fall_slope + rise_slope) / 2)


def test_ramp_share_ideal_and_delayed_triangle_read_zero():
    print("ramp share: ideal and delayed triangles")
    assert share(0.5469, 0.5469) == pytest.approx(0.0, abs=1e-9)
    assert share(0.5469, 0.5469, delay=10.0) == pytest.approx(0.0, abs=1e-9)


def test_ramp_share_lower_vertex_reads_positive_1mv():
    print("ramp share: rise shifted so that the vertex lies 1 mV lower, then higher")
    slope = 0.5469
    t_fall, t_rise = triangle(slope, slope)

    # Move the rising line by 2/s, because the vertex is where it meets the falling one
    shift = 2.0 * 1.0 / slope
    assert measure.ramp_share_mv(t_fall, t_rise + shift, 2880.0, slope) == pytest.approx(1.0, abs=1e-6)
    assert measure.ramp_share_mv(t_fall, t_rise - shift, 2880.0, slope) == pytest.approx(-1.0, abs=1e-6)


def test_ramp_share_start_level_reads_against_its_sign():
    print("ramp share: start level 1 mV high, then 1 mV low")
    slope = 0.5469
    t_fall, t_rise = triangle(slope, slope, start=measure.VSTART_V + 1e-3)
    assert measure.ramp_share_mv(t_fall, t_rise, 2880.0, slope) == pytest.approx(-1.0, abs=1e-6)
    t_fall, t_rise = triangle(slope, slope, start=measure.VSTART_V - 1e-3)
    assert measure.ramp_share_mv(t_fall, t_rise, 2880.0, slope) == pytest.approx(1.0, abs=1e-6)


def test_ramp_share_slope_difference_has_both_signs_on_787mv_scale():
    print("ramp share: fall faster than rise, then rise faster than fall")
    slope = 0.5469
    fast_fall = share(slope * 1.001, slope * 0.999)
    fast_rise = share(slope * 0.999, slope * 1.001)
    assert fast_fall == pytest.approx(0.002 * 787.5, rel=0.02)
    assert fast_rise == pytest.approx(-0.002 * 787.5, rel=0.02)


def test_ramp_share_scaled_slopes_read_zero():
    print("ramp share: both slopes scaled by 1.25")
    assert share(0.5469 * 1.25, 0.5469 * 1.25) == pytest.approx(0.0, abs=1e-9)


def test_ramp_share_rejects_reversed_crossings():
    with pytest.raises(measure.MeasureError):
        measure.ramp_share_mv(4800.0, 1900.0, 2880.0, 0.5469)


def test_count_to_code_known_answers():
    print("count to code: 128, 129, 1152, 2174, 2176 counts")
    assert measure.count_to_code(128) == 0
    assert measure.count_to_code(129) == 0
    assert measure.count_to_code(130) == 1
    assert measure.count_to_code(128 + 2 * 512) == 512
    assert measure.count_to_code(2174) == 1023
    assert measure.count_to_code(2176) == 1023
    assert measure.count_to_code(20) == 0
    with pytest.raises(measure.MeasureError):
        measure.count_to_code(130.5)


def test_ideal_code_and_worst_error_in_both_orders():
    print("conversion error: ideal codes and the worst of unequal errors")
    assert measure.ideal_code(1.70) == pytest.approx(512.0)
    assert measure.ideal_code(2.4) == pytest.approx(1024.0)
    levels = [1.05, 1.70]
    ideal = [measure.ideal_code(vin) for vin in levels]
    assert measure.worst_error(levels, [ideal[0] + 3, ideal[1] - 5]) == pytest.approx((5, -5, 1.70))
    assert measure.worst_error(levels, [ideal[0] - 5, ideal[1] + 3]) == pytest.approx((5, -5, 1.05))
    with pytest.raises(measure.MeasureError):
        measure.worst_error([1.05], [])


def test_deviation_and_gain_error_known_answers():
    print("deviation at 1.70 V and gain error")
    low, mid, high = measure.ideal_code(1.05), measure.ideal_code(1.70), measure.ideal_code(2.35)
    assert measure.deviation_1v70(low, mid + 1.0, high) == pytest.approx(1.0)
    assert measure.deviation_1v70(low, mid - 1.0, high) == pytest.approx(-1.0)
    assert measure.gain_error_pct(low, high) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_error_pct(low, low + (high - low) * 1.02) == pytest.approx(2.0)
    assert measure.gain_error_pct(low, low + (high - low) * 0.98) == pytest.approx(-2.0)


def slope_table(nominal_code):
    """Ramp slope of an ideal trim resistor, nominal at the given code."""
    return lambda code: measure.TARGET_SLOPE_MV_US * measure.trim_fraction(nominal_code) / measure.trim_fraction(code)


def test_trim_search_finds_known_code_in_few_runs():
    for nominal in (3, 26, 40, 59):
        print(f"trim search: slope table nominal at code {nominal}")
        code, slopes = measure.trim_search(slope_table(nominal), log=lambda text: None)
        assert code == nominal
        assert len(slopes) <= measure.TRIM_MAX_RUNS


def test_trim_search_picks_nearer_of_two_codes():
    print("trim search: target between codes 30 and 31")
    code, _ = measure.trim_search(slope_table(30.3), log=lambda text: None)
    assert code == 30
    code, _ = measure.trim_search(slope_table(30.7), log=lambda text: None)
    assert code == 31


def test_trim_search_fails_at_either_end():
    for nominal in (0, 63, -4, 70):
        print(f"trim search: nominal at code {nominal} must fail")
        with pytest.raises(measure.MeasureError):
            measure.trim_search(slope_table(nominal), log=lambda text: None)


def test_trim_search_fails_on_a_slope_that_rises_with_code():
    with pytest.raises(measure.MeasureError):
        measure.trim_search(lambda code: 500.0 + code, log=lambda text: None)


def test_read_figures_good_garbled_and_missing():
    print("simulator output: good, garbled and missing figures")
    with open(os.path.join(CASES, "ramp_log_good.txt")) as handle:
        figures = measure.read_figures(handle.read(), RAMP_FIGURES)
    assert figures["fall_time_ns"] == pytest.approx(2880.1)
    for name in ("ramp_log_garbled.txt", "ramp_log_missing.txt"):
        with open(os.path.join(CASES, name)) as handle:
            with pytest.raises(measure.MeasureError):
                measure.read_figures(handle.read(), RAMP_FIGURES)
    with pytest.raises(measure.MeasureError):
        measure.read_figures("", RAMP_FIGURES)


def test_read_figures_optional_present_absent_and_garbled():
    print("optional figures: read where printed, skipped where absent, garbled fails")
    text = "start_v = 2.486\nfall_1000mv_ns = 2713.6\n"
    figures = measure.read_figures(text, ["start_v"], ["fall_1000mv_ns", "rise_1000mv_ns"])
    assert figures == {"start_v": pytest.approx(2.486), "fall_1000mv_ns": pytest.approx(2713.6)}
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text + "rise_1000mv_ns = nan\n", ["start_v"], ["rise_1000mv_ns"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures("fall_1000mv_ns = 2713.6\n", ["start_v"], ["fall_1000mv_ns"])


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_model_differences_pick_the_larger_in_either_order(order):
    print(f"model against transistors, {order}")
    transistor = [(34, 196), (510, 1148), (987, 2102)]
    model = [(35, 197), (510, 1149), (986, 2099)]
    if order == "larger_last":
        transistor, model = transistor[::-1], model[::-1]
    code, count = measure.model_differences(transistor, model)
    assert code == 1
    assert count == pytest.approx(1.5)


def test_model_differences_read_half_lsb_that_codes_hide():
    print("one count apart reads 0.5 LSB, although both counts give the same code")
    assert measure.model_differences([(510, 1148)], [(510, 1149)]) == (0, 0.5)


@pytest.mark.parametrize("transistor, model", [
    ([(34, 196)], []),
    ([], []),
    ([(34, 196.5)], [(34, 196)]),
    ([(34, -1)], [(34, 196)]),
], ids=["unpaired", "empty", "fraction", "negative"])
def test_model_differences_reject_bad_input(transistor, model):
    with pytest.raises(measure.MeasureError):
        measure.model_differences(transistor, model)


def test_calibration_subtracts_the_rounded_mean_error():
    print("calibration: known answers in both directions")
    # vcal reads 3 counts high, so 3 counts come off
    assert measure.calibrated([1155] * 4, 1150) == (3, 1147, 509)
    # vcal reads 5 counts low, so 5 counts are added
    assert measure.calibrated([1147] * 4, 1150) == (-5, 1155, 513)
    # a summed error of -22 rounds half up to -5, and +22 to +6
    assert measure.calibrated([1147, 1147, 1146, 1146], 1152)[0] == -5
    assert measure.calibrated([1157, 1157, 1158, 1158], 1152)[0] == 6


def test_calibration_holds_a_negative_count_at_zero():
    print("calibration: a count below zero reads 0")
    assert measure.calibrated([1160] * 4, 5) == (8, 0, 0)


@pytest.mark.parametrize("counts, count", [([1152] * 3, 1152), ([1152] * 4, 1152.5), ([1152, 1152, -1, 1152], 1152)])
def test_calibration_refuses_bad_counts(counts, count):
    print(f"calibration: refuses {counts} and {count}")
    with pytest.raises(measure.MeasureError):
        measure.calibrated(counts, count)
