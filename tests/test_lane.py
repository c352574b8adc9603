import shutil
import subprocess

import numpy as np
import pytest

from hoaser import deck, lane, limits, measure, prbs
from model.params import Params


def test_code_bits():
    assert deck.code_bits(5, 4, signed=False) == [1, 0, 1, 0]
    assert deck.code_bits(-1, 6, signed=True) == [1, 1, 1, 1, 1, 1]
    assert deck.code_bits(-32, 6, signed=True) == [0, 0, 0, 0, 0, 1]
    assert deck.code_bits(31, 6, signed=True) == [1, 1, 1, 1, 1, 0]
    assert deck.code_bits(-64, 7, signed=True) == [0, 0, 0, 0, 0, 0, 1]
    assert deck.code_bits(63, 7, signed=True) == [1, 1, 1, 1, 1, 1, 0]
    for value, width, signed in ((16, 4, False), (32, 6, True), (-33, 6, True), (64, 7, True), (-65, 7, True),
                                 (-1, 4, False)):
        with pytest.raises(ValueError):
            deck.code_bits(value, width, signed)


def test_pwl_edges():
    text = deck.pwl([0.0, 1e-9, 2e-9, 3e-9], [0, 1.2, 1.2, 0], 50e-12)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.05e-9, 3e-9, 3.05e-9])
    assert levels == pytest.approx([0, 0, 1.2, 1.2, 0])


def test_stream_strobe_in_every_word_at_d2():
    bits, loads = lane.stream(4)
    assert loads.shape == (4, 9, 4)
    assert loads[:, 8, :].tolist() == [[0, 0, 1, 0]] * 4
    assert np.array_equal(prbs.serial_bits(loads), bits)


# decks

def options(text):
    return [line for line in text.splitlines() if line.startswith(".options")]


