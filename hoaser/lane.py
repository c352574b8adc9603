import argparse
import resource
import sys

import numpy as np

from hoaser import deck, measure, netlist, phase, prbs, spice
from hoaser.deck import UI, WORD, WORD_BITS, Codes, Corner

# the words are allowed this long to start; the row startup bounds clk312's first rise
STARTUP_LIMIT = 8e-9

# the run stops DONE_DELAY after the clk312 rise DONE_AFTER, once the far end has carried the
# lock-up and 127 more bits and comp1 has decided on two strobes. At 1 ns the far end compares 132 to
# 134 bits at the four corners, and at 0.6 ns comp1 is left with one decision
ROM_WORDS = 8
DONE_AFTER = 6
DONE_DELAY = 1e-9
LOCK_BITS = 7
COMPARED_BITS = 127

# aggressors start switching once the bias has settled and before the first word reaches the pad;
# their PWL corners inside the bias start-up stopped the run with "timestep too small"
AGGRESSOR_START = 4e-9

# one strobe a 64-bit word, read by the logic half a clk312 period later
STROBE_PERIOD = 2 * WORD
COMP_READ = WORD / 2

PROBES = ["flp", "fln", "txp", "txn", "clk312", "bias_ok", "comp0", "comp1", "done",
          "xlane.ck1g25_p", "xlane.ck1g25_n", "xlane.strobe0_p", "xlane.strobe0_n",
          "xlane.strobe1_p", "xlane.strobe1_n", "xlane.s_p", "xlane.s_n"] + \
         [f"xlane.l{lane}_p" for lane in range(8)] + [f"xlane.l{lane}_n" for lane in range(8)]

# stage 1 samples on the rise of its select clock
STAGE1_EDGE = +1

# the first probe code runs from power-up to PROBE_SWITCH, the second from there to PROBE_STOP,
# longer because the detector swings through twice the reading after the step;
# the check at the found code runs alone for PROBE_SWITCH. Both times lie between strobe edges:
# a run that ended on one stopped with "timestep too small" at ss_hot.
PROBE_SWITCH = 17.4e-9
PROBE_STOP = 33.4e-9
SETTLE_SPAN = 2e-9
# The probes sit just outside the zeros of a 45/55 clock of either sign (-19 to +19 over the corners).
# From -32 and 31 the straight line missed the zero by half a code at tt, because the dac's gain is
# not quite even over the range and the lane's zero lies much nearer one probe than the other.
DUTY_PROBES = (-22, 21)
DUTY_RANGE = (-64, 63)
# even bits are those taken from a while ck5_p is low, and a positive code lengthens the odd ones,
# so the detector (pad mean of the 1010 pattern, even bits high) falls as the code rises
DUTY_SIGN = -1
# the zero may move this many codes between the last two spans of each probe
DRIFT_CODES = 0.25
# the word ROM's XSPICE devices make ngspice cut trtol from 7 to 1, which only the largest step then
# bounds. Back at 7 with a 6 ps largest step the tt data run takes 46% fewer points; against trtol 1
# at 3 ps it moves every far-end crossing 1.5 to 2.4 ps later and the pad's 0.4 to 0.9 ps, the eye
# height by +2.6 mV and the eye width by -0.008 UI
DATA_TRTOL = "xtrtol=7"
DATA_STEP = "6p"

# comp1 decides on the pad as it was this long after its strobe's crossing (comp bench, row
# comp_aperture, part 1 at each corner); the master closes before the crossing, so it is negative
APERTURE = {"tt": -49e-12, "ss_hot": -65e-12, "ss_cold": -57e-12, "ff_cold": -37e-12}

