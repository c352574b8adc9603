import numpy as np
import pytest

from hoaser import monitor
from hoaser.monitor import MonitorError, SLOT, UI

PS = 1e-12
PERIOD = monitor.CK5_PERIOD


def ck5(count=12, start=1e-9):
    rises = start + PERIOD * np.arange(count)
    return rises, rises + PERIOD / 2


# ck5 to pad
@pytest.mark.parametrize("rise, fall", [(27 * PS, 31 * PS), (31 * PS, 27 * PS)])
def test_pairing_delays_takes_each_ck5_direction_with_the_pad_edge_it_selects(rise, fall):
    rises, falls = ck5()
    delays = monitor.pairing_delays(rises, falls, falls + fall, rises + rise)
    assert delays["rise"] == pytest.approx(rise, abs=1e-15)
    assert delays["fall"] == pytest.approx(fall, abs=1e-15)


def test_pairing_delays_fails_on_a_spread_or_an_early_pad():
    rises, falls = ck5()
    spread = rises + 27 * PS + np.where(np.arange(rises.size) % 2, 15 * PS, 0)
    with pytest.raises(MonitorError, match="spreads"):
        monitor.pairing_delays(rises, falls, falls + 27 * PS, spread)
    with pytest.raises(MonitorError, match="before every"):
        monitor.pairing_delays(rises, falls, falls + 27 * PS, np.concatenate([[0.5e-9], rises[1:] + 27 * PS]))
    with pytest.raises(ValueError):
        monitor.pairing_delays(rises, falls, [], rises + 27 * PS)
    with pytest.raises(ValueError):
        monitor.pairing_delays(rises, falls, falls + np.nan, rises + 27 * PS)


def test_bit_levels_reads_the_middle_of_each_bit():
    t = np.arange(0, 4e-9, 1 * PS)
    pad = np.where(np.floor(t / UI) % 2 == 0, 0.3, -0.25)
    pad = np.convolve(pad, np.ones(10) / 10, mode="same")
    low, high = monitor.bit_levels(t, pad, (0.5e-9, 3.5e-9))
    assert low == pytest.approx(-0.25, abs=1e-6)
    assert high == pytest.approx(0.3, abs=1e-6)


def test_bit_levels_fails_without_bits_of_both_signs():
    t = np.arange(0, 4e-9, 1 * PS)
    with pytest.raises(MonitorError, match="crossed zero"):
        monitor.bit_levels(t, 0.3 + 0 * t, (0.5e-9, 3.5e-9))
    with pytest.raises(ValueError):
        monitor.bit_levels(t[:1], np.array([0.3]), (0.5e-9, 3.5e-9))


# threshold searches
def test_trip_level_brackets_the_flip_on_the_levels_reached():
    level, width = monitor.trip_level([0.40, 0.45, 0.425, 0.4125], [0, 1, 1, 0])
    assert level == pytest.approx(0.41875)
    assert width == pytest.approx(0.0125)


def test_trip_level_fails_on_an_unbracketed_or_crossed_search():
    with pytest.raises(MonitorError, match="same decision"):
        monitor.trip_level([0.40, 0.45, 0.475], [1, 1, 1])
    with pytest.raises(MonitorError, match="took"):
        monitor.trip_level([0.40, 0.45], [1, 0])


@pytest.mark.parametrize("top, bottom, expected_range", [(0.41, -0.40, 400.0), (0.40, -0.41, 400.0)])
def test_threshold_figures_take_the_step_over_127_codes_and_the_smaller_end(top, bottom, expected_range):
    step, span = monitor.threshold_figures(top, bottom)
    assert step == pytest.approx(810.0 / 127)
    assert span == pytest.approx(expected_range)


def test_threshold_figures_fail_on_ends_of_one_sign():
    with pytest.raises(MonitorError):
        monitor.threshold_figures(0.40, 0.01)
    with pytest.raises(MonitorError):
        monitor.threshold_figures(-0.40, -0.41)


# flip search
def test_step_offsets_take_the_step_against_its_strobe_and_its_direction():
    strobes = np.array([1e-9, 2.6e-9, 4.2e-9])
    edges = strobes + np.array([-60, 20, -40]) * PS
    offsets, took = monitor.step_offsets(strobes, [1, -1, 1], [1, 1, 0], edges)
    assert np.allclose(offsets, np.array([-60, 20, -40]) * PS)
    assert list(took) == [1, 0, 0]


def test_step_offsets_fail_without_exactly_one_step_near_a_strobe():
    with pytest.raises(MonitorError, match="0 pad steps"):
        monitor.step_offsets([1e-9], [1], [1], np.array([2e-9]))
    with pytest.raises(MonitorError, match="2 pad steps"):
        monitor.step_offsets([1e-9], [1], [1], np.array([0.95e-9, 1.05e-9]))


