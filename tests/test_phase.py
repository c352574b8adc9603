import numpy as np
import pytest

from hoaser import deck, netlist, phase

ROOT = deck.ROOT
PS = 1e-12
PERIOD = phase.PERIOD


# offsets against the sampling rises

def test_offsets_after_the_latest_rise():
    rises = np.array([0, 800, 1600, 2400]) * PS
    events = np.array([-50, 100, 950, 1700, 2500]) * PS
    assert phase.offsets(events, rises) / PS == pytest.approx([100, 150, 100, 100])


@pytest.mark.parametrize("events, rises", [
    ([100 * PS], [0.0]),
    ([100 * PS], [0.0, 500 * PS, 1300 * PS]),
    ([np.nan], [0.0, 800 * PS]),
    ([100 * PS], [0.0, np.inf]),
    ([-100 * PS], [0.0, 800 * PS]),
])
def test_offsets_bad_input(events, rises):
    with pytest.raises(ValueError):
        phase.offsets(events, rises)


def test_launch_shifts_in_quarter_periods():
    rises = np.arange(6) * PERIOD
    launches = {0: rises + 600 * PS, 1: rises + 3 * PS, 2: rises + 205 * PS, 3: rises + 398 * PS}
    shifts = phase.launch_shifts(launches, rises)
    assert np.array(shifts) / PS == pytest.approx([0, 203, 405, 598])


def test_launch_shifts_from_another_probe_code():
    rises = np.arange(6) * PERIOD
    launches = {0: rises + 600 * PS, 1: rises + 3 * PS, 2: rises + 205 * PS, 3: rises + 398 * PS}
    shifts = phase.launch_shifts(launches, rises, probe=2)
    assert np.array(shifts) / PS == pytest.approx([395, 598, 0, 193])


def test_launch_shifts_missing_or_scattered_code_fails():
    rises = np.arange(6) * PERIOD
    launches = {0: rises + 600 * PS, 1: rises, 2: rises + 200 * PS}
    with pytest.raises(ValueError):
        phase.launch_shifts(launches, rises)
    launches[3] = np.concatenate([rises[:3] + 400 * PS, rises[3:] + 600 * PS])
    with pytest.raises(ValueError):
        phase.launch_shifts(launches, rises)


# margins and the choice

def test_margins_known_setup_and_hold():
    edges = np.array([300, 340]) * PS
    setup, hold = phase.margins(edges, 0.0)
    assert (setup / PS, hold / PS) == pytest.approx((460, 300))
    setup, hold = phase.margins(edges, 200 * PS)
    assert (setup / PS, hold / PS) == pytest.approx((260, 500))
    setup, hold = phase.margins(edges, 600 * PS)
    assert (setup / PS, hold / PS) == pytest.approx((660, 100))


QUARTERS = [0.0, 200 * PS, 400 * PS, 600 * PS]


def test_choose_late_edges_take_a_late_code():
    code, table = phase.choose(np.array([600, 640]) * PS, QUARTERS)
    assert code == 3
    assert np.array(table[3]) / PS == pytest.approx([360, 400])
    assert np.array(table[0]) / PS == pytest.approx([160, 600])


def test_choose_early_edges_take_an_early_code():
    code, table = phase.choose(np.array([200, 240]) * PS, QUARTERS)
    assert code == 1
    assert np.array(table[1]) / PS == pytest.approx([360, 400])


def test_choose_uses_measured_shifts():
    # a phase that lags its quarter moves the choice to the next code
    shifts = [0.0, 200 * PS, 330 * PS, 600 * PS]
    code, _ = phase.choose(np.array([100, 120]) * PS, shifts)
    assert code == 2
    code, _ = phase.choose(np.array([100, 120]) * PS, QUARTERS)
    assert code == 1


def test_choose_fails_when_no_code_leaves_the_margin():
    with pytest.raises(ValueError, match="no code gives 200 ps"):
        phase.choose(np.array([100, 500]) * PS, QUARTERS)


@pytest.mark.parametrize("edges, shifts", [
    ([], QUARTERS),
    ([np.nan], QUARTERS),
    ([900 * PS], QUARTERS),
    ([-10 * PS], QUARTERS),
    ([300 * PS], QUARTERS[:3]),
    ([300 * PS], [0.0, np.nan, 0.0, 0.0]),
])
def test_choose_bad_input(edges, shifts):
    with pytest.raises(ValueError):
        phase.choose(np.array(edges, dtype=float), shifts)


# the probe's waveforms

def probe_waves(first_rise=900 * PS, data_delay=620 * PS, stop=14e-9):
    """Divider outputs and c2e lanes as a probe writes them, with known crossings."""
    t = np.arange(0, stop, 1 * PS)
    clock = np.sin(2 * np.pi * (t - first_rise) / PERIOD)
    quadrature = np.sin(2 * np.pi * (t - first_rise + 200 * PS) / PERIOD)
    v = {"v(ck1g25_p)": 0.1 * clock, "v(ck1g25_n)": -0.1 * clock,
         "v(quadrature_p)": 0.1 * quadrature, "v(quadrature_n)": -0.1 * quadrature,
         "v(clk312)": np.where((t > 3.4e-9) & ((t - 3.4e-9) % 3.2e-9 < 1.6e-9), 1.2, 0.0)}
    for lane in range(deck.LANES):
        # every lane toggles each period, launched at the quadrature rise
        launch = first_rise - 200 * PS + data_delay + lane * PS
        slot = np.floor((t - launch) / PERIOD)
        level = np.where(slot % 2 == 0, 0.15, -0.15)
        v[f"v(l{lane}_p)"] = 2.5 + level / 2
        v[f"v(l{lane}_n)"] = 2.5 - level / 2
    return t, v


