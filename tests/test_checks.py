import numpy as np
import pytest

from hoaser.measure import (align_bits, levels_at, peak_to_peak_mv, settled_mean, strobe_errors,
                            zero_code)
from hoaser.prbs import prbs7

PS = 1e-12
UI = 100 * PS
WORD64 = 64 * UI


# stream alignment

def test_align_finds_the_offset_after_idle_bits():
    sent = prbs7(256)
    received = np.concatenate([np.zeros(23, dtype=np.uint8), sent[:180]])
    assert align_bits(received, sent, 127) == 23


def test_align_with_errors_and_a_late_start():
    sent = prbs7(256)
    received = sent[40:220].copy()
    received[[5, 77, 150]] ^= 1
    assert align_bits(received, sent, 127) == -40


def test_align_is_not_drawn_over_the_idle_bits_by_the_period():
    # one period earlier the overlap is longer and only the start-up bits disagree, in 10 places
    sent = prbs7(320)
    startup = sent[97:127].copy()
    startup[::3] ^= 1
    received = np.concatenate([startup, sent[:170]])
    assert align_bits(received, sent, 127) == 30
    received[[40, 90, 150]] ^= 1
    assert align_bits(received, sent, 127) == 30


def test_align_prefers_the_longest_overlap_of_a_periodic_stream():
    # sent repeats after 127 bits, so offsets 0 and -127 both match without error
    sent = prbs7(256)
    assert align_bits(sent[:200], sent, 60) == 0


def test_align_inverted_stream_is_not_found_at_its_offset():
    sent = prbs7(256)
    received = np.concatenate([np.zeros(10, dtype=np.uint8), 1 - sent[:200]])
    offset = align_bits(received, sent, 127)
    overlap = received[max(0, offset):offset + sent.size]
    assert np.count_nonzero(overlap != sent[max(0, -offset):max(0, -offset) + overlap.size]) > 40


@pytest.mark.parametrize("received, sent, minimum", [
    (prbs7(50), prbs7(256), 127),
    (np.array([0, 1, 2] * 60), prbs7(256), 127),
    (prbs7(200), np.array([]), 1),
    (prbs7(200), prbs7(256), 0),
])
def test_align_bad_input(received, sent, minimum):
    with pytest.raises(ValueError):
        align_bits(received, sent, minimum)


# logic levels

def test_levels_read_at_their_times():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    assert levels_at(t, v, [1e-9, 3e-9, 5e-9, 7e-9], 1.2).tolist() == [0, 1, 1, 0]


def test_levels_undecided_or_outside_fail():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full(t.size, 0.6)
    with pytest.raises(ValueError):
        levels_at(t, v, [5e-9], 1.2)
    with pytest.raises(ValueError):
        levels_at(t, np.zeros(t.size), [11e-9], 1.2)
    with pytest.raises(ValueError):
        levels_at(t, np.zeros(t.size), [], 1.2)


# strobes

def test_strobes_once_a_word_pass():
    strobes = 3e-9 + WORD64 * np.arange(5)
    assert strobe_errors(strobes, (2e-9, 2e-9 + 2.5 * WORD64), WORD64, UI / 2) == 0


def test_strobe_on_every_ck5_rise_fails():
    strobes = 3e-9 + 200 * PS * np.arange(100)
    assert strobe_errors(strobes, (2e-9, 2e-9 + 2.5 * WORD64), WORD64, UI / 2) > 50


def test_missing_or_extra_strobe_counts():
    strobes = 3e-9 + WORD64 * np.arange(5)
    window = (2e-9, 2e-9 + 3.5 * WORD64)
    # a missing strobe leaves one interval of two words
    assert strobe_errors(np.delete(strobes, 1), window, WORD64, UI / 2) == 1
    assert strobe_errors(strobes[:2], window, WORD64, UI / 2) == 1
    assert strobe_errors(np.sort(np.append(strobes, strobes[1] + 32 * UI)), window, WORD64, UI / 2) == 3
    # a strobe one ck5 period late is off its period on both sides
    late = strobes.copy()
    late[2] += 2 * UI
    assert strobe_errors(late, window, WORD64, UI / 2) == 2


