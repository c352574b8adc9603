import dataclasses
from pathlib import Path

import numpy as np
import pytest

from hoaser import duty, training
from hoaser.deck import Codes
from model import plant
from model.params import Params

CASES = Path(__file__).parent / "cases" / "params"

PS = 1e-12
UI = 100 * PS


def alternating(even_odd_ps, start=0.0, stop=1.45e-9, amplitude=0.3, edge=30 * PS):
    """1010 pad record from start whose high bits are even_odd_ps longer than its low ones."""
    boundaries = 37 * PS + UI * np.arange(1, int(stop / UI) + 2)
    boundaries = boundaries + np.where(np.arange(boundaries.size) % 2 == 0, 1, -1) * even_odd_ps * PS / 4
    levels = np.where(np.arange(boundaries.size + 1) % 2 == 0, amplitude, -amplitude)
    knots = np.concatenate([[start], np.ravel(np.column_stack([boundaries - edge / 2, boundaries + edge / 2])), [stop]])
    values = np.concatenate([[levels[0]], np.ravel(np.column_stack([levels[:-1], levels[1:]])), [levels[-1]]])
    keep = (knots >= start) & (knots <= stop)
    t = np.unique(np.concatenate([np.linspace(start, stop, 2001), knots[keep]]))
    pad = np.interp(t, knots, values)
    return t, {"v(txp)": 2.2 + pad / 2, "v(txn)": 2.2 - pad / 2}


def parameters(**changes):
    values = dict(corner="tt", det_mv_per_ps=1.5, det_ripple_mv=0.6, comp0_offset_mv=4.0, pad_offset_mv=-1.5,
                  duty_raw_ps=-21.0, duty_bit_ps=[-1.0, -2.0, -4.0, -8.0, -16.0, -32.0, 64.0],
                  trim_bit_mv=[1.5, 3.0, 6.0, 12.0, 24.0, -48.0])
    return Params(**(values | changes))


# clock duty

def test_clock_duty_defaults_to_the_lane_clock():
    assert duty.clock_duty({}) == 0.55
    assert duty.clock_duty({"SIGNOFF_DUTY_IN": "0.45"}) == 0.45


@pytest.mark.parametrize("text", ["", "half", "0.8", "nan"])
def test_clock_duty_bad_input_fails(text):
    with pytest.raises(SystemExit):
        duty.clock_duty({"SIGNOFF_DUTY_IN": text})


# deck

def test_pad_deck_holds_its_codes_and_clock(corner, tmp_path):
    text, wave = duty.pad_deck(corner, tmp_path / "channel.spice", 0.55, Codes(duty=-3, tap=5), "pad")
    lines = text.splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith(("vduty", "vtap", "vidle"))}
    # -3 is 1111101 and tap 5 is 0101
    assert [sources[f"vduty{bit}"].split()[-1] for bit in range(7)] == ["1.2", "0", "1.2", "1.2", "1.2", "1.2", "1.2"]
    assert [sources[f"vtap{bit}"].split()[-1] for bit in range(4)] == ["1.2", "0", "1.2", "0"]
    assert sources["vidle"].split()[-1] == "0"
    assert "vdd vdd 0 {vdd}" in lines and "vlv vdd_lv 0 {vdd_lv}" in lines
    assert not any("uic" in line for line in lines if line.startswith(("tran", ".tran")))
    assert any("minbreak=1e-15" in line for line in lines if line.startswith(".options"))
    for cell in ("bias", "tx_final", "div2", "ecl_mux", "cml_driver", "duty_det"):
        assert any(line.startswith("x") and line.split()[-1] == cell for line in lines)
    assert "xdet txp txn det_p det_n 0 duty_det" in lines
    assert "xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel" in lines
    assert "v(txp)" in wave and "v(txn)" in wave


def test_pad_deck_clock_follows_the_duty(corner, tmp_path):
    def offset(duty_in):
        text, _ = duty.pad_deck(corner, tmp_path / "channel.spice", duty_in, Codes(tap=5), "pad")
        line = next(line for line in text.splitlines() if line.startswith(".param ck_amp"))
        return float(line.split("ck_off=")[1].split()[0])

    # a differential sine of 0.6 V high for 55% of a period sits 0.6 sin(0.05 pi) above zero, half of it a side
    assert offset(0.55) == pytest.approx(0.0469, abs=1e-3)
    assert offset(0.45) == pytest.approx(-0.0469, abs=1e-3)


def test_pad_deck_refuses_a_code_off_the_range(corner, tmp_path):
    with pytest.raises(ValueError):
        duty.pad_deck(corner, tmp_path / "channel.spice", 0.55, Codes(duty=64, tap=5), "pad")


# reading the pad

@pytest.mark.parametrize("even_odd", [3.0, -5.0, 0.0])
def test_read_pad_known_even_odd(even_odd):
    t, v = alternating(even_odd)
    found, mean = duty.read_pad(t, v)
    assert found == pytest.approx(even_odd, abs=0.05)
    # a high bit d longer than a low one moves the mean by A d over a period of two bits
    assert mean == pytest.approx(0.3 * even_odd * PS / (2 * UI), abs=1e-4)


def test_read_pad_swapped_pads_flip_the_sign():
    t, v = alternating(4.0)
    swapped = {"v(txp)": v["v(txn)"], "v(txn)": v["v(txp)"]}
    assert duty.read_pad(t, swapped)[0] == pytest.approx(-4.0, abs=0.05)