def stop_time(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in (".tran", "tran"):
            return measure.spice_number(words[2])
    raise AssertionError("no transient")


def test_lane_deck_carries_minbreak(corner, tmp_path):
    _, loads = lane.stream(lane.ROM_WORDS)
    text, wave = lane.lane_deck(corner, tmp_path / "channel.spice", deck.Codes(duty=-25, tap=5), loads, "data")
    assert stop_time(text) > 15e-9
    assert any("minbreak=1e-15" in line for line in options(text))
    [line] = options(text)
    assert line.count("reltol=") == 1 and "reltol=5e-3 " in line and "xtrtol=7" in line and "method=trap" in line
    assert "stop when v(done) > 0.6" in text
    assert "v(comp1)" in wave and "v(xlane.strobe1_p)" in wave
    for net in ("ck5_p", "ck2g5_n", "so_p", "det_n"):
        assert f"v(xlane.{net})" in wave
    # the clock's common mode ramps with the supplies
    assert "vckp_cm ckp_cm 0 pwl(0 0 0.5n {ck_cm+ck_off})" in text
    assert "vckp ckp_src ckp_cm sin(0 {ck_amp} 5g 0 0 0)" in text
    assert (corner.folder / "words.state").exists()


def test_limit_deck_carries_minbreak(corner, tmp_path):
    text = limits.settle_deck(corner, tmp_path / "channel.spice")
    assert any("minbreak=1e-15" in line for line in options(text))
    # idle from power-up, released at 6 ns
    assert "vidle idle 0 pwl(0 1.2 6.0000e-09 1.2 6.0500e-09 0)" in text
    assert sum(line.startswith("vidle ") for line in text.splitlines()) == 1


def test_bridges_have_real_edges(corner, tmp_path):
    lines = deck.word_source(corner, tmp_path, lane.stream(2)[1], 1, 2e-9)
    models = {line.split()[1]: line for line in lines if line.startswith(".model")}
    assert "rise_delay=1p fall_delay=1p" in models["clock_bridge"]
    assert "clk_delay=3e-10" in models["word_rom"]
    assert "rise_delay=2e-09 fall_delay=2e-09" in models["done_delay"]
    assert "t_rise=5e-11 t_fall=5e-11" in models["load_bridge"]
    instance = next(line for line in lines if line.startswith("awords"))
    assert instance.split("[")[2].split()[:3] == ["wdone", "wd8_3", "wd8_2"]


# word ROM in ngspice

ROM_BENCH = """word rom
vclk clk312 0 pulse(0 1.2 1n 50p 50p 1.55n 3.2n)
vok bias_ok 0 pwl(0 0 {ok} 0 {ok_end} 1.2)
{lines}
.options minbreak=1e-15
.tran 1p 14n 0 5p
.control
run
wrdata rom.txt {probes}
.endc
.end
"""


def run_rom(corner, folder, ok):
    """Run the ROM on three words with bias_ok rising at ok; levels(when) reads done and every load at a time."""
    _, loads = lane.stream(3)
    lines = [line for line in deck.word_source(corner, folder, loads, 2) if not line.startswith("xbuf")]
    probes = ["v(done)"] + [f"v(b{name})" for name in deck.word_names()]
    text = ROM_BENCH.format(lines="\n".join(lines), probes=" ".join(probes), ok=f"{ok:.4g}",
                            ok_end=f"{ok + 50e-12:.4g}")
    (folder / "rom.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "rom.sp"], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "rom.txt")
    t = data[:, 0]

    def levels(when):
        row = np.searchsorted(t, when)
        return [int(data[row, 2 * k + 1] > 0.6) for k in range(len(probes))]
    return loads, levels


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice runs the word ROM")
def test_rom_waits_for_bias_ok(corner, tmp_path):
    loads, levels = run_rom(corner, tmp_path, 2.5e-9)
    # the rise at 1.025 ns comes before bias_ok and launches nothing; the first word follows 4.225 ns
    assert levels(1.5e-9) == [0] * 37
    assert levels(4.3e-9) == [0] * 37
    assert levels(4.7e-9)[1:] == loads[0].reshape(-1).tolist()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice runs the word ROM")
def test_rom_launches_a_word_each_rise(corner, tmp_path):
    loads, levels = run_rom(corner, tmp_path, 0.5e-9)

    # rises at 1.025, 4.225, 7.425 and 10.625 ns; the words follow 300 ps later
    assert levels(1.2e-9) == [0] * 37
    for rise, start in enumerate((1.025e-9, 4.225e-9, 7.425e-9, 10.625e-9)):
        before, after = levels(start + 0.25e-9), levels(start + 0.4e-9)
        word = loads[rise].reshape(-1).tolist() if rise < 3 else [0] * 36
        assert after[1:] == word
        assert after[0] == (1 if rise >= 1 else 0)
        assert before[1:] == (loads[rise - 1].reshape(-1).tolist() if 1 <= rise <= 3 else [0] * 36)


@pytest.mark.parametrize("loads, done", [
    (np.zeros((2, 8, 4)), 1),
    (np.full((2, 9, 4), 2), 1),
    (np.zeros((2, 9, 4)), 0),
])
def test_rom_bad_input(loads, done):
    with pytest.raises(ValueError):
        deck.rom_states(loads, done)


def test_rom_table_has_no_trailing_line():
    text = deck.rom_states(lane.stream(2)[1], 1)
    assert not text.endswith("\n")
    rows = text.split("\n")
    assert len(rows) == 4 and rows[-1].endswith("-> 3")
    assert rows[1].split()[1] == "1s" and rows[0].split()[1] == "0s"


# comp0 against the detector and at its own codes

def test_comp0_agrees_with_the_detector_sign():
    detector = np.array([0.012, -0.004, 0.0005, -0.02])
    assert lane.comp0_errors([1, 0, 0, 0], detector, [1, 0], [1, -1]) == (0, 5)
    # the reading inside 1 mV is not judged, either way
    assert lane.comp0_errors([1, 0, 1, 0], detector, [1, 0], [1, -1]) == (0, 5)
    assert lane.comp0_errors([0, 1, 0, 1], detector, [1, 0], [1, -1]) == (3, 5)
    assert lane.comp0_errors([1, 0, 0, 0], detector, [0, 1], [1, -1]) == (2, 5)
    assert lane.comp0_errors([1, 0, 0, 0], detector, [0, 1, 0, 1], [-1, 1, -1, 1]) == (0, 7)


def test_comp0_stuck_or_one_sided_fails():
    detector = np.array([0.012, -0.004])
    # a comparator stuck high misses every level of the other sign
    assert lane.comp0_errors([1, 1], detector, [1, 1, 1, 1], [1, -1, 1, -1]) == (3, 6)
    with pytest.raises(SystemExit):
        lane.comp0_errors([1, 0], detector, [1, 1], [1, 1])
    with pytest.raises(SystemExit):
        lane.comp0_errors([1, 0], detector, [], [])
    with pytest.raises(ValueError):
        lane.comp0_errors([1, 0, 1], detector, [1, 0], [1, -1])
    with pytest.raises(ValueError):
        lane.comp0_errors([1, 0], detector, [1, 0, 1], [1, -1])


# codes from the logic on the model

class Found:
    def __init__(self, **fields):
        self.__dict__.update(fields)


MONITOR = {"thr_step_mv": 6.7, "thr_range_mv": 410.0, "sample_phase_ui": 0.03, "ck5_pad_delay_ps": 27.5}


def fake_model(monkeypatch, result, called):
    import sys
    import types

    def params(corner, folder, blocks, clock_duty):
        called["blocks"], called["clock_duty"] = tuple(blocks), clock_duty
        return Params(corner="tt", clock_duty=clock_duty)

    def train(params, folder, tap, phase, plant):
        called["tap"], called["phase"], called["plant"] = tap, phase, plant
        return result

    monkeypatch.setitem(sys.modules, "hoaser.characterise", types.SimpleNamespace(params=params))
    monkeypatch.setitem(sys.modules, "hoaser.training", types.SimpleNamespace(train=train))
    import hoaser
    for name in ("characterise", "training"):
        monkeypatch.setattr(hoaser, name, sys.modules[f"hoaser.{name}"], raising=False)


def trained(tap=5, **changes):
    codes = Found(trim0=-3, trim1=7, duty=-17, tap=tap, thr1=12, phase=0)
    fields = dict(done=True, fail=False, cause="", bringup_us=41.5, codes=codes, trace=[], scan=[])
    fields.update(changes)
    return fields


@pytest.mark.parametrize("as_dict", [False, True])
def test_lane_takes_trim_and_duty_from_the_logic(monkeypatch, corner, as_dict):
    called, lines = {}, []
    fields = trained()
    fake_model(monkeypatch, fields if as_dict else Found(**fields), called)
    params, codes = lane.trained_codes(corner, 5, 2, lines.append)
    assert called == {"blocks": lane.MODEL_BLOCKS, "clock_duty": 0.55, "tap": 5, "phase": 2,
                      "plant": "model.plant:BringupPlant"}
    assert (codes.trim0, codes.trim1, codes.duty, codes.tap) == (-3, 7, -17, 5)
    # comp1 stays at mid threshold, and the phase is the probe's
    assert codes.thr1 == 0 and codes.phase == 2
    assert "bringup_us = 41.5" in lines


@pytest.mark.parametrize("changes", [dict(done=False), dict(fail=True, cause="trim0 out of range"),
                                     dict(codes=None), dict(bringup_us=None)])
def test_lane_stops_when_the_logic_did_not_train(monkeypatch, corner, changes):
    fake_model(monkeypatch, Found(**trained(**changes)), {})
    with pytest.raises(SystemExit):
        lane.trained_codes(corner, 5, 0, lambda line: None)


def test_lane_stops_when_the_logic_trained_at_another_tap(monkeypatch, corner):
    fake_model(monkeypatch, Found(**trained(tap=4)), {})
    with pytest.raises(SystemExit):
        lane.trained_codes(corner, 5, 0, lambda line: None)


def test_model_eye_error_in_percent_of_the_lane():
    assert lane.model_eye_error(300.0, 250.0) == pytest.approx(20.0)
    assert lane.model_eye_error(200.0, 250.0) == pytest.approx(20.0)
    assert lane.model_eye_error(250.0, 125.0) == pytest.approx(100.0)
    assert lane.model_eye_error(125.0, 250.0) == pytest.approx(50.0)
    for model_mv, lane_mv in ((300.0, 0.0), (300.0, -5.0), (float("nan"), 250.0), (-1.0, 250.0)):
        with pytest.raises(SystemExit):
            lane.model_eye_error(model_mv, lane_mv)


# start-up check

def clock(first_rise, stop=20e-9, period=lane.WORD, level=1.2):
    t = np.arange(0, stop, 5e-12)
    phase = (t - first_rise) % period
    return t, np.where((t >= first_rise) & (phase < period / 2), level, 0.0)


def ready(t, when):
    return np.where(t >= when, 1.2, 0.0)


def test_clock_from_bias_ok_passes():
    t, clk = clock(5.69e-9)
    rises = lane.clock_rises(t, clk, ready(t, 3e-9), 1.2)
    assert rises[0] == pytest.approx(5.69e-9, abs=10e-12)
    assert rises[1] == pytest.approx(5.69e-9 + lane.WORD, abs=10e-12)


def test_power_up_rise_before_bias_ok_is_ignored():
    t, clk = clock(5.7e-9)
    clk = np.where((t >= 1.0e-9) & (t < 1.3e-9), 1.2, clk)
    rises = lane.clock_rises(t, clk, ready(t, 3e-9), 1.2)
    assert rises[0] == pytest.approx(5.7e-9, abs=10e-12)
    # the same rise after bias_ok is a period off time
    with pytest.raises(SystemExit):
        lane.clock_rises(t, clk, ready(t, 0.5e-9), 1.2)


def test_late_clock_is_measured_not_refused():
    t, clk = clock(9.0e-9)
    assert lane.clock_rises(t, clk, ready(t, 3e-9), 1.2)[0] == pytest.approx(9.0e-9, abs=10e-12)


def test_dead_clock_missing_bias_ok_or_wrong_period_fails():
    t, clk = clock(5e-9)
    with pytest.raises(SystemExit):
        lane.clock_rises(t, np.zeros_like(t), ready(t, 3e-9), 1.2)
    with pytest.raises(SystemExit):
        lane.clock_rises(t, clk, np.zeros_like(t), 1.2)
    t, clk = clock(3e-9, period=1.5 * lane.WORD)
    with pytest.raises(SystemExit):
        lane.clock_rises(t, clk, ready(t, 2e-9), 1.2)
def test_comp1_bit_follows_its_sampling_instant():
    # bit centres at 1 ns + k UI; the stream starts two bits into the pad's decisions
    first, offset = 1e-9, 2
    strobe = 1e-9 + 9.3 * lane.UI
    assert lane.sampled_bits([strobe], first, offset)[0] == 7
    # a delay past the bit's end takes the next bit, the same delay the other way the same bit
    assert lane.sampled_bits([strobe + 45e-12], first, offset)[0] == 8
    assert lane.sampled_bits([strobe - 45e-12], first, offset)[0] == 7
    assert list(lane.sampled_bits([strobe, strobe + 2 * lane.UI], first, offset)) == [7, 9]


# capture edges

def test_word_strobes_capture_two_rises_after_the_launch():
    rises = 5e-9 + lane.WORD * np.arange(6)
    # a power-up pulse before the first launch, then one strobe a word 1.3 ns into the next period
    strobes = np.concatenate([[2e-9], rises + lane.WORD + 1.3e-9])
    times, capture, previous = lane.word_strobes(strobes, rises)
    assert times[0] == pytest.approx(rises[1] + 1.3e-9)
    assert capture[:4] == pytest.approx(rises[2:6])
    assert previous[:4] == pytest.approx(rises[1:5])
    assert np.isnan(capture[4:]).all() and previous[4] == pytest.approx(rises[5]) and np.isnan(previous[5])
    with pytest.raises(SystemExit):
        lane.word_strobes([2e-9], rises)


def test_threshold_margins_take_the_slowest_and_fastest_delay():
    strobes = np.array([1e-9, 4.2e-9])
    capture, previous = strobes + 2.1e-9, strobes - 1.1e-9
    for delays in ([0.5e-9, 0.9e-9], [0.9e-9, 0.5e-9]):
        setup, hold = lane.threshold_margins(strobes, capture, previous, delays)
        assert setup == pytest.approx(1.2e-9) and hold == pytest.approx(1.6e-9)
    with pytest.raises(ValueError):
        lane.threshold_margins(strobes, capture, previous, [])
    with pytest.raises(ValueError):
        lane.threshold_margins(strobes, [np.nan, 1e-9], previous, [0.5e-9])


# comp1 against the pad

def test_isolated_bits_are_half_ones():
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0, 0])
    chosen = lane.isolated_bits(bits, 0, 12, 4)
    assert list(chosen) == [1, 6, 9, 10]
    with pytest.raises(SystemExit):
        lane.isolated_bits(bits, 0, 12, 8)


