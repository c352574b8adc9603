import argparse
import dataclasses
import os
import resource
import sys

import numpy as np

from hoaser import channel as channel_model
from hoaser import characterise, deck, measure, spice, training
from hoaser.deck import UI, Codes, Corner
from model import plant, stream

# ck5in_p is high for 55% of a period unless signoff's duty_in says otherwise
LANE_DUTY = 0.55
BLOCKS = ("driver", "duty", "detector", "comparators")

# The pad decks start from an operating point, because the duty DAC's reference takes about 10 ns
# to settle after a power-up. Each code runs alone from its own operating point: even minus odd had
# not settled 2 ns after a code step inside one run, a second analysis in one ngspice session
# aborted it in the heap, and at ss_hot a run started from the nodesets of an operating point of
# the same deck failed its own. The pad is read over READ_SPAN after SETTLE_SPAN: in 4 ns runs at tt
# and ff_cold even minus odd moved 0.2 to 0.3 ps over the first nanosecond, and from 1.1 ns on stayed
# within 0.1 ps of its level at 3.5 ns.
SETTLE_SPAN = 0.6e-9
READ_SPAN = 0.8e-9
STEP = "4p"
# a high and b low, so dmain carries 1010 with the even bits high
PATTERN = [(0.0, 1, 0)]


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


def pad_lines(corner, channel, duty, codes, title):
    """tx_final with its ck5 loads and stage-2 muxes, the driver, channel and far end as the
    characterisation runs them, and the duty detector on the pad."""
    place = characterise.placer(corner)
    lines = [f"hoaser duty {title} at {corner.name}"] + deck.includes(corner, channel)
    lines += characterise.final_stage(corner, place, duty)
    lines += [place("xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n")]
    lines += characterise.data_sources(PATTERN)
    lines += characterise.held_codes(corner, codes.duty, codes.tap)
    return lines + held_states(corner)


def held_states(corner):
    """tx_final's latches set as the pattern sets them, and dmain and dtap balanced.

    The divider is left to find its own state: held at one, the operating point failed at ff_cold
    at duty code 0 and at code 15 with the other clock sign.
    """
    low = corner.vdd - characterise.LATCH_SWING
    values = {}
    for latches, high in ((characterise.A_LATCHES, True), (characterise.B_LATCHES, False)):
        for latch in latches:
            values[f"xfinal.{latch}_p"] = corner.vdd if high else low
            values[f"xfinal.{latch}_n"] = low if high else corner.vdd
    for net in ("dmain_p", "dmain_n", "dtap_p", "dtap_n"):
        values[net] = corner.vdd - characterise.LATCH_SWING / 2
    return [".ic " + " ".join(f"v({node})={value:.4g}" for node, value in values.items()),
            ".nodeset v(vgn)=0.7 v(vcas)=1.27 v(xfinal.vdac)=0.5"]


def pad_deck(corner, channel, duty, codes, title):
    wave = ["v(txp)", "v(txn)", "v(det_p)", "v(det_n)"]
    lines = pad_lines(corner, channel, duty, codes, title)
    lines += [f".options {characterise.FINAL_OPTIONS} {deck.MINBREAK}", ".save " + " ".join(wave), ".control",
              f"tran 1p {SETTLE_SPAN + READ_SPAN:.4e} 0 {STEP}", f"wrdata {title}.txt " + " ".join(wave),
              ".endc", ".end"]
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


def run_pads(corner, channel, duty, codes, log):
    """Even minus odd (ps) and mean (V) of the pad at each set of codes."""
    start = cpu_seconds()
    results = []
    for each in codes:
        title = f"pad_code{each.duty:+d}"
        text, wave = pad_deck(corner, channel, duty, each, title)
        before = cpu_seconds()
        spice.run(text, corner.folder, title)
        log(f"* {title} took {cpu_seconds() - before:.4g} CPU s")
        t, v = spice.read_wrdata(corner.folder / f"{title}.txt", wave)
        results.append(read_pad(t, v))
    log(f"pad_cpu_s = {cpu_seconds() - start:.4g}")
    return results


def trained(corner, duty, tap, log):
    """Model parameters from this run's own block decks, and what the logic finds on the model with them."""
    before = cpu_seconds()
    params = characterise.params(corner, corner.folder / "model", BLOCKS, clock_duty=duty)
    log(f"characterise_cpu_s = {cpu_seconds() - before:.4g}")
    before = cpu_seconds()
    result = training.train(params, corner.folder / "training", tap=tap, plant="model.plant:BringupPlant")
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

    runs = [Codes(duty=code, tap=tap)] + ([Codes(duty=0, tap=tap)] if code else [])
    results = run_pads(corner, channel, duty, runs, log)
    (found, found_mean), (raw, raw_mean) = results[0], results[-1]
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
