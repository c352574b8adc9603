import math

import numpy as np
import pytest

from hoaser import channel, measure, spice


def decibels(value):
    return 20 * np.log10(np.abs(value))


def triangles(heights, ui=100e-12):
    """Piecewise-linear pulse through heights at whole unit intervals, sampled every picosecond."""
    corners = np.arange(len(heights) + 2) * ui
    time = np.arange(0, corners[-1], 1e-12)
    return channel.Pulse(time, np.interp(time, corners, [0, *heights, 0]), ui)


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return channel.ladder_ac(tmp_path_factory.mktemp("ac"))


@pytest.fixture(scope="module")
def tran(tmp_path_factory):
    return channel.ladder_pulse(tmp_path_factory.mktemp("tran"))


# line
def test_line_is_a_100_ohm_pair():
    inductance = channel.inductance()
    capacitance = channel.capacitance()
    odd_l = inductance[2, 2] - inductance[2, 3]
    odd_c = capacitance[2, 2] - capacitance[2, 3]
    assert 3.5 < odd_l * odd_c * (299792458 ** 2) < 4.0
    assert 95 < abs(channel.differential_impedance(5e9)) < 105
    assert np.all(np.linalg.eigvalsh(inductance) > 0)
    assert np.all(capacitance[~np.eye(6, dtype=bool)] < 0)


def test_fits_follow_their_targets():
    f = np.geomspace(*channel.FIT_BAND, 300)
    assert np.allclose(channel.skin_impedance(f).real, channel.resistance(f), rtol=0.06)
    assert channel.skin_impedance(0).real == pytest.approx(channel.R_DC)

    # three branches ripple by up to 8.4 % about the loss tangent across the band
    assert np.allclose(-channel.dielectric_factor(f).imag, channel.TAN_DELTA, rtol=0.09)
    assert channel.dielectric_factor(channel.F_REFERENCE).real == pytest.approx(1)


def test_dielectric_branches_sit_on_plane_and_pair_capacitances():
    capacitance = channel.capacitance()
    lossy, plain = channel.capacitance_parts()
    assert np.allclose(lossy + plain, capacitance, rtol=1e-12, atol=0)
    assert np.allclose(plain.sum(axis=1), 0, atol=1e-20)
    assert lossy[2, 3] == capacitance[2, 3] and plain[2, 3] == 0
    assert lossy[1, 2] == 0 and plain[1, 2] == capacitance[1, 2]
    assert lossy[3, 2] == capacitance[3, 2] and plain[2, 1] == capacitance[2, 1]


def test_loss_at_5_ghz(ac):
    assert channel.loss_db(channel.lane_s21([5e9]))[0] == pytest.approx(5.0, abs=0.2)
    f, ladder, _ = ac
    at = np.argmin(np.abs(f - 5e9))
    assert f[at] == pytest.approx(5e9)
    assert channel.loss_db(ladder["s21"][at]) == pytest.approx(5.0, abs=0.2)


def test_pads_add_loss():
    bare, padded = channel.loss_db(channel.lane_s21([5e9])), channel.loss_db(channel.lane_s21([5e9], pads=True))
    assert 0.05 < padded[0] - bare[0] < 1.0


# ladder against the analytic line
def test_ladder_ac_matches_analytic(ac):
    f, ladder, _ = ac
    assert f[0] == pytest.approx(1e8) and f[-1] == pytest.approx(15e9)
    analytic = channel.lane_s21(f)
    error = np.abs(decibels(ladder["s21"]) - decibels(analytic))
    assert np.max(error[f <= 2e9]) < 0.02
    assert np.max(error[f <= 5e9]) < 0.05
    delay = -np.unwrap(np.angle(analytic)) / (2 * math.pi * f)
    assert 150e-12 < delay[49] < 180e-12

    # A lumped section turns by 2 asin(omega tau / 2) in place of omega tau, and the loss grows with the
    # group delay by 1 / sqrt(1 - (omega tau / 2)^2). The 1 mm sections therefore lag the line by 14 degrees
    # and add 0.5 dB at 15 GHz, which the ladder must follow closely.
    half_turn = math.pi * f * delay / channel.SEGMENTS
    lag = 2 * channel.SEGMENTS * (np.arcsin(half_turn) - half_turn)
    loss = channel.loss_db(analytic) / np.sqrt(1 - half_turn ** 2)
    assert np.max(np.abs(channel.loss_db(ladder["s21"]) - loss)) < 0.02
    assert np.max(np.abs(np.degrees(np.angle(ladder["s21"] / analytic) + lag))) < 1
    assert np.max(error) < 0.6
    assert np.max(np.abs(np.degrees(np.angle(ladder["s21"] / analytic)))) < 15


