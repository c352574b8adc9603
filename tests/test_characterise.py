import numpy as np
import pytest

from hoaser import characterise, spice


def alternating(high_ps, low_ps, periods=6, edge_ps=20.0, swing=0.3, start_ps=30.0):
    """Trapezoidal alternating pattern whose high bits last high_ps and low bits low_ps at zero."""
    times, values = [0.0], [-swing]
    now = start_ps
    for _ in range(periods):
        for width, level in ((high_ps, swing), (low_ps, -swing)):
            times += [now - edge_ps / 2, now + edge_ps / 2]
            values += [-level, level]
            now += width
    times.append(now + 50.0)
    values.append(values[-1])
    return np.array(times) * 1e-12, np.array(values)


@pytest.mark.parametrize("high, low", [(110.0, 90.0), (90.0, 110.0), (100.0, 100.0)])
def test_even_odd_of_each_period(high, low):
    t, v = alternating(high, low)
    values = characterise.period_even_odd(t, v, 0.0, t[-1])
    assert values.size == 5
    assert values * 1e12 == pytest.approx([high - low] * 5, abs=1e-6)


def test_even_odd_window_counts_whole_periods():
    t, v = alternating(105.0, 95.0, periods=8)
    assert characterise.period_even_odd(t, v, 200e-12, 1050e-12).size == 4


@pytest.mark.parametrize("high, low", [(300.0, 100.0), (100.0, 260.0)])
def test_even_odd_refuses_other_patterns(high, low):
    t, v = alternating(high, low)
    with pytest.raises(ValueError):
        characterise.period_even_odd(t, v, 0.0, t[-1])


def test_even_odd_needs_two_rises():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        characterise.period_even_odd(t, np.full(t.size, 0.2), 0.0, 1e-9)


def ramp(direction):
    t = np.linspace(0, 400e-12, 401)
    v = np.clip((t - 200e-12) / 50e-12, -0.5, 0.5) * 0.6 * direction
    return t, v


@pytest.mark.parametrize("direction", [1, -1])
def test_edge_time_of_a_ramp(direction):
    t, v = ramp(direction)
    assert characterise.edge_time(t, v, -0.3, 0.3, 0.0, direction) == pytest.approx(30e-12, rel=1e-3)


def test_edge_time_reads_its_own_direction_only():
    t, v = ramp(1)
    with pytest.raises(ValueError, match="falling"):
        characterise.edge_time(t, v, -0.3, 0.3, 0.0, -1)
    with pytest.raises(ValueError):
        characterise.edge_time(t, v, -0.3, 0.3, 300e-12, 1)


def test_edge_time_needs_ordered_levels():
    t, v = ramp(1)
    with pytest.raises(ValueError):
        characterise.edge_time(t, v, 0.3, -0.3, 0.0, 1)


def test_held_level_and_its_drift():
    t = np.linspace(0, 1e-9, 1001)
    assert characterise.held_level(t, np.full(t.size, 0.31), 1e-9) == pytest.approx(0.31)
    with pytest.raises(ValueError, match="moved"):
        characterise.held_level(t, 0.3 + 10.0 * t * 1e6, 1e-9)


def levels(high=0.31, low=-0.29, top_high=0.26, top_low=-0.24):
    return {(1, 0): high, (0, 0): low, (1, 15): top_high, (0, 15): top_low}


def test_driver_figures_known_answer():
    figures = characterise.driver_figures(levels(), 20e-12, 24e-12)
    assert figures["swing_mvppd"] == pytest.approx(600.0)
    assert figures["pad_offset_mv"] == pytest.approx(10.0)
    assert figures["tap_step_ratio"] == pytest.approx((1 - 500 / 600) / 15)
    assert figures["rise_ps"] == pytest.approx(22.0)


def test_driver_figures_offset_sign():
    figures = characterise.driver_figures(levels(high=0.29, low=-0.31), 20e-12, 20e-12)
    assert figures["pad_offset_mv"] == pytest.approx(-10.0)