def test_realised_delays_follow_each_ck5_direction():
    rises, falls = ck5()
    points = np.sort(np.concatenate([rises + 28 * PS, falls + 30 * PS]))
    kinds = np.where(np.isin(points, rises + 28 * PS), 1, -1)
    pad = np.concatenate([rises + 28.5 * PS, falls + 29 * PS])
    delays = monitor.realised_delays(rises, falls, pad, points, kinds)
    assert delays["rise"] == pytest.approx(28.5 * PS, abs=1e-16)
    assert delays["fall"] == pytest.approx(29 * PS, abs=1e-16)
    with pytest.raises(MonitorError, match="no pad-like crossing follows a ck5 fall"):
        monitor.realised_delays(rises, falls, rises + 28.5 * PS, points, kinds)


# pad network
def test_read_pads_finds_the_ramp_for_the_pads_edge_and_its_lag():
    t = np.arange(0, 3.6e-9, 0.2 * PS)
    v = {}
    for index, ramp in enumerate(monitor.RAMPS):
        rise = ramp + 4 * PS
        phase = (t - 2e-9 - ramp / 2 - 3 * PS + UI / 2) % (2 * UI) - UI / 2
        up = np.clip((phase + rise / 2) / rise, 0, 1)
        down = np.clip((phase - UI + rise / 2) / rise, 0, 1)
        pad = np.where(t > 2e-9 - rise, 0.6 * (up - down) - 0.3, -0.3)
        v[f"v(pad{index}_p)"], v[f"v(pad{index}_n)"] = pad / 2, -pad / 2
    levels = {"low": -0.3, "high": 0.3, "edge": 20 * PS}
    ramp, lag = monitor.read_pads(t, v, levels)
    assert ramp == pytest.approx(16 * PS, abs=0.2 * PS)
    assert lag == pytest.approx(3 * PS, abs=0.2 * PS)
    with pytest.raises(MonitorError, match="outside"):
        monitor.read_pads(t, v, {**levels, "edge": 60 * PS})


# pad-like pattern
def test_pattern_points_rise_after_ck5_falls_and_invert_with_the_phase():
    points = 1e-9 + UI * np.arange(8) + 28 * PS
    kinds = np.array([1, -1] * 4)
    times, levels = monitor.pattern_points(points, kinds, (0.9e-9, 2e-9), 0.6, 10 * PS, 5 * PS,
                                           [(0.0, 1), (1.4e-9, 0)])
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    after = lambda when: levels[np.searchsorted(times, when - 5 * PS + 5 * PS)]
    assert after(points[1] + 20 * PS) == pytest.approx(0.6)
    assert after(points[2] + 20 * PS) == pytest.approx(-0.6)
    assert after(points[5] + 20 * PS) == pytest.approx(-0.6)
    assert after(points[6] + 20 * PS) == pytest.approx(0.6)
    assert levels[-1] == 0 and levels[-2] == 0


def test_change_time_waits_for_the_read_and_leaves_time_to_settle():
    points = 1e-9 + UI * np.arange(30)
    assert monitor.change_time(points, 1.32e-9, 3e-9) == pytest.approx(1.4e-9)
    with pytest.raises(MonitorError):
        monitor.change_time(points, 1.32e-9, 1.9e-9)


def test_monitor_times_replay_the_last_slot_from_the_start_of_the_slots():
    rises, falls = ck5(8, 3.2e-9 + 10 * PS)
    clocks = {"window": (3.2e-9, 4.8e-9), "ready": 2.2e-9, "strobe": 3.73e-9,
              "ck5_rises": rises, "ck5_falls": falls}
    times = monitor.monitor_times(clocks, 3)
    assert times["up"] == pytest.approx(3.2e-9)
    assert np.allclose(times["strobes"], 3.73e-9 + SLOT * np.arange(3))
    assert times["ck5"]["rise"].size == 24
    assert np.allclose(np.diff(times["ck5"]["rise"]), PERIOD)
    late = {**clocks, "ready": 1.4e-9}
    assert monitor.monitor_times(late, 3)["up"] == pytest.approx(1.6e-9)


def test_slot_plan_searches_both_ends_and_both_step_directions():
    plan = monitor.slot_plan()
    kinds = [kind for kind, _ in plan]
    assert kinds.count("top") == kinds.count("bottom") == monitor.TRIP_TRIALS
    steps = [value for kind, value in plan if kind == "step"]
    assert steps.count(1) == steps.count(-1) == monitor.STEP_TRIALS
    assert [value for kind, value in plan if kind == "pattern"] == [1, 0]
    assert monitor.slot_code("top", 63) == 63 and monitor.slot_code("step", 1) == 0