def test_ladder_crosstalk_matches_analytic(ac):
    f, ladder, _ = ac
    near, far = channel.crosstalk(f)
    band = f >= 1e9
    assert np.max(np.abs(decibels(ladder["next"][band]) - decibels(near[band]))) < 0.5
    assert np.max(np.abs(decibels(ladder["fext"][band]) - decibels(far[band]))) < 0.5
    at = np.argmin(np.abs(f - 5e9))
    assert -55 < decibels(near[at]) < -35
    assert -55 < decibels(far[at]) < -35


def test_ladder_pulse_matches_analytic(tran):
    ladder, _ = tran
    analytic = channel.pulse_response()
    peaks = [np.argmax(pulse.voltage) for pulse in (ladder, analytic)]
    ladder_peak, analytic_peak = ladder.voltage[peaks[0]], analytic.voltage[peaks[1]]
    assert 0.5 < analytic_peak < 0.9
    assert ladder_peak == pytest.approx(analytic_peak, rel=0.03)

    # the top is nearly flat and the sections round it, which moves the peak 3.5 ps early, so the
    # rising edges at half height carry the 3 ps check
    assert ladder.time[peaks[0]] == pytest.approx(analytic.time[peaks[1]], abs=5e-12)
    edges = [measure.crossings(pulse.time, pulse.voltage, level=0.5 * pulse.voltage[peak], direction=+1)[0]
             for pulse, peak in zip((ladder, analytic), peaks)]
    assert edges[0] == pytest.approx(edges[1], abs=3e-12)
    post = [np.interp(pulse.time[peak] + channel.UI, pulse.time, pulse.voltage)
            for pulse, peak in zip((ladder, analytic), peaks)]
    assert post[0] == pytest.approx(post[1], abs=0.005)
    assert channel.post_cursor_code(ladder) == channel.post_cursor_code(analytic)


# post-cursor tap
def test_post_cursor_code_known_pulses():
    assert channel.post_cursor_code(triangles([1.0, 0.25])) == 10
    assert channel.post_cursor_code(triangles([1.0, 0.125])) == 5
    assert channel.post_cursor_code(triangles([0.5, 0.125])) == 10
    assert channel.post_cursor_code(triangles([1.0, 0.25]), main_ma=6.0) == 5
    assert channel.post_cursor_code(triangles([0.2, 1.0, 0.0])) == 0
    assert channel.post_cursor_code(triangles([1.0, -0.1])) == 0
    assert channel.post_cursor_code(triangles([1.0, 0.6])) == 15
    assert channel.post_cursor_code(triangles([1.0, 0.6]), codes=8) == 7


def test_post_cursor_code_takes_the_larger_cursor_in_either_order():
    assert channel.post_cursor_code(triangles([0.6, 0.1, 1.0, 0.25])) == 10
    assert channel.post_cursor_code(triangles([1.0, 0.25, 0.6, 0.1])) == 10


def test_post_cursor_code_refuses_garbled_pulses():
    good = triangles([1.0, 0.25])
    for pulse in [
        channel.Pulse(np.array([]), np.array([]), 100e-12),
        good._replace(voltage=np.where(good.time > 150e-12, np.nan, good.voltage)),
        good._replace(voltage=-good.voltage),
        good._replace(voltage=good.voltage[:-1]),
        good._replace(ui=float("nan")),
        good._replace(time=good.time[::-1]),
        channel.Pulse(good.time[:120], good.voltage[:120], 100e-12),
    ]:
        with pytest.raises(ValueError):
            channel.post_cursor_code(pulse)


# netlist and failures
def test_netlist(tmp_path):
    path = channel.build(tmp_path / "channel.spice", segments=2)
    text = path.read_text()
    assert text.splitlines()[0] == "* generated by hoaser/channel.py, do not edit"
    assert ".subckt channel na1p na1n nlp nln na2p na2n fa1p fa1n flp fln fa2p fa2n gnd" in text
    assert ".subckt rx_term inp inn gnd" in text
    assert "cpadp inp gnd 2e-13" in text and "ccentre centre gnd 1e-11" in text
    assert "cdm_lp_ln_1_0 " in text and "cdg_a1p_1_0 " in text
    assert "cm_a1n_lp_1 " in text and "cdm_a1n_lp_1_0" not in text
    with pytest.raises(ValueError):
        channel.ladder_text(0)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SimulationError):
        channel.ladder_ac(tmp_path / "ac", points=3)
    with pytest.raises(spice.SimulationError):
        channel.ladder_pulse(tmp_path / "tran")


def test_empty_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        channel.ladder_ac(tmp_path / "ac", points=3)
