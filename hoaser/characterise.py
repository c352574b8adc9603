import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from hoaser import deck, measure, netlist, spice
from hoaser.deck import UI, Corner
from model.params import DUTY_BITS, TRIM_BITS, Params

GROUPS = ("driver", "duty", "detector", "comparators")
TAP_TOP = 15

# stage-2 output levels into the two ecl_mux cells that drive a and b, as on the final bench
MUX_SWING = 0.28
DATA_EDGE = 20e-12

# trap at a 6 ps largest step moves even minus odd at the pad by at most 0.16 ps a period
# against gear at 3 ps, for 70% of the CPU
FINAL_OPTIONS = "klu method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5"
FINAL_STEP = "6p"

# held latch states of tx_final and the first divider for the operating point
LATCH_SWING = 0.23
A_LATCHES = ("a_master", "a_slave", "a_late")
B_LATCHES = ("b_master", "b_slave", "b_retimed", "b_late")
CELLS = ("xbias", "xfinal", "xdriver", "xdiv5", "xmux_a", "xmux_b")

# driver runs hold a level from the operating point, and the first falls and rises again
DRIVER_HELD = 0.6e-9
DRIVER_LOW = 0.4e-9
LEVEL_SPAN = 0.2e-9
LEVEL_DRIFT = 1e-3

# duty runs: whole periods from the first rise after DUTY_FROM, because even minus odd moved by
# up to 3 ps from the first period after the operating point to the second (tt)
DUTY_FROM = 0.3e-9
DUTY_STOP = 1.0e-9


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def placer(corner):
    """Instance lines with the power ports filled in."""
    cells = corner.cell_text()
    defined = netlist.subcircuits(netlist.statements(cells))
    power = dict(vgn="vgn", vcas="vcas", vdd="vdd", vdd_lv="vdd_lv", gnd="0")

    def place(name, cell, **nets):
        ports = defined[cell][0]
        return deck.instance(cells, name, cell, **{key: value for key, value in power.items() if key in ports},
                             **nets)
    return place


def channel_netlist(folder):
    from hoaser import channel as channel_model
    path = Path(folder) / "channel.spice"
    channel_model.build(path)
    return path


def data_sources(steps):
    """a and b from two ecl_mux cells on ck2g5, both mux inputs on one source a side.

    steps lists (time, a, b) from time 0, and the operating point holds the first.
    """
    if not steps or steps[0][0] != 0:
        raise ValueError("the data steps must start at time 0")
    times = [when for when, _, _ in steps]
    lines = ["vdata data_top 0 {vdd}"]
    for index, name in ((1, "a"), (2, "b")):
        levels = [step[index] for step in steps]
        true = deck.pwl(times, [0.0 if bit else -MUX_SWING for bit in levels], DATA_EDGE)
        false = deck.pwl(times, [-MUX_SWING if bit else 0.0 for bit in levels], DATA_EDGE)
        lines += [f"v{name}_p {name}_source_p data_top pwl({true})",
                  f"v{name}_n {name}_source_n data_top pwl({false})",
                  f"r{name}_p {name}_source_p {name}_in_p 50",
                  f"r{name}_n {name}_source_n {name}_in_n 50"]
    return lines


def held_codes(corner, duty, tap):
    lines = [f"vduty{bit} duty{bit} 0 {level * corner.vdd_lv:.4g}"
             for bit, level in enumerate(deck.code_bits(duty, DUTY_BITS, True))]
    lines += [f"vtap{bit} tap{bit} 0 {level * corner.vdd_lv:.4g}"
              for bit, level in enumerate(deck.code_bits(tap, 4, False))]
    return lines + ["vidle idle 0 0"]


def held_states(corner, a, b, balanced):
    """Latch states for the operating point that agree with the held data.

    The operating point stalls on the bistable latches when it is left to find them. balanced
    holds dmain and dtap at their midpoint, so an alternating pattern starts the driver pairs near
    their switching temperature and the channel near its mean.
    """
    low = corner.vdd - LATCH_SWING
    values = {}
    for latches, bit in ((A_LATCHES, a), (B_LATCHES, b)):
        for latch in latches:
            values[f"xfinal.{latch}_p"] = corner.vdd if bit else low
            values[f"xfinal.{latch}_n"] = low if bit else corner.vdd
    values["xdiv5.m_p"] = corner.vdd
    values["xdiv5.m_n"] = low
    if balanced:
        for net in ("dmain_p", "dmain_n", "dtap_p", "dtap_n"):
            values[net] = corner.vdd - LATCH_SWING / 2
    # the bias levels start the tt operating point of the final bench, which failed without them
    return [".ic " + " ".join(f"v({node})={value:.4g}" for node, value in values.items()),
            ".nodeset v(vgn)=0.7 v(vcas)=1.27 v(xfinal.vdac)=0.5"]