def test_sampler_a_bit_early_or_late_fails_comp1():
    bits = prbs.prbs7(127)
    chosen = lane.isolated_bits(bits, 5, 120, 10)
    assert lane.comp1_errors(bits[chosen], bits[chosen]) == 0
    for shift in (-1, 1):
        assert lane.comp1_errors(bits[chosen + shift], bits[chosen]) == 10
    # a stuck comparator, too few decisions, one value only
    assert lane.comp1_errors(np.zeros(10, dtype=int), bits[chosen]) == 5
    with pytest.raises(SystemExit):
        lane.comp1_errors(bits[chosen][:7], bits[chosen][:7])
    with pytest.raises(SystemExit):
        lane.comp1_errors(np.ones(8, dtype=int), np.ones(8, dtype=int))
    with pytest.raises(ValueError):
        lane.comp1_errors(bits[chosen], bits[chosen][:9])


# replayed pieces

def test_splice_plays_pieces_end_to_end():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    pieces = [deck.recorded(t, v, 0.5e-9, 1e-9), deck.held(2.0, 0.5e-9), deck.recorded(t, v, 2e-9, 0.5e-9)]
    times, levels = zip(*deck.splice(pieces, join=10e-12))
    assert times == pytest.approx([0, 0.5e-9, 0.99e-9, 1e-9, 1.49e-9, 1.5e-9, 2e-9], abs=1e-16)
    assert levels == pytest.approx([0.5, 1.0, 0.51, 2.0, 2.0, 0.0, 0.5])
    line = deck.played("ck", "ck5_p", pieces)
    assert line.startswith("bck ck5_p 0 v=pwl(time, 0.0000000e+00, 0.5, 5.0000000e-10, 1, ")
    with pytest.raises(ValueError):
        deck.recorded(t, v, 2.5e-9, 1e-9)
    with pytest.raises(ValueError):
        deck.held(1.0, 0.0)
    with pytest.raises(ValueError):
        deck.splice([deck.held(1.0, 5e-12), deck.held(0.0, 1e-9)], join=10e-12)


