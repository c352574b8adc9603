import argparse
import os
import resource
import sys

import numpy as np

from hoaser import channel as channel_model
from hoaser import deck, measure, netlist, spice, training
from hoaser.deck import UI, Codes, Corner
from model import stream

# ck5in_p is high for 55% of a period unless signoff's duty_in says otherwise
LANE_DUTY = 0.55
BLOCKS = ("driver", "duty", "detector", "comparators")

# The pad deck holds its supplies and starts from an operating point, because the duty DAC's
# reference takes about 10 ns to settle after a power-up. Each code runs alone, because even minus
# odd had not settled 2 ns after a code step inside one run, and a second analysis in one ngspice
# session aborted it in the heap. The pad is read over READ_SPAN after SETTLE_SPAN.
SETTLE_SPAN = 0.4e-9
READ_SPAN = 0.8e-9
# KLU takes the held operating point in less than half the CPU of SPARSE; a 4 ps largest step reads
# within 0.02 ps of 2 ps at tt and costs a third less
OPTIONS = "klu gmin=1e-12 itl1=50"
STEP = "4p"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def clock_duty(environment=os.environ):
    """The input clock's duty from signoff's duty_in, or the lane's own 55% where no row sets it."""
    text = environment.get("SIGNOFF_DUTY_IN")
    if text is None:
        return LANE_DUTY
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"duty: duty_in {text!r} is not a number") from None
    if not 0.3 <= value <= 0.7:
        raise SystemExit(f"duty: duty_in {value} lies outside 0.3 to 0.7")
    return value


def held_supplies():
    return ["vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}"]


def held_clock(corner, duty, amplitude=0.6):
    """The lane's 5 GHz sine, 50 ohm a side, at full common mode from t = 0."""
    offset = amplitude * np.sin(np.pi * (duty - 0.5)) / 2
    common = corner.vdd - 0.3
    return [f"vckp ckp_src 0 sin({common + offset:.6g} {amplitude / 2:.4g} 5g 0 0 0)",
            f"vckn ckn_src 0 sin({common - offset:.6g} {amplitude / 2:.4g} 5g 0 0 180)",
            "rckp ckp_src ck5in_p 50",
            "rckn ckn_src ck5in_n 50"]


