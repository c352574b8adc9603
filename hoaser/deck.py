import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hoaser import netlist, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 100e-12
WORD_BITS = 32
WORD = WORD_BITS * UI
LANES = 9
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["mux2", "stage1", "stage2", "lane"]
RAMP = "0.5n"
IMBALANCE = 0.02
SUPPLY_PORTS = {"vdd", "vdd_lv", "gnd", "vgn", "vcas"}
POWER = {"vgn": "vgn", "vcas": "vcas", "vdd": "vdd", "vdd_lv": "vdd_lv", "gnd": "0"}

# past 2^-26 s a PWL corner missed by a rounding error forces a sub-femtosecond step
# that an idle ideal source cannot converge through, so every transient carries this
MINBREAK = "minbreak=1e-15"
# trap at 2 ps stays within 2 mV of gear at 1 ps on the pad for less CPU, and KLU gives the
# same waveforms as SPARSE for 22% less; each deck sets its own largest step
DATA_OPTIONS = "klu method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5"

# host register clock-to-q after the clk312 rise
LAUNCH_DELAY = 300e-12
WORD_EDGE = 50e-12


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
            raise SystemExit(f"environment lacks {', '.join(missing)}")
        return cls(name=os.environ.get("SIGNOFF_CORNER", "tt"),
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   vdd_lv=float(os.environ["SIGNOFF_VDD_LV"]),
                   temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(cells or os.environ["SIGNOFF_NETLIST"]).resolve(),
                   folder=Path(os.environ["SIGNOFF_DIR"]))

    def cell_text(self):
        return self.netlist.read_text() + "".join(
            (ROOT / "levels" / f"{name}.spice").read_text() for name in LEVELS)


@dataclass
class Codes:
    duty: int = 0
    tap: int = 0
    idle: int = 0
    trim0: int = 0
    trim1: int = 0
    thr1: int = 0
    phase: int = 0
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


def supplies(bench=True):
    """Both supplies ramp up from zero, so every transient starts from a state with no current at all."""
    lines = [f"vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})", f"vlv vdd_lv 0 pwl(0 0 {RAMP} {{vdd_lv}})"]
    return lines + (["vbench vdd_bench 0 {vdd_lv}"] if bench else [])


def clock_source(corner, duty=0.55, amplitude=0.6, ramp=True):
    """5 GHz sine, 50 ohm a side, with the differential offset that gives the stated duty.

    The common mode ramps with the supplies, because held at vdd - 0.3 V while vdd is still near
    zero it forward biases the input collectors during the ramp. A deck that starts from its
    operating point holds it (ramp False).
    """
    offset = amplitude * np.sin(np.pi * (duty - 0.5))
    common = corner.vdd - 0.3
    start = "0 0 " + RAMP if ramp else "0"
    return [f".param ck_amp={amplitude / 2:.4g} ck_off={offset / 2:.4g} ck_cm={common:.4g}",
            f"vckp_cm ckp_cm 0 pwl({start} {{ck_cm+ck_off}})",
            f"vckn_cm ckn_cm 0 pwl({start} {{ck_cm-ck_off}})",
            "vckp ckp_src ckp_cm sin(0 {ck_amp} 5g 0 0 0)",
            "vckn ckn_src ckn_cm sin(0 {ck_amp} 5g 0 0 180)",
            "rckp ckp_src ck5in_p 50",
            "rckn ckn_src ck5in_n 50"]


def code_sources(corner, codes, release_at=None, duty=True):
    """Code pins from the bench supply; release_at holds idle from power-up and releases it then, with a 50 ps edge.

    duty=False leaves the duty pins to duty_steps.
    """
    lines = []
    fields = [("duty", codes.duty, 7, True)] if duty else []
    fields += [("tap", codes.tap, 4, False), ("trim0_", codes.trim0, 6, True), ("trim1_", codes.trim1, 6, True),
               ("thr1_", codes.thr1, 7, True), ("phase", codes.phase, 2, False)]
    for name, value, width, signed in fields:
        for bit, level in enumerate(code_bits(value, width, signed)):
            lines.append(f"v{name}{bit} {name}{bit} 0 {level * corner.vdd_lv:.4g}")
    if release_at is None:
        lines.append(f"vidle idle 0 {codes.idle * corner.vdd_lv:.4g}")
    else:
        high = f"{corner.vdd_lv:.4g}"
        lines.append(f"vidle idle 0 pwl(0 {high} {release_at:.4e} {high} {release_at + 50e-12:.4e} 0)")
    return lines


def channel_instance():
    return ["xch a1p a1n txp txn a2p a2n fa1p fa1n flp fln fa2p fa2n 0 channel"]