# sampler deck control

def test_slot_control_sets_each_input_before_its_strobe():
    slots = [("pad", 3), ("pad", -5), ("trip", 0), ("trip", 0), ("threshold", -1), ("threshold", 1)] + \
        [("step", 0)] * 4 + [("tail", 0)]
    crossings = 10e-9 + 1.6e-9 * np.arange(len(slots))
    reads = crossings[1:] - lane.READ_AHEAD
    lines = lane.slot_control(slots, crossings, reads, 9e-9)
    stops = [line for line in lines if line.startswith("stop when")]
    assert stops == [f"stop when time > {when:.7e}" for when in reads]
    text = "\n".join(lines)
    # the trip input is set just after the stop before each slot and steered by its decision
    assert text.count("alter @vtripp") == 5
    assert f"alter @vtripp[pulse] = [ $&trip_now $&half {reads[1] + 10e-12:.7e} 20p 20p 1 2 ]" in text
    assert text.count("let trip_hi = mid") == 2
    assert "let mid = (trip_lo + trip_hi)/2 + -0.001" in text and "let mid = (trip_lo + trip_hi)/2 + 0.001" in text
    # the steps drop the trip input once and take turns rising and falling
    assert text.count("let mid = 0") == 1
    assert [line for line in lines if line.startswith("let mid = (r") or line.startswith("let mid = (f")] == \
        ["let mid = (rise_lo + rise_hi)/2", "let mid = (fall_lo + fall_hi)/2"] * 2
    assert f"let t_step = {crossings[6]:.7e} + mid - ramp/2" in text


