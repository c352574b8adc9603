import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.stats

from hoaser import channel
from hoaser.deck import WORD, Codes
from model import bench, eye, line, plots, stream
from model.params import Params
from model.plant import Plant

CASES = Path(__file__).parent / "cases" / "model"
F = np.array([1e8, 1e9, 5e9, 10e9])


@pytest.fixture
def params():
    return Params.load(CASES / "tt.json")


def quiet_plant(params, **changes):
    for name, value in changes.items():
        setattr(params, name, value)
    return Plant(params, seed=3, noise_mv=0.0)


# line against the analytic scikit-rf solution
def matched(f):
    return 1 / channel.Z0 * np.eye(12) * np.ones(np.shape(f) + (1, 1))


def padded(f):
    return matched(f) + 2j * math.pi * np.asarray(f)[:, None, None] * channel.C_PAD * np.eye(12)


@pytest.mark.parametrize("ends, pads", [(matched, False), (padded, True)])
def test_line_matches_analytic_s21(ends, pads):
    z = line.impedances(F, ends)
    far = line.differential(z, (8, 9), line.LANE)

    # +-1/2 A behind 50 ohm a side is 50 V behind 100 ohm, and S21 is twice the far end over the source
    assert np.allclose(far, 25 * channel.lane_s21(F, pads), rtol=1e-6)


def test_line_dc_and_loss():
    f, transfer = line.transfers()
    assert transfer["pad"][0].real == pytest.approx(1.0)
    line_ohm = channel.R_DC * channel.LENGTH
    assert transfer["far"][0].real == pytest.approx(2 * channel.R_TERM / (2 * channel.R_TERM + 2 * line_ohm), rel=1e-3)
    at = np.argmin(np.abs(f - 5e9))
    assert 4.8 < -20 * np.log10(abs(transfer["far"][at])) < 7.0
    assert all(abs(item[at]) < 0.02 for item in transfer["next"] + transfer["fext"])


@pytest.mark.parametrize("rise_ps", [18.0, 30.0])
def test_pad_edge_is_the_characterised_one(rise_ps):
    steps = line.steps(rise_ps)
    assert line.rise_20_80(steps.pad) * 1e12 == pytest.approx(rise_ps, rel=1e-3)
    assert steps.width < rise_ps * 1e-12 / 0.6
    assert 0 < steps.pad_delay < 20e-12 and 120e-12 < steps.far_delay < 260e-12


@pytest.mark.parametrize("rise_ps", [3.0, 200.0, -5.0, float("nan")])
def test_unreachable_edge_fails(rise_ps):
    with pytest.raises(ValueError):
        line.steps(rise_ps)


# waveforms and eyes
def test_steps_add_up():
    table = np.minimum(np.arange(40) / 10, 1.0)
    starts = np.array([0.0, 5e-12, 30e-12])
    deltas = np.array([2.0, -1.0, 0.5])
    times = np.array([-1e-12, 2.5e-12, 10e-12, 40e-12])
    expected = [0, 2 * 0.5, 2 * 1 - 1 * 1, 2 - 1 + 0.5 * 1]
    assert np.allclose(stream.evaluate(times, starts, deltas, table), expected)

    # past the table's span every step holds its last value, on either path
    many = np.linspace(100e-12, 200e-12, 70000)
    assert np.allclose(stream.evaluate(many, starts, deltas, table), 1.5)
    with pytest.raises(ValueError):
        stream.evaluate(times, starts[::-1], deltas, table)


def test_opening_of_known_samples():
    values = np.array([300.0, -280.0, 250.0, -310.0, 260.0])
    bits = np.array([1, 0, 1, 0, 1])
    assert eye.opening(values, bits) == pytest.approx(250 + 280)
    assert eye.opening(values[::-1], bits[::-1]) == pytest.approx(530)
    with pytest.raises(ValueError):
        eye.opening(values, np.ones(5))
    with pytest.raises(ValueError):
        eye.opening(values[:4], bits)


def test_levels_and_duty():
    level = stream.levels([1, 1, 0, 0, 1], [1, 1, 1, 1, 0], 300.0, 0.1)
    assert np.allclose(level, [300, 270, -330, -270, 0])
    shifts = stream.boundary_shift(np.arange(4), 8.0)
    assert np.allclose(shifts, [-2e-12, 2e-12, -2e-12, 2e-12])


