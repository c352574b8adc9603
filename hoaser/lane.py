import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hoaser import measure, netlist, prbs, spice

ROOT = Path(__file__).resolve().parent.parent
UI = 100e-12
WORD_BITS = 32
WORD = WORD_BITS * UI
LANES = 9
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["mux2", "stage1", "stage2", "lane"]

# start-up: clk312 must toggle by this time, or the run fails
STARTUP_LIMIT = 8e-9
# host launch after the clk312 rise, as a register clock-to-q would
LAUNCH_DELAY = 0.3e-9
# the launches keep half a clk312 period from the ser4 load, so a few hundred ps of drift is harmless
LAUNCH_TOLERANCE = 0.3e-9
WORDS = 6
RAMP = "0.5n"
# a clk312 edge before this time can be the supply ramp itself
POWERED = 1e-9
IMBALANCE = 0.02


@dataclass
class Corner:
    name: str
    vdd: float
    vdd_lv: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, cells=None):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
                   if not os.environ.get(key)]
        if cells is None and not os.environ.get("SIGNOFF_NETLIST"):
            missing.append("SIGNOFF_NETLIST")
        if missing:
            raise SystemExit(f"lane: environment lacks {', '.join(missing)}")
        return cls(name=os.environ.get("SIGNOFF_CORNER", "tt"),
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   vdd_lv=float(os.environ["SIGNOFF_VDD_LV"]),
                   temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(cells or os.environ["SIGNOFF_NETLIST"]).resolve(),
                   folder=Path(os.environ["SIGNOFF_DIR"]))


@dataclass
class Codes:
    duty: int = 0
    tap: int = 0
    idle: int = 0
    trim0: int = 0
    trim1: int = 0
    thr1: int = 0
    extra: dict = field(default_factory=dict)


def code_bits(value, width, signed):
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} outside {low}..{high}")
    return [(value >> bit) & 1 for bit in range(width)]


def pwl(times, levels, edge):
    """Piecewise-linear text for a level sequence that changes at the given times."""
    points = [(0.0, levels[0])]
    for when, level, previous in zip(times[1:], levels[1:], levels[:-1]):
        if level != previous:
            points.append((when, previous))
            points.append((when + edge, level))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def includes(corner, channel):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'levels' / (name + '.spice')}" for name in LEVELS]
    lines += [f".include {channel}", f".include {Path(pdk) / STDCELLS}"]
    return lines


def code_sources(corner, codes):
    lines = []
    fields = [("duty", codes.duty, 6, True), ("tap", codes.tap, 4, False),
              ("trim0_", codes.trim0, 6, True), ("trim1_", codes.trim1, 6, True),
              ("thr1_", codes.thr1, 7, True)]
    for name, value, width, signed in fields:
        for bit, level in enumerate(code_bits(value, width, signed)):
            lines.append(f"v{name}{bit} {name}{bit} 0 {level * corner.vdd_lv:.4g}")
    lines.append(f"vidle idle 0 {codes.idle * corner.vdd_lv:.4g}")
    return lines


def clock_source(corner, duty=0.55, amplitude=0.6):
    """5 GHz sine, 50 ohm a side, with the differential offset that gives the stated duty."""
    offset = amplitude * np.sin(np.pi * (duty - 0.5))
    common = corner.vdd - 0.3
    return [f".param ck_amp={amplitude / 2:.4g} ck_off={offset / 2:.4g} ck_cm={common:.4g}",
            "vckp ckp_src 0 sin({ck_cm+ck_off} {ck_amp} 5g 0 0 0)",
            "vckn ckn_src 0 sin({ck_cm-ck_off} {ck_amp} 5g 0 0 180)",
            "rckp ckp_src ck5in_p 50",
            "rckn ckn_src ck5in_n 50"]


def aggressors(corner, count_bits, start):
    """Two aggressor pairs with the lane's swing and edges and their own PRBS31 seeds."""
    lines = []
    for pair, (seed, skew) in enumerate([(0x1234567, 37e-12), (0x2ABCDEF, 71e-12)], start=1):
        bits = prbs.prbs31(count_bits, seed=seed)
        times = start + skew + UI * np.arange(count_bits)
        high, low = corner.vdd, corner.vdd - 0.6
        for side, polarity in (("p", 1), ("n", 0)):
            levels = [high if bit == polarity else low for bit in bits]
            lines.append(f"va{pair}{side} a{pair}{side}_src 0 pwl({pwl(times, levels, 25e-12)})")
            lines.append(f"ra{pair}{side} a{pair}{side}_src a{pair}{side} 50")
            lines.append(f"xpad_a{pair}{side} a{pair}{side} 0 cparasitic c=200f")
    return lines


