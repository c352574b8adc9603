import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from hoaser import deck, netlist, spice
from hoaser import measure as waves
from hoaser.deck import UI, Codes, Corner

CK5_PERIOD = 2 * UI
CK1G25_PERIOD = 8 * UI
# the strobe lane is high for one ck1g25 period and low for the next, so one strobe a slot
SLOT = 2 * CK1G25_PERIOD

# clock deck: the delay is read over its last slot, which the monitor deck replays; the strobe
# lane starts before bias_ok so that its first strobe falls inside that slot at every corner
CLOCK_STOP = 4.8e-9
STROBE_LANE_START = 2.4e-9
# trap at a 6 ps largest step, as in the lane's data run, reads the ck5-to-pad delay within 0.15 ps
# of gear at 3 ps at tt, where gear at 6 ps read it 0.6 ps late
CLOCK_OPTIONS = f"{deck.DATA_OPTIONS} xtrtol=7"
CLOCK_STEP = "6p"

# threshold codes at the two ends of the dac, and the windows that their trip searches bisect
TOP_CODE, BOTTOM_CODE = 63, -64
TOP_WINDOW = (0.30, 0.50)
BOTTOM_WINDOW = (-0.50, -0.30)
TRIP_TRIALS = 6
# flip search: pad steps each way over +-96 ps about the strobe's crossing, a 3 ps bracket
STEP_TRIALS = 6
STEP_RANGE = 96e-12
# a decision is read on the comparator's slave this long after its strobe's crossing, once it holds
READ_DELAY = 300e-12
# every new level reaches the pad at least this long before the strobe that decides on it
SETTLE = 600e-12
# against 4 ps, a 6 ps largest step moved the ff_cold deck's aperture by 0.04 ps, its realised delay
# by 0.08 ps and its trips by under 0.01 mV, and at tt it took a fifth less CPU
MONITOR_STEP = "6p"
# the realised ck5-to-pad delay of the pad-like waveform must agree with the clock deck's
DELAY_TOLERANCE = 1e-12

# pad-like network: the driver's 50 ohm a side into the line, which a 100 ohm differential load with
# a decoupled centre stands for, as the far end terminates it; the pad carries half the source's swing
SOURCE_OHMS = 50.0
LINE_OHMS = 50.0
PAD_GAIN = LINE_OHMS / (LINE_OHMS + SOURCE_OHMS)
# pad network deck: source ramps that bracket the pad's own edge
RAMPS = (2e-12, 8e-12, 14e-12, 20e-12, 26e-12, 32e-12)

POWER = dict(vgn="vgn", vcas="vcas", vdd="vdd", vdd_lv="vdd_lv", gnd="0")
CLOCKS = ("ck5_p", "ck5_n", "ck2g5_p", "ck2g5_n", "ck1g25_p", "ck1g25_n")


class MonitorError(RuntimeError):
    pass


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def placer(corner):
    cells = corner.cell_text()
    defined = netlist.subcircuits(netlist.statements(cells))

    def place(name, cell, **nets):
        if cell not in defined:
            raise ValueError(f"no subcircuit {cell}")
        ports = defined[cell][0]
        return deck.instance(cells, name, cell, **{key: value for key, value in POWER.items() if key in ports},
                             **nets)
    return place


def strobe_path(place, pad, thresholds):
    """The ninth ser4 output through a kit buffer, its c2e, the stage-1 strobe latches on ck1g25,
    the strobe cell on ck2g5 and ck5, and comp1 on pad."""
    trims = {f"trim{bit}": f"trim1_{bit}" for bit in range(6)}
    codes = {f"thr{bit}": net for bit, net in enumerate(thresholds)}
    high = SLOT / 2 - 50e-12
    return [f"vq q_word 0 pulse(0 {{vdd_lv}} {STROBE_LANE_START:.6e} 50p 50p {high:.6e} {SLOT:.6e})",
            "xbufq q q_word vdd_bench 0 sg13g2_buf_2",
            place("xc2e8", "c2e", q="q", d_p="s_p", d_n="s_n"),
            place("xstrobe_master", "ecl_latch", d_p="s_p", d_n="s_n", ck_p="ck1g25_n", ck_n="ck1g25_p",
                  q_p="strobe_master_p", q_n="strobe_master_n"),
            place("xstrobe_slave", "ecl_latch", d_p="strobe_master_p", d_n="strobe_master_n", ck_p="ck1g25_p",
                  ck_n="ck1g25_n", q_p="so_p", q_n="so_n"),
            "xc_smp strobe_master_p 0 cparasitic c=3f", "xc_smn strobe_master_n 0 cparasitic c=3f",
            "xc_sop so_p 0 cparasitic c=40f", "xc_son so_n 0 cparasitic c=40f",
            place("xstrobe1", "strobe", s_p="so_p", s_n="so_n", ck2g5_p="ck2g5_p", ck2g5_n="ck2g5_n",
                  ck5_p="ck5_p", ck5_n="ck5_n", strobe_p="strobe1_p", strobe_n="strobe1_n"),
            place("xcomp1", "comp", in_p=pad[0], in_n=pad[1], strobe_p="strobe1_p", strobe_n="strobe1_n",
                  out="comp1", **trims, **codes)]