def pad_deck(corner, channel, duty, codes, title):
    """tx_final, the driver and the detector on the 1010 pattern, a held high and b held low."""
    wave = ["v(txp)", "v(txn)", "v(det_p)", "v(det_n)"]
    lines = [f"hoaser duty {title} at {corner.name}"]
    lines += deck.includes(corner, channel)
    lines += held_supplies()
    lines += held_clock(corner, duty)
    lines += deck.code_sources(corner, codes)
    lines += ["va_p a_p 0 {vdd}", "va_n a_n 0 {vdd-0.3}", "vb_p b_p 0 {vdd-0.3}", "vb_n b_n 0 {vdd}"]

    cells = corner.cell_text()
    defined = netlist.subcircuits(netlist.statements(cells))
    power = dict(vgn="vgn", vcas="vcas", vdd="vdd", vdd_lv="vdd_lv", gnd="0")

    def place(name, cell, **nets):
        ports = defined[cell][0]
        return deck.instance(cells, name, cell, **{key: value for key, value in power.items() if key in ports},
                             **nets)

    bits = {f"duty{bit}": f"duty{bit}" for bit in range(7)}
    taps = {f"tap{bit}": f"tap{bit}" for bit in range(4)}
    lines += [place("xbias", "bias", bias_ok="bias_ok"),
              place("xfinal", "tx_final", ck5in_p="ck5in_p", ck5in_n="ck5in_n", a_p="a_p", a_n="a_n",
                    b_p="b_p", b_n="b_n", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", ck5_p="ck5_p", ck5_n="ck5_n", **bits),
              place("xdiv5", "div2", ck_p="ck5_p", ck_n="ck5_n", q_p="ck2g5_p", q_n="ck2g5_n"),
              place("xdriver", "cml_driver", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                    dtap_n="dtap_n", idle="idle", txp="txp", txn="txn", **taps),
              place("xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n")]

    # ck5 into the two strobe cells
    # Each strobe cell loads ck5 with its input followers, which stand here for the whole cell as on
    # the final bench, because the held states of its latches stall the operating point.
    for side in ("p", "n"):
        for strobe in (0, 1):
            node = f"strobe{strobe}_{side}"
            lines += [f"xq_{node} vdd ck5_{side} {node} 0 npn13G2 Nx=1",
                      # the same 15 kohm load as the cell's own ck5 follower
                      f"xr_{node} {node} 0 0 rppd w=0.5u l=28u",
                      # and the same 15 fF of wire
                      f"xc_{node} {node} 0 cparasitic c=15f"]
    lines += deck.channel_instance()
    lines += deck.quiet_aggressors()
    lines += deck.far_ends()

    # start state
    # The latches start set, and dmain and dtap balanced so that the driver pairs start near the
    # temperature they reach while switching (the output pair's thermal time constant is about 7 ns).
    low = "{vdd-0.23}"
    latches = ["a_master", "a_slave", "a_late", "b_master", "b_slave", "b_retimed", "b_late"]
    lines += [f".ic v(xfinal.{name}_p)={{vdd}} v(xfinal.{name}_n)={low}" for name in latches]
    lines += [".ic " + " ".join(f"v({net})={{vdd-0.115}}" for net in ("dmain_p", "dmain_n", "dtap_p", "dtap_n"))]
    lines += [".nodeset v(vgn)=0.7 v(vcas)=1.27 v(xfinal.vdac)=0.5"]

    lines += [f".options {OPTIONS} {deck.MINBREAK}", ".save " + " ".join(wave),
              f".tran {STEP} {SETTLE_SPAN + READ_SPAN:.4e}", ".control", "run",
              f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]
    return "\n".join(lines) + "\n", wave


def read_pad(t, v):
    """Even minus odd (ps) and mean (V) of the pad over the read span."""
    stop = SETTLE_SPAN + READ_SPAN
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the record ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    inside = t >= SETTLE_SPAN
    times, pad = t[inside], (v["v(txp)"] - v["v(txn)"])[inside]
    even_odd = measure.even_odd(times, pad, UI)

    # mean over whole periods, from the first rising crossing to the last
    rises = measure.crossings(times, pad, direction=1)
    whole = (times >= rises[0]) & (times <= rises[-1])
    grid = np.concatenate([[rises[0]], times[whole], [rises[-1]]])
    mean = float(np.trapezoid(np.interp(grid, times, pad), grid) / (rises[-1] - rises[0]))
    return even_odd, mean


def run_pad(corner, channel, duty, codes, log):
    title = f"pad_code{codes.duty:+d}"
    text, wave = pad_deck(corner, channel, duty, codes, title)
    before = cpu_seconds()
    spice.run(text, corner.folder, title)
    log(f"* {title} took {cpu_seconds() - before:.4g} CPU s")
    t, v = spice.read_wrdata(corner.folder / f"{title}.txt", wave)
    return read_pad(t, v)


def trained(corner, duty, tap, log):
    """Model parameters from this run's own block decks, and what the logic finds on the model with them."""
    from hoaser import characterise

    before = cpu_seconds()
    params = characterise.params(corner, corner.folder / "model", BLOCKS, clock_duty=duty)
    log(f"characterise_cpu_s = {cpu_seconds() - before:.4g}")
    before = cpu_seconds()
    result = training.train(params, corner.folder / "training", tap=tap)
    log(f"training_cpu_s = {cpu_seconds() - before:.4g}")
    if not result.done or result.fail:
        raise SystemExit(f"duty: the logic did not bring the lane up on the model at {corner.name} "
                         f"({', '.join(result.cause) or 'no cause given'})")
    if result.codes.tap != tap:
        raise SystemExit(f"duty: the logic trained at tap code {result.codes.tap}, not {tap}")
    log(f"bringup_us = {result.bringup_us:.4g}")
    log(f"trim0_code = {result.codes.trim0}")
    return params, result.codes


def budget(params, codes):
    """The even/odd budget (ps) of the loop's end point at the detector's gain, each term a magnitude.

    comp0 is left with its offset less the trim that the logic found, the detector carries its ripple,
    the walk may end on either code next to the zero, and the pad's static offset is not trimmed
    because the trim runs with the driver idle.
    """
    gain, ripple, offset, pad_offset = params.need("det_mv_per_ps", "det_ripple_mv", "comp0_offset_mv",
                                                  "pad_offset_mv")
    if not gain > 0:
        raise ValueError(f"detector gain {gain} mV/ps is not positive")
    neighbours = [code for code in (codes.duty - 1, codes.duty + 1) if -64 <= code <= 63]
    here = stream.even_minus_odd_ps(params, codes.duty)
    step = max(abs(stream.even_minus_odd_ps(params, code) - here) for code in neighbours)
    terms = {"comp0": abs(offset - stream.trim_mv(params, codes.trim0)) / gain,
             "ripple": abs(ripple) / gain,
             "half_step": step / 2,
             "pad_offset": abs(pad_offset) / gain}
    return terms | {"total": sum(terms.values())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.duty")
    parser.add_argument("--code", type=int, help="duty code in place of the logic's")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    corner = Corner.from_environment(args.cells)
    corner.folder.mkdir(parents=True, exist_ok=True)
    duty = clock_duty()
    start = cpu_seconds()

    def log(line):
        print(line, flush=True)

    log(f"* clock duty {duty}")
    channel = corner.folder / "channel.spice"
    channel_model.build(channel)
    tap = channel_model.post_cursor_code(channel_model.pulse_response(UI, pads=True))
    log(f"tap_code = {tap}")

    if args.code is None:
        params, codes = trained(corner, duty, tap, log)
        code = codes.duty
        for name, value in budget(params, codes).items():
            log(f"budget_{name}_ps = {value:.4g}")
        log(f"model_even_odd_ps = {stream.even_minus_odd_ps(params, code):.4g}")
    else:
        code = args.code
        deck.code_bits(code, 7, True)

    found, found_mean = run_pad(corner, channel, duty, Codes(duty=code, tap=tap), log)
    raw, raw_mean = run_pad(corner, channel, duty, Codes(duty=0, tap=tap), log) if code else (found, found_mean)
    log(f"* pad mean {1e3 * found_mean:.4g} mV at code {code}, {1e3 * raw_mean:.4g} mV at code 0")
    log(f"duty_code = {code}")
    log(f"even_odd_signed_ps = {found:.4g}")
    log(f"even_odd_ps = {abs(found):.4g}")
    log(f"even_odd_raw_ps = {raw:.4g}")
    log(f"duty_cpu_s = {cpu_seconds() - start:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        sys.exit(f"duty: {exc}")