def test_pad_eye_follows_swing_and_tap(params):
    # the line's skin loss lifts the pad for a few ns after an edge, which closes the tap-off eye by 11%
    heights = [eye.pad(params, Codes(duty=-16, tap=tap), 0.0) for tap in (0, 8, 12)]
    assert 0.85 * params.swing_mvppd < heights[0] < params.swing_mvppd
    assert heights[1] - heights[2] == pytest.approx(params.swing_mvppd * 4 * params.tap_step_ratio, rel=0.1)
    with pytest.raises(ValueError):
        eye.pad(params, Codes(), 0.6)


def test_far_eye_opens_with_the_tap(params):
    plain = eye.far_end(params, Codes(duty=-16, tap=0))
    shaped = eye.far_end(params, Codes(duty=-16, tap=5))
    assert 0.7 * params.swing_mvppd > plain[0] > 0.3 * params.swing_mvppd and shaped[0] > plain[0]
    assert 0.6 < plain[1] < shaped[1] < 1.0


def test_duty_error_closes_the_far_eye(params):
    centred = eye.far_end(params, Codes(duty=-16, tap=5))[1]
    skewed = eye.far_end(params, Codes(duty=0, tap=5))[1]
    assert centred - skewed == pytest.approx(abs(params.duty_raw_ps) / 2 / 100, abs=0.04)


# BER estimate
def test_error_rate_of_a_known_gaussian():
    assert eye.error_rate_log10([7.0], [0.0], 1.0, 0.5) == pytest.approx(math.log10(scipy.stats.norm.sf(7)))
    assert eye.error_rate_log10([7.0], [2.0], 1.0, 0.5) == pytest.approx(math.log10(scipy.stats.norm.sf(7 / math.sqrt(2))))

    # the mean over bits, whatever their order
    expected = math.log10((scipy.stats.norm.sf(3) + scipy.stats.norm.sf(6)) / 2)
    assert eye.error_rate_log10([3.0, 6.0], [0, 0], 1.0, 0) == pytest.approx(expected)
    assert eye.error_rate_log10([6.0, 3.0], [0, 0], 1.0, 0) == pytest.approx(expected)
    assert eye.error_rate_log10([-1.0], [0], 1.0, 0) == pytest.approx(math.log10(scipy.stats.norm.sf(-1)))
    with pytest.raises(ValueError):
        eye.error_rate_log10([], [], 1.0, 0.5)
    with pytest.raises(ValueError):
        eye.error_rate_log10([3.0], [0], 0.0, 0.5)


def test_ber_states_what_it_assumes(params):
    estimate, assumed = eye.ber_log10(params, Codes(duty=-16, tap=5))
    assert estimate < -12
    assert assumed["ber_noise_mv"] == eye.NOISE_MV and assumed["ber_rj_ps"] == 0.5 and assumed["ber_dj_ps"] == 5.0


# plant
def alternating():
    return np.array([1, 0] * 16)


def test_detector_follows_two_poles(params):
    plant = quiet_plant(params, pad_offset_mv=0.0)
    for word in range(40):
        plant.strobe(word * WORD, Codes(duty=0), alternating())
    before, after = (params.det_mv_per_ps * stream.even_minus_odd_ps(params, code) for code in (0, -32))
    assert plant.detector == pytest.approx([before, before], rel=1e-9)

    # a step of the duty code; the codes of a strobe hold from the strobe before it
    pole = params.det_tau_ns * 1e-9 / 2
    for words in (1, 2, 5):
        stepped = copy.deepcopy(plant)
        stepped.strobe((39 + words) * WORD, Codes(duty=-32), alternating())
        elapsed = words * WORD
        expected = after + (before - after) * (1 + elapsed / pole) * math.exp(-elapsed / pole)
        assert stepped.detector[1] == pytest.approx(expected, rel=1e-9)


def test_detector_sign_follows_the_duty(params):
    readings = []
    for duty in (-32, 0):
        plant = quiet_plant(Params.load(CASES / "tt.json"), pad_offset_mv=0.0)
        for word in range(60):
            plant.strobe(word * WORD, Codes(duty=duty), alternating())
        readings.append(plant.detector[1])
    even_odd = [stream.even_minus_odd_ps(params, code) for code in (-32, 0)]
    assert even_odd[0] > 0 > even_odd[1]
    assert readings == pytest.approx([params.det_mv_per_ps * value for value in even_odd], rel=1e-6)


def test_trim_sign(params):
    # comp0 sees offset 4.7 mV on an idle detector; each code lifts the trip by 1.5 mV
    plant = quiet_plant(params)
    taken = [plant.strobe(n * WORD, Codes(idle=1, trim0=trim), alternating())[0] for n, trim in enumerate((0, 3, 4, 31))]
    assert taken == [1, 1, 0, 0]

    # comp1 sees -6.0 mV on the idle pad
    plant = quiet_plant(Params.load(CASES / "tt.json"))
    taken = [plant.strobe(n * WORD, Codes(idle=1, trim1=trim), alternating())[1] for n, trim in enumerate((0, -3, -5, -32))]
    assert taken == [0, 0, 1, 1]