def test_strobe_bad_input():
    with pytest.raises(ValueError):
        strobe_errors([1e-9], (2e-9, 1e-9), WORD64, UI)
    with pytest.raises(ValueError):
        strobe_errors([np.nan], (0, 1e-8), WORD64, UI)
    with pytest.raises(ValueError):
        strobe_errors([1e-9], (0, 1e-8), 0.0, UI)


# settling and the duty zero

def test_settled_mean_of_a_decay():
    t = np.linspace(0, 25e-9, 5001)
    tau = 4e-9
    v = 0.01 * (1 - np.exp(-t / tau))
    last, drift = settled_mean(t, v, 2e-9)
    # means of the two last spans, worked out in closed form
    def mean(start, stop):
        return 0.01 * (1 - tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start))
    assert last == pytest.approx(mean(23e-9, 25e-9), rel=1e-4)
    assert drift == pytest.approx(mean(23e-9, 25e-9) - mean(21e-9, 23e-9), rel=1e-3)
    assert drift > 0
    _, falling = settled_mean(t, -v, 2e-9)
    assert falling == pytest.approx(-drift, rel=1e-6)


def test_settled_mean_before_a_step():
    t = np.linspace(0, 20e-9, 4001)
    v = np.where(t < 10e-9, 0.004, -0.006)
    assert settled_mean(t, v, 2e-9, end=10e-9) == pytest.approx((0.004, 0.0), abs=5e-5)
    last, drift = settled_mean(t, v, 2e-9, end=11e-9)
    assert last == pytest.approx(-0.001, abs=5e-5)
    assert drift == pytest.approx(-0.005, abs=5e-5)
    with pytest.raises(ValueError):
        settled_mean(t, v, 2e-9, end=21e-9)
    with pytest.raises(ValueError):
        settled_mean(t, v, 2e-9, end=3e-9)


def test_settled_mean_short_record_fails():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(ValueError):
        settled_mean(t, t, 2e-9)


def test_zero_code_in_both_orders():
    assert zero_code((-16, 15), (0.0129, -0.0279), -32, 31) == pytest.approx(-16 + 0.0129 * 31 / 0.0408)
    assert zero_code((15, -16), (-0.0279, 0.0129), -32, 31) == pytest.approx(-16 + 0.0129 * 31 / 0.0408)
    # a rising detector puts the same readings' zero on the other side
    assert zero_code((-16, 15), (-0.0129, 0.0279), -32, 31) == pytest.approx(-16 + 0.0129 * 31 / 0.0408)
    assert zero_code((-16, 15), (0.03, 0.01), -32, 31) == pytest.approx(30.5)


def test_zero_code_out_of_range_fails_and_never_clips():
    with pytest.raises(ValueError, match="outside"):
        zero_code((-16, 15), (0.02, 0.01), -32, 31)
    with pytest.raises(ValueError, match="outside"):
        zero_code((-16, 15), (-0.01, -0.02), -32, 31)
    assert zero_code((-16, 15), (-0.0115, -0.0015), -32, 31) == pytest.approx(19.65)


def test_zero_code_bad_probes():
    for codes, readings in [((-16, -16), (0.01, -0.01)), ((-16, 15), (0.01, 0.01)),
                            ((-16, 15), (np.nan, 0.01))]:
        with pytest.raises(ValueError):
            zero_code(codes, readings, -32, 31)


# swing

def test_peak_to_peak_in_window():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.3 * np.sin(2 * np.pi * 1e9 * t) + np.where(t > 8e-9, 1.0, 0.0)
    assert peak_to_peak_mv(t, v, (1e-9, 7e-9)) == pytest.approx(600, rel=1e-3)
    with pytest.raises(ValueError):
        peak_to_peak_mv(t, v, (1e-9, 12e-9))