@pytest.mark.parametrize("bad", [levels(high=-0.3, low=0.3), levels(top_high=0.35, top_low=-0.35),
                                 levels(top_high=-0.1, top_low=0.1)])
def test_driver_figures_refuse_swapped_levels(bad):
    with pytest.raises(ValueError):
        characterise.driver_figures(bad, 20e-12, 20e-12)


def test_duty_codes_set_one_bit_each():
    codes = characterise.duty_codes()
    assert codes == [0, 1, 2, 4, 8, 16, 32, -64]


def even_odd_by_code(raw=-20.0, step=-1.3):
    found = {0: raw}
    for bit, code in enumerate(characterise.duty_codes()[1:]):
        found[code] = raw + step * code
    return found


def test_duty_bits_known_answer():
    bits = characterise.duty_bits(even_odd_by_code())
    assert bits == pytest.approx([-1.3, -2.6, -5.2, -10.4, -20.8, -41.6, 83.2])


def test_duty_bits_refuse_the_other_sign():
    with pytest.raises(ValueError, match="sign"):
        characterise.duty_bits(even_odd_by_code(step=1.3))


def test_duty_bits_need_every_code():
    found = even_odd_by_code()
    del found[8]
    with pytest.raises(ValueError, match="8"):
        characterise.duty_bits(found)


RAW = """Title: op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(txp)\tvoltage
\t1\txfinal.vdac\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t2.343
\t0.512
\t-0.03
"""


