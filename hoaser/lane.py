import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hoaser import measure, prbs, spice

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
WORDS = 7
SETTLE_WORDS = 0
# stage 1 samples on the rise of its select clock
STAGE1_EDGE = +1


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


STARTUP_IC = [".ic v(xlane.xdiv5.m_p)=2.5 v(xlane.xdiv2g5.m_p)=2.5 v(xlane.xcdiv.state0)=0"]

PROBES = ["flp", "fln", "txp", "txn", "clk312", "xlane.ck1g25_p", "xlane.ck1g25_n",
          "xlane.strobe1_p", "xlane.strobe1_n"] + \
         [f"xlane.l{lane}_p" for lane in range(8)] + [f"xlane.l{lane}_n" for lane in range(8)] + \
         ["xlane.s_p", "xlane.s_n"]


def lane_deck(corner, channel, codes, lanes, launch_times, stop, title):
    wave = [f"v({name})" for name in PROBES] + ["i(vdd)", "i(vlv)"]
    lines = [f"hoaser lane {title} at {corner.name}"]
    lines += includes(corner, channel)
    lines += ["vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}", "vbench vdd_bench 0 {vdd_lv}"]
    lines += clock_source(corner)
    lines += code_sources(corner, codes)
    lines += word_sources(corner, lanes, launch_times)
    lines += lane_instance()
    lines += ["xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel"]
    lines += aggressors(corner, int(stop / UI) + 2, 1e-9)
    lines += far_ends()
    lines += STARTUP_IC
    lines += [".options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5",
              ".save " + " ".join(wave),
              f".tran 1p {stop:.4e} 0 2p",
              ".control", "run", f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]
    return "\n".join(lines) + "\n", wave


def stream(count):
    """PRBS7 serial bits and ser4 loads [word, lane, d], strobe_en once every two words."""
    bits = prbs.prbs7(count * WORD_BITS)
    strobe = np.array([[1, 0, 0, 0] if word % 2 == 0 else [0, 0, 0, 0] for word in range(count)])
    return bits, prbs.word_lanes(bits, strobe_en=strobe)


def clock_rises(t, clk, vdd_lv):
    rises = measure.crossings(t, clk, level=vdd_lv / 2, direction=+1)
    if len(rises) == 0 or rises[0] > STARTUP_LIMIT:
        raise SystemExit(f"lane: clk312 did not toggle by {STARTUP_LIMIT * 1e9:.1f} ns (start-up check)")
    return rises


DETECTOR_SETTLE = 30e-9
DUTY_PROBES = (-16, 15)


def duty_deck(corner, channel, codes, title):
    """tx_final, driver and detector on the 1010 pattern, a held high and b held low."""
    wave = ["v(det_p)", "v(det_n)", "v(txp)", "v(txn)"]
    lines = [f"hoaser duty detector {title} at {corner.name}"]
    lines += includes(corner, channel)
    lines += ["vdd vdd 0 {vdd}", "vlv vdd_lv 0 {vdd_lv}"]
    lines += clock_source(corner)
    lines += code_sources(corner, codes)
    lines += ["va_p a_p 0 {vdd}", "va_n a_n 0 {vdd-0.3}", "vb_p b_p 0 {vdd-0.3}", "vb_n b_n 0 {vdd}",
              "xbias vgn vcas bias_ok vdd vdd_lv 0 bias",
              "xfinal ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5"
              " dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv 0 tx_final",
              "xdiv ck5_p ck5_n ck2g5_p ck2g5_n vgn vdd 0 div2",
              "xdriver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv 0"
              " cml_driver",
              "xdet txp txn det_p det_n 0 duty_det",
              "xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel",
              "ra1p a1p vdd 50", "ra1n a1n vdd 50", "ra2p a2p vdd 50", "ra2n a2n vdd 50"]
    lines += far_ends()
    lines += [".options method=gear reltol=1e-3",
              ".save " + " ".join(wave),
              f".tran 2p {DETECTOR_SETTLE:.4e} 0 4p",
              ".control", "run", f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]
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
    folder = corner.folder
    # start-up run with idle words gives the clk312 phase
    quiet = np.zeros((2, LANES, 4), dtype=np.uint8)
    deck, wave = lane_deck(corner, channel, codes, quiet, [0.0, 1.0], STARTUP_LIMIT + 2e-9, "startup")
    started = time.process_time()
    spice.run(deck, folder, "startup")
    t, v = spice.read_wrdata(folder / "startup.txt", wave)
    rises = clock_rises(t, v["v(clk312)"], corner.vdd_lv)
    log(f"clk312_start_ns = {rises[0] * 1e9:.4g}")
    if len(rises) < 2:
        raise SystemExit("lane: clk312 rose only once in the start-up run")
    period = float(np.median(np.diff(rises)))
    if abs(period - WORD) > 0.02 * WORD:
        raise SystemExit(f"lane: clk312 period {period * 1e9:.3f} ns, expected {WORD * 1e9:.1f} ns")

    # data run
    first = rises[0] + SETTLE_WORDS * WORD
    launch = first + LAUNCH_DELAY + WORD * np.arange(WORDS)
    bits, lanes = stream(WORDS)
    stop = launch[-1] + 2 * WORD + 1e-9
    idle = np.zeros((1, LANES, 4), dtype=np.uint8)
    deck, wave = lane_deck(corner, channel, codes, np.concatenate([idle, lanes]), [0.0] + list(launch),
                           stop, "data")
    spice.run(deck, folder, "data")
    t, v = spice.read_wrdata(folder / "data.txt", wave)
    return bits, launch, t, v, time.process_time() - started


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
    middle = slice(delay + WORD_BITS, min(delay + bits.size - WORD_BITS, samples.size))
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

    bits, launch, t, v, cpu = run_lane(corner, codes, channel, log)
    figures = measure_lane(corner, bits, launch, t, v)
    area_text = corner.netlist.read_text() + "".join(
        (ROOT / "levels" / f"{name}.spice").read_text() for name in LEVELS)
    figures["active_area_um2"] = measure.active_area_um2(area_text, top="lane")
    figures["lane_cpu_s"] = cpu
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
