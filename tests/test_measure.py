from pathlib import Path

import numpy as np
import pytest

from hoaser.measure import (active_area_um2, best_phase, capture_margins, compare_prbs, crossings, edge_time,
                            energy_pj_bit, even_odd, eye_height, eye_width, flip_instant, output_delays,
                            retime_margin, sample_bits, sampling_phase, spice_number)
from hoaser.prbs import prbs7

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UI = 100 * PS
DELAY = 37 * PS


def nrz(bits, amplitude=0.3, edge=30 * PS, post=0.0, shifts=None, delay=DELAY):
    """Piecewise-linear NRZ with linear edges centred on delay + k UI, on an uneven time grid."""
    symbols = 2.0 * np.asarray(bits) - 1
    levels = amplitude * (symbols + post * np.append(symbols[0], symbols[:-1]))
    boundaries = delay + UI * np.arange(1, len(bits))
    if shifts is not None:
        boundaries = boundaries + shifts
    end = delay + UI * len(bits)
    knots = np.concatenate([[0.0], np.ravel(np.column_stack([boundaries - edge / 2, boundaries + edge / 2])), [end]])
    values = np.concatenate([[levels[0]], np.ravel(np.column_stack([levels[:-1], levels[1:]])), [levels[-1]]])
    steps = np.random.default_rng(7).uniform(0.3 * PS, 2.5 * PS, int(end / PS))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < end]
    return t, np.interp(t, knots, values)


def alternating(count, even_odd_ps, amplitude=0.3):
    """1010 pattern whose high bits are even_odd_ps longer than its low bits."""
    bits = np.arange(count) % 2 == 0
    shifts = np.where(bits[1:], -1, 1) * even_odd_ps * PS / 4
    return nrz(bits.astype(np.uint8), amplitude, shifts=shifts)


# crossings and sampling

def test_crossings_interpolate_each_direction():
    t = np.arange(5.0)
    v = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])
    assert crossings(t, v, direction=1).tolist() == [0.5, 2.5]
    assert crossings(t, v, direction=-1).tolist() == [1.5, 3.5]
    assert crossings(t, v).tolist() == [0.5, 1.5, 2.5, 3.5]
    assert crossings(t, v, level=0.5, direction=1).tolist() == [0.75, 2.75]
    assert crossings(t, v, level=0.5, direction=-1).tolist() == [1.25, 3.25]


def test_sample_bits_times_and_values():
    t = np.linspace(1e-9, 2e-9, 1001)
    times, values = sample_bits(t, t, UI, 30 * PS)
    assert times.size == 10
    assert times[0] == pytest.approx(1.03e-9)
    assert values == pytest.approx(times)
    times, _ = sample_bits(t, t, UI, -30 * PS)
    assert times[0] == pytest.approx(1.07e-9) and times.size == 10
    times, _ = sample_bits(t, t, UI, 130 * PS)
    assert times[0] == pytest.approx(1.13e-9) and times.size == 9


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1e-9, 2e-9], [0.1, np.nan, 0.2]),
    ([0.0, 1e-9, 2e-9], [0.1, 0.2]),
    ([0.0, 2e-9, 1e-9], [0.1, 0.2, 0.3]),
    (["a", "b"], [0.1, 0.2]),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        crossings(t, v)
    with pytest.raises(ValueError):
        sample_bits(t, v, UI, 0.0)


def test_sample_bits_bad_arguments():
    t = np.linspace(0, 1e-9, 11)
    for ui, phase in [(0.0, 0.0), (-UI, 0.0), (UI, np.nan), (UI, 2e-9)]:
        with pytest.raises(ValueError):
            sample_bits(t, t, ui, phase)


# prbs comparison

def received(sent, start, count, flips=()):
    bits = sent[(start + np.arange(count)) % sent.size].astype(float)
    bits[list(flips)] = 1 - bits[list(flips)]
    return 0.3 * (2 * bits - 1)