def far_ends():
    return ["xrx flp fln 0 rx_term", "xrxa1 fa1p fa1n 0 rx_term", "xrxa2 fa2p fa2n 0 rx_term"]


def word_sources(corner, lanes, launch_times):
    """PWL for each ser4 input, through a kit buffer on a bench supply of its own."""
    lines = []
    for lane in range(LANES):
        for bit in range(4):
            levels = [corner.vdd_lv * float(word[lane][bit]) for word in lanes]
            name = f"d{lane}_{bit}"
            lines.append(f"vw{name} w{name} 0 pwl({pwl(list(launch_times), levels, 50e-12)})")
            lines.append(f"xbuf{name} {name} w{name} vdd_bench 0 sg13g2_buf_2")
    return lines


def lane_instance():
    word = " ".join(f"d{lane}_{bit}" for lane in range(LANES) for bit in range(4))
    codes = " ".join([f"duty{i}" for i in range(6)] + [f"tap{i}" for i in range(4)] + ["idle"]
                     + [f"trim0_{i}" for i in range(6)] + [f"trim1_{i}" for i in range(6)]
                     + [f"thr1_{i}" for i in range(7)])
    return [f"xlane ck5in_p ck5in_n {word} {codes} txp txn clk312 comp0 comp1 bias_ok vdd vdd_lv 0 lane"]


def initial_conditions(corner, deck_lines):
    """A small imbalance on each divider's master, so a noiseless power-up does not rest on its symmetric state."""
    text = corner.netlist.read_text() + "".join(
        (ROOT / "levels" / f"{name}.spice").read_text() for name in LEVELS)
    defined = netlist.subcircuits(netlist.statements(text))
    tops = [line for line in netlist.statements(deck_lines) if line.startswith("x")
            and [word for word in line.split() if "=" not in word][-1] in defined]
    nodes = [f"{item.name}.m_p" for item in netlist.instances(text, "\n".join(tops)) if item.cell == "div2"]
    if not nodes:
        raise SystemExit("lane: no divider found for the initial conditions")
    return [".ic " + " ".join(f"v({node})={IMBALANCE}" for node in nodes)]


def supplies(bench=True):
    """Both supplies ramp up from zero, so every transient starts from a state with no current at all."""
    lines = [f"vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})", f"vlv vdd_lv 0 pwl(0 0 {RAMP} {{vdd_lv}})"]
    return lines + (["vbench vdd_bench 0 {vdd_lv}"] if bench else [])


PROBES = ["flp", "fln", "txp", "txn", "clk312", "xlane.ck1g25_p", "xlane.ck1g25_n",
          "xlane.strobe1_p", "xlane.strobe1_n"] + \
         [f"xlane.l{lane}_p" for lane in range(8)] + [f"xlane.l{lane}_n" for lane in range(8)] + \
         ["xlane.s_p", "xlane.s_n"]


def transient(wave, title, options, step, stop, largest):
    """Power-up transient from zero that writes the probed waveforms."""
    return [f".options {options}", ".save " + " ".join(wave), f".tran {step} {stop:.4e} 0 {largest} uic",
            ".control", "run", f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]


def lane_deck(corner, channel, codes, lanes, launch_times, stop, title):
    wave = [f"v({name})" for name in PROBES] + ["i(vdd)", "i(vlv)"]
    lines = [f"hoaser lane {title} at {corner.name}"]
    lines += includes(corner, channel)
    lines += supplies()
    lines += clock_source(corner)
    lines += code_sources(corner, codes)
    lines += word_sources(corner, lanes, launch_times)
    lines += lane_instance()
    lines += ["xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel"]
    lines += aggressors(corner, int(stop / UI) + 2, 1e-9)
    lines += far_ends()
    lines += initial_conditions(corner, "\n".join(lines))
    lines += transient(wave, title, "method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5", "1p", stop, "2p")
    return "\n".join(lines) + "\n", wave


def stream(count):
    """PRBS7 serial bits and ser4 loads [word, lane, d], strobe_en once every two words."""
    bits = prbs.prbs7(count * WORD_BITS)
    strobe = np.array([[1, 0, 0, 0] if word % 2 == 0 else [0, 0, 0, 0] for word in range(count)])
    return bits, prbs.word_lanes(bits, strobe_en=strobe)


