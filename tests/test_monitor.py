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


# the monitor deck's record, made up from a comparator with a known trip and aperture
def synthetic_record(top=0.397, bottom=-0.405, aperture=-50 * PS, sign=1, drop_strobe=False):
    plan = monitor.slot_plan()
    up = 3.2e-9
    strobes = up + 0.53e-9 + SLOT * np.arange(len(plan))
    reads = strobes + monitor.READ_DELAY
    rises = 3.21e-9 + PERIOD * np.arange(int(len(plan) * SLOT / PERIOD) + 4)
    falls = rises + PERIOD / 2
    points = np.concatenate([rises + 28 * PS, falls + 28 * PS])
    kinds = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(points)
    points, kinds = points[order], kinds[order]
    pattern = (strobes[0] - monitor.SETTLE, monitor.change_time(points, reads[1], strobes[2]) + 1e-12)
    times = {"up": up, "strobes": strobes, "reads": reads, "pattern": pattern}

    t = np.arange(0, reads[-1] + 0.1e-9, 1 * PS)
    pad = np.zeros_like(t)
    latest = np.searchsorted(points, t, side="right") - 1
    flip = monitor.change_time(points, reads[0], strobes[1])
    in_pattern = (t >= points[points >= pattern[0]][0]) & (t < points[points <= pattern[1]][-1])
    phase = np.where(t < flip, 1, 0)
    pattern_level = np.where((kinds[latest] < 0) == (phase == 1), 0.3, -0.3)
    pad[in_pattern] = pattern_level[in_pattern]

    bounds = {"top": [0.30, 0.50], "bottom": [-0.50, -0.30], "rise": [-96 * PS, 96 * PS], "fall": [-96 * PS, 96 * PS]}
    trips = {"top": top, "bottom": bottom}
    decisions = []
    for index, (kind, value) in enumerate(plan):
        start = monitor.change_time(points, reads[index - 1], strobes[index]) if index else 0.0
        end = monitor.change_time(points, reads[index], strobes[index + 1]) if index + 1 < len(plan) else t[-1]
        span = (t >= start) & (t < end)
        sample = strobes[index] + aperture
        if kind in ("top", "bottom"):
            mid = sum(bounds[kind]) / 2
            pad[span] = mid
            decision = sign * (mid - trips[kind]) > 0
            bounds[kind][0 if not decision else 1] = mid
        elif kind == "step":
            edge = "rise" if value > 0 else "fall"
            mid = sum(bounds[edge]) / 2
            stepped = strobes[index] + mid
            pad[span] = np.where(t[span] < stepped, -0.3 * value, 0.3 * value)
            decision = (value > 0) == (stepped < sample)
            bounds[edge][0 if decision == (value > 0) else 1] = mid
        else:
            decision = np.interp(sample, t, pad) > 0
        decisions.append(decision)

    slave = np.full_like(t, -0.25)
    strobe = np.full_like(t, -0.1)
    for index, (when, decision) in enumerate(zip(strobes, decisions)):
        if drop_strobe and index == 5:
            continue
        slave[t >= when + 100 * PS] = 0.25 if decision else -0.25
        strobe[(t >= when) & (t < when + 100 * PS)] = 0.1
    ck5 = np.where((t - rises[0]) % PERIOD < PERIOD / 2, 0.1, -0.1)
    v = {"v(pad_p)": pad / 2, "v(pad_n)": -pad / 2, "v(strobe1_p)": strobe / 2, "v(strobe1_n)": -strobe / 2,
         "v(xcomp1.so_p)": slave / 2, "v(xcomp1.so_n)": -slave / 2, "v(ck5_p)": ck5 / 2, "v(ck5_n)": -ck5 / 2}
    return t, v, plan, times, (points, kinds)


def test_read_monitor_finds_the_trips_aperture_and_phase_of_a_known_comparator():
    figures, realised, positions = monitor.read_monitor(None, *synthetic_record())
    assert figures["aperture_ps"] == pytest.approx(-50, abs=1.6)
    assert figures["thr_top_mv"] == pytest.approx(397, abs=1.6)
    assert figures["thr_bottom_mv"] == pytest.approx(-405, abs=1.6)
    assert figures["thr_step_mv"] == pytest.approx(802 / 127, abs=0.03)
    assert figures["thr_range_mv"] == pytest.approx(397, abs=1.6)
    # sampling 50 ps before a strobe that lies 92 ps after a pad crossing, 8 ps early of the bit centre
    assert figures["sample_phase_ui"] == pytest.approx(0.08, abs=0.017)
    assert np.all(positions < 0)
    assert figures["pattern_errors"] == 0
    assert realised["rise"] == pytest.approx(28 * PS, abs=1.5 * PS)
    assert realised["fall"] == pytest.approx(28 * PS, abs=1.5 * PS)


def test_read_monitor_takes_the_smaller_end_in_either_order():
    low_top, _, _ = monitor.read_monitor(None, *synthetic_record(top=0.380, bottom=-0.420))
    low_bottom, _, _ = monitor.read_monitor(None, *synthetic_record(top=0.420, bottom=-0.380))
    assert low_top["thr_range_mv"] == pytest.approx(380, abs=1.6)
    assert low_bottom["thr_range_mv"] == pytest.approx(380, abs=1.6)


def test_read_monitor_moves_the_phase_with_the_aperture():
    late, _, _ = monitor.read_monitor(None, *synthetic_record(aperture=-20 * PS))
    assert late["sample_phase_ui"] == pytest.approx(0.22, abs=0.017)


def test_read_monitor_fails_on_an_inverted_comparator_or_a_missing_strobe():
    with pytest.raises(MonitorError):
        monitor.read_monitor(None, *synthetic_record(sign=-1))
    with pytest.raises(MonitorError, match="crossed"):
        monitor.read_monitor(None, *synthetic_record(drop_strobe=True))


def test_clock_deck_runs_the_lanes_clock_path_into_the_channel_with_minbreak(corner, tmp_path):
    text, wave = monitor.clock_deck(corner, tmp_path / "channel.spice", monitor.Codes(tap=5))
    lines = text.splitlines()
    assert lines[0].startswith("hoaser monitor clocks and pad")
    assert "minbreak=1e-15" in text
    assert any(line.startswith("vckp ckp_src") and "sin(0" in line and "5g" in line for line in lines)
    for name in ("xfinal", "xdriver", "xdiv5", "xdiv2g5", "xc2e8", "xstrobe_master", "xstrobe_slave",
                 "xstrobe1", "xstrobe0", "xcomp1", "xdet", "xch", "xrx"):
        assert any(line.split()[0] == name for line in lines), name
    comp = next(line for line in lines if line.startswith("xcomp1 "))
    assert comp.split()[1:3] == ["txp", "txn"]
    assert "v(bias_ok)" in wave and "v(ck5_p)" in wave


def test_pad_deck_holds_one_network_a_ramp(corner):
    levels = {"common": 2.1, "low": -0.35, "high": 0.35}
    text, wave = monitor.pad_deck(corner, levels)
    assert len(wave) == 2 * len(monitor.RAMPS)
    assert text.count("duty_det") == len(monitor.RAMPS)
    assert text.count("diodevdd_2kv") == 2 * len(monitor.RAMPS)
    # the sources swing twice the pad's levels, which the line's load halves
    assert f"pulse({2.1 - 0.35:.6g} {2.1 + 0.35:.6g} 2n" in text
    assert "minbreak=1e-15" in text
