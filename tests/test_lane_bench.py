"""Stimulus and polarity helpers of the lane testbench."""

import numpy as np
import pytest

from benches import lane
from model.measure import MeasurementError
from model.prbs import prbs7


def test_allocation_is_a_thermometer_pre_then_post_then_main():
    taps, signs = lane.segment_codes(1, 3)
    assert taps == [lane.TAP_PRE] + [lane.TAP_POST] * 3 + [lane.TAP_MAIN] * 8
    assert signs == [1, 1, 1, 1] + [0] * 8

    taps, signs = lane.segment_codes(0, 4)
    assert taps[:4] == [lane.TAP_POST] * 4 and taps[4:] == [lane.TAP_MAIN] * 8
    assert sum(signs) == 4


@pytest.mark.parametrize("pre, post", [(-1, 0), (0, -1), (6, 7)])
def test_allocation_out_of_range_fails(pre, post):
    with pytest.raises(lane.BenchError):
        lane.segment_codes(pre, post)


def test_stream_is_prbs7_with_one_bit_either_side():
    stream = lane.main_stream("prbs", 200)
    period = prbs7(127)
    assert np.array_equal(stream[1:128], period)
    assert stream[0] == period[126]
    assert np.array_equal(stream[128:150], period[:22])


def single_one_waveform(sign, size=0.3):
    stream = lane.main_stream("single", lane.STARTUP_UI + 24)
    one = int(np.flatnonzero(stream[1:])[0])
    t = np.linspace(0, lane.START + (lane.STARTUP_UI + 24) * lane.UI, 4001)
    centre = lane.START + (one + 5.5) * lane.UI
    near = -0.1 + sign * size * np.exp(-(((t - centre) / (0.5 * lane.UI)) ** 2))
    return t, near, stream


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_follows_the_sign_of_the_response(sign):
    t, near, stream = single_one_waveform(sign)
    found, peak = lane.polarity(t, near, stream)
    assert found == sign
    assert peak == pytest.approx(sign * 0.3, rel=0.02)


def test_polarity_without_a_response_fails():
    t, near, stream = single_one_waveform(1, size=0.01)
    with pytest.raises(MeasurementError):
        lane.polarity(t, near, stream)


def test_polarity_on_a_short_record_fails():
    t, near, stream = single_one_waveform(1)
    keep = t < lane.START + 10 * lane.UI
    with pytest.raises(MeasurementError):
        lane.polarity(t[keep], near[keep], stream)