def outputs(t, changes, high=1.2, edge=20e-12):
    """A CMOS output that starts low and toggles with its mid-level crossing at each change."""
    level = np.zeros_like(t)
    for number, when in enumerate(sorted(changes)):
        ramp = np.clip((t - when) / edge + 0.5, 0, 1)
        level = level + (ramp if number % 2 == 0 else -ramp) * high
    return level


@pytest.mark.parametrize("swap", [False, True])
def test_data_run_capture_worst_of_both_comparators(swap):
    t = np.arange(0, 25e-9, 1e-12)
    rises = 5e-9 + lane.WORD * np.arange(6)
    strobe = rises[1:] + 1.1e-9
    first, second = [strobe[0] + 0.4e-9, strobe[2] + 0.6e-9], [strobe[1] + 0.3e-9]
    if swap:
        first, second = second, first
    v = {"v(comp1)": outputs(t, first), "v(comp0)": outputs(t, second)}
    setup, hold, changes, decisions = lane.data_run_capture(t, v, rises, {"strobe0": strobe, "strobe1": strobe}, 1.2)
    assert changes == 3
    assert setup == pytest.approx(1.5e-9, abs=2e-12)
    assert hold == pytest.approx(1.4e-9, abs=2e-12)
    # four words are captured inside the record, the fifth on a rise past its end
    assert decisions[1][0] == pytest.approx(strobe[:4])
    assert list(decisions[1][1]) == ([1, 1, 0, 0] if not swap else [0, 1, 1, 1])