# strobes for comp0 in the duty probes, and when each decision is read
PROBE_STROBE_PERIOD = 1.6e-9
PROBE_READ = 0.75e-9
PROBE_DECISIONS = 4
DECISION_SPAN = PROBE_DECISIONS * PROBE_STROBE_PERIOD + PROBE_READ


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def stream(count):
    """PRBS7 serial bits and ser4 loads [word, lane, d], strobe_en once every two words."""
    bits = prbs.prbs7(count * WORD_BITS)
    strobe = np.array([[1, 0, 0, 0] if word % 2 == 0 else [0, 0, 0, 0] for word in range(count)])
    return bits, prbs.word_lanes(bits, strobe_en=strobe)


def lane_deck(corner, channel, codes, loads, title):
    wave = [f"v({name})" for name in PROBES] + ["i(vdd)", "i(vlv)"]
    stop = STARTUP_LIMIT + DONE_AFTER * WORD + DONE_DELAY
    lines = [f"hoaser lane {title} at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += deck.supplies()
    lines += deck.clock_source(corner)
    lines += deck.code_sources(corner, codes)
    lines += deck.word_source(corner, corner.folder, loads, DONE_AFTER, DONE_DELAY)
    lines += deck.lane_instance()
    lines += deck.channel_instance()
    lines += deck.aggressors(corner, int(stop / UI) + 2, AGGRESSOR_START)
    lines += deck.far_ends()
    lines += deck.initial_conditions(corner, "\n".join(lines))
    lines += deck.transient(wave, title, f"{deck.DATA_OPTIONS} {DATA_TRTOL}", "0.5p", stop, DATA_STEP,
                            stop_when=f"v(done) > {corner.vdd_lv / 2:.4g}")
    return "\n".join(lines) + "\n", wave


def clock_rises(t, clk, bias_ok, vdd_lv):
    """clk312 rises from bias_ok on, when the host starts listening; every period must be on time.

    cdiv4 can give a rise during power-up, before bias_ok, that the host ignores.
    """
    ready = measure.crossings(t, bias_ok, level=vdd_lv / 2, direction=+1)
    if ready.size == 0:
        raise SystemExit("lane: bias_ok never rose")
    rises = measure.crossings(t, clk, level=vdd_lv / 2, direction=+1)
    rises = rises[rises > ready[0]]
    if len(rises) < 2:
        raise SystemExit(f"lane: clk312 rose {len(rises)} times after bias_ok, so it never ran")
    periods = np.diff(rises)
    if np.any(np.abs(periods - WORD) > 0.02 * WORD):
        raise SystemExit(f"lane: clk312 periods from {periods.min() * 1e9:.3f} to {periods.max() * 1e9:.3f} ns")
    return rises


def duty_sources(corner, steps):
    """Duty code pins that take each (time, code) of steps in turn, with a 50 ps edge."""
    times = [when for when, _ in steps]
    bits = [deck.code_bits(code, 7, True) for _, code in steps]
    return [f"vduty{bit} duty{bit} 0 pwl({deck.pwl(times, [word[bit] * corner.vdd_lv for word in bits], 50e-12)})"
            for bit in range(7)]


def duty_deck(corner, channel, codes, title, steps, stop):
    """tx_final, driver, detector and comp0 on the 1010 pattern, a held high and b held low.

    steps lists (time, duty code) from time 0; the other codes come from codes.
    """
    if not steps or steps[0][0] != 0:
        raise ValueError("the duty steps must start at time 0")
    wave = ["v(det_p)", "v(det_n)", "v(txp)", "v(txn)", "v(comp0)", "v(strobe0_p)", "v(strobe0_n)"]
    high = PROBE_STROBE_PERIOD / 2
    lines = [f"hoaser duty detector {title} at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += deck.supplies(bench=False)
    lines += deck.clock_source(corner)
    lines += [line for line in deck.code_sources(corner, codes) if not line.startswith("vduty")]
    lines += duty_sources(corner, steps)
    cells = corner.cell_text()
    power = dict(vgn="vgn", vcas="vcas", vdd="vdd", vdd_lv="vdd_lv", gnd="0")

    def place(name, cell, **nets):
        ports = netlist.subcircuits(netlist.statements(cells))[cell][0]
        return deck.instance(cells, name, cell, **{key: value for key, value in power.items() if key in ports},
                             **nets)

    duty = {f"duty{bit}": f"duty{bit}" for bit in range(7)}
    taps = {f"tap{bit}": f"tap{bit}" for bit in range(4)}
    trims = {f"trim{bit}": f"trim0_{bit}" for bit in range(6)}
    thresholds = {f"thr{bit}": "0" for bit in range(7)}
    # the held data and the strobe enable ramp with the supplies; held data at its level from t = 0
    # stopped ff_cold at 0.1 ps
    held = {"a_p": "{vdd}", "a_n": "{vdd-0.3}", "b_p": "{vdd-0.3}", "b_n": "{vdd}"}
    lines += [f"v{net} {net} 0 pwl(0 0 {deck.RAMP} {level})" for net, level in held.items()]
    lines += [
              place("xbias", "bias", bias_ok="bias_ok"),
              place("xfinal", "tx_final", ck5in_p="ck5in_p", ck5in_n="ck5in_n", a_p="a_p", a_n="a_n",
                    b_p="b_p", b_n="b_n", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", ck5_p="ck5_p", ck5_n="ck5_n", **duty),
              place("xdiv5", "div2", ck_p="ck5_p", ck_n="ck5_n", q_p="ck2g5_p", q_n="ck2g5_n"),
              place("xdriver", "cml_driver", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", idle="idle", txp="txp", txn="txn", **taps),
              place("xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n"),
              f"vs_high s_high 0 pwl(0 0 {deck.RAMP} {{vdd}})",
              f"vs_p s_src_p s_high pulse(-0.28 0 1n 50p 50p {high - 50e-12:.4g} {PROBE_STROBE_PERIOD:.4g})",
              f"vs_n s_src_n s_high pulse(0 -0.28 1n 50p 50p {high - 50e-12:.4g} {PROBE_STROBE_PERIOD:.4g})",
              "rs_p s_src_p s_p 50", "rs_n s_src_n s_n 50",
              place("xstrobe0", "strobe", s_p="s_p", s_n="s_n", ck2g5_p="ck2g5_p", ck2g5_n="ck2g5_n",
                    ck5_p="ck5_p", ck5_n="ck5_n", strobe_p="strobe0_p", strobe_n="strobe0_n"),
              place("xcomp0", "comp", in_p="det_p", in_n="det_n", strobe_p="strobe0_p", strobe_n="strobe0_n",
                    out="comp0", **trims, **thresholds)]
    lines += deck.channel_instance()
    lines += deck.quiet_aggressors()
    lines += deck.far_ends()
    lines += deck.initial_conditions(corner, "\n".join(lines))
    # a 10 ps largest step stopped with "timestep too small" in comp0's input and tail npn at tt,
    # ss_cold and ff_cold, and 6 ps cost as much as 4 ps at ff_cold
    lines += deck.transient(wave, title, "klu method=gear reltol=1e-3", "2p", stop, "4p")
    return "\n".join(lines) + "\n", wave


def probe_duty(corner, channel, codes, title, steps, stop, log):
    """For each duty step, the detector reading (V) over the span before the step ends, the reading
    one span earlier, and comp0's last decisions in the step."""
    text, wave = duty_deck(corner, channel, codes, title, steps, stop)
    before = cpu_seconds()
    spice.run(text, corner.folder, title)
    log(f"{title}_cpu_s = {cpu_seconds() - before:.4g}")
    t, v = spice.read_wrdata(corner.folder / f"{title}.txt", wave)
    if t[-1] < stop * (1 - 1e-6):
        raise SystemExit(f"lane: {title} ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    strobes = measure.crossings(t, v["v(strobe0_p)"] - v["v(strobe0_n)"], direction=+1)

    results = []
    ends = [when for when, _ in steps[1:]] + [stop]
    for (_, code), end in zip(steps, ends):
        name = f"{title}_code{code:+d}"
        reading, drift = measure.settled_mean(t, v["v(det_p)"] - v["v(det_n)"], SETTLE_SPAN, end=end)
        log(f"detector_mv_{name} = {1e3 * reading:.4g}")
        log(f"detector_drift_mv_{name} = {1e3 * drift:.4g}")
        chosen = strobes[(strobes > end - DECISION_SPAN) & (strobes + PROBE_READ <= end)][-PROBE_DECISIONS:]
        if chosen.size < PROBE_DECISIONS:
            raise SystemExit(f"lane: comp0 took {chosen.size} decisions at code {code} in {title}, "
                             f"fewer than {PROBE_DECISIONS}")
        decisions = measure.levels_at(t, v["v(comp0)"], chosen + PROBE_READ, corner.vdd_lv)
        log(f"* comp0 decisions at code {code} in {title}: {''.join(str(bit) for bit in decisions)}")
        results.append(((reading, reading - drift), decisions))
    return results


def comp0_errors(decisions, reading, dither_allowed):
    """Decisions against the detector's sign; at the zero a dithering comparator is right too."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise ValueError("no comp0 decision")
    if dither_allowed and decisions.min() != decisions.max():
        return 0
    return int(np.count_nonzero(decisions != (1 if reading > 0 else 0)))


def duty_code(corner, channel, tap, log):
    """Duty code at the detector's zero, from two probe codes in one run and a check run at the code itself.

    The zero is worked out from the last span of each probe and from the span before it, and the
    two must agree, so a detector that is still moving fails the search rather than steering it.
    """
    probes = probe_duty(corner, channel, Codes(tap=tap), "duty_probes",
                        [(0.0, DUTY_PROBES[0]), (PROBE_SWITCH, DUTY_PROBES[1])], PROBE_STOP, log)
    readings = [spans for spans, _ in probes]
    errors = sum(comp0_errors(decisions, spans[0], dither_allowed=False) for spans, decisions in probes)

    zeros = []
    for span in range(2):
        try:
            zeros.append(measure.zero_code(DUTY_PROBES, [pair[span] for pair in readings], *DUTY_RANGE))
        except ValueError as exc:
            raise SystemExit(f"lane: duty search failed, {exc}") from None
    slope = (readings[1][0] - readings[0][0]) / (DUTY_PROBES[1] - DUTY_PROBES[0])
    log(f"detector_mv_per_code = {1e3 * slope:.4g}")
    if np.sign(slope) != DUTY_SIGN:
        raise SystemExit(f"lane: the detector moves {1e3 * slope:+.3g} mV a duty code, against the duty code's sign")
    log(f"duty_zero_code = {zeros[0]:.4g}")
    log(f"duty_zero_moved_codes = {zeros[0] - zeros[1]:.4g}")
    if abs(zeros[0] - zeros[1]) > DRIFT_CODES:
        raise SystemExit(f"lane: the detector's zero moved from code {zeros[1]:.2f} to {zeros[0]:.2f} in the "
                         f"last {SETTLE_SPAN * 1e9:.0f} ns of the probes, so the detector has not settled")
    code = int(round(zeros[0]))

    [(spans, decisions)] = probe_duty(corner, channel, Codes(tap=tap), "duty_check", [(0.0, code)],
                                      PROBE_SWITCH, log)
    errors += comp0_errors(decisions, spans[0], dither_allowed=True)
    checks = [code - reading / slope for reading in spans]
    log(f"duty_code_check = {checks[0]:.4g}")
    log(f"comp0_errors = {errors}")
    if abs(checks[0] - code) > 1 or abs(checks[0] - checks[1]) > DRIFT_CODES:
        raise SystemExit(f"lane: the detector at code {code} puts the zero at code {checks[0]:.2f} "
                         f"({checks[1]:.2f} one span before)")
    return code


def run_lane(corner, codes, channel, log):
    """One run from power-up: clk312 clocks the word ROM, so words launch as the host launches them."""
    bits, loads = stream(ROM_WORDS)
    text, wave = lane_deck(corner, channel, codes, loads, "data")
    before = cpu_seconds()
    spice.run(text, corner.folder, "data")
    log(f"data_cpu_s = {cpu_seconds() - before:.4g}")
    t, v = spice.read_wrdata(corner.folder / "data.txt", wave)
    rises = clock_rises(t, v["v(clk312)"], v["v(bias_ok)"], corner.vdd_lv)
    if v["v(done)"][-1] < corner.vdd_lv / 2:
        raise SystemExit(f"lane: the run ended at {t[-1] * 1e9:.2f} ns before the word ROM raised done")
    log(f"clk312_start_ns = {rises[0] * 1e9:.4g}")
    log(f"clk312_period_ns = {float(np.median(np.diff(rises))) * 1e9:.5g}")
    return bits, rises, t, v


def aperture(corner_name):
    """Time from comp1's strobe crossing to the pad instant that it decides on, from the comp bench."""
    if corner_name not in APERTURE:
        raise SystemExit(f"lane: no comparator aperture delay is known at {corner_name}")
    return APERTURE[corner_name]


def sampled_bits(instants, first_centre, offset):
    """Index in the sent stream of the pad bit whose centre lies nearest each sampling instant."""
    return np.rint((np.asarray(instants) - first_centre) / UI).astype(int) - offset


def decisions(t, v, span):
    """Decisions of v at its best phase inside span, with their times."""
    phase = measure.best_phase(t, v, UI, span)
    times, values = measure.sample_bits(t, v, UI, phase)
    keep = (times >= span[0]) & (times <= span[1])
    return times[keep], values[keep]


def measure_lane(corner, bits, rises, t, v):
    far = v["v(flp)"] - v["v(fln)"]
    pad = v["v(txp)"] - v["v(txn)"]
    span = (rises[0] + deck.LAUNCH_DELAY, t[-1] - UI)

    # far-end decisions lined up with the sent stream; the first seven bits seed a PRBS7 checker
    times, values = decisions(t, far, span)
    received = (values > 0).astype(np.uint8)
    offset = measure.align_bits(received, bits, COMPARED_BITS)
    index = np.arange(received.size)
    keep = (index - offset >= LOCK_BITS) & (index - offset < bits.size)
    if not keep.any():
        raise SystemExit("lane: no far-end bit left after the lock-up")
    sent = bits[index[keep] - offset]
    compared = int(np.count_nonzero(keep))
    figures = {"prbs_errors": int(np.count_nonzero(received[keep] != sent)) + max(0, COMPARED_BITS - compared),
               "prbs_bits": compared}
    window = (times[keep][0] - UI / 2, times[keep][-1] + UI / 2)
    phase = (times[0] - t[0]) % UI
    through = t <= window[1]
    figures["eye_height_mv"] = measure.eye_height(t[through], far[through], UI, phase, sent)
    figures["eye_width_ui"] = measure.eye_width(t, far, UI, window)
    figures["far_swing_mvppd"] = measure.peak_to_peak_mv(t, far, window)

    supplies = {"vdd": (corner.vdd, v["i(vdd)"]), "vdd_lv": (corner.vdd_lv, v["i(vlv)"])}
    figures["energy_pj_bit"] = measure.energy_pj_bit(t, supplies, 1 / UI, window)

    # near-end pad, lined up on its own
    pad_times, pad_values = decisions(t, pad, span)
    pad_received = (pad_values > 0).astype(np.uint8)
    pad_offset = measure.align_bits(pad_received, bits, COMPARED_BITS)
    lag = times[0] + offset * UI - (pad_times[0] + pad_offset * UI)
    pad_window = (window[0] - lag, window[1] - lag)
    figures["pad_swing_mvppd"] = measure.peak_to_peak_mv(t, pad, pad_window)

    # stage-1 sampling against the c2e outputs
    clock = v["v(xlane.ck1g25_p)"] - v["v(xlane.ck1g25_n)"]
    sampling = measure.crossings(t, clock, level=0.0, direction=STAGE1_EDGE)
    data = np.concatenate([measure.crossings(t, v[f"v(xlane.l{lane}_p)"] - v[f"v(xlane.l{lane}_n)"])
                           for lane in range(8)])
    edges = sampling[(sampling > rises[0] + WORD) & (sampling < t[-1] - WORD)]
    figures["retime_margin_ps"] = measure.retime_margin(data, edges)

    # strobes, one a 64-bit word, in the pad's compared window
    strobes = {}
    figures["strobe_errors"] = 0
    for name in ("strobe0", "strobe1"):
        found = measure.crossings(t, v[f"v(xlane.{name}_p)"] - v[f"v(xlane.{name}_n)"], direction=+1)
        strobes[name] = found
        figures["strobe_errors"] += measure.strobe_errors(found, pad_window, STROBE_PERIOD, UI / 2)
    inside = strobes["strobe1"][(strobes["strobe1"] >= pad_window[0]) & (strobes["strobe1"] <= pad_window[1])]
    figures["strobes"] = inside.size
    if inside.size == 0:
        raise SystemExit("lane: no strobe in the compared window")
    near = (t >= pad_window[0]) & (t <= pad_window[1])
    delay = aperture(corner.name)
    positions, figures["sample_phase_ui"] = measure.sampling_phase(inside + delay,
                                                                   measure.crossings(t[near], pad[near]), UI)
    print(f"* comp1 samples at {', '.join(f'{position:+.3f}' for position in positions)} UI from the bit centre")

    # comp1 at mid threshold against the bit that it samples at the pad
    read = strobes["strobe1"][(strobes["strobe1"] >= pad_window[0]) & (strobes["strobe1"] + COMP_READ <= t[-1])]
    pad_index = sampled_bits(read + delay, pad_times[0], pad_offset)
    if read.size < 2 or pad_index.min() < 0 or pad_index.max() >= bits.size:
        raise SystemExit(f"lane: {read.size} comp1 decisions can be read against sent bits")
    expected = bits[pad_index]
    taken = measure.levels_at(t, v["v(comp1)"], read + COMP_READ, corner.vdd_lv)
    print(f"* comp1 decisions {''.join(map(str, taken))} against sent {''.join(map(str, expected))}")
    if expected.min() == expected.max():
        raise SystemExit("lane: every bit that comp1 sampled was the same, so a stuck comparator would pass")
    figures["comp1_errors"] = int(np.count_nonzero(taken != expected))
    figures["comp1_decisions"] = int(taken.size)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.lane")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--duty", type=int, help="duty code in place of the detector search")
    parser.add_argument("--phase", type=int, help="stage-1 phase code in place of the probe")
    args = parser.parse_args(argv)
    corner = Corner.from_environment(args.cells)
    corner.folder.mkdir(parents=True, exist_ok=True)

    def log(line):
        print(line, flush=True)

    from hoaser import channel as channel_model
    channel = corner.folder / "channel.spice"
    channel_model.build(channel)
    codes = Codes(tap=channel_model.post_cursor_code(channel_model.pulse_response(UI, pads=True)))
    log(f"tap_code = {codes.tap}")
    before = cpu_seconds()
    codes.duty = duty_code(corner, channel, codes.tap, log) if args.duty is None else args.duty
    log(f"duty_cpu_s = {cpu_seconds() - before:.4g}")
    log(f"duty_code = {codes.duty}")
    before = cpu_seconds()
    codes.phase = phase.phase_code(corner, log) if args.phase is None else args.phase
    log(f"phase_cpu_s = {cpu_seconds() - before:.4g}")
    log(f"phase_code = {codes.phase}")

    bits, rises, t, v = run_lane(corner, codes, channel, log)
    figures = measure_lane(corner, bits, rises, t, v)
    figures["active_area_um2"] = measure.active_area_um2(corner.cell_text(), top="lane")
    figures["lane_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        sys.exit(f"lane: {exc}")