def test_probe_edges_known_answer():
    t, v = probe_waves()
    edges, shifts, start = phase.probe_edges(t, v, 1.2)
    # words load on the first clk312 fall, at 5.0 ns, and edges count two periods later
    assert start / PS == pytest.approx(6600, abs=1)
    # data launched 620 ps after the quadrature rise lands 420 ps after the sampling rise
    assert edges.min() / PS == pytest.approx(420, abs=1.5)
    assert edges.max() / PS == pytest.approx(428, abs=1.5)
    assert np.array(shifts) / PS == pytest.approx([0, 200, 400, 600], abs=1.5)
    code, table = phase.choose(edges, shifts)
    assert code == 0
    assert table[0][1] / PS == pytest.approx(420, abs=1.5)


def test_probe_edges_missing_data_fails():
    t, v = probe_waves()
    for lane in range(deck.LANES):
        v[f"v(l{lane}_p)"] = np.full_like(t, 2.5)
        v[f"v(l{lane}_n)"] = np.full_like(t, 2.4)
    with pytest.raises(ValueError, match="data edges"):
        phase.probe_edges(t, v, 1.2)


def test_probe_edges_dead_divider_fails():
    t, v = probe_waves()
    v["v(ck1g25_p)"] = np.full_like(t, 2.4)
    with pytest.raises(ValueError, match="sampling rises"):
        phase.probe_edges(t, v, 1.2)


def test_probe_edges_start_after_the_first_clk312_fall():
    t, v = probe_waves()
    early, _, _ = phase.probe_edges(t, v, 1.2)
    v["v(clk312)"] = np.where((t > 0.5e-9) & (t < 7.0e-9), 1.2, 0.0)
    late, _, start = phase.probe_edges(t, v, 1.2)
    assert start / PS == pytest.approx(8600, abs=1)
    assert late.size == early.size - 2 * deck.LANES


@pytest.mark.parametrize("clk312", [
    lambda t: np.where(t > 0.5e-9, 1.2, 0.0),
    lambda t: np.where(t > 4e-9, 1.2, 0.0),
    lambda t: np.where((t > 0.5e-9) & (t < 0.9e-9), 1.2, 0.0),
    lambda t: np.where((t > 4e-9) & (t < 12.9e-9), 1.2, 0.0),
    lambda t: np.zeros_like(t),
])
def test_probe_edges_dead_clk312_fails(clk312):
    t, v = probe_waves()
    v["v(clk312)"] = clk312(t)
    with pytest.raises(ValueError, match="clk312"):
        phase.probe_edges(t, v, 1.2)


def test_probe_edges_missing_waveform_fails():
    t, v = probe_waves()
    del v["v(quadrature_n)"]
    with pytest.raises(KeyError):
        phase.probe_edges(t, v, 1.2)


# the bench's figures

GOOD = "\n".join(["Circuit: cmos", "bit_errors = 0", "bits = 90", "retime_setup_ps = 390.5",
                  "retime_hold_ps = 402", "lv_max_v = 1.25", "vce_max_v = 1.1", "vbc_max_v = 0.2"])


def test_figures_read():
    found = phase.figures(GOOD)
    assert found["retime_setup_ps"] == 390.5 and found["bit_errors"] == 0


@pytest.mark.parametrize("output", [
    GOOD.replace("bits = 90", ""),
    GOOD.replace("bit_errors = 0", "bit_errors = nan"),
    GOOD.replace("bits = 90", "bits = ninety"),
    "",
])
def test_figures_missing_or_garbled_fail(output):
    with pytest.raises(ValueError):
        phase.figures(output)


# decks

def test_bench_deck_sets_the_code(corner):
    text = phase.bench_deck(corner, 2)
    assert ".param phase0=0 phase1=1" in text.splitlines()
    assert f".include {ROOT / 'levels' / 'mux2.spice'}" in text
    assert text.splitlines()[1] == f".include {corner.header}"


def test_probe_deck_places_the_code(corner):
    text, wave = phase.probe_deck(corner, 3, "probe")
    assert "vphase0 phase0 0 1.2" in text and "vphase1 phase1 0 1.2" in text
    assert "v(quadrature_p)" in wave
    assert any(line.startswith("xphase ck1g25_p ck1g25_n quadrature_p quadrature_n phase0 phase1")
               for line in text.splitlines())


def test_lane_instance_matches_the_lane_ports(corner):
    ports = netlist.subcircuits(netlist.statements(corner.cell_text()))["lane"][0]
    words = deck.lane_instance()[0].split()
    assert words[1:-2] == ports[:-1] and words[-2] == "0"
    assert ports[ports.index("thr1_6") + 1:ports.index("thr1_6") + 3] == ["phase0", "phase1"]
    lines = deck.code_sources(corner, deck.Codes(phase=2))
    assert "vphase0 phase0 0 0" in lines and "vphase1 phase1 0 1.2" in lines
    with pytest.raises(ValueError):
        deck.code_sources(corner, deck.Codes(phase=4))