def test_threshold_sign(params):
    word = np.zeros(32, dtype=int)
    word[18:24] = 1
    codes = Codes(duty=-16, tap=0)

    # the pad at the sampled bit, from the eye's own waveform of the same bits
    link = eye.Link(params, codes, jitter=False)
    stretch = np.concatenate([np.tile(word, 3), word])
    at = link.centre("pad", 96 + 96 + 20) + params.sample_phase_ui * 100e-12
    pad = link.waveform("pad", [at], stretch, np.r_[np.zeros(96), np.ones(32)], first_index=96, aggressors=False)[0]
    assert 300 < pad < 400

    # comp1's offset of -6.0 mV is trimmed out at trim -4
    taken = []
    for threshold in (-60, 0, 40, int(pad // 6.3) - 1, int(pad // 6.3) + 2, 63):
        plant = quiet_plant(Params.load(CASES / "tt.json"), duty_raw_ps=-20.8)
        result = plant.strobe(0.0, Codes(duty=-16, tap=0, trim1=-4, thr1=threshold), word)
        taken.append(result[1])
    assert taken == [1, 1, 1, 1, 0, 0]


def test_idle_pads_carry_nothing(params):
    plant = quiet_plant(params, comp1_offset_mv=0.1)
    word = np.ones(32, dtype=int)
    assert plant.strobe(0.0, Codes(idle=1), word)[1] == 1
    plant = quiet_plant(Params.load(CASES / "tt.json"), comp1_offset_mv=-0.1)
    assert plant.strobe(0.0, Codes(idle=1), word)[1] == 0


def test_noise_makes_decisions_dither(params):
    plant = Plant(params, seed=5)
    codes = Codes(idle=1, trim0=3)
    taken = [plant.strobe(n * WORD, codes, alternating())[0] for n in range(64)]
    assert 8 < sum(taken) < 56
    again = Plant(Params.load(CASES / "tt.json"), seed=5)
    assert [again.strobe(n * WORD, codes, alternating())[0] for n in range(64)] == taken


# garbled inputs
@pytest.mark.parametrize("change", [{"det_tau_ns": None}, {"thr_step_mv": None}, {"sample_phase_ui": 0.6},
                                    {"det_tau_ns": -1.0}, {"rise_ps": None}])
def test_garbled_parameters_fail(params, change):
    for name, value in change.items():
        setattr(params, name, value)
    with pytest.raises(ValueError):
        Plant(params)


def test_garbled_eye_parameters_fail(params):
    params.swing_mvppd = -600.0
    with pytest.raises(ValueError):
        eye.far_end(params, Codes())
    params = Params.load(CASES / "tt.json")
    params.duty_bit_ps = None
    with pytest.raises(ValueError, match="duty_bit_ps"):
        eye.pad(params, Codes(), 0.0)


@pytest.mark.parametrize("word, codes", [(np.ones(31), Codes()), (np.full(32, 2), Codes()),
                                         (np.ones(32), Codes(trim0=32)), (np.ones(32), Codes(thr1=-65)),
                                         (np.ones(32), Codes(tap=16))])
def test_garbled_strobes_fail(params, word, codes):
    with pytest.raises(ValueError):
        Plant(params).strobe(0.0, codes, word)


def test_time_runs_forward(params):
    plant = Plant(params)
    plant.strobe(1e-6, Codes(), np.ones(32, dtype=int))
    with pytest.raises(ValueError):
        plant.strobe(0.5e-6, Codes(), np.ones(32, dtype=int))


# margin scan against the eye
def scan_of(errors_by_code):
    return [(code, 127, errors) for code, errors in errors_by_code.items()]


def test_zero_error_span_of_a_known_scan():
    errors = {code: 0 if -41 <= code <= 43 else 5 for code in range(-64, 64)}
    assert bench.zero_error_span(scan_of(errors)) == (-41, 43, 85)
    assert bench.zero_error_span(list(reversed(scan_of(errors)))) == (-41, 43, 85)

    # a stray clean code outside the eye does not join the span
    errors[55] = 0
    assert bench.zero_error_span(scan_of(errors)) == (-41, 43, 85)

    # an eye that does not hold code 0 is found where it is
    shifted = {code: 0 if 5 <= code <= 20 else 3 for code in range(-64, 64)}
    assert bench.zero_error_span(scan_of(shifted)) == (5, 20, 16)


def test_bathtub_error_both_ways():
    assert bench.bathtub_error_pct(90, 6.3, 567.0) == pytest.approx(0.0)
    assert bench.bathtub_error_pct(100, 6.3, 525.0) == pytest.approx(20.0)
    assert bench.bathtub_error_pct(80, 6.3, 630.0) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        bench.bathtub_error_pct(80, 6.3, 0.0)


def test_no_clean_threshold_is_no_span():
    assert bench.zero_error_span(scan_of({code: 1 for code in range(-64, 64)})) is None


@pytest.mark.parametrize("scan", [[], scan_of({code: 0 for code in range(-64, 64)}),
                                  scan_of({code: 0 if code > -10 else 4 for code in range(-64, 64)}),
                                  scan_of({code: 0 if abs(code) < 9 else 4 for code in range(-64, 64, 2)}),
                                  [(0, 0, 0), (1, 127, 3), (-1, 127, 3)],
                                  [(0, 127, 0), (0, 127, 0), (1, 127, 3)]])
def test_garbled_scans_fail(scan):
    with pytest.raises(ValueError):
        bench.zero_error_span(scan)


# plots from a bench record
def test_plots_from_a_record(params, tmp_path):
    record = {"corner": "tt", "params": params.__dict__,
              "codes": {"duty": -16, "tap": 5, "trim0": 3, "trim1": -4, "thr1": 0, "phase": 0},
              "scan": scan_of({code: 0 if abs(code) < 40 else 9 for code in range(-64, 64)}),
              "trace": {"0.55": [[0.3, 0, 0, 0, 0], [1.2, 3, -4, -16, 0]], "0.45": [[0.3, 0, 0, 0, 0]]},
              "bringup_us": {"0.55": 4.6, "0.45": 4.7}}
    path = tmp_path / "model_run.json"
    path.write_text(json.dumps(record))
    assert plots.main([str(path), str(tmp_path)]) == 0
    assert (tmp_path / "bathtub.png").stat().st_size > 5000 and (tmp_path / "training.png").stat().st_size > 5000


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '[1, 2]'])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "model_run.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_record(path)
    with pytest.raises(ValueError):
        plots.read_record(tmp_path / "absent.json")


