import json
import math
from dataclasses import replace

import numpy as np
import pytest

from cenra import MeasurementError
from cenra import model
from cenra.model import Level, Parameters

VDD = 0.3


def level(vout, **changes):
    values = dict(vout_v=vout, gm1_s=100e-9, go1_s=1e-9, gm2_s=200e-9, go2_s=10e-9,
                  gm3_s=2e-6, go3_s=0.5e-6, input_current_a=0.0, dc_error_v=0.0,
                  vbi_v=0.2)
    values.update(changes)
    return Level(**values)


def parameters(levels=None, **changes):
    values = dict(corner="tt", vdd_v=VDD, temp_c=27.0, source_ohm=100e3, c3_f=3e-12, c1_f=1e-12,
                  cm_residual_s=10e-9, cm_loop_gain=99.0, tail3_s=1e-9, mirror3_s=4e-6,
                  bias_loop_hz=300.0, vbi_sink_a=0.1e-9, vbi_node_f=5e-12, pair_nut_v=0.034, current1_a=5e-9,
                  current2_a=20e-9, offset1_a=0.1e-9, offset2_a=1e-9, offset3_a=10e-9,
                  noise_white_a2hz=1e-27, noise_flicker_a2=1e-25,
                  levels=tuple(levels or [level(v) for v in (0.05, 0.1, 0.15, 0.2, 0.25)]))
    values.update(changes)
    return Parameters(**values)


def test_gain_product():
    # 100 x 20 x 4
    assert model.open_loop_gain(level(0.15)) == pytest.approx(8000)


def test_unity_gain_frequency():
    # 100 nS over 3 pF plus 1 pF over a third stage of 4
    assert model.unity_gain_hz(level(0.15), 3e-12, 1e-12) == pytest.approx(100e-9 / (2 * math.pi * 3.25e-12))


def test_cmrr():
    # the copy leaves 10 nS of the input's 100 nS: 10 x (1 + 99) at o1, then a third stage of
    # 4 over 1 nS / (2 x 4 uS), so 10 x 100 x 4 x 8000 = 3.2e7
    assert model.cmrr(level(0.15), 10e-9, 99.0, 1e-9, 4e-6) == pytest.approx(3.2e7)


def test_cmrr_residual_of_either_sign():
    assert model.cmrr(level(0.15), -10e-9, 99.0, 1e-9, 4e-6) == pytest.approx(3.2e7)


def test_cmrr_without_residual_fails():
    with pytest.raises(MeasurementError):
        model.cmrr(level(0.15), 0.0, 99.0, 1e-9, 4e-6)


def test_offset_variance():
    # 1 mV from the first stage, 10 nA / 100 nS / 100 = 1 mV from the second
    stages = [(0.1e-9, 100e-9, 100.0), (10e-9, 100e-9, 20.0), (0.0, 1e-6, 4.0)]
    assert model.offset_variance(stages) == pytest.approx(2e-6)


def test_offset_variance_order_matters():
    first = [(0.1e-9, 100e-9, 100.0), (1e-9, 100e-9, 20.0)]
    second = [(1e-9, 100e-9, 20.0), (0.1e-9, 100e-9, 100.0)]
    assert model.offset_variance(first) == pytest.approx(1e-6 + 1e-8)
    assert model.offset_variance(second) == pytest.approx(1e-4 + 0.25e-8)


def test_offset_variance_rejects_dead_stage():
    with pytest.raises(MeasurementError):
        model.offset_variance([(0.1e-9, 0.0, 100.0)])


def test_noise_white_and_flicker():
    values = parameters(current2_a=0.0)
    # white: 2 x 1e-27 / (100 nS)^2 = 2e-13 V^2/Hz; flicker at 1 Hz is 100 times that
    assert model.input_noise_density(values, level(0.15), 1e6) == pytest.approx(math.sqrt(2.0002e-13), rel=1e-6)
    assert model.input_noise_density(values, level(0.15), 1.0) == pytest.approx(math.sqrt(2.02e-11), rel=1e-6)
    # 2e-13 x 990 Hz plus 2e-11 x ln(100)
    expected = math.sqrt(2e-13 * 990 + 2e-11 * math.log(100))
    assert model.integrated_noise(values, level(0.15), 10, 1000) == pytest.approx(expected, rel=1e-4)


def test_linear_loop_gives_no_distortion():
    assert model.thd_percent(parameters(), 0.1, 100) < 1e-6


def cubic_error():
    # a DC error of k (v - vdd/2)^3 is a cubic term on the output, small enough that the
    # output's own error does not compress it
    return [level(v, dc_error_v=0.1 * (v - VDD / 2) ** 3) for v in (0.0, 0.075, 0.15, 0.225, 0.3)]


def test_third_harmonic_from_cubic_term():
    values = parameters(cubic_error())
    amplitude = 0.1
    amplitudes = model.distortion(values, amplitude, 100)
    # k a^3 sin^3 has a third harmonic of k a^3 / 4; the loop's own lag shrinks the output
    # by about 1 % at 100 Hz
    assert amplitudes[3] == pytest.approx(0.1 * amplitude ** 3 / 4, rel=1e-2)
    assert amplitudes[2] < 1e-3 * amplitudes[3]


