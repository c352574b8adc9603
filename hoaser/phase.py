import argparse
import math
import re
import resource
import sys

import numpy as np

from hoaser import deck, measure, spice
from hoaser.deck import LANES, ROOT, Corner

PERIOD = 800e-12
CODES = 4
MARGIN = 200e-12
PROBE_CODE = 0

# ser4 takes its first word once clk1g25 runs, close to the first clk312 fall after power-up. The
# first bit out follows the long run since power-up and its edge comes up to 30 ps late at
# ss_cold, so edges count from two clk1g25 periods after that fall, or from PROBE_FROM if that is
# later. Edges before the first regular load can follow a run that the words do not hold, which
# moves no offset by more than 1 ps. The stop leaves three periods of edges when that fall comes
# at 6.3 ns (ss_cold).
POWERED = 1e-9
PROBE_FROM = 5e-9
PROBE_SKIP = 2
PROBE_STOP = 10.4e-9
PROBE_EDGES = 12
PROBE_RISES = 3

# a 10 ps largest step stops with "timestep too small" in the strobe latch's follower at
# ff_cold 105 C, so the probe keeps 5 ps
PROBE_STEP = "5p"

# the last three lanes carry a run of three ones, so the edges after one and after three equal
# bits are both seen
WORDS = [(1, 0, 1, 1) if lane >= 6 else (1, 0, 1, 0) for lane in range(LANES)]

# the launching edge of each code: the divider output and the direction of its crossing
LAUNCH = {0: ("quadrature", +1), 1: ("clock", +1), 2: ("quadrature", -1), 3: ("clock", -1)}

FIGURES = ["bit_errors", "bits", "retime_setup_ps", "retime_hold_ps", "lv_max_v", "vce_max_v", "vbc_max_v"]


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def offsets(times, rises, period=PERIOD):
    """Time of each event after the latest sampling rise before it; events before the first rise are dropped."""
    times = np.asarray(times, dtype=float)
    rises = np.sort(np.asarray(rises, dtype=float))
    if times.ndim != 1 or rises.ndim != 1 or not np.all(np.isfinite(times)) or not np.all(np.isfinite(rises)):
        raise ValueError("event and sampling times must be finite lists")
    if rises.size < 2:
        raise ValueError(f"{rises.size} sampling rises, at least 2 needed")
    gaps = np.diff(rises)
    if np.any(np.abs(gaps - period) > 0.05 * period):
        raise ValueError(f"sampling rises {gaps.min() * 1e12:.0f} to {gaps.max() * 1e12:.0f} ps apart, "
                         f"not {period * 1e12:.0f} ps")
    times = times[(times >= rises[0]) & (times < rises[-1] + period)]
    if times.size == 0:
        raise ValueError("no event after the first sampling rise")
    latest = rises[np.searchsorted(rises, times, side="right") - 1]
    return times - latest


def launch_shifts(launches, rises, period=PERIOD, probe=PROBE_CODE):
    """Delay (s) that each code adds to the launching edge against the probed code, in [0, period)."""
    if sorted(launches) != list(range(CODES)):
        raise ValueError(f"launching edges of codes {sorted(launches)}, not 0 to {CODES - 1}")
    phases = []
    for code in range(CODES):
        found = offsets(launches[code], rises, period)
        middle = np.median(found)
        if np.ptp(found) > 0.1 * period:
            raise ValueError(f"code {code} launching edges spread {np.ptp(found) * 1e12:.0f} ps")
        phases.append(middle)
    return [(phase - phases[probe]) % period for phase in phases]


def margins(edges, shift, period=PERIOD):
    """Setup and hold (s) of the stage-1 sampling rise with every data edge moved by shift."""
    moved = (np.asarray(edges, dtype=float) + shift) % period
    return period - moved.max(), moved.min()