def clock_rises(t, clk, vdd_lv):
    """clk312 rises once the supplies are up; a whole period must be done by the start-up limit."""
    rises = measure.crossings(t, clk, level=vdd_lv / 2, direction=+1)
    rises = rises[rises > POWERED]
    if len(rises) < 2 or rises[1] > STARTUP_LIMIT:
        raise SystemExit(f"lane: clk312 did not toggle by {STARTUP_LIMIT * 1e9:.1f} ns (start-up check)")
    if abs(rises[1] - rises[0] - WORD) > 0.02 * WORD:
        raise SystemExit(f"lane: clk312 period {(rises[1] - rises[0]) * 1e9:.3f} ns at start-up")
    return rises


# stage 1 samples on the rise of its select clock
STAGE1_EDGE = +1
DETECTOR_SETTLE = 25e-9
DUTY_PROBES = (-16, 15)


def duty_deck(corner, channel, codes, title):
    """tx_final, driver and detector on the 1010 pattern, a held high and b held low."""
    wave = ["v(det_p)", "v(det_n)", "v(txp)", "v(txn)"]
    lines = [f"hoaser duty detector {title} at {corner.name}"]
    lines += includes(corner, channel)
    lines += supplies(bench=False)
    lines += clock_source(corner)
    lines += code_sources(corner, codes)
    lines += ["va_p a_p 0 {vdd}", "va_n a_n 0 {vdd-0.3}", "vb_p b_p 0 {vdd-0.3}", "vb_n b_n 0 {vdd}",
              "xbias vgn vcas bias_ok vdd vdd_lv 0 bias",
              "xfinal ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5"
              " dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv 0 tx_final",
              "xdiv5 ck5_p ck5_n ck2g5_p ck2g5_n vgn vdd 0 div2",
              "xdriver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv 0"
              " cml_driver",
              "xdet txp txn det_p det_n 0 duty_det",
              "xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel",
              "ra1p a1p vdd 50", "ra1n a1n vdd 50", "ra2p a2p vdd 50", "ra2n a2n vdd 50"]
    lines += far_ends()
    lines += initial_conditions(corner, "\n".join(lines))
    lines += transient(wave, title, "method=gear reltol=1e-3", "2p", DETECTOR_SETTLE, "4p")
    return "\n".join(lines) + "\n", wave


def duty_code(corner, channel, tap, log):
    """Duty code where the detector's differential output crosses zero, by two probes."""
    readings = []
    for code in DUTY_PROBES:
        title = f"duty{code:+d}".replace("+", "p").replace("-", "m")
        deck, wave = duty_deck(corner, channel, Codes(duty=code, tap=tap), title)
        spice.run(deck, corner.folder, title)
        t, v = spice.read_wrdata(corner.folder / f"{title}.txt", wave)
        tail = t > t[-1] - 2e-9
        readings.append(float(np.mean(v["v(det_p)"][tail] - v["v(det_n)"][tail])))
        log(f"detector_mv_code_{title} = {1e3 * readings[-1]:.4g}")
    (low, high), (read_low, read_high) = DUTY_PROBES, readings
    if read_high == read_low:
        raise SystemExit("lane: the duty code does not move the detector")
    code = low - read_low * (high - low) / (read_high - read_low)
    return int(np.clip(round(code), -32, 31))


def run_lane(corner, codes, channel, log):
    """Start-up run for the clk312 phase, then the data run with words launched on it."""
    quiet = np.zeros((2, LANES, 4), dtype=np.uint8)
    deck, wave = lane_deck(corner, channel, codes, quiet, [0.0, 1.0], STARTUP_LIMIT, "startup")
    spice.run(deck, corner.folder, "startup")
    t, v = spice.read_wrdata(corner.folder / "startup.txt", wave)
    rises = clock_rises(t, v["v(clk312)"], corner.vdd_lv)
    log(f"clk312_start_ns = {rises[0] * 1e9:.4g}")

    # the data run repeats the start-up run exactly until the first launch
    launch = rises[0] + LAUNCH_DELAY + WORD * np.arange(WORDS)
    bits, lanes = stream(WORDS)
    stop = launch[-1] + 2 * WORD + 0.5e-9
    idle = np.zeros((1, LANES, 4), dtype=np.uint8)
    deck, wave = lane_deck(corner, channel, codes, np.concatenate([idle, lanes]), [0.0] + list(launch),
                           stop, "data")
    spice.run(deck, corner.folder, "data")
    t, v = spice.read_wrdata(corner.folder / "data.txt", wave)

    own = clock_rises(t, v["v(clk312)"], corner.vdd_lv)
    shift = abs(own[0] - rises[0])
    period = float(np.median(np.diff(own)))
    log(f"clk312_period_ns = {period * 1e9:.5g}")
    if shift > LAUNCH_TOLERANCE or abs(period - WORD) > 0.01 * WORD:
        raise SystemExit(f"lane: clk312 started {shift * 1e12:.0f} ps from the start-up run, "
                         f"period {period * 1e9:.3f} ns")
    return bits, launch, t, v