def aggressors(corner, count_bits, start):
    """Two aggressor pairs with the lane's swing and edges and their own PRBS31 seeds.

    They play on B sources, because on PWL voltage sources every edge corner broke the time step and
    the tt data run took 26% more points and 32% more CPU.
    """
    lines = []
    for pair, (seed, skew) in enumerate([(0x1234567, 37e-12), (0x2ABCDEF, 71e-12)], start=1):
        bits = prbs.prbs31(count_bits, seed=seed)
        times = start + skew + UI * np.arange(count_bits)
        high, low = corner.vdd, corner.vdd - 0.6
        for side, polarity in (("p", 1), ("n", 0)):
            levels = [high if bit == polarity else low for bit in bits]
            points = pwl(times, levels, 25e-12).split()
            pairs = ", ".join(f"{when}, {level}" for when, level in zip(points[0::2], points[1::2]))
            lines.append(f"bva{pair}{side} a{pair}{side}_src 0 v=pwl(time, {pairs})")
            lines.append(f"ra{pair}{side} a{pair}{side}_src a{pair}{side} 50")
            lines.append(f"xpad_a{pair}{side} a{pair}{side} 0 cparasitic c=200f")
    return lines


def quiet_aggressors():
    return ["ra1p a1p vdd 50", "ra1n a1n vdd 50", "ra2p a2p vdd 50", "ra2n a2n vdd 50"]


def far_ends():
    return ["xrx flp fln 0 rx_term", "xrxa1 fa1p fa1n 0 rx_term", "xrxa2 fa2p fa2n 0 rx_term"]


def word_names():
    return [f"d{lane}_{bit}" for lane in range(LANES) for bit in range(4)]


def lane_instance():
    codes = " ".join([f"duty{i}" for i in range(7)] + [f"tap{i}" for i in range(4)] + ["idle"]
                     + [f"trim0_{i}" for i in range(6)] + [f"trim1_{i}" for i in range(6)]
                     + [f"thr1_{i}" for i in range(7)] + [f"phase{i}" for i in range(2)])
    return [f"xlane ck5in_p ck5in_n {' '.join(word_names())} {codes} txp txn clk312 comp0 comp1 bias_ok"
            " vdd vdd_lv 0 lane"]


def rom_states(loads, done_after):
    """State table of the word ROM that the host logic stands for, one state a clk312 rise.

    State 0 holds every output low until the first rise, state k sends word k - 1, and the state
    after the last word holds the loads low. Outputs are done first, then lane 8 d3 down to lane 0 d0.
    """
    loads = np.asarray(loads)
    if loads.ndim != 3 or loads.shape[1:] != (LANES, 4) or loads.shape[0] < 1:
        raise ValueError(f"loads must have shape (words, {LANES}, 4)")
    if not np.all((loads == 0) | (loads == 1)):
        raise ValueError("loads hold values other than 0 and 1")
    if int(done_after) != done_after or done_after < 1:
        raise ValueError(f"done_after must be a positive whole number, not {done_after}")
    count = loads.shape[0]
    quiet = np.zeros(LANES * 4, dtype=int)
    rows = []
    for state in range(count + 2):
        word = loads[state - 1].reshape(-1) if 1 <= state <= count else quiet
        done = 1 if state >= done_after else 0
        outputs = [done] + [int(bit) for bit in reversed(word)]
        following = min(state + 1, count + 1)
        rows.append(f"{state} {' '.join(f'{bit}s' for bit in outputs)} 0 -> {following}")
    # the reader takes a trailing blank line for a state, so the table ends without one
    return "\n".join(rows)


