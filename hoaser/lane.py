import argparse
import resource
import sys

import numpy as np

from hoaser import deck, measure, phase, prbs, spice
from hoaser.deck import UI, WORD, WORD_BITS, Codes, Corner

# the words are allowed this long to start; the row startup bounds clk312's first rise
STARTUP_LIMIT = 8e-9

# the run stops DONE_DELAY after the clk312 rise DONE_AFTER, once the far end has carried the
# lock-up and 127 more bits; at 1 ns the far end compared 132 to 134 bits at the four corners, so
# 0.6 ns leaves about 128 to 130, and four comparator decisions are captured inside the record
ROM_WORDS = 8
DONE_AFTER = 6
DONE_DELAY = 0.6e-9
LOCK_BITS = 7
COMPARED_BITS = 127

# aggressors start switching once the bias has settled and before the first word reaches the pad;
# their PWL corners inside the bias start-up stopped the run with "timestep too small"
AGGRESSOR_START = 4e-9

# strobe_en rides lane 8 at d2 of every word, so the comparators change near the middle of a clk312
# period; the logic captures both on the CAPTURE_RISES-th clk312 rise after the rise that launched the word
STROBE_BIT = 2
CAPTURE_RISES = 2
STROBE_PERIOD = WORD
BIT_PERIOD = WORD / 4
CLOCK_PERIOD = WORD / 8

PROBES = ["flp", "fln", "txp", "txn", "clk312", "bias_ok", "comp0", "comp1", "done",
          "xlane.ck1g25_p", "xlane.ck1g25_n", "xlane.strobe0_p", "xlane.strobe0_n",
          "xlane.strobe1_p", "xlane.strobe1_n", "xlane.so_p", "xlane.so_n", "xlane.ck5_p", "xlane.ck5_n",
          "xlane.ck2g5_p", "xlane.ck2g5_n", "xlane.det_p", "xlane.det_n"] + \
         [f"xlane.l{lane}_p" for lane in range(8)] + [f"xlane.l{lane}_n" for lane in range(8)]

# stage 1 samples on the rise of its select clock
STAGE1_EDGE = +1

# the word ROM's XSPICE devices make ngspice cut trtol from 7 to 1, which only the largest step then
# bounds. Back at 7 with a 6 ps largest step the tt data run takes 46% fewer points; against trtol 1
# at 3 ps it moves every far-end crossing 1.5 to 2.4 ps later and the pad's 0.4 to 0.9 ps, the eye
# height by +2.6 mV and the eye width by -0.008 UI. Device evaluation takes 83% of the run, at four
# Newton iterations a point; reltol 5e-3 takes 8% fewer iterations over the first 5 ns at tt and moves
# no crossing by more than 0.12 ps and the eye height by 0.5 mV. An 8 ps step moved the eye by -25 mV.
RELTOL = "reltol=5e-3"
DATA_STEP = "6p"

# sampler deck: a trip search of six decisions over +-12.8 mV at the pad's common mode, 1 mV of
# each sign about the trip for the slowest decisions, comp1 on isolated bits of the recorded pad,
# and a flip search of six pad steps each way over +-96 ps from the strobe's crossing, which
# brackets the flip within 3 ps
TRIP_TRIALS = 6
TRIP_RANGE = 12.8e-3
THRESHOLD_V = 1e-3
THRESHOLD_SIGNS = (-1, 1, -1)
PAD_DECISIONS = 6
STEP_TRIALS = 6
STEP_RANGE = 96e-12
# every slot's decision is read this long before the next strobe's crossing, ahead of its earliest step
READ_AHEAD = 250e-12
# at 6 ps the ff_cold deck stopped with "timestep too small" in a comparator cascode npn at 36.7 ns,
# and with gear at 17.5 ns; 4 ps ran through. At reltol 5e-3 the tt deck took the same decisions as at
# 1e-3, with every output change within 0.1 ps.
SAMPLER_STEP = "4p"
COMP1_DECISIONS = 8

# comp0 at the trained trim0 code decides this much of each sign at the detector's common mode, the
# share of the 6 ps even/odd budget left to its trimmed offset (2 ps at 1.5 mV/ps); a slot that
# switches the comparator's trim and threshold pins to comp0's comes first and is not judged
COMP0_LEVEL = 3e-3
COMP0_SIGNS = (1, -1, 1, -1)

# the lane's 45/55 clock, which the model is characterised with too
CLOCK_DUTY = 0.55
# groups of block decks that the model needs to train trim and duty and to draw the far-end eye
MODEL_BLOCKS = ("driver", "duty", "detector", "comparators")