def test_compare_prbs_clean_with_known_shift():
    sent = prbs7(127)
    # the compared run starts at received bit 173, which is sent bit (40 + 173) % 127
    assert compare_prbs(received(sent, 40, 300), sent) == (0, 127, 86)


def test_compare_prbs_one_flipped_bit():
    sent = prbs7(127)
    assert compare_prbs(received(sent, 40, 300, flips=[250]), sent) == (1, 127, 86)
    assert compare_prbs(received(sent, 40, 300, flips=[100]), sent) == (0, 127, 86)


def test_compare_prbs_inverted_stream_is_not_a_match():
    sent = prbs7(127)
    errors, compared, _ = compare_prbs(-received(sent, 40, 300), sent)
    assert compared == 127
    assert errors == 63


def test_compare_prbs_short_record_counts_missing_bits():
    sent = prbs7(127)
    assert compare_prbs(received(sent, 5, 100), sent) == (27, 100, 5)


@pytest.mark.parametrize("samples, sent", [
    (np.array([]), prbs7(127)),
    (np.full(127, np.nan), prbs7(127)),
    (np.ones(127), np.zeros(127)),
    (np.ones(127), np.full(127, 2)),
    (np.ones(127), np.array([])),
])
def test_compare_prbs_bad_input(samples, sent):
    with pytest.raises(ValueError):
        compare_prbs(samples, sent)


# eye

def test_eye_of_clean_prbs():
    sent = prbs7(127)
    t, v = nrz(np.append(np.tile(sent, 3), sent[:50]))
    phase = best_phase(t, v, UI, (2e-9, t[-1]))
    assert phase == pytest.approx(87 * PS, abs=2 * PS)

    _, samples = sample_bits(t, v, UI, phase)
    errors, compared, shift = compare_prbs(samples, sent)
    assert (errors, compared) == (0, 127)
    expected = sent[(shift + np.arange(127)) % 127]
    assert eye_height(t, v, UI, phase, expected) == pytest.approx(600, rel=0.01)
    assert eye_height(t, v, UI, phase, np.roll(expected, 1)) < 0
    assert eye_width(t, v, UI, (2e-9, t[-1])) == pytest.approx(1.0, abs=0.01)


def test_eye_height_with_post_cursor_isi():
    sent = prbs7(127)
    t, v = nrz(np.tile(sent, 3), post=0.2)
    phase = best_phase(t, v, UI, (2e-9, t[-1]))
    _, samples = sample_bits(t, v, UI, phase)
    errors, _, shift = compare_prbs(samples, sent)
    assert errors == 0
    expected = sent[(shift + np.arange(127)) % 127]
    assert eye_height(t, v, UI, phase, expected) == pytest.approx(2 * 300 * (1 - 0.2), rel=0.01)


def test_eye_width_with_alternate_edges_late():
    bits = np.tile(prbs7(127), 2)
    shifts = np.where(np.arange(1, bits.size) % 2 == 0, 10 * PS, 0.0)
    t, v = nrz(bits, shifts=shifts)
    assert eye_width(t, v, UI, (2e-9, t[-1])) == pytest.approx(0.9, abs=0.005)


def test_eye_width_wraps_round_the_unit_interval():
    bits = np.tile(prbs7(127), 2)
    shifts = np.where(np.arange(1, bits.size) % 2 == 0, 5 * PS, -5 * PS)
    t, v = nrz(bits, shifts=shifts, delay=0.0)
    assert eye_width(t, v, UI, (2e-9, t[-1])) == pytest.approx(0.9, abs=0.005)


def test_best_phase_follows_the_delay():
    sent = prbs7(127)
    t, v = nrz(np.tile(sent, 2), edge=60 * PS)
    # shifting the record start by 25 ps moves the eye centre 25 ps earlier in phase
    later = t >= 25 * PS
    assert best_phase(t, v, UI, (2e-9, t[-1])) == pytest.approx(87 * PS, abs=2 * PS)
    assert best_phase(t[later], v[later], UI, (2e-9, t[-1])) == pytest.approx(62 * PS, abs=2 * PS)