def test_data_run_capture_fails_without_a_captured_decision():
    t = np.arange(0, 25e-9, 1e-12)
    rises = 5e-9 + lane.WORD * np.arange(6)
    v = {"v(comp1)": outputs(t, []), "v(comp0)": outputs(t, [])}
    with pytest.raises(SystemExit):
        lane.data_run_capture(t, v, rises, {"strobe0": rises[:1] - 1e-9, "strobe1": rises[:1] - 1e-9}, 1.2)
    with pytest.raises(SystemExit):
        lane.data_run_capture(t, v, rises[:2], {"strobe0": rises[1:2] + 1e-9, "strobe1": rises[1:2] + 1e-9}, 1.2)


def test_pad_levels_from_the_bit_centres():
    t = np.arange(0, 4e-9, 1e-12)
    v = {"v(txp)": 2.15 + 0.15 * np.sign(np.sin(2e9 * np.pi * t)), "v(txn)": 2.15 - 0.15 * np.sign(np.sin(2e9 * np.pi * t))}
    record = {"pad_values": np.array([-0.29, 0.31, -0.3, 0.3, 0.29, -0.31]), "pad_window": (0.5e-9, 3.5e-9)}
    low, high, common = lane.pad_levels(t, v, record)
    assert (low, high) == pytest.approx((-0.3, 0.3)) and common == pytest.approx(2.15, abs=1e-3)
    record["pad_values"] = np.array([0.3, 0.31])
    with pytest.raises(SystemExit):
        lane.pad_levels(t, v, record)