def options():
    """The shared transient options at the lane's looser Newton tolerance."""
    if deck.DATA_OPTIONS.count("reltol=1e-3") != 1:
        raise ValueError("the shared transient options no longer set reltol=1e-3")
    return deck.DATA_OPTIONS.replace("reltol=1e-3", RELTOL)


def cpu_seconds():
    """User and system time of this process and of every simulator and logic run that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stream(count):
    """PRBS7 serial bits and ser4 loads [word, lane, d], strobe_en in every word."""
    bits = prbs.prbs7(count * WORD_BITS)
    strobe = np.zeros((count, 4), dtype=int)
    strobe[:, STROBE_BIT] = 1
    return bits, prbs.word_lanes(bits, strobe_en=strobe)


def lane_deck(corner, channel, codes, loads, title):
    wave = [f"v({name})" for name in PROBES] + ["i(vdd)", "i(vlv)"]
    stop = STARTUP_LIMIT + DONE_AFTER * WORD + DONE_DELAY
    lines = [f"hoaser lane {title} at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += deck.supplies()
    lines += deck.clock_source(corner, CLOCK_DUTY)
    lines += deck.code_sources(corner, codes)
    lines += deck.word_source(corner, corner.folder, loads, DONE_AFTER, DONE_DELAY)
    lines += deck.lane_instance()
    lines += deck.channel_instance()
    lines += deck.aggressors(corner, int(stop / UI) + 2, AGGRESSOR_START)
    lines += deck.far_ends()
    lines += deck.initial_conditions(corner, "\n".join(lines))
    lines += deck.transient(wave, title, f"{options()} xtrtol=7", "0.5p", stop, DATA_STEP,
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


def result_field(result, name):
    """A field of the training result, whether it comes as an object or a dict; a missing one fails."""
    value = result.get(name) if isinstance(result, dict) else getattr(result, name, None)
    if value is None:
        raise SystemExit(f"lane: the training result has no {name}")
    return value


def trained_codes(corner, tap, phase_code, log):
    """Model parameters of this corner from its own block decks, and the trim and duty codes that the
    logic finds on the model with the lane's tap code and the probe's stage-1 phase in its registers."""
    from hoaser import characterise, training
    before = cpu_seconds()
    params = characterise.params(corner, corner.folder / "model", MODEL_BLOCKS, clock_duty=CLOCK_DUTY)
    log(f"characterise_cpu_s = {cpu_seconds() - before:.4g}")
    before = cpu_seconds()
    result = training.train(params, corner.folder / "training", tap=tap, phase=phase_code,
                            plant="model.plant:BringupPlant")
    log(f"training_cpu_s = {cpu_seconds() - before:.4g}")
    if not result_field(result, "done") or result_field(result, "fail"):
        raise SystemExit(f"lane: the logic did not train on the model at {corner.name} "
                         f"({result_field(result, 'cause')})")
    found = result_field(result, "codes")
    if found.tap != tap:
        raise SystemExit(f"lane: the logic trained at tap code {found.tap}, not the lane's {tap}")
    log(f"bringup_us = {float(result_field(result, 'bringup_us')):.4g}")
    # comp1 stays at mid threshold, where comp1_check judges it against the sent bits
    return params, Codes(duty=found.duty, tap=tap, trim0=found.trim0, trim1=found.trim1, thr1=0,
                         phase=phase_code)


def model_eye_error(model_mv, lane_mv):
    """The model's far-end eye height against the transistor lane's, in percent of the lane's."""
    if not (np.isfinite(model_mv) and np.isfinite(lane_mv)) or lane_mv <= 0 or model_mv < 0:
        raise SystemExit(f"lane: no eye to compare (model {model_mv} mV, transistors {lane_mv} mV)")
    return 100 * abs(model_mv - lane_mv) / lane_mv


def model_eye(params, codes, lane_mv, log):
    from model import eye
    height, width = eye.far_end(params, codes)
    log(f"model_eye_height_mv = {height:.4g}")
    log(f"model_eye_width_ui = {width:.4g}")
    return {"model_eye_error_pct": model_eye_error(height, lane_mv)}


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

    # strobes, one a word, in the pad's compared window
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
    record = {"pad": pad, "pad_first": pad_times[0], "pad_offset": pad_offset, "pad_window": pad_window,
              "pad_values": pad_values, "strobes": strobes}
    return figures, record


def word_strobes(strobes, rises):
    """Strobes from the first word on, the k-th of them word k's, with the clk312 rise that captures
    each decision and the rise before it; edges past the record are NaN."""
    strobes = np.asarray(strobes, dtype=float)
    strobes = strobes[strobes > rises[0]]
    if strobes.size == 0:
        raise SystemExit("lane: no strobe after the first word's launch")
    index = np.arange(strobes.size) + CAPTURE_RISES
    capture = np.full(strobes.size, np.nan)
    previous = np.full(strobes.size, np.nan)
    capture[index < rises.size] = rises[index[index < rises.size]]
    previous[index - 1 < rises.size] = rises[index[index - 1 < rises.size] - 1]
    return strobes, capture, previous