def word_source(corner, folder, loads, done_after, done_delay=1e-12):
    """clk312 steps a word ROM; each ser4 input is driven through a kit buffer, and done follows late."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "words.state").write_text(rom_states(loads, done_after))

    digital = ["wdone"] + [f"w{name}" for name in reversed(word_names())]
    analog = ["done"] + [f"b{name}" for name in reversed(word_names())]
    edge = f"{WORD_EDGE:.3g}"
    # the host holds its words in reset until bias_ok, as the sequencer does, so a clk312 edge
    # from the power-up of cdiv4 launches nothing
    lines = ["aclock [clk312 bias_ok] [clk312_digital bias_ok_digital] clock_bridge",
             f".model clock_bridge adc_bridge in_low={corner.vdd_lv / 2:.4g} in_high={corner.vdd_lv / 2:.4g}"
             " rise_delay=1p fall_delay=1p",
             "areset bias_ok_digital rom_reset reset_inverse",
             ".model reset_inverse d_inverter rise_delay=1p fall_delay=1p",
             "alow low_digital low",
             ".model low d_pulldown",
             f"awords [low_digital] clk312_digital rom_reset [{' '.join(digital)}] word_rom",
             f'.model word_rom d_state clk_delay={LAUNCH_DELAY:.4g} reset_delay=1p state_file="words.state"'
             " reset_state=0",
             "adone wdone wdone_late done_delay",
             f".model done_delay d_buffer rise_delay={done_delay:.4g} fall_delay={done_delay:.4g}",
             f"aloads [{' '.join(digital).replace('wdone', 'wdone_late', 1)}] [{' '.join(analog)}] load_bridge",
             f".model load_bridge dac_bridge out_low=0 out_high={corner.vdd_lv:.4g} t_rise={edge} t_fall={edge}"]
    lines += [f"xbuf{name} {name} b{name} vdd_bench 0 sg13g2_buf_2" for name in word_names()]
    return lines


def static_words():
    """ser4 inputs held low through the same kit buffers."""
    return [f"xbuf{name} {name} 0 vdd_bench 0 sg13g2_buf_2" for name in word_names()]


def instance(cells, name, cell, **nets):
    """Instance line of a cell with its ports named by keyword; ports left out get a net of their own."""
    defined = netlist.subcircuits(netlist.statements(cells))
    if cell not in defined:
        raise ValueError(f"no subcircuit {cell}")
    ports = defined[cell][0]
    unknown = set(nets) - set(ports)
    if unknown:
        raise ValueError(f"{cell} has no port {', '.join(sorted(unknown))}")
    unpowered = [port for port in ports if port in SUPPLY_PORTS and port not in nets]
    if unpowered:
        raise ValueError(f"{name}: {cell} port {', '.join(unpowered)} left open")
    return f"{name} {' '.join(nets.get(port, f'{name}_{port}') for port in ports)} {cell}"


def block(cells, name, cell, **nets):
    """Instance line with the cell's supply and bias ports on the deck's vdd, vdd_lv, vgn, vcas and ground."""
    ports = netlist.subcircuits(netlist.statements(cells)).get(cell, ([], []))[0]
    power = {port: net for port, net in POWER.items() if port in ports and port not in nets}
    return instance(cells, name, cell, **power, **nets)


def duty_steps(corner, steps, edge=50e-12):
    """Duty code pins that take each (time, code) of steps in turn, from time 0."""
    if not steps or steps[0][0] != 0:
        raise ValueError("the duty steps must start at time 0")
    times = [when for when, _ in steps]
    bits = [code_bits(code, 7, True) for _, code in steps]
    return [f"vduty{bit} duty{bit} 0 pwl({pwl(times, [word[bit] * corner.vdd_lv for word in bits], edge)})"
            for bit in range(7)]


def held_data(levels):
    """Sources that hold nets at the given levels (text in the deck's parameters), ramping with the supplies.

    Held at full level from t = 0, tx_final's data inputs forward-bias its latch collectors while vdd is
    still near zero.
    """
    return [f"v{net} {net} 0 pwl(0 0 {RAMP} {level})" for net, level in levels.items()]


def strobe_lane(period, swing=0.28, start=1e-9, edge=50e-12, name="s"):
    """Strobe lane as trapezoids through 50 ohm a side, high for half of period, under a vdd that ramps up."""
    high = period / 2 - edge
    return [f"v{name}_high {name}_high 0 pwl(0 0 {RAMP} {{vdd}})",
            f"v{name}_p {name}_src_p {name}_high pulse({-swing:.4g} 0 {start:.4g} {edge:.4g} {edge:.4g} "
            f"{high:.4g} {period:.4g})",
            f"v{name}_n {name}_src_n {name}_high pulse(0 {-swing:.4g} {start:.4g} {edge:.4g} {edge:.4g} "
            f"{high:.4g} {period:.4g})",
            f"r{name}_p {name}_src_p {name}_p 50", f"r{name}_n {name}_src_n {name}_n 50"]


def pad_stage(cells, a=("a_p", "a_n"), b=("b_p", "b_n")):
    """Bias cell, tx_final with its ck5 divider, the driver and the duty detector, as the lane joins them.

    Code pins are duty0..6, tap0..3 and idle; the pad is txp and txn, ck5 and ck2g5 come out as nets
    of those names, and the detector drives det_p and det_n.
    """
    duty = {f"duty{bit}": f"duty{bit}" for bit in range(7)}
    taps = {f"tap{bit}": f"tap{bit}" for bit in range(4)}
    return [block(cells, "xbias", "bias", bias_ok="bias_ok"),
            block(cells, "xfinal", "tx_final", ck5in_p="ck5in_p", ck5in_n="ck5in_n", a_p=a[0], a_n=a[1],
                  b_p=b[0], b_n=b[1], dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p", dtap_n="dtap_n",
                  ck5_p="ck5_p", ck5_n="ck5_n", **duty),
            block(cells, "xdiv5", "div2", ck_p="ck5_p", ck_n="ck5_n", q_p="ck2g5_p", q_n="ck2g5_n"),
            block(cells, "xdriver", "cml_driver", dmain_p="dmain_p", dmain_n="dmain_n", dtap_p="dtap_p",
                  dtap_n="dtap_n", idle="idle", txp="txp", txn="txn", **taps),
            block(cells, "xdet", "duty_det", txp="txp", txn="txn", det_p="det_p", det_n="det_n")]


def comparator(cells, number, inputs, strobe_lane=("s_p", "s_n"), trims=None, thresholds=None):
    """A strobe cell on the lane's ck5 and ck2g5 and the comparator that it strobes, as comp0 or comp1.

    trims and thresholds name the code nets, by default the lane's own (comp0's thresholds grounded).
    """
    trims = trims or [f"trim{number}_{bit}" for bit in range(6)]
    if thresholds is None:
        thresholds = [f"thr1_{bit}" for bit in range(7)] if number == 1 else ["0"] * 7
    strobe = (f"strobe{number}_p", f"strobe{number}_n")
    return [block(cells, f"xstrobe{number}", "strobe", s_p=strobe_lane[0], s_n=strobe_lane[1], ck2g5_p="ck2g5_p",
                  ck2g5_n="ck2g5_n", ck5_p="ck5_p", ck5_n="ck5_n", strobe_p=strobe[0], strobe_n=strobe[1]),
            block(cells, f"xcomp{number}", "comp", in_p=inputs[0], in_n=inputs[1], strobe_p=strobe[0],
                  strobe_n=strobe[1], out=f"comp{number}",
                  **{f"trim{bit}": net for bit, net in enumerate(trims)},
                  **{f"thr{bit}": net for bit, net in enumerate(thresholds)})]


def initial_conditions(corner, deck_lines):
    """A small imbalance on each divider's master, so a noiseless power-up does not rest on its symmetric state."""
    text = corner.cell_text()
    defined = netlist.subcircuits(netlist.statements(text))
    tops = [line for line in netlist.statements(deck_lines) if line.startswith("x")
            and [word for word in line.split() if "=" not in word][-1] in defined]
    nodes = [f"{item.name}.m_p" for item in netlist.instances(text, "\n".join(tops)) if item.cell == "div2"]
    if not nodes:
        raise SystemExit("no divider found for the initial conditions")
    return [".ic " + " ".join(f"v({node})={IMBALANCE}" for node in nodes)]