def test_read_raw(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert characterise.read_raw(path) == {"txp": 2.343, "xfinal.vdac": 0.512}


@pytest.mark.parametrize("text", ["", RAW.replace("\t-0.03\n", ""), RAW.replace("Values:", "Data:")])
def test_read_raw_garbled(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        characterise.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        characterise.read_raw(tmp_path / "op.raw")


@pytest.mark.parametrize("blocks", [[], ["nokit"], ["driver", "tree"]])
def test_unknown_groups_fail(corner, blocks):
    with pytest.raises(ValueError):
        characterise.params(corner, corner.folder, blocks)


def pattern(segments, stop, step=0.5e-12):
    points = characterise.pattern_points(segments, 0.6, 20e-12)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def test_pattern_starts_centred():
    t, v = pattern([(0.0, 100e-12, 100e-12), (3e-9, 100e-12, 100e-12)], 2.8e-9)
    running = np.cumsum(v) * (t[1] - t[0])
    assert running.max() == pytest.approx(-running.min(), rel=1e-3)
    assert abs(running.mean()) < 1e-3 * running.max()


def test_pattern_widths_in_each_segment():
    t, v = pattern([(0.0, 100e-12, 100e-12), (1e-9, 90e-12, 110e-12), (3e-9, 90e-12, 110e-12)], 2.9e-9)
    assert characterise.period_even_odd(t, v, 0.1e-9, 0.95e-9) * 1e12 == pytest.approx([0.0] * 3, abs=1e-6)
    assert characterise.period_even_odd(t, v, 1.2e-9, 2.8e-9) * 1e12 == pytest.approx([-20.0] * 7, abs=1e-6)


@pytest.mark.parametrize("final, amplitude", [(2.0, 1.0), (-1.0, 0.5), (-1.0, -3.0)])
def test_settled_exponential_known_answer(final, amplitude):
    readings = [final + amplitude * np.exp(-k / 3.0) for k in range(3)]
    found, tau = characterise.settled_exponential(readings, 1.0)
    assert found == pytest.approx(final)
    assert tau == pytest.approx(3.0)


@pytest.mark.parametrize("readings", [[1.0, 2.0, 1.5], [1.0, 1.5, 2.5], [1.0, 1.0, 1.0]])
def test_settled_exponential_refuses_other_shapes(readings):
    with pytest.raises(ValueError):
        characterise.settled_exponential(readings, 1.0)


def detector_record(tau=2.5e-9, gain=1.5e-3, ripple=0.25e-3):
    segments = [(0.0, 100e-12, 100e-12), (characterise.DETECTOR_STEP, 90e-12, 110e-12),
                (characterise.DETECTOR_STOP + 1e-10, 90e-12, 110e-12)]
    t, pad = pattern(segments, characterise.DETECTOR_STOP)
    since = np.clip(t - characterise.DETECTOR_STEP, 0.0, None)
    det = gain * -20.0 * (1 - np.exp(-since / tau)) + ripple * np.sin(2 * np.pi * 5e9 * t)
    return t, det, pad


@pytest.mark.parametrize("tau", [1.2e-9, 2.5e-9])
def test_detector_figures_known_answer(tau):
    figures = characterise.detector_figures(*detector_record(tau=tau))
    assert figures["det_tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)
    assert figures["det_tail_tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)
    assert figures["det_mv_per_ps"] == pytest.approx(1.5, rel=0.005)
    assert figures["det_ripple_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["det_transfer"] == pytest.approx(1.0, rel=0.005)
    assert abs(figures["det_zero_mv"]) < 0.01


def test_detector_figures_sign_of_the_gain():
    t, det, pad = detector_record()
    assert characterise.detector_figures(t, -det, pad)["det_mv_per_ps"] == pytest.approx(-1.5, rel=0.005)


def test_detector_figures_refuse_an_unsettled_record():
    t, det, pad = detector_record()
    with pytest.raises(ValueError):
        characterise.detector_figures(t, det + 1e-3 * t / 1e-9, pad)
    with pytest.raises(ValueError):
        characterise.detector_figures(t[t < 9e-9], det[t < 9e-9], pad[t < 9e-9])


def test_brackets_known_answer():
    text = "note\nbracket 1 -0.0002 -0.0001\nbracket 0 0.0005 0.0006\n"
    (trip0, width0), (trip1, width1) = characterise.brackets(text)
    assert trip0 == pytest.approx(0.55e-3)
    assert trip1 == pytest.approx(-0.15e-3)
    assert width0 == pytest.approx(0.1e-3)


@pytest.mark.parametrize("text", ["bracket 0 0 0.0001\n", "bracket 0 0 0.0001\nbracket 1 x 0.0001\n",
                                  "bracket 0 0.0001 0\nbracket 1 0 0.0001\n",
                                  "bracket 0 -0.0032 -0.0031\nbracket 1 0 0.0001\n",
                                  "bracket 0 0 0.0001\nbracket 1 0.0031 0.0032\n"])
def test_brackets_refuse_missing_garbled_or_out_of_range(text):
    with pytest.raises(ValueError):
        characterise.brackets(text)


@pytest.mark.parametrize("trip", [-37e-3, 0.0, 12.3e-3])
@pytest.mark.parametrize("sign", [1, -1])
def test_balance_point_of_a_preamp_curve(trip, sign):
    sweep = np.arange(-80e-3, 80.1e-3, 10e-3)
    difference = sign * 0.4 * np.tanh((sweep - trip) / 60e-3)
    assert characterise.balance_point(sweep, difference) == pytest.approx(trip, abs=5e-6)


@pytest.mark.parametrize("difference", [np.full(17, 0.1), np.sin(np.arange(17)), np.arange(17) - 0.5])
def test_balance_point_refuses_none_many_or_end(difference):
    sweep = np.arange(-80e-3, 80.1e-3, 10e-3)
    with pytest.raises(ValueError):
        characterise.balance_point(sweep, difference)


def test_trim_codes_set_one_bit_each():
    assert characterise.trim_codes() == [0, 1, 2, 4, 8, 16, -32]


def test_start_leaves_nodesets_after_gmin_stepping():
    start = characterise.Start({"txp": 2.343, "xfinal.vdac": 0.512})
    assert start.lines() == [".nodeset v(txp)=2.343 v(xfinal.vdac)=0.512"]
    assert start.lines({"txp": 2.2}) == [".nodeset v(txp)=2.2"]
    start.note("Note: Simulation executed from .control section")
    assert not start.fresh
    start.note("Note: Starting dynamic gmin stepping")
    assert start.lines() == [".options noopiter"]