def output_changes(t, out, vdd_lv):
    return measure.crossings(t, out, level=vdd_lv / 2)


def data_run_capture(t, v, rises, strobes, vdd_lv):
    """Worst setup and hold of both comparators' output changes in the data run against their capture
    edges, the changes judged, and each comparator's decisions at the edges."""
    setup, hold, changes, decisions = np.inf, np.inf, 0, {}
    for number, name in ((0, "strobe0"), (1, "strobe1")):
        times, capture, previous = word_strobes(strobes[name], rises)
        judged = np.isfinite(capture)
        if not judged.any():
            raise SystemExit(f"lane: no comp{number} decision is captured inside the record")
        later = times[~judged]
        end = later[0] if later.size else t[-1]
        worst = measure.capture_margins(output_changes(t, v[f"v(comp{number})"], vdd_lv), times[judged],
                                        capture[judged], previous[judged], end)
        setup, hold, changes = min(setup, worst[0]), min(hold, worst[1]), changes + worst[2]
        decisions[number] = (times[judged], measure.levels_at(t, v[f"v(comp{number})"], capture[judged], vdd_lv))
    return setup, hold, changes, decisions


def threshold_margins(strobes, capture, previous, delays):
    """Worst setup and hold (s) of decisions that take the given delays after every strobe."""
    strobes, capture, previous = (np.asarray(x, dtype=float) for x in (strobes, capture, previous))
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)) or strobes.size == 0:
        raise ValueError("no decision delay or strobe to judge")
    if not (np.all(np.isfinite(capture)) and np.all(np.isfinite(previous))):
        raise ValueError("a capture edge is missing")
    return float((capture - strobes).min() - delays.max()), float((strobes - previous).min() + delays.min())


