import numpy as np
import pytest

from hoaser import lane, prbs


def test_latency_found():
    sent = prbs.prbs7(192)
    received = np.concatenate([np.zeros(37, dtype=np.uint8), sent, sent[-32:]])
    assert lane.latency_bits(received, sent) == 37


def test_latency_with_errors():
    sent = prbs.prbs7(192)
    received = np.concatenate([np.zeros(12, dtype=np.uint8), sent]).copy()
    received[[20, 60, 100]] ^= 1
    assert lane.latency_bits(received, sent) == 12


def test_latency_short_record_fails():
    sent = prbs.prbs7(192)
    with pytest.raises(ValueError):
        lane.latency_bits(sent[:50], sent)


def test_code_bits():
    assert lane.code_bits(5, 4, signed=False) == [1, 0, 1, 0]
    assert lane.code_bits(-1, 6, signed=True) == [1, 1, 1, 1, 1, 1]
    assert lane.code_bits(-32, 6, signed=True) == [0, 0, 0, 0, 0, 1]
    assert lane.code_bits(31, 6, signed=True) == [1, 1, 1, 1, 1, 0]
    for value, width, signed in ((16, 4, False), (32, 6, True), (-33, 6, True), (-1, 4, False)):
        with pytest.raises(ValueError):
            lane.code_bits(value, width, signed)


def test_pwl_edges():
    text = lane.pwl([0.0, 1e-9, 2e-9, 3e-9], [0, 1.2, 1.2, 0], 50e-12)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.05e-9, 3e-9, 3.05e-9])
    assert levels == pytest.approx([0, 0, 1.2, 1.2, 0])


def test_stream_strobe_every_second_word():
    bits, loads = lane.stream(4)
    assert loads.shape == (4, 9, 4)
    assert loads[:, 8, :].tolist() == [[1, 0, 0, 0], [0, 0, 0, 0], [1, 0, 0, 0], [0, 0, 0, 0]]
    assert np.array_equal(prbs.serial_bits(loads), bits)