def clock_deck(corner, channel, codes):
    """tx_final on the lane's 5 GHz source, both dividers, the driver into the channel, and the
    monitor's strobe path with comp1 on the pad.

    a is held high and b low, so the pad carries 1010 and every pad crossing follows a ck5 crossing
    through the final mux, the predriver and the driver. The source is 50/50 at duty code 0, which
    stands for the lane's 45/55 clock once its duty loop has corrected it: code 0 leaves a 50/50
    clock as it is, and a corrected clock leaves under a picosecond of even minus odd.
    """
    place = placer(corner)
    wave = [f"v({net})" for net in CLOCKS + ("txp", "txn", "strobe1_p", "strobe1_n", "bias_ok")]
    lines = [f"hoaser monitor clocks and pad at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += deck.supplies()
    lines += deck.clock_source(corner, duty=0.5)
    lines += deck.code_sources(corner, codes)
    # stage-2 levels through its load resistance and output wires, ramping with the supplies
    held = {"a_p": "{vdd}", "a_n": "{vdd-0.23}", "b_p": "{vdd-0.23}", "b_n": "{vdd}"}
    for net, level in held.items():
        lines += [f"v{net} {net}_source 0 pwl(0 0 {deck.RAMP} {level})", f"r{net} {net}_source {net} 1k",
                  f"xw_{net} {net} 0 cparasitic c=15f"]
    duty = {f"duty{bit}": f"duty{bit}" for bit in range(7)}
    taps = {f"tap{bit}": f"tap{bit}" for bit in range(4)}
    lines += [place("xbias", "bias", bias_ok="bias_ok"),
              place("xfinal", "tx_final", ck5in_p="ck5in_p", ck5in_n="ck5in_n", a_p="a_p", a_n="a_n",
                    b_p="b_p", b_n="b_n", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", ck5_p="ck5_p", ck5_n="ck5_n", **duty),
              place("xdriver", "cml_driver", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", idle="idle", txp="txp", txn="txn", **taps),
              place("xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n"),
              place("xdiv5", "div2", ck_p="ck5_p", ck_n="ck5_n", q_p="ck2g5_p", q_n="ck2g5_n"),
              place("xdiv2g5", "div2", ck_p="ck2g5_p", ck_n="ck2g5_n", q_p="ck1g25_p", q_n="ck1g25_n")]
    lines += strobe_path(place, ("txp", "txn"), [f"thr1_{bit}" for bit in range(7)])
    lines.append(place("xstrobe0", "strobe", s_p="so_p", s_n="so_n", ck2g5_p="ck2g5_p", ck2g5_n="ck2g5_n",
                       ck5_p="ck5_p", ck5_n="ck5_n", strobe_p="strobe0_p", strobe_n="strobe0_n"))
    # route loads as in the lane, with the stage-2 clock route on ck2g5 and the stage-1 one on ck1g25;
    # the clock followers of the stage-1 and stage-2 latches are left out, because the strobe instant
    # follows ck5 alone once ck2g5 has retimed the strobe lane
    lines += ["xw_ck5_p ck5_p 0 cparasitic c=40f", "xw_ck5_n ck5_n 0 cparasitic c=40f",
              "xw_ck2g5_p ck2g5_p 0 cparasitic c=50f", "xw_ck2g5_n ck2g5_n 0 cparasitic c=50f",
              "xw_ck1g25_p ck1g25_p 0 cparasitic c=50f", "xw_ck1g25_n ck1g25_n 0 cparasitic c=50f"]
    lines += deck.channel_instance()
    lines += deck.quiet_aggressors()
    lines += deck.far_ends()
    lines += deck.initial_conditions(corner, "\n".join(lines))
    lines += deck.transient(wave, "clocks", CLOCK_OPTIONS, "1p", CLOCK_STOP, CLOCK_STEP)
    return "\n".join(lines) + "\n", wave


def pairing_delays(ck5_rises, ck5_falls, pad_rises, pad_falls):
    """Delay (s) from each ck5 crossing to the pad crossing that it selects, for rises and falls of ck5.

    With a high and b low the main mux passes a while ck5_p is low, so the pad rises after each ck5
    fall and falls after each ck5 rise; each delay is taken from the latest such ck5 crossing.
    """
    delays = {}
    for name, clock, pad in (("rise", ck5_rises, pad_falls), ("fall", ck5_falls, pad_rises)):
        clock, pad = np.sort(waves._times(f"ck5 {name}s", clock)), waves._times("pad crossings", pad)
        before = np.searchsorted(clock, pad) - 1
        if np.any(before < 0):
            raise MonitorError(f"a pad crossing comes before every ck5 {name}")
        found = pad - clock[before]
        if np.ptp(found) > 0.05 * CK5_PERIOD:
            raise MonitorError(f"the ck5 {name} to pad delay spreads over {np.ptp(found) * 1e12:.2f} ps")
        delays[name] = float(np.mean(found))
    return delays


def bit_levels(t, pad, window):
    """Differential pad level at the middle between its crossings, median of the highs and of the lows."""
    found = waves.crossings(t, pad)
    found = found[(found >= window[0]) & (found <= window[1])]
    if found.size < 3:
        raise MonitorError(f"the pad crossed zero {found.size} times in the delay window")
    values = np.interp((found[1:] + found[:-1]) / 2, t, pad)
    if values.min() >= 0 or values.max() <= 0:
        raise MonitorError("the pad never crosses zero at its bit centres")
    return float(np.median(values[values < 0])), float(np.median(values[values > 0]))


def read_clocks(corner, t, v):
    ready = waves.crossings(t, v["v(bias_ok)"], level=corner.vdd_lv / 2, direction=+1)
    if ready.size == 0:
        raise MonitorError("bias_ok never rose in the clock deck")
    window = (CLOCK_STOP - SLOT, CLOCK_STOP)
    if ready[0] > window[0]:
        raise MonitorError(f"bias_ok rose at {ready[0] * 1e9:.3f} ns, after the replayed slot begins")
    ck5 = v["v(ck5_p)"] - v["v(ck5_n)"]
    pad = v["v(txp)"] - v["v(txn)"]
    inside = (t >= window[0]) & (t <= window[1])

    def crossings(wave, direction):
        found = waves.crossings(t, wave, direction=direction)
        return found[(found >= window[0]) & (found <= window[1])]

    ck5_rises, ck5_falls = crossings(ck5, +1), crossings(ck5, -1)
    pad_rises, pad_falls = crossings(pad, +1), crossings(pad, -1)
    periods = np.diff(ck5_rises)
    if ck5_rises.size < 4 or np.abs(periods - CK5_PERIOD).max() > 0.01 * CK5_PERIOD:
        raise MonitorError("ck5 does not run at 5 GHz in the replayed slot")
    # the first pad crossings of the slot may follow a ck5 crossing before it
    settled = window[0] + CK5_PERIOD
    delays = pairing_delays(ck5_rises, ck5_falls, pad_rises[pad_rises > settled], pad_falls[pad_falls > settled])
    low, high = bit_levels(t, pad, window)
    strobes = crossings(v["v(strobe1_p)"] - v["v(strobe1_n)"], +1)
    if strobes.size != 1:
        raise MonitorError(f"{strobes.size} strobes in the replayed slot, not one")
    return {"ready": float(ready[0]), "window": window, "delays": delays, "low": low, "high": high,
            "common": float(np.mean((v["v(txp)"][inside] + v["v(txn)"][inside]) / 2)),
            "edge": waves.edge_time(t, pad, window, high - low), "strobe": float(strobes[0]),
            "ck5_rises": ck5_rises, "ck5_falls": ck5_falls}


def side_value(sign, differential):
    """Source voltage of one side, about the common mode, that puts differential on the pad."""
    return sign * differential / 2 / PAD_GAIN


def pad_network(name, source_p, source_n):
    """Pad-like node pair: 50 ohm sources, the driver's pad esd and metal, the line and the duty detector."""
    lines = [f"rline_{name}_{side} {name}_{side} {name}_centre {LINE_OHMS:g}" for side in "pn"]
    lines.append(f"cline_{name} {name}_centre 0 10p")
    for side, source in (("p", source_p), ("n", source_n)):
        node = f"{name}_{side}"
        lines += [f"r{node} {source} {node} {SOURCE_OHMS:g}",
                  f"xd_up_{node} vdd {node} 0 diodevdd_2kv", f"xd_down_{node} vdd {node} 0 diodevss_2kv",
                  f"xc_{node} {node} 0 cparasitic c=128f"]
    lines.append(f"x{name}_det {name}_p {name}_n {name}_det_p {name}_det_n 0 duty_det")
    return lines


def pad_deck(corner, levels):
    """One pad network for each source ramp, a 1010 on the pad's own levels from 2 ns."""
    common, low, high = levels["common"], levels["low"], levels["high"]
    wave = []
    lines = [f"hoaser monitor pad network at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", f"vdd vdd 0 pwl(0 0 {deck.RAMP} {{vdd}})"]
    for index, ramp in enumerate(RAMPS):
        for side, sign in (("p", 1), ("n", -1)):
            first, second = common + side_value(sign, low), common + side_value(sign, high)
            lines.append(f"vpad{index}{side} pad{index}{side}_source 0 pulse({first:.6g} {second:.6g} 2n "
                         f"{ramp:.4g} {ramp:.4g} {UI - ramp:.4g} {2 * UI:.4g})")
        lines += pad_network(f"pad{index}", f"pad{index}p_source", f"pad{index}n_source")
        wave += [f"v(pad{index}_p)", f"v(pad{index}_n)"]
    lines += [f".options {deck.MINBREAK}", ".save " + " ".join(wave),
              f".tran 0.2p 3.6n 0 1p", ".control", "run", "wrdata pads.txt " + " ".join(wave), ".endc", ".end"]
    return "\n".join(lines) + "\n", wave


def read_pads(t, v, levels):
    """Source ramp that gives the pad's own edge, and the lag from the source's midpoint to the pad crossing."""
    swing = levels["high"] - levels["low"]
    edges, lags = [], []
    for index, ramp in enumerate(RAMPS):
        pad = v[f"v(pad{index}_p)"] - v[f"v(pad{index}_n)"]
        window = (2.8e-9, 3.6e-9 - UI / 2)
        found = waves.crossings(t, pad)
        found = found[(found >= window[0]) & (found <= window[1])]
        sources = 2e-9 + ramp / 2 + UI * np.round((found - 2e-9 - ramp / 2) / UI)
        lags.append(float(np.mean(found - sources)))
        edges.append(waves.edge_time(t, pad, window, swing))
    edges, lags = np.array(edges), np.array(lags)
    if np.any(np.diff(edges) <= 0):
        raise MonitorError("the pad edge does not grow with the source ramp")
    if not edges[0] <= levels["edge"] <= edges[-1]:
        raise MonitorError(f"the pad's {levels['edge'] * 1e12:.1f} ps edge lies outside the "
                           f"{edges[0] * 1e12:.1f} to {edges[-1] * 1e12:.1f} ps that the source ramps give")
    ramp = float(np.interp(levels["edge"], edges, RAMPS))
    return ramp, float(np.interp(ramp, RAMPS, lags))


def slot_plan():
    plan = [("pattern", 1), ("pattern", 0)]
    plan += [("top", TOP_CODE)] * TRIP_TRIALS + [("bottom", BOTTOM_CODE)] * TRIP_TRIALS
    plan += [("step", +1 if trial % 2 == 0 else -1) for trial in range(2 * STEP_TRIALS)]
    return plan


def monitor_times(clocks, count):
    """Times in the monitor deck: where it starts the slots, its strobe crossings and reads, and the
    ck5 crossings of each direction, the power-up replayed as recorded and then the last slot of the
    clock deck once a slot."""
    start, _ = clocks["window"]
    up = start - SLOT * np.floor((start - clocks["ready"]) / SLOT)
    offsets = SLOT * np.arange(count)
    strobes = up + offsets + clocks["strobe"] - start
    crossings = {}
    for name in ("rise", "fall"):
        recorded = clocks[f"ck5_{name}s"] - start
        crossings[name] = np.sort(np.concatenate([up + offset + recorded for offset in offsets]))
    return {"up": up, "strobes": strobes, "reads": strobes + READ_DELAY, "ck5": crossings}


def grid(times, delays):
    """Pad-like crossings that the ck5 crossings select, each with the direction of its ck5 crossing."""
    points = np.concatenate([times["ck5"]["rise"] + delays["rise"], times["ck5"]["fall"] + delays["fall"]])
    kinds = np.concatenate([np.ones(times["ck5"]["rise"].size), -np.ones(times["ck5"]["fall"].size)])
    order = np.argsort(points)
    return points[order], kinds[order]


def change_time(points, after, before):
    """First pad-like crossing after a read, which must leave the level time to settle."""
    later = points[points > after + 50e-12]
    if later.size == 0 or later[0] > before - SETTLE:
        raise MonitorError(f"no pad crossing between {after * 1e9:.3f} ns and {(before - SETTLE) * 1e9:.3f} ns")
    return float(later[0])


def pattern_points(points, kinds, span, amplitude, ramp, lag, phases):
    """Source points of the 1010 pattern: zero outside span, and inside it high after the crossings that
    a ck5 fall selects; phases lists (from time, 1 or 0) for the pattern and its inverse in turn."""
    inside = (points >= span[0]) & (points <= span[1])
    chosen, directions = points[inside], kinds[inside]
    if chosen.size < 2:
        raise MonitorError("the pattern span holds fewer than two pad crossings")
    values = []
    for when, direction in zip(chosen, directions):
        phase = [value for start, value in phases if when >= start][-1]
        rising = direction < 0
        values.append(amplitude if rising == bool(phase) else -amplitude)
    values[-1] = 0.0
    times, levels = [0.0], [0.0]
    previous = 0.0
    for when, value in zip(chosen - lag, values):
        times += [when - ramp / 2, when + ramp / 2]
        levels += [previous, value]
        previous = value
    # a behavioural pwl carries its last segment's slope on past its last point
    times.append(times[-1] + SLOT)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def slot_code(kind, value):
    return value if kind in ("top", "bottom") else 0


def threshold_sources(corner, code):
    bits = deck.code_bits(code, 7, True)
    return [f"vthr{bit} thr{bit}_source 0 {level * corner.vdd_lv:.4g}" for bit, level in enumerate(bits)]


def threshold_alters(corner, code):
    bits = deck.code_bits(code, 7, True)
    return [f"alter vthr{bit} dc = {level * corner.vdd_lv:.4g}" for bit, level in enumerate(bits)]


def monitor_deck(corner, t, v, clocks, ramp, lag):
    """Bias cell, strobe lane, strobe cell and comp1 on the clock deck's replayed clocks, comp1 on a
    pad-like waveform from 50 ohm sources whose crossings follow ck5 by the clock deck's delay."""
    plan = slot_plan()
    times = monitor_times(clocks, len(plan))
    points, kinds = grid(times, clocks["delays"])
    strobes, reads = times["strobes"], times["reads"]
    start = clocks["window"][0]

    place = placer(corner)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [f"hoaser monitor comparator at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", f".include {pdk / deck.STDCELLS}"]
    lines += deck.supplies()

    # clocks as the clock deck recorded them
    stop = reads[-1] + 20e-12
    pieces = int(np.ceil((stop - times["up"]) / SLOT))
    for net in CLOCKS:
        recorded = [deck.recorded(t, v[f"v({net})"], 0.0, times["up"])]
        recorded += [deck.recorded(t, v[f"v({net})"], start, SLOT)] * pieces
        lines.append(deck.played(net, net, recorded))

    # comp1's codes through the logic's output resistance and route
    lines += [f"vtrim1_{bit} trim1_{bit} 0 0" for bit in range(6)]
    lines += threshold_sources(corner, 0)
    lines += [f"rthr{bit} thr{bit}_source thr{bit} 2k" for bit in range(7)]
    lines += [f"xcthr{bit} thr{bit} 0 cparasitic c=10f" for bit in range(7)]

    # pad-like sources: common mode, search level, step and the 1010 pattern in series
    amplitude = (clocks["high"] - clocks["low"]) / 2
    pattern_span = (strobes[0] - SETTLE, change_time(points, reads[1], strobes[2]) + 1e-12)
    times["pattern"] = pattern_span
    phases = [(0.0, 1), (change_time(points, reads[0], strobes[1]), 0)]
    pattern_t, pattern_v = pattern_points(points, kinds, pattern_span, amplitude, ramp, lag, phases)
    for side, sign in (("p", 1), ("n", -1)):
        values = ", ".join(f"{when:.7e}, {side_value(sign, value):.6g}"
                           for when, value in zip(pattern_t, pattern_v))
        lines += [f"vcm{side} cm_{side} 0 pwl(0 0 {deck.RAMP} {clocks['common']:.6g})",
                  f"vlevel{side} level_{side} cm_{side} pulse(0 0 1 {ramp:.4g} {ramp:.4g} 1 2)",
                  f"vstep{side} step_{side} level_{side} pulse(0 0 1 {ramp:.4g} {ramp:.4g} 1 2)",
                  f"bpattern{side} source_{side} step_{side} v=pwl(time, {values})"]
    lines += pad_network("pad", "source_p", "source_n")

    # strobe0's two input bases on so are left out, because so only has to settle before the strobe
    # cell's ck2g5 master closes, and the strobe instant follows the replayed ck5
    lines += [place("xbias", "bias", bias_ok="bias_ok")]
    lines += strobe_path(place, ("pad_p", "pad_n"), [f"thr{bit}" for bit in range(7)])

    # searches, each slot's input set at the read before it
    wave = ["v(pad_p)", "v(pad_n)", "v(strobe1_p)", "v(strobe1_n)", "v(xcomp1.so_p)", "v(xcomp1.so_n)",
            "v(ck5_p)", "v(ck5_n)"]
    lines += [f".options {deck.DATA_OPTIONS} {deck.MINBREAK}", ".save " + " ".join(wave), ".control",
              f"let supply_lv = {corner.vdd_lv:.4g}",
              f"let top_lo = {TOP_WINDOW[0]:.4g}", f"let top_hi = {TOP_WINDOW[1]:.4g}",
              f"let bottom_lo = {BOTTOM_WINDOW[0]:.4g}", f"let bottom_hi = {BOTTOM_WINDOW[1]:.4g}",
              f"let rise_lo = {-STEP_RANGE:.4g}", f"let rise_hi = {STEP_RANGE:.4g}",
              f"let fall_lo = {-STEP_RANGE:.4g}", f"let fall_hi = {STEP_RANGE:.4g}",
              f"let ramp = {ramp:.4g}", "let level = 0", "let level_n = 0", "let step = 0", "let step_n = 0",
              "let mid = 0", "let reached = 0", "let new = 0", "let new_n = 0", "let when = 0", "let high = 0",
              "let last = 0",
              f"stop when time > {reads[0]:.7e}",
              f"tran 0.5p {stop:.7e} 0 {MONITOR_STEP} uic"]
    lines += slot_control(corner, plan, points, strobes, reads, amplitude, ramp, lag)
    lines += ["delete all", "resume", "wrdata monitor.txt " + " ".join(wave), ".endc", ".end"]
    return "\n".join(lines) + "\n", wave, plan, times, (points, kinds)


def slot_control(corner, plan, points, strobes, reads, amplitude, ramp, lag):
    """Control lines that read each slot's decision at its stop and set the next slot's input."""
    lines = []
    for index, (kind, value) in enumerate(plan):
        lines.append(f"* slot {index}, {kind}")
        if index > 0:
            lines += ["delete all", f"stop when time > {reads[index]:.7e}", "resume"]
        lines += ["let last = length(time) - 1", "let high = v(xcomp1.so_p)[last] gt v(xcomp1.so_n)[last]"]
        # the detector's first pole pulls the pad back toward its old mean for about a nanosecond
        # after a level change, so the search brackets the level that the pad reached, not the source's
        if kind in ("top", "bottom"):
            lines += ["let reached = v(pad_p)[last] - v(pad_n)[last]",
                      "if high", f"  let {kind}_hi = reached", "else", f"  let {kind}_lo = reached", "end"]
        if kind == "step":
            edge = "rise" if value > 0 else "fall"
            lines += ["if high eq (new gt 0)", f"  let {edge}_lo = mid", "else", f"  let {edge}_hi = mid",
                      "end"]
        if index + 1 == len(plan):
            break

        following, code = plan[index + 1]
        if slot_code(following, code) != slot_code(kind, value):
            lines += threshold_alters(corner, slot_code(following, code))
        when = change_time(points, reads[index], strobes[index + 1]) - lag - ramp / 2
        if following in ("top", "bottom"):
            lines += [f"let mid = ({following}_lo + {following}_hi)/2",
                      f"let new = mid*{side_value(1, 1):.6g}", f"let new_n = mid*{side_value(-1, 1):.6g}",
                      f"alter @vlevelp[pulse] = [ $&level $&new {when:.7e} $&ramp $&ramp 1 2 ]",
                      f"alter @vleveln[pulse] = [ $&level_n $&new_n {when:.7e} $&ramp $&ramp 1 2 ]",
                      "let level = new", "let level_n = new_n"]
        if following == "step":
            if kind != "step":
                lines += [f"let new = {side_value(1, -amplitude):.6g}",
                          f"let new_n = {side_value(-1, -amplitude):.6g}",
                          f"alter @vlevelp[pulse] = [ $&level $&new {when:.7e} $&ramp $&ramp 1 2 ]",
                          f"alter @vleveln[pulse] = [ $&level_n $&new_n {when:.7e} $&ramp $&ramp 1 2 ]",
                          "let level = new", "let level_n = new_n"]
            edge = "rise" if code > 0 else "fall"
            target = 2 * amplitude if code > 0 else 0.0
            lines += [f"let mid = ({edge}_lo + {edge}_hi)/2",
                      f"let when = {strobes[index + 1] - lag:.7e} + mid - ramp/2",
                      f"let new = {side_value(1, target):.6g}", f"let new_n = {side_value(-1, target):.6g}",
                      "alter @vstepp[pulse] = [ $&step $&new $&when $&ramp $&ramp 1 2 ]",
                      "alter @vstepn[pulse] = [ $&step_n $&new_n $&when $&ramp $&ramp 1 2 ]",
                      "let step = new", "let step_n = new_n",
                      f"let new = {1 if code > 0 else -1}"]
    return lines


def trip_level(inputs, decisions):
    """Pad differential (V) at which the decisions turn from 0 to 1, midpoint of the tightest bracket."""
    try:
        return waves.flip_instant(inputs, 1 - np.asarray(decisions))
    except ValueError as exc:
        raise MonitorError(f"trip search failed, {exc}") from None


def threshold_figures(top, bottom):
    """Threshold per code (mV) from the trips at both end codes, and the smaller of the two ends (mV)."""
    if not top > 0 > bottom:
        raise MonitorError(f"the trips at codes {TOP_CODE} and {BOTTOM_CODE} are {top * 1e3:.1f} and "
                           f"{bottom * 1e3:.1f} mV, not of opposite signs")
    return (top - bottom) / (TOP_CODE - BOTTOM_CODE) * 1e3, min(top, -bottom) * 1e3


def step_offsets(strobes, directions, decisions, edges):
    """Each pad step's crossing against its strobe, and whether the decision took the step's new level."""
    offsets, took = [], []
    for strobe, direction, decision in zip(strobes, directions, decisions):
        near = edges[np.abs(edges - strobe) < STEP_RANGE + UI / 2]
        if near.size != 1:
            raise MonitorError(f"{near.size} pad steps near the strobe at {strobe * 1e9:.3f} ns")
        offsets.append(near[0] - strobe)
        took.append(int(decision == (direction > 0)))
    return np.array(offsets), np.array(took)


def realised_delays(ck5_rises, ck5_falls, pad_edges, points, kinds):
    """Mean delay (s) from the ck5 crossings of each direction to the pad-like crossings that they select."""
    pad_edges = waves._times("pad-like crossings", pad_edges)
    delays = {}
    for name, clock, direction in (("rise", ck5_rises, 1), ("fall", ck5_falls, -1)):
        clock = np.sort(waves._times(f"ck5 {name}s", clock))
        mine = points[kinds == direction]
        chosen = np.array([edge for edge in pad_edges if np.min(np.abs(mine - edge)) < UI / 4])
        if chosen.size == 0:
            raise MonitorError(f"no pad-like crossing follows a ck5 {name}")
        before = np.searchsorted(clock, chosen) - 1
        if np.any(before < 0):
            raise MonitorError(f"a pad-like crossing comes before every ck5 {name}")
        delays[name] = float(np.mean(chosen - clock[before]))
    return delays


def read_monitor(corner, t, v, plan, times, grid_points):
    """Figures of the monitor deck from its own record: strobe crossings, decisions, the levels and
    steps that the pad actually carried, and the pad crossings against the replayed ck5."""
    strobe = v["v(strobe1_p)"] - v["v(strobe1_n)"]
    found = waves.crossings(t, strobe, direction=+1)
    found = found[found > times["up"]]
    predicted = times["strobes"]
    if found.size != predicted.size:
        raise MonitorError(f"the monitor's strobe crossed {found.size} times in {predicted.size} slots")
    moved = np.abs(found - predicted).max()
    if moved > 5e-12:
        raise MonitorError(f"a monitor strobe lies {moved * 1e12:.1f} ps from the clock deck's")
    slave = v["v(xcomp1.so_p)"] - v["v(xcomp1.so_n)"]
    reads = found + READ_DELAY
    if reads[-1] > t[-1]:
        raise MonitorError("the last decision lies past the end of the record")
    held = np.interp(reads, t, slave)
    if np.abs(held).min() < 0.05:
        raise MonitorError(f"the comparator's slave holds only {np.abs(held).min() * 1e3:.1f} mV at a read")
    decisions = (held > 0).astype(int)
    pad = v["v(pad_p)"] - v["v(pad_n)"]
    kinds = np.array([kind for kind, _ in plan])
    values = np.array([value for _, value in plan])
    edges = waves.crossings(t, pad)
    figures = {}

    # flip instant against the strobe's crossing
    stepped = kinds == "step"
    offsets, took = step_offsets(found[stepped], values[stepped], decisions[stepped], edges)
    apertures = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        chosen = values[stepped] == direction
        try:
            apertures[name], width = waves.flip_instant(offsets[chosen], took[chosen])
        except ValueError as exc:
            raise MonitorError(f"the flip search with {name} steps failed, {exc}") from None
        figures[f"aperture_{name}_ps"] = apertures[name] * 1e12
        figures[f"aperture_{name}_bracket_ps"] = width * 1e12
    aperture = (apertures["rise"] + apertures["fall"]) / 2
    figures["aperture_ps"] = aperture * 1e12
    instants = found + aperture

    # threshold at both ends of the dac, on the pad at the sampling instants
    inputs = np.interp(instants, t, pad)
    trips = {}
    for name in ("top", "bottom"):
        chosen = kinds == name
        trips[name], width = trip_level(inputs[chosen], decisions[chosen])
        figures[f"thr_{name}_mv"] = trips[name] * 1e3
        figures[f"thr_{name}_bracket_mv"] = width * 1e3
    figures["thr_step_mv"], figures["thr_range_mv"] = threshold_figures(trips["top"], trips["bottom"])

    # sampling instant against the pattern's own crossings, leaving out its first and last, which
    # start from and end on the common mode
    pattern = np.nonzero(kinds == "pattern")[0]
    points = grid_points[0]
    inside = points[(points >= times["pattern"][0]) & (points <= times["pattern"][1])]
    pad_edges = edges[(edges > inside[0] + UI / 2) & (edges < inside[-1] - UI / 2)]
    positions, figures["sample_phase_ui"] = waves.sampling_phase(instants[pattern], pad_edges, UI)
    expected = inputs[pattern] > 0
    if expected.min() == expected.max():
        raise MonitorError("both pattern decisions sampled the same level")
    figures["pattern_errors"] = int(np.count_nonzero(decisions[pattern] != expected))

    # realised ck5-to-pad delay of the pad-like waveform
    ck5 = v["v(ck5_p)"] - v["v(ck5_n)"]
    rises, falls = (waves.crossings(t, ck5, direction=direction) for direction in (+1, -1))
    realised = realised_delays(rises, falls, pad_edges, *grid_points)
    return figures, realised, positions


def run(corner, folder, log):
    """Clock deck, pad network and monitor deck in folder; returns the figures."""
    from hoaser import channel as channel_model
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner(corner.name, corner.vdd, corner.vdd_lv, corner.temp, corner.header, corner.netlist, folder)
    channel = folder / "channel.spice"
    channel_model.build(channel)
    codes = Codes(tap=channel_model.post_cursor_code(channel_model.pulse_response(UI, pads=True)))
    log(f"tap_code = {codes.tap}")

    text, wave = clock_deck(corner, channel, codes)
    before = cpu_seconds()
    spice.run(text, folder, "clocks")
    log(f"clocks_cpu_s = {cpu_seconds() - before:.4g}")
    t, v = spice.read_wrdata(folder / "clocks.txt", wave)
    if t[-1] < CLOCK_STOP * (1 - 1e-6):
        raise MonitorError(f"the clock deck ended at {t[-1] * 1e9:.3f} ns")
    clocks = read_clocks(corner, t, v)
    log(f"ck5_rise_pad_delay_ps = {clocks['delays']['rise'] * 1e12:.4g}")
    log(f"ck5_fall_pad_delay_ps = {clocks['delays']['fall'] * 1e12:.4g}")
    log(f"pad_low_mv = {clocks['low'] * 1e3:.4g}")
    log(f"pad_high_mv = {clocks['high'] * 1e3:.4g}")
    log(f"pad_common_v = {clocks['common']:.5g}")
    log(f"pad_edge_ps = {clocks['edge'] * 1e12:.4g}")

    text, pad_wave = pad_deck(corner, clocks)
    before = cpu_seconds()
    spice.run(text, folder, "pads")
    log(f"pads_cpu_s = {cpu_seconds() - before:.4g}")
    ramp, lag = read_pads(*spice.read_wrdata(folder / "pads.txt", pad_wave), clocks)
    log(f"source_ramp_ps = {ramp * 1e12:.4g}")
    log(f"source_lag_ps = {lag * 1e12:.4g}")

    text, wave, plan, times, grid_points = monitor_deck(corner, t, v, clocks, ramp, lag)
    before = cpu_seconds()
    spice.run(text, folder, "monitor")
    log(f"comparator_cpu_s = {cpu_seconds() - before:.4g}")
    t, v = spice.read_wrdata(folder / "monitor.txt", wave)
    figures, realised, positions = read_monitor(corner, t, v, plan, times, grid_points)
    for name in ("rise", "fall"):
        log(f"monitor_ck5_{name}_pad_delay_ps = {realised[name] * 1e12:.4g}")
        if abs(realised[name] - clocks["delays"][name]) > DELAY_TOLERANCE:
            raise MonitorError(f"the pad-like waveform follows ck5 {name}s by {realised[name] * 1e12:.2f} ps "
                               f"against the clock deck's {clocks['delays'][name] * 1e12:.2f} ps")
    log(f"* comp1 samples at {', '.join(f'{position:+.3f}' for position in positions)} UI from the bit centre")
    figures["ck5_pad_delay_ps"] = (clocks["delays"]["rise"] + clocks["delays"]["fall"]) / 2 * 1e12
    return figures


def measure(corner, folder, log=None):
    """thr_step_mv, thr_range_mv, sample_phase_ui and ck5_pad_delay_ps of one corner, run in folder."""
    figures = run(corner, folder, log or (lambda line: None))
    names = ("thr_step_mv", "thr_range_mv", "sample_phase_ui", "ck5_pad_delay_ps")
    return {name: figures[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.monitor")
    parser.parse_args(argv)
    corner = Corner.from_environment()

    def log(line):
        print(line, flush=True)

    figures = run(corner, corner.folder, log)
    figures["monitor_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MonitorError, ValueError) as exc:
        sys.exit(f"monitor: {exc}")