def sampler_record(trip=-0.3e-3, aperture=-40e-12, flipped=None):
    """A comparator model in the sampler's slots: it takes the input at its strobe's crossing plus
    aperture and answers 0.35 ns later; flipped lists slots whose answer is inverted."""
    slots = [("pad", 1), ("pad", -2)] + [("trip", 0)] * 6 + [("threshold", -1), ("threshold", 1), ("threshold", -1)]
    steps = [-60e-12, -20e-12, -30e-12, -50e-12, -45e-12, -35e-12]
    slots += [("step", 0)] * len(steps) + [("switch", 0)] + [("comp0", sign) for sign in (1, -1, -1, 1)]
    slots += [("tail", 0)]
    crossings = 3e-9 + 1.6e-9 * np.arange(len(slots))
    plan = {"slots": slots, "crossings": crossings, "reads": crossings[1:] - lane.READ_AHEAD, "up": 2e-9}
    t = np.arange(0, crossings[-1] - 0.2e-9, 1e-12)
    pad, out = np.zeros_like(t), np.zeros_like(t)
    # the bisection from +-12.8 mV ends between -0.4 and 0 mV
    levels = {2: 0.0, 3: -6.4e-3, 4: -3.2e-3, 5: -1.6e-3, 6: -0.8e-3, 7: -0.4e-3}
    centre = -0.2e-3
    level, answer = -0.3, 0
    for index, (kind, value) in enumerate(slots[:-1]):
        start = crossings[index] - lane.READ_AHEAD
        if kind == "pad":
            level = 0.3 * (1 if value > 0 else -1)
        elif kind == "trip":
            level = levels[index]
        elif kind == "threshold":
            level = centre + value * 1e-3
        elif kind == "switch":
            level = 0.0
        elif kind == "comp0":
            level = value * 3e-3
        span = t >= start
        if kind == "step":
            before = -0.3 if sum(slot[0] == "step" for slot in slots[:index]) % 2 == 0 else 0.3
            edge = crossings[index] + steps[index - 11]
            pad[span] = np.where(t[span] < edge, before, -before)
            taken = -before if steps[index - 11] < aperture else before
        else:
            pad[span] = level
            taken = level
        answer = int(taken > (trip if kind != "step" else 0))
        if flipped and index in flipped:
            answer = 1 - answer
        out[t >= crossings[index] + 0.35e-9] = answer * 1.2
    strobe = np.where(np.abs(t[:, None] - (crossings[None, :] + 50e-12)).min(axis=1) < 50e-12, 0.2, -0.2)
    v = {"v(out)": out, "v(strobe_p)": strobe / 2, "v(strobe_n)": -strobe / 2, "v(in_p)": 2.1 + pad / 2,
         "v(in_n)": 2.1 - pad / 2}
    return plan, t, v


def test_sampler_reads_trip_delays_and_flip():
    plan, t, v = sampler_record()
    lines = []
    found = lane.read_sampler(deck.Corner("tt", 2.5, 1.2, 27, None, None, None), plan, t, v, lines.append)
    assert found["aperture"] == pytest.approx(-40e-12, abs=3e-12)
    assert found["delays"] == pytest.approx([0.35e-9, 0.35e-9], abs=2e-12)
    assert list(found["pad_decisions"]) == [1, 0] and list(found["pad_shifts"]) == [1, -2]
    assert "trip_mv = -0.2" in lines and "trip_bracket_mv = 0.4" in lines
    assert "overdrive_mv = 1 to 1" in lines
    assert list(found["comp0_decisions"]) == [1, 0, 0, 1] and list(found["comp0_signs"]) == [1, -1, -1, 1]
    assert "* comp0 decisions on +3.0, -3.0, -3.0, +3.0 mV: 1001" in lines


def test_sampler_passes_a_wrong_comp0_decision_to_the_row():
    plan, t, v = sampler_record(flipped=[19])
    found = lane.read_sampler(deck.Corner("tt", 2.5, 1.2, 27, None, None, None), plan, t, v, lambda line: None)
    assert list(found["comp0_decisions"]) == [1, 1, 0, 1]
    assert lane.comp0_errors([], [], found["comp0_decisions"], found["comp0_signs"]) == (1, 4)


