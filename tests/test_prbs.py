import numpy as np
import pytest

from model.prbs import prbs7


def test_first_bits_from_all_ones():
    # x[n] = x[n-6] xor x[n-7], with the seven bits before x[0] all ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1,
                0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1]
    assert prbs7(len(expected)).tolist() == expected


def test_recurrence_holds():
    bits = prbs7(400)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_period_is_127():
    bits = prbs7(127 * 3)
    assert np.array_equal(bits[127:], bits[:-127])
    for shift in range(1, 127):
        assert not np.array_equal(bits[shift:shift + 127], bits[:127])


def test_ones_per_period():
    assert int(prbs7(127).sum()) == 64
    assert int(prbs7(127, state=0x15).sum()) == 64


def test_other_state_is_a_rotation():
    reference = prbs7(127)
    other = prbs7(127, state=0x01)
    assert not np.array_equal(other, reference)
    rotations = [shift for shift in range(127)
                 if np.array_equal(np.roll(reference, -shift), other)]
    assert len(rotations) == 1


def test_output_type():
    bits = prbs7(10)
    assert bits.dtype == np.int8
    assert prbs7(0).size == 0


@pytest.mark.parametrize("state", [0, 128, -1])
def test_bad_state_rejected(state):
    with pytest.raises(ValueError):
        prbs7(10, state=state)


def test_negative_count_rejected():
    with pytest.raises(ValueError):
        prbs7(-1)