def test_eye_bad_input():
    sent = prbs7(127)
    t, v = nrz(np.tile(sent, 2))
    with pytest.raises(ValueError):
        eye_height(t, v, UI, 87 * PS, np.ones(127))
    with pytest.raises(ValueError):
        eye_height(t, v, UI, 87 * PS, np.tile(sent, 3))
    with pytest.raises(ValueError):
        eye_height(t, v, UI, 87 * PS, np.full(127, 0.5))
    with pytest.raises(ValueError):
        best_phase(t, v, UI, (2e-9, 1e-6))
    with pytest.raises(ValueError):
        best_phase(t, v, UI, (2e-9, 2.1e-9))
    with pytest.raises(ValueError):
        best_phase(t, np.full(t.size, 0.3), UI, (2e-9, t[-1]))
    with pytest.raises(ValueError):
        eye_width(t, np.full(t.size, 0.3), UI, (2e-9, t[-1]))
    with pytest.raises(ValueError):
        eye_width(t, v[:-1], UI, (2e-9, t[-1]))


# even and odd bits

def test_even_odd_known_distortion():
    t, v = alternating(100, 8.0)
    assert even_odd(t, v, UI) == pytest.approx(8.0, abs=0.05)
    t, v = alternating(100, -6.0)
    assert even_odd(t, v, UI) == pytest.approx(-6.0, abs=0.05)


def test_even_odd_swapped_bits_flip_sign():
    t, v = alternating(100, 8.0)
    assert even_odd(t, -v, UI) == pytest.approx(-8.0, abs=0.05)


def test_even_odd_rejects_other_patterns():
    t, v = nrz(prbs7(127))
    with pytest.raises(ValueError):
        even_odd(t, v, UI)
    t, v = alternating(3, 8.0)
    with pytest.raises(ValueError):
        even_odd(t, v, UI)
    with pytest.raises(ValueError):
        even_odd(t, v, 0.0)


# timing margins

def test_retime_margin_worst_before_and_after():
    data = np.array([0, 100, 200, 300, 400]) * PS
    # setup side worst: the last edge is 40 ps after a transition and 60 ps before the next
    assert retime_margin(data, np.array([50, 150, 240]) * PS) == pytest.approx(40)
    # hold side worst: 70 ps after and 30 ps before
    assert retime_margin(data, np.array([50, 150, 270]) * PS) == pytest.approx(30)
    assert retime_margin(data[::-1], np.array([270, 150, 50]) * PS) == pytest.approx(30)


def test_retime_margin_bad_input():
    data = np.array([0, 100, 200]) * PS
    for clock in [np.array([]), np.array([-50, 250]) * PS, np.array([50, np.nan]) * PS]:
        with pytest.raises(ValueError):
            retime_margin(data, clock)
    with pytest.raises(ValueError):
        retime_margin([], np.array([50]) * PS)


def test_sampling_phase_signed_positions_and_worst():
    edges = np.array([0, 100, 300, 400]) * PS
    positions, worst = sampling_phase(np.array([80, 230]) * PS, edges, UI)
    assert positions == pytest.approx([0.3, -0.2])
    assert worst == pytest.approx(0.3)
    positions, worst = sampling_phase(np.array([20, 160]) * PS, edges, UI)
    assert positions == pytest.approx([-0.3, 0.1])
    assert worst == pytest.approx(0.3)


def test_sampling_phase_bad_input():
    edges = np.array([0, 100]) * PS
    for strobes, pads, ui in [([], edges, UI), ([50 * PS], [], UI), ([50 * PS], [np.nan], UI),
                              ([50 * PS], edges, 0.0)]:
        with pytest.raises(ValueError):
            sampling_phase(strobes, pads, ui)


# energy

def grid():
    return np.concatenate([[0.0], np.cumsum(np.random.default_rng(3).uniform(1, 20, 400) * PS)])