# bench inputs
@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    from hoaser import characterise, monitor

    found = {"thr_step_mv": 6.1, "thr_range_mv": 390.0, "sample_phase_ui": -0.05, "ck5_pad_delay_ps": 27.5}

    def params(corner, folder, blocks, clock_duty=0.55):
        result = Params.load(CASES / "tt.json")
        result.clock_duty = clock_duty
        result.duty_raw_ps = -21.0 if clock_duty > 0.5 else 22.0
        result.extra = {"blocks": list(blocks)}
        return result

    monkeypatch.setattr(characterise, "params", params)
    monkeypatch.setattr(monitor, "measure", lambda corner, folder, log=None: dict(found))
    corner = type("Corner", (), {"name": "tt", "folder": tmp_path})()
    return corner, found


def test_bench_parameters_at_both_clock_signs(stand_ins):
    corner, found = stand_ins
    first, second = bench.characterised(corner, lambda line: None)
    assert (first.clock_duty, second.clock_duty) == (0.55, 0.45)
    assert (first.duty_raw_ps, second.duty_raw_ps) == (-21.0, 22.0)
    assert first.extra["blocks"] == list(bench.BLOCKS) and second.extra["blocks"] == ["duty"]
    for item in (first, second):
        assert item.thr_step_mv == 6.1 and item.sample_phase_ui == -0.05 and item.ck5_pad_delay_ps == 27.5


@pytest.mark.parametrize("name", bench.MONITOR_FIELDS)
def test_bench_fails_without_a_monitor_figure(stand_ins, name):
    corner, found = stand_ins
    del found[name]
    with pytest.raises(ValueError, match=name):
        bench.characterised(corner, lambda line: None)


def test_bench_fails_on_a_garbled_monitor_figure(stand_ins):
    corner, found = stand_ins
    found["thr_step_mv"] = float("nan")
    with pytest.raises(ValueError):
        bench.characterised(corner, lambda line: None)


def test_monitor_lines_get_their_own_names():
    assert bench.prefixed("tap_code = 5", "monitor_") == "monitor_tap_code = 5"
    assert bench.prefixed("monitor_ck5_rise_pad_delay_ps = 27.8", "monitor_") == "monitor_ck5_rise_pad_delay_ps = 27.8"
    assert bench.prefixed("* comp1 samples at +0.07 UI", "monitor_") == "* comp1 samples at +0.07 UI"
