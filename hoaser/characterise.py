import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from hoaser import deck, measure, netlist, spice
from hoaser.deck import UI, Corner
from model.params import DUTY_BITS, TRIM_BITS, Params

GROUPS = ("driver", "duty")
TAP_TOP = 15

# stage-2 output levels into the two ecl_mux cells that drive a and b, as on the final bench
MUX_SWING = 0.28
DATA_EDGE = 20e-12

# trap at a 6 ps largest step moves even minus odd at the pad by at most 0.1 ps a period
# against gear at 3 ps, for 60% of the CPU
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

# duty runs: whole periods from the first rise after DUTY_FROM
DUTY_FROM = 0.05e-9
DUTY_STOP = 0.75e-9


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


def operating_point(corner, folder, title, lines, cells=CELLS):
    """Nodesets from the deck's operating point for the runs that start near it, and the CPU seconds.

    Found from the held latch states alone the point takes gmin stepping, several seconds a corner,
    and a run that starts from these nodesets converges in a few iterations.
    """
    text = "\n".join(lines + [".options " + FINAL_OPTIONS, ".control", "op", "set filetype=ascii",
                              f"write {title}.raw", ".endc", ".end"]) + "\n"
    before = cpu_seconds()
    spice.run(text, folder, title)
    voltages = read_raw(Path(folder) / f"{title}.raw")

    # KLU refuses a nodeset on a node without a diagonal entry, such as one that only resistors,
    # inductors or voltage sources reach, so only nets on a transistor or a capacitor get one
    reached = set()
    tops = [line for line in lines if line.split()[0] in cells or line.startswith(("xq_", "xc_"))]
    for item in netlist.instances(corner.cell_text(), "\n".join(tops), passives=True):
        if item.cell not in ("rppd", "rsil", "rhigh"):
            reached.update(item.pins.values())
    nodes = [(name, value) for name, value in voltages.items() if name in reached and name != "0"]
    if len(nodes) < 100:
        raise spice.SimulationError(f"{title}: {len(nodes)} node voltages in the operating point")
    sets = [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodes[index:index + 8])
            for index in range(0, len(nodes), 8)]
    return sets, cpu_seconds() - before


def simulate(folder, title, text, wave, stop):
    folder = Path(folder)
    before = cpu_seconds()
    spice.run(text, folder, title)
    used = cpu_seconds() - before
    t, v = spice.read_wrdata(folder / f"{title}.txt", wave)
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{title} ended at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return t, v, used


def final_run(corner, channel, folder, title, clock_duty, data, duty, tap, stop, balanced, nodesets):
    """Pad waveform of one run from the operating point, with a and b as data steps (time, a, b)."""
    wave = ["v(txp)", "v(txn)"]
    lines = final_lines(corner, channel, title, clock_duty, data, duty, tap, balanced) + nodesets
    lines += [f".options {FINAL_OPTIONS} {deck.MINBREAK}", ".save " + " ".join(wave), ".control",
              f"tran 1p {stop:.4e} 0 {FINAL_STEP}", f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]
    t, v, used = simulate(folder, title, "\n".join(lines) + "\n", wave, stop)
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
        nodesets, cpu = operating_point(corner, folder, f"driver_op{bit}",
                                        final_lines(corner, channel, "op", clock_duty, [(0.0, bit, bit)], 0, 0,
                                                    False))
        used += cpu
        for tap in (0, TAP_TOP):
            data, stop = [(0.0, bit, bit)], DRIVER_HELD
            if bit and not tap:
                data += [(DRIVER_HELD, 0, 0), (DRIVER_HELD + DRIVER_LOW, 1, 1)]
                stop = DRIVER_HELD + 2 * DRIVER_LOW
            t, pad, cpu = final_run(corner, channel, folder, f"driver_{bit}_tap{tap}", clock_duty, data, 0, tap,
                                    stop, False, nodesets)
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
    nodesets, used = operating_point(corner, folder, "duty_op",
                                     final_lines(corner, channel, "op", clock_duty, data, 0, 0, True))
    found, spread = {}, 0.0
    for code in duty_codes():
        t, pad, cpu = final_run(corner, channel, folder, f"duty_code{code:+d}", clock_duty, data, code, 0,
                                DUTY_STOP, True, nodesets)
        used += cpu
        values = period_even_odd(t, pad, DUTY_FROM, DUTY_STOP)
        found[code] = float(values.mean()) * 1e12
        spread = max(spread, float(np.ptp(values)) * 1e12)

    params.duty_raw_ps = found[0]
    params.duty_bit_ps = duty_bits(found)
    params.extra.update(duty_spread_ps=spread, duty_cpu_s=used)
    return params, used


RUNNERS = {"driver": lambda corner, folder, params: driver(corner, folder, params),
           "duty": lambda corner, folder, params: duty(corner, folder, params.clock_duty, params)}


def params(corner, folder, blocks, clock_duty=0.55):
    """Params of the named block groups at the corner, each group's CPU seconds in extra."""
    unknown = sorted(set(blocks) - set(RUNNERS))
    if unknown or not blocks:
        raise ValueError(f"no block group {', '.join(unknown) or 'named'}; groups are {', '.join(RUNNERS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = Params(corner=corner.name, clock_duty=clock_duty,
                    source=f"hoaser.characterise at {corner.name}, schematic")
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
