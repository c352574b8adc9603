import numpy as np
import pytest

from hoaser.prbs import prbs7, prbs31, serial_bits, word_lanes


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert not any(np.array_equal(bits[:127], bits[p:p + 127]) for p in range(1, 127))
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-6] xor b[n-7] with b[-7..-1] = 1
    first = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16).tolist() == first
    assert prbs7(16).dtype == np.uint8


def test_prbs31_first_bits_from_seed_one():
    # only b[-1] is set, so b[27] and b[30] are the only ones before b[55]
    bits = prbs31(55, seed=1)
    assert np.nonzero(bits)[0].tolist() == [27, 30]


def test_prbs31_recurrence():
    bits = prbs31(2000, seed=0x2345ABCD).astype(int)
    n = np.arange(31, 2000)
    assert np.array_equal(bits[n], bits[n - 28] ^ bits[n - 31])
    assert 900 < bits.sum() < 1100


@pytest.mark.parametrize("call", [
    lambda: prbs7(10, seed=0),
    lambda: prbs7(10, seed=0x80),
    lambda: prbs31(10, seed=0),
    lambda: prbs31(10, seed=2 ** 31),
    lambda: prbs7(0),
    lambda: prbs7(2.5),
])
def test_prbs_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


def test_lane_order():
    bits = np.zeros(64, dtype=np.uint8)
    bits[32 + 8 * 3 + 5] = 1
    lanes = word_lanes(bits)
    assert lanes.shape == (2, 9, 4)
    assert np.argwhere(lanes).tolist() == [[1, 5, 3]]


def test_lane_round_trip():
    bits = prbs7(32 * 127)
    strobe_en = np.zeros((127, 4), dtype=np.uint8)
    strobe_en[::2, 0] = 1
    lanes = word_lanes(bits, strobe_en)
    assert np.array_equal(lanes[:, 8, :], strobe_en)
    assert np.array_equal(lanes[7, 2, :], bits[7 * 32 + np.array([2, 10, 18, 26])])
    assert np.array_equal(serial_bits(lanes), bits)


@pytest.mark.parametrize("bits", [np.zeros(0), np.zeros(31), np.full(32, 2), np.zeros((2, 32))])
def test_lane_bad_stream(bits):
    with pytest.raises(ValueError):
        word_lanes(bits)


def test_lane_bad_strobe_and_loads():
    with pytest.raises(ValueError):
        word_lanes(np.zeros(64), strobe_en=np.zeros((1, 4)))
    with pytest.raises(ValueError):
        serial_bits(np.zeros((2, 8, 4)))