def latency_bits(received, sent):
    """Bit delay that best lines the received decisions up with the sent stream."""
    best, best_matches = None, -1
    for delay in range(received.size - sent.size // 2):
        overlap = min(sent.size, received.size - delay)
        matches = np.count_nonzero(received[delay:delay + overlap] == sent[:overlap])
        if overlap >= sent.size // 2 and matches > best_matches:
            best, best_matches = delay, matches
    if best is None:
        raise ValueError("record is too short to line up the sent stream")
    return best


def measure_lane(corner, bits, launch, t, v):
    far = v["v(flp)"] - v["v(fln)"]

    # decisions over the whole data run, then the words away from both ends
    span = (launch[0], t[-1] - UI)
    phase = measure.best_phase(t, far, UI, span)
    sample_times, samples = measure.sample_bits(t, far, UI, phase)
    keep = (sample_times >= span[0]) & (sample_times <= span[1])
    sample_times, samples = sample_times[keep], samples[keep]
    delay = latency_bits((samples > 0).astype(np.uint8), bits)
    middle = slice(delay + WORD_BITS, min(delay + bits.size, samples.size))
    window = (sample_times[middle][0] - UI / 2, sample_times[middle][-1] + UI / 2)

    pattern = prbs.prbs7(127)
    errors, compared, shift = measure.compare_prbs(samples[middle], pattern, expected_count=127)
    figures = {"prbs_errors": errors, "prbs_bits": compared}
    sent = pattern[(shift + np.arange(compared)) % pattern.size]
    through = t <= sample_times[middle][-1] + UI / 2
    figures["eye_height_mv"] = measure.eye_height(t[through], far[through], UI, phase, sent)
    figures["eye_width_ui"] = measure.eye_width(t, far, UI, window)

    supplies = {"vdd": (corner.vdd, v["i(vdd)"]), "vdd_lv": (corner.vdd_lv, v["i(vlv)"])}
    figures["energy_pj_bit"] = measure.energy_pj_bit(t, supplies, 1 / UI, window)

    # stage-1 sampling against the c2e outputs
    clock = v["v(xlane.ck1g25_p)"] - v["v(xlane.ck1g25_n)"]
    sampling = measure.crossings(t, clock, level=0.0, direction=STAGE1_EDGE)
    data = np.concatenate([measure.crossings(t, v[f"v(xlane.l{lane}_p)"] - v[f"v(xlane.l{lane}_n)"])
                           for lane in range(8)])
    edges = sampling[(sampling > launch[0] + WORD) & (sampling < t[-1] - WORD)]
    figures["retime_margin_ps"] = measure.retime_margin(data, edges)

    # monitor strobe against the near-end pad
    pad = v["v(txp)"] - v["v(txn)"]
    strobe = measure.crossings(t, v["v(xlane.strobe1_p)"] - v["v(xlane.strobe1_n)"], level=0.0, direction=+1)
    strobe = strobe[(strobe > window[0]) & (strobe < window[1])]
    near = (t >= window[0]) & (t <= window[1])
    figures["sample_phase_ui"] = measure.sampling_phase(strobe, measure.crossings(t[near], pad[near]), UI)[1]
    figures["strobes"] = strobe.size
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.lane")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--duty", type=int, help="duty code in place of the detector search")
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
    codes.duty = duty_code(corner, channel, codes.tap, log) if args.duty is None else args.duty
    log(f"duty_code = {codes.duty}")

    bits, launch, t, v = run_lane(corner, codes, channel, log)
    figures = measure_lane(corner, bits, launch, t, v)
    area_text = corner.netlist.read_text() + "".join(
        (ROOT / "levels" / f"{name}.spice").read_text() for name in LEVELS)
    figures["active_area_um2"] = measure.active_area_um2(area_text, top="lane")
    figures["lane_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