def final_stage(corner, place, clock_duty):
    """Bias cell, the lane's clock source, tx_final with its ck5 loads, a and b from stage-2 muxes, the driver and its channel."""
    lines = ["vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}"]
    lines += deck.clock_source(corner, duty=clock_duty, ramp=False)
    duty = {f"duty{bit}": f"duty{bit}" for bit in range(DUTY_BITS)}
    taps = {f"tap{bit}": f"tap{bit}" for bit in range(4)}
    lines += [place("xbias", "bias", bias_ok="bias_ok"),
              place("xmux_a", "ecl_mux", a_p="a_in_p", a_n="a_in_n", b_p="a_in_p", b_n="a_in_n",
                    s_p="ck2g5_p", s_n="ck2g5_n", y_p="a_p", y_n="a_n"),
              place("xmux_b", "ecl_mux", a_p="b_in_p", a_n="b_in_n", b_p="b_in_p", b_n="b_in_n",
                    s_p="ck2g5_p", s_n="ck2g5_n", y_p="b_p", y_n="b_n"),
              place("xfinal", "tx_final", ck5in_p="ck5in_p", ck5in_n="ck5in_n", a_p="a_p", a_n="a_n",
                    b_p="b_p", b_n="b_n", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", ck5_p="ck5_p", ck5_n="ck5_n", **duty),
              place("xdiv5", "div2", ck_p="ck5_p", ck_n="ck5_n", q_p="ck2g5_p", q_n="ck2g5_n"),
              place("xdriver", "cml_driver", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", idle="idle", txp="txp", txn="txn", **taps)]

    # stage-2 wires, the lane's clock routes and the clock followers that open each strobe cell
    lines += [f"xw_{net} {net} 0 cparasitic c=15f" for net in ("a_p", "a_n", "b_p", "b_n")]
    lines += ["xw_ck5_p ck5_p 0 cparasitic c=40f", "xw_ck5_n ck5_n 0 cparasitic c=40f",
              "xw_ck2g5_p ck2g5_p 0 cparasitic c=30f", "xw_ck2g5_n ck2g5_n 0 cparasitic c=30f"]
    for strobe in ("strobe0", "strobe1"):
        for side in ("p", "n"):
            lines += [f"xq_{strobe}_{side} vdd ck5_{side} {strobe}_{side} 0 npn13G2 Nx=1",
                      f"xr_{strobe}_{side} {strobe}_{side} 0 0 rppd w=0.5u l=28u",
                      f"xc_{strobe}_{side} {strobe}_{side} 0 cparasitic c=15f"]
    return lines + deck.channel_instance() + deck.quiet_aggressors() + deck.far_ends()


def final_lines(corner, channel, title, clock_duty, data, duty, tap, balanced):
    lines = [f"hoaser characterisation {title} at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += final_stage(corner, placer(corner), clock_duty)
    lines += data_sources(data)
    lines += held_codes(corner, duty, tap)
    return lines + held_states(corner, data[0][1], data[0][2], balanced)


def read_raw(path):
    """Node voltages of an ascii ngspice raw file that holds one operating point."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no operating point written")
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        names = text.index("Variables:") + 1
        values = text.index("Values:") + 1
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"{path}: not an ascii raw file") from None
    variables = [line.split() for line in text[names:names + count]]
    numbers = " ".join(text[values:]).split()[1:]
    if len(numbers) != count or any(len(words) != 3 for words in variables):
        raise spice.SimulationError(f"{path}: {len(numbers)} values for {count} variables")
    voltages = {}
    for (_, name, kind), value in zip(variables, numbers):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = float(value)
    return voltages


def op_text(lines, title, options):
    return "\n".join(lines + [".options " + options, ".control", "op", "set filetype=ascii",
                               f"write {title}.raw", ".endc", ".end"]) + "\n"


def operating_point(corner, folder, title, lines, cells=CELLS):
    """Nodesets from the deck's operating point for the runs that start near it, and the CPU seconds.

    Found from the held latch states alone the point takes gmin stepping, several seconds a corner,
    and at tt, ss_cold and ff_cold a run that starts from these nodesets mostly converges in a
    few iterations.
    """
    before = cpu_seconds()
    try:
        spice.run(op_text(lines, title, FINAL_OPTIONS), folder, title)
    except spice.SimulationError:
        # with a and b both high and the clock of the other sign the point fails under KLU at
        # ss_cold and ff_cold after gmin and source stepping, and SPARSE finds it by source stepping
        spice.run(op_text(lines, title, FINAL_OPTIONS.replace("klu ", "")), folder, title)
    voltages = read_raw(Path(folder) / f"{title}.raw")

    # KLU refuses a nodeset on a node without a diagonal entry, such as one that only resistors,
    # inductors or voltage sources reach, so nets on a transistor or a capacitor get one, and so do
    # the transistors' own inner nodes, without which the runs at ff_cold fell back on gmin stepping
    reached, devices = set(), set()
    tops = [line for line in lines if line.split()[0] in cells or line.startswith(("xq_", "xc_"))]
    for item in netlist.instances(corner.cell_text(), "\n".join(tops), passives=True):
        if item.cell not in ("rppd", "rsil", "rhigh"):
            reached.update(item.pins.values())
        if item.cell in netlist.KIT_DEVICES:
            devices.add(item.name)
    nodes = {name: value for name, value in voltages.items()
             if name != "0" and (name in reached or name.rsplit(".", 1)[0] in devices)}
    if len(nodes) < 100:
        raise spice.SimulationError(f"{title}: {len(nodes)} node voltages in the operating point")
    return nodes, cpu_seconds() - before


def nodeset_lines(nodes):
    items = list(nodes.items())
    return [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in items[index:index + 8])
            for index in range(0, len(items), 8)]


def duty_nodes(nodes, code, reference=0, vdd_lv=1.2):
    """Nodesets of an operating point at one duty code moved to another.

    Each bit that differs swaps the gate voltages of its two unit groups and inverts its code
    inverter, which is what a code changes in tx_final at DC apart from the first stage's
    currents, so that each code's run starts near its own point.
    """
    moved = dict(nodes)
    old = deck.code_bits(reference, DUTY_BITS, True)
    new = deck.code_bits(code, DUTY_BITS, True)
    for bit in range(DUTY_BITS):
        if old[bit] == new[bit]:
            continue
        plus, minus, inverse = (f"xfinal.gate_duty{bit}_p", f"xfinal.gate_duty{bit}_n", f"xfinal.duty{bit}_off")
        if plus not in nodes or minus not in nodes or inverse not in nodes:
            raise ValueError(f"the operating point lacks the gates of duty bit {bit}")
        moved[plus], moved[minus] = nodes[minus], nodes[plus]
        moved[inverse] = vdd_lv - nodes[inverse]
    return moved


def simulate(folder, title, text, wave, stop, log=None):
    folder = Path(folder)
    before = cpu_seconds()
    output = spice.run(text, folder, title)
    used = cpu_seconds() - before
    t, v = spice.read_wrdata(folder / f"{title}.txt", wave)
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{title} ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    if log is not None:
        log.append(output)
    return t, v, used


class Start:
    """How the runs of a group solve their operating point.

    They start from nodesets of the group's own operating point until one of them falls back on
    gmin stepping, and after that go straight to gmin stepping without them: at ss_hot Newton
    fails from the point's own voltages, and gmin stepping then took 22 CPU s a run from the
    nodesets against 8 s from nothing.
    """

    def __init__(self, nodes):
        self.nodes = nodes
        self.fresh = False

    def lines(self, nodes=None):
        return [".options noopiter"] if self.fresh else nodeset_lines(self.nodes if nodes is None else nodes)

    def note(self, output):
        if "gmin stepping" in output.lower():
            self.fresh = True


def final_run(corner, channel, folder, title, clock_duty, data, duty, tap, stop, balanced, start, nodes=None):
    """Pad waveform of one run from the operating point, with a and b as data steps (time, a, b)."""
    wave = ["v(txp)", "v(txn)"]
    lines = final_lines(corner, channel, title, clock_duty, data, duty, tap, balanced) + start.lines(nodes)
    lines += [f".options {FINAL_OPTIONS} {deck.MINBREAK}", ".save " + " ".join(wave), ".control",
              f"tran 1p {stop:.4e} 0 {FINAL_STEP}", f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]
    output = []
    t, v, used = simulate(folder, title, "\n".join(lines) + "\n", wave, stop, output)
    start.note(output[0])
    return t, v["v(txp)"] - v["v(txn)"], used


# measurements

def held_level(t, v, end, span=LEVEL_SPAN, drift=LEVEL_DRIFT):
    """Mean of v over the span before end, which must have settled to within drift of the span before it."""
    level, moved = measure.settled_mean(t, v, span, end=end)
    if abs(moved) > drift:
        raise ValueError(f"the level before {end * 1e9:.3f} ns moved {moved * 1e3:.3g} mV in {span * 1e9:.2g} ns")
    return level


def edge_time(t, v, low, high, after, direction):
    """20-80% time (s) of the first edge of the given direction after a time, between the levels low and high."""
    if not high > low:
        raise ValueError(f"levels {low} and {high} do not bound an edge")
    first, second = low + 0.2 * (high - low), low + 0.8 * (high - low)
    if direction < 0:
        first, second = second, first
    starts = measure.crossings(t, v, level=first, direction=direction)
    starts = starts[starts > after]
    if starts.size == 0:
        raise ValueError(f"no {'rising' if direction > 0 else 'falling'} edge after {after * 1e9:.3f} ns")
    ends = measure.crossings(t, v, level=second, direction=direction)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise ValueError(f"the edge from {starts[0] * 1e9:.3f} ns never reaches 80%")
    return float(ends[0] - starts[0])


def period_even_odd(t, v, start, stop):
    """Even minus odd (s) of each whole period of an alternating pattern between start and stop.

    A period runs from a rising zero crossing, the start of a high (even) bit, to the next one.
    """
    rises = measure.crossings(t, v, direction=+1)
    falls = measure.crossings(t, v, direction=-1)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"fewer than two rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    values = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1 or not 1.5 * UI < second - first < 2.5 * UI:
            raise ValueError(f"the period from {first * 1e9:.4f} ns is not one high and one low bit")
        values.append(2 * inside[0] - first - second)
    return np.array(values)


# block groups

def driver(corner, folder, params=None):
    """Pad swing with the tap off, its 20-80% edge, the post-cursor step against the main tail and
    the pad's static offset, into the channel and the far-end termination.

    Fills params (a new set for the corner if None) and returns it with the CPU seconds used.
    """
    params = Params(corner=corner.name) if params is None else params
    clock_duty = params.clock_duty
    channel = channel_netlist(folder)
    used = 0.0
    levels, edges = {}, {}
    for bit in (1, 0):
        nodes, cpu = operating_point(corner, folder, f"driver_op{bit}",
                                     final_lines(corner, channel, "op", clock_duty, [(0.0, bit, bit)], 0, 0, False))
        start = Start(nodes)
        used += cpu
        for tap in (0, TAP_TOP):
            data, stop = [(0.0, bit, bit)], DRIVER_HELD
            if bit and not tap:
                data += [(DRIVER_HELD, 0, 0), (DRIVER_HELD + DRIVER_LOW, 1, 1)]
                stop = DRIVER_HELD + 2 * DRIVER_LOW
            t, pad, cpu = final_run(corner, channel, folder, f"driver_{bit}_tap{tap}", clock_duty, data, 0, tap,
                                    stop, False, start)
            used += cpu
            levels[bit, tap] = held_level(t, pad, DRIVER_HELD)
            if len(data) > 1:
                edges = (t, pad)

    t, pad = edges
    fall = edge_time(t, pad, levels[0, 0], levels[1, 0], DRIVER_HELD, -1)
    rise = edge_time(t, pad, levels[0, 0], levels[1, 0], DRIVER_HELD + DRIVER_LOW, +1)
    for name, value in driver_figures(levels, rise, fall).items():
        setattr(params, name, value)
    params.extra.update(pad_rise_ps=1e12 * rise, pad_fall_ps=1e12 * fall,
                        swing_top_mvppd=1e3 * (levels[1, TAP_TOP] - levels[0, TAP_TOP]), driver_cpu_s=used)
    return params, used


def driver_figures(levels, rise, fall, top=TAP_TOP):
    """Driver fields from the held pad levels (V) by (bit, tap code) and the 20-80% edges (s)."""
    high, low = levels[1, 0], levels[0, 0]
    swing = high - low
    top_swing = levels[1, top] - levels[0, top]
    if not swing > top_swing > 0:
        raise ValueError(f"pad swing {swing * 1e3:.4g} mVppd at tap 0 and {top_swing * 1e3:.4g} at tap {top}")
    if not (rise > 0 and fall > 0):
        raise ValueError("an edge without duration")
    return {"swing_mvppd": 1e3 * swing, "rise_ps": 1e12 * (rise + fall) / 2,
            "tap_step_ratio": (1 - top_swing / swing) / top, "pad_offset_mv": 1e3 * (high + low) / 2}


def duty_codes():
    """Code 0, then each bit of the two's complement code set alone."""
    return [0] + [1 << bit for bit in range(DUTY_BITS - 1)] + [-(1 << (DUTY_BITS - 1))]


def duty_bits(found):
    """Change of even minus odd (ps) for each bit alone, from even minus odd by code.

    A rising code lowers even minus odd, so bit 5 alone must lower it and the sign bit alone
    raise it; the other sign means that the pad's high bits are not the even ones.
    """
    missing = [code for code in duty_codes() if code not in found]
    if missing:
        raise ValueError(f"no even minus odd at duty codes {missing}")
    bits = [found[code] - found[0] for code in duty_codes()[1:]]
    if not bits[-1] > 0 > bits[-2]:
        raise ValueError(f"duty bits 5 and 6 move even minus odd by {bits[-2]:+.3g} and {bits[-1]:+.3g} ps, "
                         "against the code's sign")
    return bits


def duty(corner, folder, clock_duty=0.55, params=None):
    """Even minus odd at the pad at code 0 with the given clock duty, and its change for each duty
    bit set alone, on the 1010 pattern (a high, b low).

    Fills params (a new set for the corner if None) and returns it with the CPU seconds used.
    """
    params = Params(corner=corner.name, clock_duty=clock_duty) if params is None else params
    if params.clock_duty != clock_duty:
        raise ValueError(f"parameters for a clock duty of {params.clock_duty}, run at {clock_duty}")
    channel = channel_netlist(folder)
    data = [(0.0, 1, 0)]
    nodes, used = operating_point(corner, folder, "duty_op",
                                  final_lines(corner, channel, "op", clock_duty, data, 0, 0, True))
    found, spread = {}, 0.0
    start = Start(nodes)
    for code in duty_codes():
        t, pad, cpu = final_run(corner, channel, folder, f"duty_code{code:+d}", clock_duty, data, code, 0,
                                DUTY_STOP, True, start, duty_nodes(nodes, code, vdd_lv=corner.vdd_lv))
        used += cpu
        values = period_even_odd(t, pad, DUTY_FROM, DUTY_STOP)
        found[code] = float(values.mean()) * 1e12
        spread = max(spread, float(np.ptp(values)) * 1e12)

    params.duty_raw_ps = found[0]
    params.duty_bit_ps = duty_bits(found)
    params.extra.update(duty_spread_ps=spread, duty_cpu_s=used)
    return params, used



# detector: pad patterns as trapezoids through 50 ohm at the driver's nominal levels (12 mA into
# 25 ohm a side), a 50/50 pattern from the operating point and a 45/55 one after DETECTOR_STEP
PAD_SWING = 0.6
PAD_DROP = 0.3
PAD_EDGE = 20e-12
DETECTOR_STEP = 2e-9
DETECTOR_STOP = 12.2e-9
RIPPLE_SPAN = 1e-9
# the tail is read at three times DETECTOR_TAIL apart, from DETECTOR_READ after the step, when
# only the slower pole is left
DETECTOR_READ = 4e-9
DETECTOR_TAIL = 3e-9
DETECTOR_OPTIONS = "method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6"
DETECTOR_LARGEST = "10p"


def pattern_points(segments, swing, edge):
    """Differential alternating pattern (time, value) from zero at time 0, high bits first.

    segments lists (start, high bit width, low bit width). The first high bit starts on its
    crossing and holds half the area of a whole one, so the running mean of the pattern is
    centred on zero from the start.
    """
    points = [(0.0, 0.0), (edge / 2, swing / 2)]
    now, high = segments[0][1] / 2 + edge / 4, True
    stop = segments[-1][0]
    for index, (start, high_width, low_width) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else None
        while end is None or now < end:
            level = swing / 2 if high else -swing / 2
            points += [(now - edge / 2, level), (now + edge / 2, -level)]
            now += low_width if high else high_width
            high = not high
            if end is None and now > stop:
                break
    return points


def detector(corner, folder, params=None):
    """Detector gain in mV per ps of even minus odd at the pad, its ripple at 5 GHz and its time
    constant, on the bias cell with comp0 as load.

    The time constant is the first moment of the step response (the sum of the pole time
    constants), and the settled level comes from the tail's slower pole, so the run need not
    wait for it. Fills params (a new set for the corner if None) and returns it with the CPU seconds.
    """
    params = Params(corner=corner.name) if params is None else params
    segments = [(0.0, UI, UI), (DETECTOR_STEP, 0.9 * UI, 1.1 * UI), (DETECTOR_STOP + UI, 0.9 * UI, 1.1 * UI)]
    points = pattern_points(segments, PAD_SWING, PAD_EDGE)
    common = corner.vdd - PAD_DROP
    place = placer(corner)
    lines = [f"hoaser characterisation detector at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", "vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}",
             place("xbias", "bias", bias_ok="bias_ok")]
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{when:.5e} {common + sign * value / 2:.6g}" for when, value in points)
        lines += [f"vpad_{side} pad_src_{side} 0 pwl({text})", f"rpad_{side} pad_src_{side} tx{side} 50"]
    trims = {f"trim{bit}": "0" for bit in range(TRIM_BITS)}
    thresholds = {f"thr{bit}": "0" for bit in range(7)}
    # comp0 with its strobe held, master open, as the detector's load
    lines += [place("xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n"),
              "vstrobe_high strobe_high 0 {vdd}", "vstrobe_low strobe_low 0 {vdd-0.3}",
              place("xcomp0", "comp", in_p="det_p", in_n="det_n", strobe_p="strobe_low", strobe_n="strobe_high",
                    out="comp0", **trims, **thresholds)]
    wave = ["v(det_p)", "v(det_n)", "v(txp)", "v(txn)"]
    lines += [f".options {DETECTOR_OPTIONS} {deck.MINBREAK}", ".save " + " ".join(wave), ".control",
              f"tran 1p {DETECTOR_STOP:.4e} 0 {DETECTOR_LARGEST}", "wrdata detector.txt " + " ".join(wave),
              ".endc", ".end"]
    t, v, used = simulate(folder, "detector", "\n".join(lines) + "\n", wave, DETECTOR_STOP)
    figures = detector_figures(t, v["v(det_p)"] - v["v(det_n)"], v["v(txp)"] - v["v(txn)"])
    for name in ("det_mv_per_ps", "det_ripple_mv", "det_tau_ns"):
        setattr(params, name, figures.pop(name))
    params.extra.update(figures, detector_swing_mvppd=1e3 * PAD_SWING, detector_cpu_s=used)
    return params, used


def period_means(t, v, times, period=2 * UI):
    """Mean of v over the period that ends at each time."""
    return np.array([measure.settled_mean(t, v, period, end=when)[0] for when in times])


def settled_exponential(values, spacing):
    """Final value and time constant of a single exponential from three readings spacing apart.

    Readings that do not approach a level geometrically fail, because the fit would extrapolate
    beyond what the record shows.
    """
    first, second, third = (float(x) for x in values)
    if not (first - second) * (second - third) > 0:
        raise ValueError(f"readings {first:.6g}, {second:.6g}, {third:.6g} do not approach a level")
    ratio = (second - third) / (first - second)
    if not 0 < ratio < 1:
        raise ValueError(f"readings {first:.6g}, {second:.6g}, {third:.6g} do not settle geometrically")
    final = third - (second - third) * ratio / (1 - ratio)
    return final, -spacing / np.log(ratio)


def detector_figures(t, det, pad):
    """Gain, ripple, time constant and the zero of the detector from one run of the pattern above."""
    # 50/50 ripple about the mean of the period around each point, and the zero
    if np.count_nonzero((t >= DETECTOR_STEP - RIPPLE_SPAN) & (t <= DETECTOR_STEP)) < 20:
        raise ValueError("too few points in the ripple span")
    grid = np.linspace(DETECTOR_STEP - RIPPLE_SPAN, DETECTOR_STEP, 2001)
    samples = np.interp(grid, t, det)
    width = int(round(2 * UI / (grid[1] - grid[0])))
    means = np.convolve(samples, np.ones(width) / width, mode="valid")
    ripple = float(np.ptp(samples[width // 2:width // 2 + means.size] - means))
    zero = float(period_means(t, det, [DETECTOR_STEP])[0])

    # settled 45/55 level from the tail, and the first moment of the step
    reads = DETECTOR_STEP + DETECTOR_READ + DETECTOR_TAIL * np.arange(3)
    if reads[-1] > t[-1]:
        raise ValueError("the record ends before the detector's tail is read")
    final, tail = settled_exponential(period_means(t, det, reads), DETECTOR_TAIL)
    after = t >= DETECTOR_STEP
    remaining = 1 - (det[after] - zero) / (final - zero)
    moment = float(np.sum(np.diff(t[after]) * (remaining[1:] + remaining[:-1]) / 2))
    # the part of the tail after the record, from its own exponential
    moment += float(remaining[-1]) * tail

    # the pad's own even minus odd and mean in each pattern
    before = period_even_odd(t, pad, DETECTOR_STEP - RIPPLE_SPAN, DETECTOR_STEP).mean()
    later = period_even_odd(t, pad, reads[0], t[-1]).mean()
    pad_means = period_means(t, pad, [DETECTOR_STEP, reads[-1]])
    if abs(later - before) < 0.05 * UI:
        raise ValueError("the pad's even minus odd hardly moves between the two patterns")
    figures = {"det_mv_per_ps": 1e3 * (final - zero) / ((later - before) * 1e12),
               "det_ripple_mv": 1e3 * ripple, "det_tau_ns": 1e9 * moment,
               "det_zero_mv": 1e3 * zero, "det_tail_tau_ns": 1e9 * tail,
               "det_transfer": (final - zero) / (pad_means[1] - pad_means[0])}
    return {name: float(value) for name, value in figures.items()}


# comparators: strobes from ck5, ck2g5 and the strobe lane as trapezoids through 50 ohm, as on
# the comparator bench, and the pad at its common mode through 50 ohm with its capacitance
STROBE_EDGE = 30e-12
STROBE_PERIOD = 8 * UI
# a search of SEARCH_STEPS decisions over +-SEARCH_RANGE brackets the trip within 0.1 mV
SEARCH_RANGE = 3.2e-3
SEARCH_STEPS = 6
FIRST_STROBE_BY = 1.55e-9
# Newton's direct start fails on the comparator decks, with nodesets of their own operating point
# too, so noopiter goes straight to gmin stepping, which takes half the CPU. Gear at 6 ps and
# reltol 1e-3 put both trips within one bracket of the comparator bench's 4 ps and 1e-4.
COMP_OPTIONS = "method=gear rshunt=1e12 reltol=1e-3 noopiter"
COMP_STEP = "6p"
STEP_OPTIONS = "reltol=1e-5 abstol=1e-13 vntol=1e-7 noopiter"
# the trim steps are read at DC, SWEEP_POINTS a code over +-SWEEP_RANGE at the pad
SWEEP_RANGE = 130e-3
SWEEP_POINTS = 26


def comparator_inputs(corner, place):
    """Bias, the pad at its common mode and the detector on it, and both strobe cells on their clocks."""
    high, low = "{vdd}", "{vdd-0.3}"
    edge = f"{STROBE_EDGE:.3g}"
    clocks = {"c5": (200e-12, 2 * UI), "c2": (230e-12, 4 * UI), "s": (730e-12, STROBE_PERIOD)}
    lines = ["vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}", place("xbias", "bias", bias_ok="bias_ok")]
    for name, (delay, period) in clocks.items():
        width = f"{period / 2 - STROBE_EDGE:.4g}"
        lines += [f"v{name}p {name}p 0 pulse({low} {high} {delay:.4g} {edge} {edge} {width} {period:.4g})",
                  f"v{name}n {name}n 0 pulse({high} {low} {delay:.4g} {edge} {edge} {width} {period:.4g})"]
    nets = {"c5": "ck5", "c2": "ck2g5", "s": "s"}
    for name, net in nets.items():
        lines += [f"r{name}p {name}p {net}_p 50", f"r{name}n {name}n {net}_n 50"]
    for index in (0, 1):
        lines.append(place(f"xstrobe{index}", "strobe", s_p="s_p", s_n="s_n", ck2g5_p="ck2g5_p", ck2g5_n="ck2g5_n",
                           ck5_p="ck5_p", ck5_n="ck5_n", strobe_p=f"strobe{index}_p", strobe_n=f"strobe{index}_n"))
    common = corner.vdd - PAD_DROP
    for side in ("p", "n"):
        lines += [f"vpad_{side} pad_src_{side} 0 {common:.5g}", f"rpad_{side} pad_src_{side} tx{side} 50",
                  f"xcpad_{side} tx{side} 0 cparasitic c=200f"]
    lines.append(place("xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n"))
    return lines


def search_control(stop):
    """Control lines of a bisection of both comparators' trips at once, one decision a strobe.

    Each decision is read from the slave 190 ps or more after its strobe rise, at a time 80 ps
    into a ck5 period, and the inputs for the next one change there; the comparator bench reads
    its decisions in the same way. The run starts from its operating point, so the first strobe
    after 1 ns already decides, where the comparator bench waits for the third.
    """
    lines = [".control", "save v(strobe0_p) v(strobe0_n) " + " ".join(
                 f"v(xcomp{index}.so_p) v(xcomp{index}.so_n)" for index in (0, 1))]
    for index in (0, 1):
        lines += [f"let lo{index} = {-SEARCH_RANGE:.4g}", f"let hi{index} = {SEARCH_RANGE:.4g}",
                  f"let mid{index} = 0"]
    lines += ["let level = 0", "let last = 0", "let slave = 0",
              f"stop when time > {FIRST_STROBE_BY * 1e9:.4g}n", f"tran 2p {stop:.4e} 0 {COMP_STEP}",
              "let count = length(time)", "let strobe = v(strobe0_p) - v(strobe0_n)",
              "let above = strobe gt 0", "let up = above[1,count-1] gt above[0,count-2]",
              "let later = time[1,count-1]", "let found = up*(later gt 1n)",
              "let t_first = vecmin(later*found + 1*(1 - found))",
              f"if t_first gt {FIRST_STROBE_BY * 1e9:.4g}n",
              f"  echo \"error: no strobe between 1 and {FIRST_STROBE_BY * 1e9:.4g} ns\"", "end",
              "let base = t_first + 190p", "let base = 80p + 100p*(floor((base - 80p)/100p) + 1)",
              f"let t_read = base + 800p*(floor(({FIRST_STROBE_BY * 1e9:.4g}n - base)/800p) + 1)",
              f"repeat {SEARCH_STEPS}", "  delete all", "  stop when time > $&t_read", "  resume",
              "  let last = length(time) - 1"]
    for index in (0, 1):
        lines += [f"  let slave = v(xcomp{index}.so_p)[last] - v(xcomp{index}.so_n)[last]",
                  "  if slave gt 0", f"    let hi{index} = mid{index}", "  else", f"    let lo{index} = mid{index}",
                  "  end", f"  let mid{index} = (lo{index} + hi{index})/2", f"  let level = mid{index}/2",
                  f"  alter vstep{index}_p dc = level", f"  let level = -mid{index}/2",
                  f"  alter vstep{index}_n dc = level"]
    lines += ["  let t_read = t_read + 800p", "end"]
    lines += [f"echo \"bracket {index} $&lo{index} $&hi{index}\"" for index in (0, 1)]
    return lines + [".endc", ".end"]


def brackets(text, count=2, span=SEARCH_RANGE):
    """Trip (V) and bracket width of each search from its printed bracket lines; a search that ends
    on an end of its range has left it."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "bracket":
            try:
                found[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise ValueError(f"unreadable search result: {line!r}") from None
    if sorted(found) != list(range(count)):
        raise ValueError(f"search results for comparators {sorted(found)}, not 0 to {count - 1}")
    trips = []
    for index in range(count):
        low, high = found[index]
        if not -span <= low < high <= span:
            raise ValueError(f"comparator {index}: bracket {low:.4g} to {high:.4g} V is not an interval in the range")
        if low == -span or high == span:
            raise ValueError(f"comparator {index}: the trip lies beyond +-{span * 1e3:.3g} mV")
        trips.append(((low + high) / 2, high - low))
    return trips


def balance_point(sweep, difference):
    """Input (V) where the preamp's output difference crosses zero on a DC sweep, from a cubic
    through the four points around the one crossing that the sweep must hold."""
    sweep, difference = measure._trace(sweep, difference)
    found = measure.crossings(sweep, difference)
    if found.size != 1:
        raise ValueError(f"the preamp balances {found.size} times over the sweep")
    index = int(np.searchsorted(sweep, found[0]))
    if index < 2 or index > sweep.size - 2:
        raise ValueError(f"the preamp balances at {found[0] * 1e3:.4g} mV, at an end of the sweep")
    near = slice(index - 2, index + 2)
    scale = sweep[index] - sweep[index - 1]
    roots = np.roots(np.polyfit((sweep[near] - found[0]) / scale, difference[near], 3))
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and abs(root.real) < 1]
    if len(real) != 1:
        raise ValueError(f"no single balance point near {found[0] * 1e3:.4g} mV")
    return float(found[0] + real[0] * scale)


def trim_codes():
    """Code 0, then each bit of the two's complement trim code set alone."""
    return [0] + [1 << bit for bit in range(TRIM_BITS - 1)] + [-(1 << (TRIM_BITS - 1))]


def step_sources(corner, codes):
    """The pad and the trim pins on one sweep source whose whole part counts the codes.

    Across each code the pad differential sweeps +-SWEEP_RANGE, up and down in turn so that it
    never jumps, and the trim pins hold that code's bits; one operating point then starts every
    code, where a sweep for each code took gmin stepping each time (75 CPU s at ss_cold). The
    sources stand for the pad and the logic's code outputs, as the held sources do elsewhere.
    """
    case = "floor(v(sweep))"
    fraction = f"(v(sweep) - {case})"
    direction = f"(1 - 2*({case} - 2*floor(v(sweep)/2)))"
    common = corner.vdd - PAD_DROP
    lines = ["vsweep sweep 0 dc 0", "rsweep sweep 0 1meg",
             f"bpad_p pad_src_p 0 v={common:.5g} + {SWEEP_RANGE / 2:.4g}*(2*{fraction} - 1)*{direction}",
             f"bpad_n pad_src_n 0 v={common:.5g} - {SWEEP_RANGE / 2:.4g}*(2*{fraction} - 1)*{direction}",
             "rpad_p pad_src_p txp 50", "rpad_n pad_src_n txn 50",
             "xcpad_p txp 0 cparasitic c=200f", "xcpad_n txn 0 cparasitic c=200f"]
    for bit in range(TRIM_BITS):
        high = [index for index, code in enumerate(codes) if deck.code_bits(code, TRIM_BITS, True)[bit]]
        if high:
            test = " || ".join(f"abs({case} - {index}) < 0.5" for index in high)
            lines.append(f"btrim{bit} trim{bit} 0 v=({test}) ? {corner.vdd_lv:.4g} : 0")
        else:
            lines.append(f"vtrim{bit} trim{bit} 0 0")
    return lines


def step_balances(sweep, inputs, difference, codes):
    """Balance point (V) of the preamp for each code, from the sweep's points of that code."""
    sweep = np.asarray(sweep, dtype=float)
    trips = {}
    for index, code in enumerate(codes):
        part = np.floor(sweep) == index
        if np.count_nonzero(part) < SWEEP_POINTS:
            raise ValueError(f"the sweep holds {np.count_nonzero(part)} points of trim code {code}")
        order = np.argsort(inputs[part])
        trips[code] = balance_point(inputs[part][order], difference[part][order])
    return trips


def comparators(corner, folder, params=None):
    """Input offsets of comp0 (on the detector) and comp1 (on the pad) at trim 0 without mismatch,
    from strobed decisions, and the input change of each trim bit, from the preamp's balance
    point at DC, on which the latch decides.

    The threshold step is left to the monitor bench. Fills params (a new set for the corner if
    None) and returns it with the CPU seconds used.
    """
    params = Params(corner=corner.name) if params is None else params
    folder = Path(folder)
    place = placer(corner)
    zeros = {f"trim{bit}": "0" for bit in range(TRIM_BITS)} | {f"thr{bit}": "0" for bit in range(7)}
    lines = [f"hoaser characterisation comparators at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}"] + comparator_inputs(corner, place)
    for index, (plus, minus) in enumerate((("det_p", "det_n"), ("txp", "txn"))):
        lines += [f"vstep{index}_p c{index}_p {plus} dc 0", f"vstep{index}_n c{index}_n {minus} dc 0",
                  place(f"xcomp{index}", "comp", in_p=f"c{index}_p", in_n=f"c{index}_n",
                        strobe_p=f"strobe{index}_p", strobe_n=f"strobe{index}_n", out=f"comp{index}", **zeros),
                  f"xw_comp{index} comp{index} 0 cparasitic c=20f"]
    stop = FIRST_STROBE_BY + (SEARCH_STEPS + 2) * STROBE_PERIOD
    lines += [f".options {COMP_OPTIONS} {deck.MINBREAK}"] + search_control(stop)
    before = cpu_seconds()
    text = spice.run("\n".join(lines) + "\n", folder, "comparators")
    (offset0, width0), (offset1, width1) = brackets(text)

    # one dc sweep of one comparator on the pad with its strobe held, master open
    lines = [f"hoaser characterisation comparator steps at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", "vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}",
             place("xbias", "bias", bias_ok="bias_ok"), "vstrobe_high strobe_high 0 {vdd}",
             "vstrobe_low strobe_low 0 {vdd-0.3}"]
    lines += step_sources(corner, trim_codes())
    pins = {f"trim{bit}": f"trim{bit}" for bit in range(TRIM_BITS)} | {f"thr{bit}": "0" for bit in range(7)}
    lines.append(place("xcomp", "comp", in_p="txp", in_n="txn", strobe_p="strobe_low", strobe_n="strobe_high",
                       out="out", **pins))
    wave = ["v(xcomp.c1)", "v(xcomp.c2)", "v(txp)", "v(txn)"]
    first, last = 0.5 / SWEEP_POINTS, len(trim_codes()) - 0.5 / SWEEP_POINTS
    lines += [f".options {STEP_OPTIONS}", ".control", f"dc vsweep {first:.6g} {last:.6g} {1 / SWEEP_POINTS:.6g}",
              "wrdata steps.txt " + " ".join(wave), ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "steps")
    sweep, v = spice.read_wrdata(folder / "steps.txt", wave)
    trips = step_balances(sweep, v["v(txp)"] - v["v(txn)"], v["v(xcomp.c1)"] - v["v(xcomp.c2)"], trim_codes())
    used = cpu_seconds() - before

    params.comp0_offset_mv = 1e3 * offset0
    params.comp1_offset_mv = 1e3 * offset1
    params.trim_bit_mv = [1e3 * (trips[code] - trips[0]) for code in trim_codes()[1:]]
    params.extra.update(comp_balance_mv=1e3 * trips[0], comp_bracket_mv=1e3 * max(width0, width1),
                        comparators_cpu_s=used)
    return params, used

RUNNERS = {"driver": lambda corner, folder, params: driver(corner, folder, params),
           "duty": lambda corner, folder, params: duty(corner, folder, params.clock_duty, params),
           "detector": lambda corner, folder, params: detector(corner, folder, params),
           "comparators": lambda corner, folder, params: comparators(corner, folder, params)}


def params(corner, folder, blocks, clock_duty=0.55):
    """Params of the named block groups at the corner, each group's CPU seconds in extra."""
    unknown = sorted(set(blocks) - set(RUNNERS))
    if unknown or not blocks:
        raise ValueError(f"no block group {', '.join(unknown) or 'named'}; groups are {', '.join(RUNNERS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = Params(corner=corner.name, clock_duty=clock_duty,
                    source=f"hoaser.characterise ({', '.join(blocks)}) at {corner.name}, schematic")
    for block in blocks:
        RUNNERS[block](corner, folder, result)
    result.check()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.characterise")
    parser.add_argument("--blocks", default=",".join(GROUPS), help="block groups, comma separated")
    parser.add_argument("--clock-duty", type=float, default=0.55)
    parser.add_argument("--write", help="folder for the corner's parameter file")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    result = params(corner, corner.folder, args.blocks.split(","), args.clock_duty)
    for name, value in vars(result).items():
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}{index} = {item:.6g}")
        elif isinstance(value, float) and name != "clock_duty":
            print(f"{name} = {value:.6g}")
    for name, value in result.extra.items():
        print(f"{name} = {value:.6g}")
    if args.write:
        folder = Path(args.write)
        folder.mkdir(parents=True, exist_ok=True)
        result.save(folder / f"{corner.name}.json")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        sys.exit(f"characterise: {exc}")