def test_energy_of_constant_current():
    t = grid()
    current = np.full(t.size, -0.1)
    assert energy_pj_bit(t, {"vdd": (2.5, current)}, 10e9, (1e-9, 3e-9)) == pytest.approx(25.0, rel=1e-9)
    supplies = {"vdd": (2.5, current), "vdd_lv": (np.full(t.size, 1.2), np.full(t.size, 0.01))}
    assert energy_pj_bit(t, supplies, 10e9, (1e-9, 3e-9)) == pytest.approx(23.8, rel=1e-9)


def test_energy_of_current_step():
    t = np.array([0, 0.999, 1.001, 2]) * 1e-9
    current = np.array([-0.1, -0.1, -0.2, -0.2])
    assert energy_pj_bit(t, {"vdd": (2.5, current)}, 10e9, (0.5e-9, 1.5e-9)) == pytest.approx(37.5, rel=1e-9)


def test_energy_bad_input():
    t = grid()
    current = np.full(t.size, -0.1)
    window = (1e-9, 3e-9)
    with pytest.raises(ValueError):
        energy_pj_bit(t, {"vdd": (2.5, -current)}, 10e9, window)
    with pytest.raises(ValueError):
        energy_pj_bit(t, {}, 10e9, window)
    with pytest.raises(ValueError):
        energy_pj_bit(t, {"vdd": (2.5, current[:-1])}, 10e9, window)
    with pytest.raises(ValueError):
        energy_pj_bit(t, {"vdd": (np.full(3, 2.5), current)}, 10e9, window)
    with pytest.raises(ValueError):
        energy_pj_bit(t, {"vdd": (np.nan, current)}, 10e9, window)
    with pytest.raises(ValueError):
        energy_pj_bit(t, {"vdd": (2.5, current)}, 10e9, (1e-9, 1e-6))
    with pytest.raises(ValueError):
        energy_pj_bit(t, {"vdd": (2.5, current)}, 0.0, window)


# area

