"""Model bench measures: table interpolation, INL shares, the delays' reference and the noise."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model  # noqa: E402
import model_run  # noqa: E402

SLOPE_V_NS = 0.546875e-3


def ideal_ramp(bow_ns=0.0):
    """Ideal fall and rise tables, with the rise crossing late by bow_ns at 1.70 V and 0 at the ends."""
    table = []
    for step in range(31):
        level = 1.0 + 0.05 * step
        bow = bow_ns * (1.0 - ((level - 1.7) / 0.7) ** 2) if 1.0 <= level <= 2.4 else 0.0
        table.append((level, (2.4875 - level) / SLOPE_V_NS, (level - 0.9125) / SLOPE_V_NS + bow))
    return table


def test_interpolate_inside_and_beyond_the_table():
    print("interpolating a two-segment table")
    table = [(1.0, 10.0, 0.0), (2.0, 20.0, 5.0), (3.0, 40.0, 5.0)]
    assert model.interpolate(table, 1.5, 1) == pytest.approx(15.0)
    assert model.interpolate(table, 2.5, 1) == pytest.approx(30.0)
    assert model.interpolate(table, 0.5, 1) == pytest.approx(5.0)
    assert model.interpolate(table, 3.5, 1) == pytest.approx(50.0)
    assert model.interpolate(table, 2.5, 2) == pytest.approx(5.0)


def test_interpolate_one_level_is_constant_and_none_fails():
    assert model.interpolate([(1.0, 3.0, 4.0)], 2.0, 2) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        model.interpolate([], 1.0, 1)


@pytest.mark.parametrize("order", ["plus_first", "minus_first"])
def test_endpoint_deviation_picks_the_larger_in_either_order(order):
    values = [0.0, 1.3, 2.0, 2.6, 4.0]
    if order == "minus_first":
        values = [0.0, 0.6, 2.0, 3.3, 4.0]
    print(f"deviations of +0.3 and -0.4, {order}")
    assert model.endpoint_deviation(values) == pytest.approx(-0.4)


def parameters(ramp=None, delay=None, sampler=None, offset_mv=0.0):
    return {"ramp": ramp or ideal_ramp(), "delay": delay or [(1.70, 12.0, 12.0)],
            "sampler": sampler or [(1.70, -0.15, 0.95)], "comparator_offset_mv": offset_mv}


def test_ideal_ramp_gives_no_inl():
    shares = model.inl_shares(parameters(delay=[(1.05, 12.0, 11.0), (2.35, 12.0, 11.0)]))
    assert all(abs(share) < 1e-6 for share in shares)


def test_late_rise_at_mid_scale_reads_one_lsb_high():
    print("a rise 5 ns late at 1.70 V widens the pulse by two counts, one LSB")
    ramp_share, _, _ = model.inl_shares(parameters(ramp=ideal_ramp(bow_ns=5.0)))
    assert ramp_share == pytest.approx(1.0, abs=0.02)


def test_rise_delay_bow_reads_in_the_comparator_share():
    delay = [(1.05, 12.0, 12.0), (1.70, 12.0, 14.5), (2.35, 12.0, 12.0)]
    ramp_share, comparator_share, _ = model.inl_shares(parameters(delay=delay))
    assert abs(ramp_share) < 1e-6
    # the line runs through the delays extended to 1.0 V and 2.4 V, 2.5 ns x 0.05 / 0.65 below 12 ns
    assert comparator_share == pytest.approx(0.5 * (1 + 0.05 / 0.65), abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_pedestal_bow_reads_in_the_sampler_share(sign):
    print(f"a pedestal {sign * 1.367:+.3f} mV away from the line at 1.70 V reads {-sign} LSB over a plate gain of 1")
    sampler = [(1.05, 0.0, 1.0), (1.70, sign * 1.3671875, 1.0), (2.35, 0.0, 1.0)]
    _, _, sampler_share = model.inl_shares(parameters(sampler=sampler))
    assert sampler_share == pytest.approx(-sign * (1 + 0.05 / 0.65), abs=0.01)


def test_plate_gain_change_scales_the_offset_in_the_sampler_share():
    print("an offset of 1.367 mV over a plate gain from 1.0 to 0.5 and back bows by one LSB")
    sampler = [(1.05, 0.0, 1.0), (1.70, 0.0, 0.5), (2.35, 0.0, 1.0)]
    _, _, sampler_share = model.inl_shares(parameters(sampler=sampler, offset_mv=1.3671875))
    assert sampler_share > 0.9


def test_noise_at_is_input_referred():
    print("the summed deviation at both crossings is twice the input-referred noise")
    table = [(1.0, model_run.ramp_noise.CrossingNoise(0.6, 0.3, 0.8, 0.3, 0.2, 0.0)),
             (2.4, model_run.ramp_noise.CrossingNoise(0.4, 0.3, 0.6, 0.2, 0.2, 0.0))]
    total, current, integrator = model.noise_at({"ramp_noise": table}, 1.7)
    assert total == pytest.approx(0.35)
    assert current == pytest.approx(0.25)
    assert integrator == pytest.approx(0.15)


def test_trip_level_above_vcm_lengthens_the_fall_delay():
    print("an offset of 0.546875 mV moves each crossing by 1 ns")
    names = {}
    for level in model_run.DELAY_LEVELS:
        tag = model_run.delay_tag(level)
        names[f"cmp_delay_fall_{tag}_ns"] = 12.0
        names[f"cmp_delay_rise_{tag}_ns"] = 11.0
    delays = model_run.trip_delays(names, 0.546875)
    for level, fall, rise in delays:
        assert fall == pytest.approx(13.0)
        assert rise == pytest.approx(10.0)


def test_sampler_path_comes_from_the_1v70_run():
    print("the path differences are read from the sampler run at 1.70 V only")
    results = [{"path_vin1_mv": 9.0, "path_vcal_mv": 9.0}, {"path_vin1_mv": 0.21, "path_vcal_mv": -0.48}, {}]
    assert model_run.sampler_path(results) == (0.21, -0.48)


def test_written_parameters_hold_the_sampler_path(tmp_path, monkeypatch):
    print("write_parameters writes one sampler_path line that the model reads")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    parameters = {"temp_c": 27.0, "sample_cap_pf": 2.0, "start_v": 2.4875, "vertex_v": 0.9125,
                  "comparator_offset_mv": 0.0, "comparator_noise_mv": 0.0, "ramp": [(1.0, 2720.0, 160.0)],
                  "delay": [(1.7, 10.0, 10.0)], "sampler": [(1.7, 0.0, 1.0)], "sampler_path": (0.21, -0.48),
                  "ramp_noise": [(1.7, model_run.ramp_noise.CrossingNoise(0.0, 0.0, 0.0, 0.0, 0.0, 0.0))]}
    path = tmp_path / "params.txt"
    model_run.write_parameters(path, parameters, 32)
    lines = [line for line in path.read_text().splitlines() if line.startswith("sampler_path")]
    assert lines == ["sampler_path 0.210000 -0.480000"]