def test_read_pad_short_or_garbled_record_fails():
    t, v = alternating(2.0, stop=1.0e-9)
    with pytest.raises(ValueError):
        duty.read_pad(t, v)
    t, v = alternating(2.0)
    v["v(txp)"][np.searchsorted(t, 0.8e-9)] = np.nan
    with pytest.raises(ValueError):
        duty.read_pad(t, v)
    flat = {name: np.full(t.size, 2.2) for name in v}
    with pytest.raises(ValueError):
        duty.read_pad(t, flat)


# budget

def test_budget_terms_at_the_detector_gain():
    # trim0 = 3 raises the trip by 4.5 mV against the 4.0 mV offset, leaving 0.5 mV
    terms = duty.budget(parameters(), Codes(duty=-16, trim0=3))
    assert terms["comp0"] == pytest.approx(0.5 / 1.5)
    assert terms["ripple"] == pytest.approx(0.4)
    assert terms["pad_offset"] == pytest.approx(1.0)
    # from -16 to -17 the code sets bit 0 (-1 ps), to -15 it clears four bits and sets one (+15 - 16)
    assert terms["half_step"] == pytest.approx(0.5)
    assert terms["total"] == pytest.approx(0.5 / 1.5 + 0.4 + 1.0 + 0.5)


def test_budget_takes_the_larger_step_of_either_neighbour():
    bits = [-1.0, -2.0, -4.0, -8.0, -16.0, -32.0, 64.0]
    uneven = bits[:4] + [-19.0] + bits[5:]
    # code 15 is 0001111 and 16 is 0010000: the step between them is -19 - (-15) = -4 ps
    assert duty.budget(parameters(duty_bit_ps=uneven), Codes(duty=15))["half_step"] == pytest.approx(2.0)
    assert duty.budget(parameters(duty_bit_ps=uneven), Codes(duty=16))["half_step"] == pytest.approx(2.0)
    assert duty.budget(parameters(duty_bit_ps=uneven), Codes(duty=17))["half_step"] == pytest.approx(0.5)


def test_budget_missing_or_wrong_figures_fail():
    with pytest.raises(ValueError):
        duty.budget(parameters(pad_offset_mv=None), Codes(duty=-16))
    with pytest.raises(ValueError):
        duty.budget(parameters(det_mv_per_ps=-1.5), Codes(duty=-16))


# training result

def training_result(**changes):
    values = dict(done=True, fail=False, cause=[], bringup_us=4.7, codes=Codes(duty=-16, tap=5, trim0=3))
    return training.Training(**(values | changes))


@pytest.fixture
def stand_ins(monkeypatch):
    found = {}

    def train(params, folder, tap=5, **options):
        found["tap"] = tap
        return found["result"]

    monkeypatch.setattr(duty.characterise, "params", lambda corner, folder, blocks, clock_duty: parameters())
    monkeypatch.setattr(duty.training, "train", train)
    return found


def test_trained_codes_and_tap(corner, stand_ins):
    stand_ins["result"] = training_result()
    lines = []
    _, codes = duty.trained(corner, 0.55, 5, lines.append)
    assert codes.duty == -16 and codes.trim0 == 3 and stand_ins["tap"] == 5
    assert "bringup_us = 4.7" in lines


@pytest.mark.parametrize("result", [
    training_result(done=False, fail=True, cause=["duty_range"]),
    training_result(codes=Codes(duty=-16, tap=0)),
])
def test_trained_failure_or_wrong_tap_fails(corner, stand_ins, result):
    stand_ins["result"] = result
    with pytest.raises(SystemExit):
        duty.trained(corner, 0.55, 5, lambda line: None)


# plant for bring-up

def loop_parameters():
    params = Params.load(CASES / "tt.json")
    assert params.sample_phase_ui is None and params.thr_step_mv is None
    return params


def test_loop_plant_decides_comp0_as_the_model_plant():
    params = loop_parameters()
    full = plant.Plant(dataclasses.replace(params, sample_phase_ui=0.1, thr_step_mv=6.3), seed=3)
    loop = plant.BringupPlant(params, seed=3)
    word = np.tile([1, 0], 16)
    for index in range(40):
        codes = Codes(duty=-16 + index % 3, tap=5)
        assert loop.strobe(index * 6.4e-9, codes, word)[0] == full.strobe(index * 6.4e-9, codes, word)[0]


def test_loop_plant_comp1_at_idle_follows_its_trim_only():
    params = loop_parameters()
    word = np.zeros(32, dtype=int)
    # comp1's offset is -0.05 mV, so trim -3 (-4.6 mV of trip) decides high and +3 low, well past the noise
    for trim, expected in ((-3, 1), (3, 0)):
        loop = plant.BringupPlant(params, seed=1)
        decisions = [loop.strobe(index * 6.4e-9, Codes(idle=1, trim1=trim), word)[1] for index in range(8)]
        assert decisions == [expected] * 8


def test_loop_plant_holds_comp1_low_while_active_and_refuses_a_threshold():
    loop = plant.BringupPlant(loop_parameters(), seed=1)
    word = np.tile([1, 0], 16)
    assert all(loop.strobe(index * 6.4e-9, Codes(duty=0, tap=5, trim1=-31), word)[1] == 0 for index in range(4))
    with pytest.raises(ValueError):
        loop.strobe(1e-6, Codes(duty=0, tap=5, thr1=2), word)