def test_spice_numbers():
    assert spice_number("2u") == pytest.approx(2e-6)
    assert spice_number("2e-6") == pytest.approx(2e-6)
    assert spice_number("0.5U") == pytest.approx(0.5e-6)
    assert spice_number(".13u") == pytest.approx(0.13e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    for text in ["", "u", "2uu", "2 u", "{2*w}", "2x"]:
        with pytest.raises(ValueError):
            spice_number(text)


def test_area_of_small_netlist():
    npn = (6.70 + 1.85) * 7.11
    pair = 2 * npn + 2 * 0.5 * 10 * 2 + 5 * 0.5 * 2
    block = 3 * pair + 2 * 0.13 + 5 * 5
    text = (CASES / "area_small.spice").read_text()
    assert active_area_um2(text) == pytest.approx(2 * block)
    assert active_area_um2(text, top="pair") == pytest.approx(pair)


@pytest.mark.parametrize("text", [
    "",
    ".subckt a x\nxm1 x x 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n",
    "xm1 d g s b sg13_lv_nmos w=1u\n",
    "xm1 d g s b sg13_lv_nmos w={wn} l=1u\n",
    "xm1 d g s b sg13_lv_nmos w=1u l=1u m=0.5\n",
    "xq1 c b e 0 npn13G2 Nx=11\n",
    "r1 a b 50\n",
    "x1 a b missing\n",
    ".include cells/ecl_mux.spice\nx1 a b ecl_mux\n",
    ".subckt a x\nxm1 x x 0 0 sg13_lv_nmos w=1u l=1u\n",
    ".subckt a x\nx1 x a\n.ends\nx1 y a\n",
    "+ w=1u\n",
    "1 a b c\n",
])
def test_area_unreadable_netlist(text):
    with pytest.raises(ValueError):
        active_area_um2(text)


# comparator capture and flip

def test_capture_margins_known_changes():
    strobes = np.array([10e-9, 13.2e-9, 16.4e-9])
    capture = strobes + 1.8e-9
    previous = capture - 3.2e-9
    # a change before the first strobe and one after the end are not judged
    changes = [5e-9, 10.5e-9, 14.0e-9, 17.0e-9, 20e-9]
    setup, hold, count = capture_margins(changes, strobes, capture, previous, 19.6e-9)
    assert count == 3
    assert setup == pytest.approx(1.0e-9)
    assert hold == pytest.approx(1.9e-9)


@pytest.mark.parametrize("changes", [[10.2e-9, 14.9e-9], [14.9e-9, 10.2e-9]])
def test_capture_margins_worst_in_either_order(changes):
    strobes = np.array([10e-9, 13.2e-9])
    capture = strobes + 1.8e-9
    setup, hold, count = capture_margins(changes, strobes, capture, capture - 3.2e-9, 16e-9)
    assert count == 2
    assert setup == pytest.approx(0.1e-9)
    assert hold == pytest.approx(1.6e-9)


def test_capture_margins_without_changes_and_bad_input():
    strobes = np.array([10e-9, 13.2e-9])
    capture = strobes + 1.8e-9
    assert capture_margins([], strobes, capture, capture - 3.2e-9, 16e-9)[2] == 0
    with pytest.raises(ValueError):
        capture_margins([11e-9], strobes, capture[:1], capture[:1] - 3.2e-9, 16e-9)
    with pytest.raises(ValueError):
        capture_margins([11e-9], strobes, capture - 3.2e-9, capture, 16e-9)
    with pytest.raises(ValueError):
        capture_margins([np.nan], strobes, capture, capture - 3.2e-9, 16e-9)
    with pytest.raises(ValueError):
        capture_margins([11e-9], strobes[::-1], capture, capture - 3.2e-9, 16e-9)
    with pytest.raises(ValueError):
        capture_margins([11e-9], strobes, capture, capture - 3.2e-9, 9e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_flip_instant_brackets_the_flip(order):
    offsets = np.array([-128, 0, -64, -32, -48, -56, -52]) * 1e-12
    took = (offsets < -50e-12).astype(int)
    flip, width = flip_instant(offsets[::order], took[::order])
    assert flip == pytest.approx(-50e-12)
    assert width == pytest.approx(4e-12)


def test_flip_instant_fails_without_a_flip_or_out_of_order():
    offsets = np.array([-100e-12, 0.0, 50e-12])
    with pytest.raises(ValueError):
        flip_instant(offsets, [1, 1, 1])
    with pytest.raises(ValueError):
        flip_instant(offsets, [0, 1, 0])
    with pytest.raises(ValueError):
        flip_instant(offsets, [1, 0])


def test_output_delays_first_change_within_the_span():
    delays = output_delays([1e-9, 4e-9, 7e-9], [0.5e-9, 1.6e-9, 2.0e-9, 9.5e-9], 2e-9)
    assert delays[0] == pytest.approx(0.6e-9)
    assert np.isnan(delays[1:]).all()
    with pytest.raises(ValueError):
        output_delays([1e-9], [np.inf], 2e-9)


def test_edge_time_of_linear_edges():
    # 0.6 V of swing crossed in 40 ps, rising and falling
    t = np.arange(0, 1e-9, 1e-12)
    v = np.interp(t, [0, 200e-12, 240e-12, 600e-12, 640e-12, 1e-9], [-0.3, -0.3, 0.3, 0.3, -0.3, -0.3])
    assert edge_time(t, v, (0, 1e-9), 0.6) == pytest.approx(40e-12, rel=0.01)
    assert edge_time(t, v, (0, 1e-9), 1.2) == pytest.approx(80e-12, rel=0.01)
    with pytest.raises(ValueError):
        edge_time(t, v, (300e-12, 500e-12), 0.6)
    with pytest.raises(ValueError):
        edge_time(t, v, (0, 1e-9), 0.0)