@pytest.mark.parametrize("flipped", [[4], [9], [10], [11], [12]])
def test_sampler_fails_on_a_wrong_threshold_or_step_decision(flipped):
    plan, t, v = sampler_record(flipped=flipped)
    with pytest.raises(SystemExit):
        lane.read_sampler(deck.Corner("tt", 2.5, 1.2, 27, None, None, None), plan, t, v, lambda line: None)


def test_sampler_fails_on_a_missing_strobe():
    plan, t, v = sampler_record()
    v["v(strobe_p)"] = np.where(t > 10e-9, -0.3, v["v(strobe_p)"])
    with pytest.raises(SystemExit):
        lane.read_sampler(deck.Corner("tt", 2.5, 1.2, 27, None, None, None), plan, t, v, lambda line: None)


def test_sampler_deck_hands_the_comparator_to_comp0_codes(corner):
    slots = [("pad", 1), ("pad", -2)] + [("trip", 0)] * 2 + [("threshold", 1)] + [("step", 0)] * 2 + \
        [("switch", 0), ("comp0", 1), ("comp0", -1), ("tail", 0)]
    up, window = 3e-9, 10e-9
    starts = up + 2 * lane.BIT_PERIOD * np.arange(len(slots))
    crossings = starts + 0.9e-9
    plan = {"slots": slots, "starts": starts, "crossings": crossings, "window": window, "up": up,
            "strobe": window + 0.9e-9, "reads": crossings[1:] - lane.READ_AHEAD,
            "stop": crossings[-1] - lane.READ_AHEAD + 20e-12}
    t = np.arange(0, 20e-9, 5e-12)
    square = np.sign(np.sin(np.pi * t / lane.UI + 0.1))
    v = {f"v(xlane.{net})": 2.0 + 0.1 * square for net in ("ck5_p", "ck5_n", "ck2g5_p", "ck2g5_n", "so_p", "so_n")}
    v["v(txp)"], v["v(txn)"] = 2.15 + 0.15 * square, 2.15 - 0.15 * square
    codes = deck.Codes(trim0=-3, trim1=5, thr1=3)
    text, _ = lane.sampler_deck(corner, codes, t, v, plan, (-0.3, 0.3, 2.15), 18e-12, 2.05)
    handover = lane.comp0_handover(plan)
    assert handover == pytest.approx(crossings[7] - lane.BIT_PERIOD)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vtrim", "vthr", "bpad"))}
    # from bit 0, trim1 5 is 101000 and trim0 -3 is 101111; thr1 3 falls to ground for comp0
    assert sources["vtrim0"].endswith("pwl(0.0000e+00 1.2)")
    assert sources["vtrim1"].endswith("pwl(0.0000e+00 0)")
    for bit in (3, 4, 5):
        assert sources[f"vtrim{bit}"].endswith(f"pwl(0.0000e+00 0 {handover:.4e} 0 {handover + 50e-12:.4e} 1.2)")
    for bit in (0, 1):
        assert sources[f"vthr{bit}"].endswith(f"pwl(0.0000e+00 1.2 {handover:.4e} 1.2 {handover + 50e-12:.4e} 0)")
    assert all(sources[f"vthr{bit}"].endswith("pwl(0.0000e+00 0)") for bit in range(2, 7))

    def played(name, when):
        values = [float(x) for x in sources[name].split("pwl(time, ", 1)[1].rstrip(")").split(", ")]
        return np.interp(when, values[0::2], values[1::2])

    # after the handover the pad sits at the detector's common mode less the step sources' 150 mV
    for when in (handover + 20e-12, plan["stop"] - 1e-12):
        assert played("bpadp", when) == pytest.approx(2.05 + 0.15)
        assert played("bpadn", when) == pytest.approx(2.05 - 0.15)
    assert played("bpadp", handover - 20e-12) == pytest.approx(2.15)
    assert "let mid = 0.003" in text and "let mid = -0.003" in text
    [line] = options(text)
    assert "reltol=5e-3 " in line and "minbreak=1e-15" in line