def choose(edges, shifts, period=PERIOD, margin=MARGIN):
    """Code whose data edges sit furthest from the sampling rise on both sides, with its setup and hold.

    edges are offsets of the data edges after the sampling rise at the probed code.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("no data edge to place")
    if np.any(edges < 0) or np.any(edges >= period):
        raise ValueError("data edge offsets must lie within one sampling period")
    if len(shifts) != CODES or not all(math.isfinite(shift) for shift in shifts):
        raise ValueError(f"{len(shifts)} code shifts, {CODES} needed")
    table = [margins(edges, shift, period) for shift in shifts]
    best = max(range(CODES), key=lambda code: min(table[code]))
    setup, hold = table[best]
    if min(setup, hold) < margin:
        found = ", ".join(f"code {code} {s * 1e12:.0f}/{h * 1e12:.0f} ps" for code, (s, h) in enumerate(table))
        raise ValueError(f"no code gives {margin * 1e12:.0f} ps of setup and hold ({found})")
    return best, table


def probe_deck(corner, code, title):
    """Front end from the supply ramp with every lane repeating a fixed word, and stage 1 as its load."""
    cells = corner.cell_text()
    wave = ["v(ck1g25_p)", "v(ck1g25_n)", "v(quadrature_p)", "v(quadrature_n)", "v(clk312)"] + \
           [f"v(l{lane}_p)" for lane in range(LANES)] + [f"v(l{lane}_n)" for lane in range(LANES)]
    power = dict(vdd="vdd", vdd_lv="vdd_lv", gnd="0")
    bias = dict(power, vgn="vgn", vcas="vcas")
    lines = [f"hoaser phase probe at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'levels' / name}.spice" for name in ("mux2", "stage1")]
    lines += deck.supplies(bench=False)
    lines += deck.clock_source(corner)
    lines += deck.code_sources(corner, deck.Codes(phase=code))

    lines += [deck.instance(cells, "xbias", "bias", bias_ok="bias_ok", **bias),
              deck.instance(cells, "xdiv5", "div2", ck_p="ck5in_p", ck_n="ck5in_n", q_p="ck2g5_p", q_n="ck2g5_n",
                            vgn="vgn", vdd="vdd", gnd="0"),
              deck.instance(cells, "xdiv2g5", "div2", ck_p="ck2g5_p", ck_n="ck2g5_n", q_p="ck1g25_p",
                            q_n="ck1g25_n", qm_p="quadrature_p", qm_n="quadrature_n", vgn="vgn", vdd="vdd", gnd="0"),
              deck.instance(cells, "xphase", "phase_sel", q_p="ck1g25_p", q_n="ck1g25_n", qm_p="quadrature_p",
                            qm_n="quadrature_n", phase0="phase0", phase1="phase1", ck_p="launch_p", ck_n="launch_n",
                            **bias),
              deck.instance(cells, "xcmos", "cml2cmos", ck1g25_p="launch_p", ck1g25_n="launch_n",
                            clk1g25="clk1g25", **power),
              deck.instance(cells, "xcdiv", "cdiv4", clk1g25="clk1g25", clk312="clk312", vdd_lv="vdd_lv", gnd="0")]
    for lane, word in enumerate(WORDS):
        pins = {f"d{bit}": "vdd_lv" if level else "0" for bit, level in enumerate(word)}
        lines.append(deck.instance(cells, f"xser{lane}", "ser4", clk1g25="clk1g25", clk312="clk312", q=f"q{lane}",
                                   vdd_lv="vdd_lv", gnd="0", **pins))
        lines.append(deck.instance(cells, f"xc2e{lane}", "c2e", q=f"q{lane}", d_p=f"l{lane}_p", d_n=f"l{lane}_n",
                                   **bias))
    lanes = {f"l{lane}_{side}": f"l{lane}_{side}" for lane in range(8) for side in "pn"}
    lines.append(deck.instance(cells, "xstage1", "stage1", s_p="l8_p", s_n="l8_n", ck_p="ck1g25_p",
                               ck_n="ck1g25_n", vgn="vgn", vdd="vdd", gnd="0", **lanes))

    # route loads as in the lane
    routes = [("ck5in", 40), ("ck2g5", 70), ("ck1g25", 20), ("quadrature", 10), ("launch", 10)]
    lines += [f"xw_{net}_{side} {net}_{side} 0 cparasitic c={load}f" for net, load in routes for side in "pn"]
    lines += ["xw_clk1g25 clk1g25 0 cparasitic c=60f", "xw_clk312 clk312 0 cparasitic c=40f",
              "xw_vgn vgn 0 cparasitic c=200f"]
    lines += deck.initial_conditions(corner, "\n".join(lines))
    lines += deck.transient(wave, title, deck.DATA_OPTIONS, "5p", PROBE_STOP, PROBE_STEP)
    return "\n".join(lines) + "\n", wave


def probe_edges(t, v, vdd_lv):
    """Data edges and the launching edge of every code, as offsets after the stage-1 sampling rises."""
    falls = measure.crossings(t, v["v(clk312)"], level=vdd_lv / 2, direction=-1)
    falls = falls[falls > POWERED]
    if falls.size == 0:
        raise ValueError(f"clk312 did not fall by {t[-1] * 1e9:.1f} ns, so no word was loaded")
    start = max(PROBE_FROM, falls[0] + PROBE_SKIP * PERIOD)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"the word loaded on the first clk312 fall leaves ser4 at {start * 1e9:.2f} ns, "
                         "after the probe stops")
    t = t[keep]
    clock = v["v(ck1g25_p)"][keep] - v["v(ck1g25_n)"][keep]
    quadrature = v["v(quadrature_p)"][keep] - v["v(quadrature_n)"][keep]
    rises = measure.crossings(t, clock, direction=+1)
    if rises.size < PROBE_RISES:
        raise ValueError(f"{rises.size} sampling rises after {start * 1e9:.2f} ns, {PROBE_RISES} needed")
    data = np.concatenate([measure.crossings(t, v[f"v(l{lane}_p)"][keep] - v[f"v(l{lane}_n)"][keep])
                           for lane in range(LANES)])
    if data.size < PROBE_EDGES:
        raise ValueError(f"{data.size} c2e data edges after {start * 1e9:.2f} ns, {PROBE_EDGES} needed")
    edges = offsets(data, rises)
    if edges.size < PROBE_EDGES:
        raise ValueError(f"{edges.size} c2e data edges after {start * 1e9:.2f} ns, {PROBE_EDGES} needed")
    signals = {"clock": clock, "quadrature": quadrature}
    launches = {code: measure.crossings(t, signals[name], direction=direction)
                for code, (name, direction) in LAUNCH.items()}
    return edges, launch_shifts(launches, rises), start


def phase_code(corner, log):
    """Phase select code that puts the c2e data edges mid-bit against the stage-1 sampling rise."""
    text, wave = probe_deck(corner, PROBE_CODE, "phase_probe")
    before = cpu_seconds()
    try:
        spice.run(text, corner.folder, "phase_probe")
        t, v = spice.read_wrdata(corner.folder / "phase_probe.txt", wave)
        edges, shifts, start = probe_edges(t, v, corner.vdd_lv)
        code, table = choose(edges, shifts)
    except (spice.SimulationError, ValueError) as exc:
        raise SystemExit(f"phase: {exc}") from None
    log(f"phase_probe_cpu_s = {cpu_seconds() - before:.4g}")
    log(f"phase_probe_from_ns = {start * 1e9:.4g}")
    log(f"phase_probe_edges = {edges.size}")
    log(f"phase_probe_edge_spread_ps = {(PERIOD - sum(table[code])) * 1e12:.4g}")
    for each, (setup, hold) in enumerate(table):
        log(f"phase_shift{each}_ps = {shifts[each] * 1e12:.4g}")
        log(f"phase_setup{each}_ps = {setup * 1e12:.4g}")
        log(f"phase_hold{each}_ps = {hold * 1e12:.4g}")
    log(f"phase_code = {code}")
    return code


def bench_deck(corner, code):
    """benches/cmos.sp with the corner's models and cells and the phase code."""
    text = (ROOT / "benches" / "cmos.sp").read_text()
    lines = text.splitlines()
    settings = [i for i, line in enumerate(lines) if line.startswith(".param phase0=")]
    if len(settings) != 1:
        raise SystemExit("phase: benches/cmos.sp must set the phase code pins once (.param phase0=...)")
    bits = deck.code_bits(code, 2, signed=False)
    lines[settings[0]] = f".param phase0={bits[0]} phase1={bits[1]}"
    lines = [f".include {ROOT / line.split()[1]}" if line.startswith(".include levels/") else line for line in lines]
    return "\n".join(lines[:1] + [f".include {corner.header}", f".include {corner.netlist}"] + lines[1:]) + "\n"


def figures(output):
    """name = number lines of a run; every figure that a row reads must be there and finite."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*) = (\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"figure {match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the cmos run printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"the cmos run printed {', '.join(bad)} as not a number")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.phase")
    parser.add_argument("--code", type=int, choices=range(CODES), help="phase code in place of the probe")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    def log(line):
        print(line, flush=True)

    code = phase_code(corner, log) if args.code is None else args.code
    before = cpu_seconds()
    try:
        output = spice.run(bench_deck(corner, code), corner.folder, "cmos")
        found = figures(output)
    except (spice.SimulationError, ValueError) as exc:
        raise SystemExit(f"phase: {exc}") from None
    for name, value in found.items():
        log(f"{name} = {value:.6g}")
    log(f"cmos_cpu_s = {cpu_seconds() - before:.4g}")
    log(f"bench_cpu_s = {cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