def transient(wave, title, options, step, stop, largest, stop_when=None):
    """Power-up transient from zero that writes the probed waveforms."""
    control = [".control"] + ([f"stop when {stop_when}"] if stop_when else [])
    return [f".options {options} {MINBREAK}", ".save " + " ".join(wave),
            f".tran {step} {stop:.4e} 0 {largest} uic"] + control + [
            "run", f"wrdata {title}.txt " + " ".join(wave), ".endc", ".end"]


def recorded(t, v, start, length):
    """A piece of a recorded waveform from start, as times from start and values, both ends included."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    # ngspice writes its first point a few femtoseconds after zero
    if length <= 0 or start < t[0] - 1e-12 or start + length > t[-1]:
        raise ValueError(f"piece of {length:.4g} s from {start:.4g} s lies outside the record")
    inside = (t > start) & (t < start + length)
    times = np.concatenate([[start], t[inside], [start + length]])
    return times - start, np.interp(times, t, v)


def held(level, length):
    """A piece that holds one level."""
    if length <= 0:
        raise ValueError(f"a held piece needs a positive length, not {length}")
    return np.array([0.0, length]), np.array([float(level), float(level)])


def splice(pieces, join=10e-12):
    """Points (time, value) that play pieces (times from the piece's start, values) end to end from time 0.

    Each piece but the last gives up its last join to a straight line into the next, so the
    source never steps in zero time.
    """
    times, values = [], []
    start = 0.0
    for number, (piece_times, piece_values) in enumerate(pieces):
        length = float(piece_times[-1])
        last = number == len(pieces) - 1
        cut = length if last else length - join
        if cut <= 0:
            raise ValueError(f"piece {number} is shorter than the join")
        keep = piece_times < cut
        times += list(start + piece_times[keep]) + [start + cut]
        values += list(piece_values[keep]) + [float(np.interp(cut, piece_times, piece_values))]
        start += length
    points = []
    for when, value in zip(times, values):
        if points and when - points[-1][0] < 0.05e-12:
            continue
        points.append((when, value))
    return points


def played(name, net, pieces):
    """A behavioural source that plays pieces on net against ground.

    A PWL voltage source breaks the time step at each of its points, and at the few picoseconds
    between recorded points that cost five times the points of the same deck on a B source.
    """
    points = ", ".join(f"{when:.7e}, {value:.7g}" for when, value in splice(pieces))
    return f"b{name} {net} 0 v=pwl(time, {points})"