def test_third_harmonic_rises_12_db_per_6_db():
    values = parameters(cubic_error())
    low, high = (model.distortion(values, a, 100) for a in (0.025, 0.05))
    rise = 20 * math.log10((high[3] / high[1]) / (low[3] / low[1]))
    assert rise == pytest.approx(20 * math.log10(4), abs=0.05)


def test_crossing_falling_near_a_rail_gives_second_harmonic():
    # third stage down near vdd: the error grows at the top of the swing only
    levels = [level(v, gm3_s=2e-6 if v < 0.2 else 0.5e-6) for v in (0.05, 0.1, 0.15, 0.2, 0.25)]
    amplitudes = model.distortion(parameters(levels), 0.1, 100)
    assert amplitudes[2] > 1e-5


def test_follow_lags_a_slow_sine_as_a_first_order_loop():
    # a small sine at a tenth of the crossing lags by f/fb over sqrt(1 + (f/fb)^2) of itself
    count, freq, bandwidth = 640, 30.0, 300.0
    target = 1e-3 * np.sin(2 * math.pi * np.arange(count) / count)
    trace = model.follow(target, 1 / (freq * count), bandwidth, fall_rate=1e9)
    ratio = freq / bandwidth
    assert np.max(np.abs(trace - target)) == pytest.approx(1e-3 * ratio / math.sqrt(1 + ratio ** 2), rel=0.02)


def test_follow_falls_at_its_sink_rate_and_rises_freely():
    count, freq = 1000, 10.0
    step = 1 / (freq * count)
    # a square target of 10 mV: down for the first half, up for the second
    target = np.where(np.arange(count) < count // 2, -5e-3, 5e-3)
    trace = model.follow(target, step, 1000.0, fall_rate=2.0)
    # 10 mV at 2 V/s takes 5 ms, a tenth of the 50 ms half-period
    falling = np.diff(trace[: count // 4])
    assert np.min(falling) == pytest.approx(-2.0 * step, rel=1e-6)
    assert trace[count // 2 - 1] == pytest.approx(-5e-3, abs=1e-6)
    # the rise is the loop's own: within a few time constants of 0.16 ms
    assert trace[count // 2 + 20] == pytest.approx(5e-3, abs=1e-6)


def test_slow_replica_loop_adds_distortion():
    # vbi falls 0.34 V for each volt of output, as the body effect asks
    levels = [level(v, vbi_v=0.25 - 0.34 * (v - 0.05)) for v in (0.05, 0.1, 0.15, 0.2, 0.25)]
    fast = parameters(levels, bias_loop_hz=1e6, vbi_sink_a=1e-6)
    slow = parameters(levels, bias_loop_hz=100.0)
    assert model.thd_percent(fast, 0.1, 100) < 1e-3
    assert model.thd_percent(slow, 0.1, 100) > 0.1


def test_replica_loop_without_gain_leaves_the_pair_current():
    # at ff_hot the pair runs on its current cap: no loop, so vbi's place does not matter
    levels = [level(v, vbi_v=0.25 - 0.34 * (v - 0.05)) for v in (0.05, 0.1, 0.15, 0.2, 0.25)]
    assert model.thd_percent(parameters(levels, bias_loop_hz=0.0), 0.1, 100) < 1e-3


def test_negative_loop_crossing_rejected(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(parameters(bias_loop_hz=-1.0), path)
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.write_parameters(parameters(), path)
    assert model.read_parameters(path) == parameters()


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "model.json"
    model.write_parameters(parameters(), path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("c3_f"),
    lambda data: data["c3_f"].update(unit="pF"),
    lambda data: data["c3_f"].update(value="3p"),
    lambda data: data["levels"][0].pop("gm1_s"),
    lambda data: data["levels"][0]["go2_s"].update(value=0.0),
    lambda data: data.update(spare={"value": 1.0, "unit": ""}),
])
def test_wrong_parameter_rejected(tmp_path, edit):
    path = tmp_path / "model.json"
    model.write_parameters(parameters(), path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_too_few_levels():
    with pytest.raises(MeasurementError):
        model.distortion(replace(parameters(), levels=(level(0.1), level(0.2))), 0.1, 100)


def test_output_that_stops_following_is_rejected():
    levels = [level(v) for v in (0.05, 0.1, 0.15, 0.2)] + [level(0.19)]
    with pytest.raises(MeasurementError):
        model.distortion(parameters(levels), 0.1, 100)


def test_model_that_does_not_settle_gives_no_figure():
    # a crossing near 25 Hz cannot follow 200 mV peak-to-peak at 1 kHz: the error is the signal
    levels = [level(v, gm1_s=0.5e-9) for v in (0.05, 0.1, 0.15, 0.2, 0.25)]
    with pytest.raises(MeasurementError):
        model.thd_percent(parameters(levels), 0.1, 1000)