def isolated_bits(bits, first, last, count):
    """count indices from first to last of bits whose neighbours both differ from them, half of
    them ones and half zeros, spread over the range; a sampler a bit early or late misses every one."""
    bits = np.asarray(bits)
    candidates = np.arange(max(first, 1), min(last, bits.size - 2) + 1)
    isolated = candidates[(bits[candidates - 1] != bits[candidates]) & (bits[candidates + 1] != bits[candidates])]
    chosen = []
    for value in (1, 0):
        pool = isolated[bits[isolated] == value]
        if pool.size < count // 2:
            raise SystemExit(f"lane: {pool.size} isolated {value}s where {count // 2} were needed for comp1")
        chosen += list(pool[np.linspace(0, pool.size - 1, count // 2).round().astype(int)])
    return np.sort(np.array(chosen))


def comp1_errors(taken, expected):
    """comp1's decisions against the bits that its sampling instants fall in."""
    taken, expected = np.asarray(taken), np.asarray(expected)
    if taken.shape != expected.shape:
        raise ValueError("decisions and sent bits differ in number")
    if taken.size < COMP1_DECISIONS:
        raise SystemExit(f"lane: comp1 took {taken.size} decisions, fewer than {COMP1_DECISIONS}")
    if expected.min() == expected.max():
        raise SystemExit("lane: every bit that comp1 sampled was the same, so a stuck comparator would pass")
    return int(np.count_nonzero(taken != expected))


def sampler_plan(t, v, rises, record, bits, ready):
    """Slots of the sampler deck, each a replayed piece of the data run around the reference strobe.

    The reference is comp1's last strobe whose two strobe-lane bits around it lie in the record. The deck
    replays the data run until after bias_ok, then slots of two strobe-lane bits: pieces of the recorded
    pad, a search for the comparator's trip level, 1 mV of each sign about it, pad steps for the flip
    search, comp0's trim and threshold codes with the detector's common mode and a level of each sign,
    and a last slot that only carries the final read.
    """
    so = v["v(xlane.so_p)"] - v["v(xlane.so_n)"]
    rising = measure.crossings(t, so, direction=+1)
    strobes = record["strobes"]["strobe1"]
    fits = [(edge, strobe) for strobe in strobes for edge in rising[(rising < strobe) & (rising > strobe - BIT_PERIOD)]
            if edge - 0.5 * BIT_PERIOD >= ready and edge + 1.5 * BIT_PERIOD <= t[-1]
            and strobe >= record["pad_window"][0]]
    if not fits:
        raise SystemExit("lane: no comp1 strobe with its word inside the record follows a strobe-lane rise")
    edge, strobe = fits[-1]
    window = edge - 0.5 * BIT_PERIOD

    # power-up replayed until bias_ok, to the window's ck2g5 phase
    up = window - CLOCK_PERIOD * np.floor((window - ready) / CLOCK_PERIOD)
    if up > window:
        raise SystemExit("lane: bias_ok rose after the sampler's reference strobe")
    pad_index = sampled_bits([strobe], record["pad_first"], record["pad_offset"])[0]
    span = ((record["pad_window"][0] + BIT_PERIOD - strobe) / UI, (t[-1] - BIT_PERIOD - strobe) / UI)
    chosen = isolated_bits(bits, pad_index + int(np.ceil(span[0])), pad_index + int(np.floor(span[1])),
                           PAD_DECISIONS)
    slots = [("pad", int(index - pad_index)) for index in chosen]
    slots += [("trip", 0)] * TRIP_TRIALS + [("threshold", sign) for sign in THRESHOLD_SIGNS]
    slots += [("step", 0)] * (2 * STEP_TRIALS)
    slots += [("switch", 0)] + [("comp0", sign) for sign in COMP0_SIGNS] + [("tail", 0)]

    starts = up + 2 * BIT_PERIOD * np.arange(len(slots))
    crossings = starts + strobe - window
    return {"up": up, "slots": slots, "window": window, "starts": starts, "crossings": crossings,
            "strobe": strobe, "reads": crossings[1:] - READ_AHEAD, "stop": crossings[-1] - READ_AHEAD + 20e-12}


def slot_control(slots, crossings, reads, first):
    """Control lines that set each slot's input at the stop before it and read its decision."""
    lines = []
    previous = first
    for index, (kind, value) in enumerate(slots[:-1]):
        when = previous + 10e-12
        lines.append(f"* slot {index}, {kind}")
        if kind in ("trip", "threshold", "comp0") or (kind == "step" and slots[index - 1][0] != "step"):
            if kind == "trip":
                lines.append("let mid = (trip_lo + trip_hi)/2")
            elif kind == "threshold":
                lines.append(f"let mid = (trip_lo + trip_hi)/2 + {value * THRESHOLD_V:.4g}")
            elif kind == "comp0":
                lines.append(f"let mid = {value * COMP0_LEVEL:.4g}")
            else:
                lines.append("let mid = 0")
            lines += ["let half = mid/2", "let half_n = -mid/2",
                      f"alter @vtripp[pulse] = [ $&trip_now $&half {when:.7e} 20p 20p 1 2 ]",
                      f"alter @vtripn[pulse] = [ $&trip_now_n $&half_n {when:.7e} 20p 20p 1 2 ]",
                      "let trip_now = half", "let trip_now_n = half_n"]
        if kind == "step":
            edge = "rise" if sum(slot[0] == "step" for slot in slots[:index]) % 2 == 0 else "fall"
            lines += [f"let mid = ({edge}_lo + {edge}_hi)/2",
                      f"let t_step = {crossings[index]:.7e} + mid - ramp/2",
                      "let new = -level", "let new_n = -level_n",
                      "alter @vstepp[pulse] = [ $&level $&new $&t_step $&ramp $&ramp 1 2 ]",
                      "alter @vstepn[pulse] = [ $&level_n $&new_n $&t_step $&ramp $&ramp 1 2 ]",
                      "let level = new", "let level_n = new_n"]
        lines += ["delete all", f"stop when time > {reads[index]:.7e}", "resume",
                  "let last = length(time) - 1", "let high = v(out)[last] gt supply_lv/2"]
        if kind == "trip":
            lines += ["if high", "  let trip_hi = mid", "else", "  let trip_lo = mid", "end"]
        if kind == "step":
            lines += ["if high eq (new gt 0)", f"  let {edge}_lo = mid", "else", f"  let {edge}_hi = mid", "end"]
        previous = reads[index]
    return lines


def sampler_deck(corner, codes, t, v, plan, pad_levels, ramp, detector_common):
    """Bias cell, strobe cell and comparator on pieces of the data run's strobe inputs and pad."""
    slots, starts, crossings = plan["slots"], plan["starts"], plan["crossings"]
    lines = [f"hoaser comparator sampler at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += deck.supplies(bench=False)

    # strobe inputs
    # stage 1 can hold the strobe lane high from power-up until ser4 first loads, so the strobe
    # lane ramps with the supplies to its idle level and stays there until the slots; held at that
    # level from time zero it stopped ss_cold at 0.4 fs in the strobe cell's first latch
    ramp_end = measure.spice_number(deck.RAMP)
    for net in ("ck5_p", "ck5_n", "ck2g5_p", "ck2g5_n", "so_p", "so_n"):
        wave = v[f"v(xlane.{net})"]
        if net.startswith("so"):
            idle = float(np.interp(plan["window"], t, wave))
            pieces = [(np.array([0.0, ramp_end, plan["up"]]), np.array([0.0, idle, idle]))]
        else:
            pieces = [deck.recorded(t, wave, 0.0, plan["up"])]
        pieces += [deck.recorded(t, wave, plan["window"], 2 * BIT_PERIOD)] * len(slots)
        lines.append(deck.played(net, net, pieces))

    # pad: pieces of the recorded pad, the common mode for the trip search and the 1 mV decisions,
    # then held for the steps, and at the detector's common mode for comp0. The steps flip the step
    # sources an even number of times, so they end where they started and the last piece allows for them.
    low, high, common = pad_levels
    amplitude = (high - low) / 4
    pads = {"p": v["v(txp)"], "n": v["v(txn)"]}
    padded = [index for index, slot in enumerate(slots) if slot[0] == "pad"]
    stepped = [index for index, slot in enumerate(slots) if slot[0] == "step"]
    if len(stepped) % 2:
        raise ValueError("the sampler needs an even number of pad steps")
    begin, end = crossings[padded[0]] - BIT_PERIOD, crossings[padded[-1]] + BIT_PERIOD
    switch = crossings[stepped[0]] - BIT_PERIOD
    handover = comp0_handover(plan)
    for side, sign in (("p", 1), ("n", -1)):
        pieces = [deck.recorded(t, pads[side], 0.0, begin)]
        for index in padded:
            middle = plan["strobe"] + slots[index][1] * UI
            pieces.append(deck.recorded(t, pads[side], middle - BIT_PERIOD, 2 * BIT_PERIOD))
        pieces.append(deck.held(common, switch - end))
        pieces.append(deck.held(common + sign * (high + low) / 4, handover - switch))
        pieces.append(deck.held(detector_common + sign * amplitude, plan["stop"] - handover))
        lines.append(deck.played(f"pad{side}", f"pad_{side}", pieces))
    lines += ["vtripp trip_p pad_p pulse(0 0 1 20p 20p 1 2)", "vtripn trip_n pad_n pulse(0 0 1 20p 20p 1 2)",
              f"vstepp in_p trip_p pulse(0 {-amplitude:.6g} {switch:.7e} {ramp:.4g} {ramp:.4g} 1 2)",
              f"vstepn in_n trip_n pulse(0 {amplitude:.6g} {switch:.7e} {ramp:.4g} {ramp:.4g} 1 2)"]

    # codes as the lane sets comp1's, then comp0's with its threshold pins grounded
    trims = zip(deck.code_bits(codes.trim1, 6, True), deck.code_bits(codes.trim0, 6, True))
    thresholds = zip(deck.code_bits(codes.thr1, 7, True), [0] * 7)
    for name, pins in (("trim", trims), ("thr", thresholds)):
        for bit, levels in enumerate(pins):
            text = deck.pwl([0.0, handover], [level * corner.vdd_lv for level in levels], 50e-12)
            lines.append(f"v{name}{bit} {name}{bit} 0 pwl({text})")
    lines += ["xbias vgn vcas bias_ok vdd vdd_lv 0 bias",
              "xstrobe so_p so_n ck2g5_p ck2g5_n ck5_p ck5_n strobe_p strobe_n vgn vcas vdd 0 strobe",
              "xcomp in_p in_n strobe_p strobe_n " + " ".join(f"trim{bit}" for bit in range(6)) + " "
              + " ".join(f"thr{bit}" for bit in range(7)) + " out vgn vcas vdd vdd_lv 0 comp"]

    # each slot's input is set at the read before it, a quarter nanosecond ahead of its strobe
    wave = ["v(out)", "v(strobe_p)", "v(strobe_n)", "v(in_p)", "v(in_n)"]
    first = crossings[0] - 2 * READ_AHEAD
    if first <= plan["up"]:
        raise SystemExit("lane: the sampler's first slot starts before its power-up ends")
    lines += [f".options {options()} {deck.MINBREAK}", ".save " + " ".join(wave), ".control",
              f"let supply_lv = {corner.vdd_lv:.4g}",
              f"let trip_lo = {-TRIP_RANGE:.4g}", f"let trip_hi = {TRIP_RANGE:.4g}",
              f"let rise_lo = {-STEP_RANGE:.4g}", f"let rise_hi = {STEP_RANGE:.4g}",
              f"let fall_lo = {-STEP_RANGE:.4g}", f"let fall_hi = {STEP_RANGE:.4g}",
              f"let ramp = {ramp:.4g}", f"let level = {-amplitude:.6g}", f"let level_n = {amplitude:.6g}",
              "let trip_now = 0", "let trip_now_n = 0", "let mid = 0", "let half = 0", "let half_n = 0",
              "let t_step = 0", "let new = 0", "let new_n = 0", "let high = 0", "let last = 0",
              f"stop when time > {first:.7e}",
              f"tran 0.5p {plan['stop']:.7e} 0 {SAMPLER_STEP} uic"]
    lines += slot_control(slots, crossings, plan["reads"], first)
    lines += ["delete all", "resume", "wrdata sampler.txt " + " ".join(wave), ".endc", ".end"]
    return "\n".join(lines) + "\n", wave


def pad_levels(t, v, record):
    """Differential low and high of the pad's bit centres, and its common mode, over the compared window."""
    values = record["pad_values"]
    if values.min() >= 0 or values.max() <= 0:
        raise SystemExit("lane: the pad never crosses zero at its bit centres")
    start, stop = record["pad_window"]
    inside = (t >= start) & (t <= stop)
    common = float(np.mean((v["v(txp)"][inside] + v["v(txn)"][inside]) / 2))
    return float(np.median(values[values < 0])), float(np.median(values[values > 0])), common


def comp0_handover(plan):
    """Time at which the sampler's comparator takes comp0's codes and the detector's common mode, one
    strobe-lane bit before the strobe of the slot that switches."""
    switches = [index for index, slot in enumerate(plan["slots"]) if slot[0] == "switch"]
    if len(switches) != 1:
        raise ValueError(f"the sampler has {len(switches)} switch slots, not one")
    return float(plan["crossings"][switches[0]] - BIT_PERIOD)


def run_sampler(corner, codes, t, v, rises, record, bits, log):
    """The sampler deck: comp1's flip instant against its strobe, its decisions on pieces of the lane's
    own pad, the output delays of 1 mV decisions of each sign, and comp0's decisions at its trim code."""
    ready = measure.crossings(t, v["v(bias_ok)"], level=corner.vdd_lv / 2, direction=+1)[0]
    plan = sampler_plan(t, v, rises, record, bits, ready)
    levels = pad_levels(t, v, record)
    ramp = measure.edge_time(t, record["pad"], record["pad_window"], levels[1] - levels[0])
    log(f"pad_low_mv = {levels[0] * 1e3:.4g}")
    log(f"pad_high_mv = {levels[1] * 1e3:.4g}")
    log(f"pad_common_v = {levels[2]:.5g}")
    log(f"pad_edge_ps = {ramp * 1e12:.4g}")
    start, stop = record["pad_window"]
    inside = (t >= start) & (t <= stop)
    detector_common = float(np.mean((v["v(xlane.det_p)"][inside] + v["v(xlane.det_n)"][inside]) / 2))
    log(f"detector_common_v = {detector_common:.5g}")
    text, wave = sampler_deck(corner, codes, t, v, plan, levels, ramp, detector_common)
    before = cpu_seconds()
    spice.run(text, corner.folder, "sampler")
    log(f"sampler_cpu_s = {cpu_seconds() - before:.4g}")
    deck_t, deck_v = spice.read_wrdata(corner.folder / "sampler.txt", wave)
    if deck_t[-1] < plan["stop"] * (1 - 1e-6):
        raise SystemExit(f"lane: the sampler ended at {deck_t[-1] * 1e9:.3f} ns")
    return {**read_sampler(corner, plan, deck_t, deck_v, log), "strobe": plan["strobe"]}


def read_sampler(corner, plan, t, v, log):
    slots, predicted = plan["slots"], plan["crossings"]
    strobe = v["v(strobe_p)"] - v["v(strobe_n)"]
    found = measure.crossings(t, strobe, direction=+1)
    found = found[found > plan["up"]]
    if found.size != len(slots) - 1:
        raise SystemExit(f"lane: the sampler's strobe crossed {found.size} times in {len(slots) - 1} slots")
    if np.abs(found - predicted[:-1]).max() > BIT_PERIOD / 2:
        raise SystemExit("lane: a sampler strobe lies away from its slot")
    log(f"sampler_strobe_moved_ps = {np.abs(found - predicted[:-1]).max() * 1e12:.3g}")
    decisions = measure.levels_at(t, v["v(out)"], plan["reads"], corner.vdd_lv)
    kinds = np.array([slot[0] for slot in slots[:-1]])
    values = np.array([slot[1] for slot in slots[:-1]])
    pad = v["v(in_p)"] - v["v(in_n)"]
    inputs = np.interp(found, t, pad)

    # trip level, then 1 mV of each sign about it
    trip = kinds == "trip"
    try:
        level, width = measure.flip_instant(inputs[trip], 1 - decisions[trip])
    except ValueError as exc:
        raise SystemExit(f"lane: the sampler's trip search failed, {exc}") from None
    log(f"trip_mv = {level * 1e3:.4g}")
    log(f"trip_bracket_mv = {width * 1e3:.3g}")
    threshold = kinds == "threshold"
    overdrive = (inputs[threshold] - level) * values[threshold]
    log(f"overdrive_mv = {overdrive.min() * 1e3:.4g} to {overdrive.max() * 1e3:.4g}")
    if np.abs(overdrive - THRESHOLD_V).max() > 0.1 * THRESHOLD_V:
        raise SystemExit("lane: the sampler's 1 mV decisions were not set about its trip level")
    if np.any(decisions[threshold] != (values[threshold] > 0)):
        raise SystemExit(f"lane: the comparator decided {decisions[threshold]} on 1 mV of signs {values[threshold]}")
    delays = measure.output_delays(found[threshold], output_changes(t, v["v(out)"], corner.vdd_lv),
                                   2 * BIT_PERIOD)
    # the first decision keeps the level that the trip search left, the others must move it
    if np.isnan(delays[1:]).any():
        raise SystemExit("lane: a 1 mV decision of the sampler did not move its output")
    delays = delays[np.isfinite(delays)]
    log(f"threshold_delay_ns = {delays.min() * 1e9:.4g} to {delays.max() * 1e9:.4g}")

    # flip search
    offsets, took, directions = [], [], []
    edges = measure.crossings(t, pad)
    for index in np.nonzero(kinds == "step")[0]:
        near = edges[np.abs(edges - found[index]) < STEP_RANGE + BIT_PERIOD / 4]
        if near.size != 1:
            raise SystemExit(f"lane: {near.size} pad steps near the sampler's strobe at {found[index] * 1e9:.3f} ns")
        after = np.interp(near[0] + 20e-12, t, pad) > 0
        offsets.append(near[0] - found[index])
        took.append(int(decisions[index] == after))
        directions.append(1 if after else -1)
    offsets, took, directions = np.array(offsets), np.array(took), np.array(directions)
    flips = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        try:
            flips[name], width = measure.flip_instant(offsets[directions == direction], took[directions == direction])
        except ValueError as exc:
            raise SystemExit(f"lane: comp1's flip search with {name} steps failed, {exc}") from None
        log(f"aperture_{name}_ps = {flips[name] * 1e12:.4g}")
        log(f"aperture_{name}_bracket_ps = {width * 1e12:.3g}")

    # comp0 at its own codes
    judged = kinds == "comp0"
    overdrive = (inputs[judged]) * values[judged]
    if judged.sum() < 2 or np.abs(overdrive - COMP0_LEVEL).max() > 0.1 * COMP0_LEVEL:
        raise SystemExit("lane: the sampler's comp0 levels were not set")
    log(f"* comp0 decisions on {', '.join(f'{1e3 * level:+.1f}' for level in inputs[judged])} mV: "
        f"{''.join(str(bit) for bit in decisions[judged])}")
    return {"aperture": (flips["rise"] + flips["fall"]) / 2, "delays": delays,
            "pad_decisions": decisions[kinds == "pad"], "pad_shifts": values[kinds == "pad"],
            "comp0_decisions": decisions[judged], "comp0_signs": values[judged]}


def comparators(corner, bits, rises, t, v, record, sampler, log):
    """Capture margins, comp1's sampling instants and bits, and comp0 against the detector."""
    figures = {}
    strobes = record["strobes"]
    setup, hold, changes, decisions = data_run_capture(t, v, rises, strobes, corner.vdd_lv)
    log(f"capture_changes = {changes}")
    log(f"data_setup_ns = {setup * 1e9:.4g}")
    log(f"data_hold_ns = {hold * 1e9:.4g}")
    times, capture, previous = word_strobes(strobes["strobe1"], rises)
    judged = np.isfinite(capture)
    slow = threshold_margins(times[judged], capture[judged], previous[judged], sampler["delays"])
    log(f"threshold_setup_ns = {slow[0] * 1e9:.4g}")
    log(f"threshold_hold_ns = {slow[1] * 1e9:.4g}")
    figures["capture_setup_ns"] = min(setup, slow[0]) * 1e9
    figures["capture_hold_ns"] = min(hold, slow[1]) * 1e9

    # comp1's sampling instants against the pad
    aperture = sampler["aperture"]
    log(f"aperture_ps = {aperture * 1e12:.4g}")
    pad, start, stop = record["pad"], *record["pad_window"]
    inside = strobes["strobe1"][(strobes["strobe1"] >= start) & (strobes["strobe1"] <= stop)]
    near = (t >= start) & (t <= stop)
    positions, figures["sample_phase_ui"] = measure.sampling_phase(inside + aperture,
                                                                   measure.crossings(t[near], pad[near]), UI)
    print(f"* comp1 samples at {', '.join(f'{position:+.3f}' for position in positions)} UI from the bit centre")

    # comp1 at mid threshold against the bits that it samples, in the data run and the sampler
    read, taken = decisions[1]
    index = sampled_bits(read + aperture, record["pad_first"], record["pad_offset"])
    sent = (read >= start) & (index >= 0) & (index < bits.size)
    taken, expected = list(taken[sent]), list(bits[index[sent]])
    reference = sampled_bits([sampler["strobe"] + aperture], record["pad_first"], record["pad_offset"])[0]
    shifted = reference + sampler["pad_shifts"]
    if shifted.min() < 0 or shifted.max() >= bits.size:
        raise SystemExit("lane: a sampler decision falls outside the sent bits")
    taken += list(sampler["pad_decisions"])
    expected += list(bits[shifted])
    print(f"* comp1 decisions {''.join(map(str, taken))} against sent {''.join(map(str, expected))}")
    figures["comp1_errors"] = comp1_errors(np.array(taken), np.array(expected))
    figures["comp1_decisions"] = len(taken)

    # comp0 against the detector wherever it is past the overdrive that the sampler resolved, and
    # the sampler's decisions at comp0's own codes
    read, taken = decisions[0]
    detector = np.interp(read, t, v["v(xlane.det_p)"] - v["v(xlane.det_n)"])
    errors, judged = comp0_errors(taken, detector, sampler["comp0_decisions"], sampler["comp0_signs"])
    log(f"comp0_data_decisions = {judged - len(sampler['comp0_decisions'])}")
    figures["comp0_errors"] = errors
    figures["comp0_decisions"] = judged
    return figures


def comp0_errors(taken, detector, decided, signs):
    """Data-run decisions of comp0 against the detector's sign wherever it is 1 mV or more from zero, and
    the sampler's decisions against the sign of their input; the sampler's must hold both signs."""
    taken, detector = np.asarray(taken), np.asarray(detector, dtype=float)
    decided, signs = np.asarray(decided), np.asarray(signs)
    if taken.shape != detector.shape or decided.shape != signs.shape:
        raise ValueError("comp0 decisions and their inputs differ in number")
    if signs.size < 2 or signs.min() > 0 or signs.max() < 0:
        raise SystemExit("lane: the sampler decided comp0 on one sign only, so a stuck comparator would pass")
    clear = np.abs(detector) >= THRESHOLD_V
    errors = np.count_nonzero(taken[clear] != (detector[clear] > 0)) + np.count_nonzero(decided != (signs > 0))
    return int(errors), int(np.count_nonzero(clear) + decided.size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.lane")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--phase", type=int, help="stage-1 phase code in place of the probe")
    args = parser.parse_args(argv)
    corner = Corner.from_environment(args.cells)
    corner.folder.mkdir(parents=True, exist_ok=True)

    def log(line):
        print(line, flush=True)

    from hoaser import channel as channel_model
    channel = corner.folder / "channel.spice"
    channel_model.build(channel)
    tap = channel_model.post_cursor_code(channel_model.pulse_response(UI, pads=True))
    log(f"tap_code = {tap}")

    # the stage-1 phase cannot be trained, because the logic sees nothing of the c2e edges and phase_sel does
    # not switch glitch-free, so a probe of the CMOS path picks it and the host writes it
    before = cpu_seconds()
    phase_code = phase.phase_code(corner, log) if args.phase is None else args.phase
    log(f"phase_cpu_s = {cpu_seconds() - before:.4g}")
    log(f"phase_code = {phase_code}")

    before = cpu_seconds()
    params, codes = trained_codes(corner, tap, phase_code, log)
    log(f"model_cpu_s = {cpu_seconds() - before:.4g}")
    for name in ("duty", "trim0", "trim1"):
        log(f"{name}_code = {getattr(codes, name)}")

    bits, rises, t, v = run_lane(corner, codes, channel, log)
    figures, record = measure_lane(corner, bits, rises, t, v)
    sampler = run_sampler(corner, codes, t, v, rises, record, bits, log)
    figures.update(comparators(corner, bits, rises, t, v, record, sampler, log))
    figures.update(model_eye(params, codes, figures["eye_height_mv"], log))
    figures["active_area_um2"] = measure.active_area_um2(corner.cell_text(), top="lane")
    figures["lane_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as exc:
        sys.exit(f"lane: {exc}")
