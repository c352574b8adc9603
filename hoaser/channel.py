import argparse
import functools
import math
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import scipy.optimize
import skrf

from hoaser import spice

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# cross-section of the coupled microstrip
LENGTH = 25e-3  # m
HEIGHT = 27e-6  # m, trace above the plane
WIDTH = 40e-6  # m
GAP = 40e-6  # m, edge to edge inside a pair
PAIR_SPACE = 80e-6  # m, edge to edge between pairs
CONDUCTORS = ["a1p", "a1n", "lp", "ln", "a2p", "a2n"]

# dielectric
# Field lines between neighbouring traces run partly in air, so the mutual capacitances see a lower
# permittivity than the capacitances to the plane. This is what gives the line its far-end crosstalk.
EPS_GROUND = 4.1
EPS_MUTUAL = 2.6

# losses
# The skin coefficient (about three times smooth copper on this trace) and the loss tangent (about twice
# a plain build-up film) are scaled so that the 25 mm line has its 5.0 dB at 5 GHz.
R_DC = 36.0  # ohm/m, 40 um x 12 um copper
R_SKIN = 2.75e-2  # ohm/m/sqrt(Hz)
TAN_DELTA = 0.04
F_REFERENCE = 5e9  # Hz, the capacitance matrix holds here

# ladder
# 1 mm sections delay 6.6 ps each, a quarter of the 25 ps edge
SEGMENTS = 25

# Below 100 MHz the skin fit falls toward R_DC (42 against 121 ohm/m at 10 MHz), so the line loses
# 0.16 dB less there. The 10 Gb/s patterns carry little energy that low.
FIT_BAND = (1e8, 2e10)  # Hz
SKIN_SECTIONS = 3
DIELECTRIC_BRANCHES = 3

# ends
C_PAD = 200e-15  # F, pad and ESD at each end
R_TERM = 50.0  # ohm
C_CENTRE = 10e-12  # F

Z0 = 50.0  # ohm, single-ended port reference
UI = 100e-12  # s
RISE = 20e-12  # s, linear edge of the test pulse

Pulse = namedtuple("Pulse", "time voltage ui")


def positions():
    inner = WIDTH + GAP
    outer = WIDTH + PAIR_SPACE
    return np.cumsum([0, inner, outer, inner, outer, inner])


def inductance():
    """Per-unit-length inductance matrix (H/m): wires over a plane, a strip of width w as radius w/4."""
    x = positions()
    distance = np.abs(x[:, None] - x[None, :])
    np.fill_diagonal(distance, WIDTH / 4)
    return MU0 / (2 * math.pi) * np.log(np.hypot(distance, 2 * HEIGHT) / distance)


def capacitances():
    """Capacitance to the plane (F/m, vector) and between conductors (F/m, matrix) at F_REFERENCE."""
    air = MU0 * EPS0 * np.linalg.inv(inductance())
    ground = EPS_GROUND * air.sum(axis=1)
    mutual = -EPS_MUTUAL * (air - np.diag(np.diag(air)))
    return ground, mutual


def maxwell(ground, mutual):
    """Maxwell matrix from the capacitances to the plane (vector) and between conductors (matrix)."""
    return np.diag(ground + mutual.sum(axis=1)) - mutual


def capacitance():
    """Maxwell capacitance matrix (F/m) at F_REFERENCE."""
    return maxwell(*capacitances())


# The capacitances to the plane and within a pair hold 95 % of a pair's differential capacitance, so
# only they get dielectric branches. The small ones between pairs stay plain capacitors.
def lossy(i, j):
    """True where the capacitance between conductors i and j (i = j: to the plane) has dielectric branches."""
    return i // 2 == j // 2


def capacitance_parts():
    """Maxwell matrices (F/m) of the capacitances with dielectric branches and of the plain ones."""
    ground, mutual = capacitances()
    pairs = np.array([[lossy(i, j) for j in range(6)] for i in range(6)])
    return maxwell(ground, np.where(pairs, mutual, 0)), maxwell(np.zeros_like(ground), np.where(pairs, 0, mutual))


def resistance(f):
    return R_DC + R_SKIN * np.sqrt(f)


def conductance(f):
    """Per-unit-length conductance matrix (S/m), shape (..., 6, 6)."""
    f = np.asarray(f, dtype=float)
    return 2 * math.pi * f[..., None, None] * capacitance_parts()[0] * TAN_DELTA


# Both the ladder and the analytic solution use the fitted branches below. A resistance rising as sqrt(f)
# beside a fixed L, or a constant tan_delta beside a fixed C, is not causal, and the fitted networks
# carry the internal inductance and the drift of capacitance that go with their losses.
@functools.cache
def skin_fit():
    """Corner frequencies (Hz) and resistances (ohm/m) of the parallel R-L sections."""
    f = np.geomspace(*FIT_BAND, 200)
    target = resistance(f)

    def solve(log_corners):
        corners = np.exp(log_corners)
        x = (f[:, None] / corners[None, :]) ** 2
        basis = x / (1 + x) / target[:, None]
        weights, _ = scipy.optimize.nnls(basis, (target - R_DC) / target)
        return corners, weights

    def error(log_corners):
        corners, weights = solve(log_corners)
        x = (f[:, None] / corners[None, :]) ** 2
        return (R_DC + (x / (1 + x)) @ weights) / target - 1

    start = np.log(np.geomspace(FIT_BAND[0] * 3, FIT_BAND[1], SKIN_SECTIONS))
    best = scipy.optimize.least_squares(error, start)
    corners, weights = solve(best.x)
    return corners[weights > 0], weights[weights > 0]


@functools.cache
def dielectric_fit():
    """Corner frequencies (Hz), branch fractions and the bare fraction of every capacitance."""
    f = np.geomspace(*FIT_BAND, 200)

    def solve(log_corners):
        corners = np.exp(log_corners)
        x = f[:, None] / corners[None, :]
        weights, _ = scipy.optimize.nnls(x / (1 + x ** 2) / TAN_DELTA, np.ones_like(f))
        return corners, weights

    def error(log_corners):
        corners, weights = solve(log_corners)
        x = f[:, None] / corners[None, :]
        return (x / (1 + x ** 2)) @ weights / TAN_DELTA - 1

    start = np.log(np.geomspace(*FIT_BAND, DIELECTRIC_BRANCHES))
    best = scipy.optimize.least_squares(error, start)
    corners, weights = solve(best.x)
    corners, weights = corners[weights > 0], weights[weights > 0]
    x = F_REFERENCE / corners
    bare = 1 - np.sum(weights / (1 + x ** 2))
    return corners, weights, bare


def skin_impedance(f):
    """Series impedance (ohm/m) of the fitted skin branch, Rdc plus sections."""
    corners, weights = skin_fit()
    s = 1j * np.asarray(f, dtype=float)[..., None] / corners
    return R_DC + (weights * s / (1 + s)).sum(axis=-1)


def dielectric_factor(f):
    """Complex admittance of every fitted capacitance divided by j 2 pi f C."""
    corners, weights, bare = dielectric_fit()
    s = 1j * np.asarray(f, dtype=float)[..., None] / corners
    return bare + (weights / (1 + s)).sum(axis=-1)


def series_impedance(f):
    """Z(f) per metre, shape (..., 6, 6)."""
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f[..., None, None]
    return 1j * omega * inductance() + skin_impedance(f)[..., None, None] * np.eye(6)


def shunt_admittance(f):
    """Y(f) per metre, shape (..., 6, 6)."""
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f[..., None, None]
    lossy_part, plain_part = capacitance_parts()
    return 1j * omega * (dielectric_factor(f)[..., None, None] * lossy_part + plain_part)


def line_admittance(f, length=LENGTH):
    """12-port Y matrix of the line, near ends then far ends, in CONDUCTORS order."""
    z = series_impedance(f)
    y = shunt_admittance(f)

    # modal chain matrix: A = cosh(sqrt(ZY) l), B = S Z, C = Y S, D = Z^-1 A Z, S = sinh(sqrt(ZY) l) / sqrt(ZY)
    eigenvalues, modes = np.linalg.eig(z @ y)
    gamma = np.sqrt(eigenvalues)
    inverse = np.linalg.inv(modes)
    safe = np.where(gamma == 0, 1, gamma)
    sinhc = np.where(gamma == 0, length, np.sinh(safe * length) / safe)
    a = modes @ (np.cosh(gamma * length)[..., None] * inverse)
    s = modes @ (sinhc[..., None] * inverse)
    b = s @ z
    c = y @ s
    d = np.linalg.solve(z, a @ z)

    b_inverse = np.linalg.inv(b)
    return np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])


def line_network(f, pads=False):
    """Single-ended 12-port of the line, every port 50 ohm, with C_PAD on every end if pads."""
    f = np.asarray(f, dtype=float)
    y = line_admittance(f)
    if pads:
        y = y + 2j * math.pi * f[:, None, None] * C_PAD * np.eye(12)
    s = skrf.network.y2s(y, z0=Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z0, name="channel")


def mixed_mode(f, pads=False):
    """Differential 6-port: near a1, near lane, near a2, far a1, far lane, far a2 (100 ohm)."""
    network = line_network(f, pads)
    network.se2gmm(p=6)
    return network.s[:, :6, :6]


def lane_s21(f, pads=False):
    return mixed_mode(f, pads)[:, 4, 1]


def crosstalk(f, pads=False):
    """NEXT and FEXT into the lane pair from aggressor pair 1, differential, complex."""
    s = mixed_mode(f, pads)
    return s[:, 1, 0], s[:, 4, 0]


def differential_impedance(f):
    """Characteristic differential impedance of the lane pair with the other conductors carrying no current."""
    z = series_impedance(f)
    eigenvalues, modes = np.linalg.eig(z @ shunt_admittance(f))
    root = modes @ (np.sqrt(eigenvalues)[..., None] * np.linalg.inv(modes))
    characteristic = np.linalg.solve(root, z)
    pair = np.array([0, 0, 1, -1, 0, 0])
    return pair @ characteristic @ pair


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def pulse_spectrum(f, ui=UI, rise=RISE):
    """Trapezoid of 1 V, 50% width ui and linear edges of rise, starting to rise at t = 0."""
    return ui * np.sinc(f * ui) * np.sinc(f * rise) * np.exp(-1j * math.pi * f * (ui + rise))


def pulse_response(ui=UI, rise=RISE, pads=False, step=25e6, f_max=40e9, dt=0.5e-12, span=4e-9):
    """Far-end differential voltage of the lane for a 1 V differential pulse into a matched line."""
    f = np.arange(0, f_max + step / 2, step)
    spectrum = lane_s21(f, pads) * pulse_spectrum(f, ui, rise)
    points = int(round(1 / (step * dt)))
    voltage = np.fft.irfft(spectrum, n=points) / dt
    time = np.arange(points) * dt
    keep = time < span
    return Pulse(time[keep], voltage[keep], ui)


def post_cursor_code(pulse, main_ma=12.0, step_ma=0.3, codes=16):
    """Tap code that cancels the first post-cursor of pulse (a Pulse of time, voltage, ui)."""
    time = np.asarray(pulse.time, dtype=float)
    voltage = np.asarray(pulse.voltage, dtype=float)
    if time.size < 2 or time.shape != voltage.shape:
        raise ValueError("pulse needs matching time and voltage arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or not pulse.ui > 0:
        raise ValueError("pulse holds a non-finite value or no unit interval")
    if np.any(np.diff(time) <= 0):
        raise ValueError("pulse time must increase")
    peak = np.argmax(voltage)
    if voltage[peak] <= 0 or time[peak] + pulse.ui > time[-1]:
        raise ValueError("pulse has no positive main cursor with a post-cursor after it")
    h0 = voltage[peak]
    h1 = np.interp(time[peak] + pulse.ui, time, voltage)

    # output Im x[n] - It x[n-1] meets h: (Im h1 - It h0) x[n-1] vanishes at It = Im h1 / h0
    tap_ma = main_ma * h1 / h0
    return int(np.clip(math.floor(tap_ma / step_ma + 0.5), 0, codes - 1))


def _number(value):
    return f"{value:.6g}"


def ladder_text(segments=SEGMENTS):
    """The channel and rx_term subcircuits."""
    if not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments must be a positive integer, not {segments!r}")
    dz = LENGTH / segments
    inductances = inductance()
    ground, mutual = capacitances()
    skin_corners, skin_weights = skin_fit()
    dielectric_corners, dielectric_weights, bare = dielectric_fit()
    n = len(CONDUCTORS)

    def node(i, k):
        if k == 0:
            return "n" + CONDUCTORS[i]
        if k == segments:
            return "f" + CONDUCTORS[i]
        return f"{CONDUCTORS[i]}_{k}"

    def capacitor(name, a, b, value, branches):
        if not branches:
            return [f"c{name} {a} {b} {_number(value)}"]
        out = [f"c{name} {a} {b} {_number(bare * value)}"]
        for j, (corner, weight) in enumerate(zip(dielectric_corners, dielectric_weights)):
            branch = weight * value
            out.append(f"cd{name}_{j} {a} {name}_{j} {_number(branch)}")
            out.append(f"rd{name}_{j} {name}_{j} {b} {_number(1 / (2 * math.pi * corner * branch))}")
        return out

    names = " ".join(["n" + c for c in CONDUCTORS] + ["f" + c for c in CONDUCTORS])
    lines = [f".subckt channel {names} gnd"]
    for k in range(segments + 1):
        share = dz / 2 if k in (0, segments) else dz

        # shunt at node k
        for i in range(n):
            lines += capacitor(f"g_{CONDUCTORS[i]}_{k}", node(i, k), "gnd", ground[i] * share, lossy(i, i))
        for i in range(n):
            for j in range(i + 1, n):
                lines += capacitor(f"m_{CONDUCTORS[i]}_{CONDUCTORS[j]}_{k}", node(i, k), node(j, k),
                                   mutual[i, j] * share, lossy(i, j))
        if k == segments:
            break

        # series from node k to k + 1
        for i, name in enumerate(CONDUCTORS):
            tag = f"{name}_{k}"
            chain = [node(i, k)] + [f"{tag}_s{j}" for j in range(len(skin_weights) + 1)] + [node(i, k + 1)]
            lines.append(f"l{tag} {chain[0]} {chain[1]} {_number(inductances[i, i] * dz)}")
            lines.append(f"rdc{tag} {chain[1]} {chain[2]} {_number(R_DC * dz)}")
            for j, (corner, weight) in enumerate(zip(skin_corners, skin_weights)):
                resistor = weight * dz
                a, b = chain[j + 2], chain[j + 3]
                lines.append(f"rs{tag}_{j} {a} {b} {_number(resistor)}")
                lines.append(f"ls{tag}_{j} {a} {b} {_number(resistor / (2 * math.pi * corner))}")
        for i in range(n):
            for j in range(i + 1, n):
                coupling = inductances[i, j] / math.sqrt(inductances[i, i] * inductances[j, j])
                lines.append(f"k{CONDUCTORS[i]}_{CONDUCTORS[j]}_{k} l{CONDUCTORS[i]}_{k} l{CONDUCTORS[j]}_{k} "
                             f"{_number(coupling)}")
    lines.append(".ends channel")
    lines += [
        "",
        ".subckt rx_term inp inn gnd",
        "* plain capacitors, because cparasitic exists only with the kit models loaded",
        f"cpadp inp gnd {_number(C_PAD)}",
        f"cpadn inn gnd {_number(C_PAD)}",
        f"rtp inp centre {_number(R_TERM)}",
        f"rtn inn centre {_number(R_TERM)}",
        f"ccentre centre gnd {_number(C_CENTRE)}",
        ".ends rx_term",
    ]
    return "\n".join(lines) + "\n"


def build(path, segments=SEGMENTS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* generated by hoaser/channel.py, do not edit\n" + ladder_text(segments))
    return path


def _terminations():
    lines = []
    for name in CONDUCTORS:
        if name not in ("lp", "ln"):
            lines.append(f"rn{name} n{name} 0 {_number(Z0)}")
        lines.append(f"rf{name} f{name} 0 {_number(Z0)}")
    return lines


def _child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def ladder_ac(folder, f_start=1e8, f_stop=15e9, points=150, segments=SEGMENTS):
    """Differential S21, NEXT and FEXT of the ladder from one ngspice ac run, every end 50 ohm to ground.

    The lane pair is driven, so NEXT and FEXT are read on aggressor pair 1. The line is reciprocal and
    the same from either end, so these equal the crosstalk from aggressor pair 1 into the lane.
    """
    folder = Path(folder)
    build(folder / "channel.spice", segments)
    ports = " ".join(["n" + c for c in CONDUCTORS] + ["f" + c for c in CONDUCTORS])
    deck = ["channel ladder ac", ".include channel.spice", f"xline {ports} 0 channel",
            "vp sp 0 dc 0 ac 0.5", "vn sn 0 dc 0 ac -0.5",
            f"rsp sp nlp {_number(Z0)}", f"rsn sn nln {_number(Z0)}"]
    deck += _terminations()
    deck += [".control", f"ac lin {points} {f_start:g} {f_stop:g}",
             "let thru = v(flp) - v(fln)", "let near = v(na1p) - v(na1n)", "let far = v(fa1p) - v(fa1n)",
             "wrdata ac.txt real(thru) imag(thru) real(near) imag(near) real(far) imag(far)", ".endc", ".end"]
    before = _child_cpu()
    spice.run("\n".join(deck) + "\n", folder, name="ac")
    cpu = _child_cpu() - before
    names = ["s21", "next", "fext"]
    f, columns = spice.read_wrdata(folder / "ac.txt", [f"{name}_{part}" for name in names for part in "ri"])

    # 1 V differential source behind 100 ohm, so S = 2 V
    result = {name: 2 * (columns[f"{name}_r"] + 1j * columns[f"{name}_i"]) for name in names}
    return f, result, cpu


def ladder_pulse(folder, ui=UI, rise=RISE, delay=20e-12, stop=0.6e-9, segments=SEGMENTS):
    """Far-end differential pulse of the ladder from an ngspice tran run, time from the pulse start."""
    folder = Path(folder)
    build(folder / "channel.spice", segments)
    ports = " ".join(["n" + c for c in CONDUCTORS] + ["f" + c for c in CONDUCTORS])
    width = ui - rise

    # 2 V behind 100 ohm puts 1 V on a matched line
    deck = ["channel ladder pulse", ".include channel.spice", f"xline {ports} 0 channel",
            f"vp sp 0 pulse(0 1 {delay:g} {rise:g} {rise:g} {width:g} 1)",
            f"vn sn 0 pulse(0 -1 {delay:g} {rise:g} {rise:g} {width:g} 1)",
            f"rsp sp nlp {_number(Z0)}", f"rsn sn nln {_number(Z0)}"]
    deck += _terminations()
    deck += [".control", f"tran 1p {stop:g}", "let far = v(flp) - v(fln)",
             "linearize far", "wrdata tran.txt far", ".endc", ".end"]
    before = _child_cpu()
    spice.run("\n".join(deck) + "\n", folder, name="tran")
    cpu = _child_cpu() - before
    time, columns = spice.read_wrdata(folder / "tran.txt", ["far"])
    return Pulse(time - delay, columns["far"], ui), cpu


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 20e9, 400)
    s = mixed_mode(f)
    loss = loss_db(s[:, 4, 1])
    near, far = 20 * np.log10(np.abs(s[:, 1, 0])), 20 * np.log10(np.abs(s[:, 4, 0]))
    marked = loss_db(lane_s21([F_REFERENCE]))[0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    top.plot(f / 1e9, loss, color="C0", label="lane pair, SDD21")
    top.plot(F_REFERENCE / 1e9, marked, "o", color="C3")
    top.annotate(f"{marked:.2f} dB at {F_REFERENCE / 1e9:g} GHz", (F_REFERENCE / 1e9, marked),
                 xytext=(10, 6), textcoords="offset points")
    top.set_ylabel("insertion loss (dB)")
    top.invert_yaxis()
    top.grid(alpha=0.3)
    top.legend(loc="upper right")
    bottom.plot(f / 1e9, near, color="C1", label="NEXT from aggressor 1")
    bottom.plot(f / 1e9, far, color="C2", label="FEXT from aggressor 1")
    bottom.set_ylabel("crosstalk (dB)")
    bottom.set_ylim(-80, -30)
    bottom.set_xlabel("frequency (GHz)")
    bottom.grid(alpha=0.3)
    bottom.legend(loc="lower right")
    figure.suptitle("channel model, 25 mm coupled microstrip\nline alone, 100 ohm differential reference", fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoaser.channel")
    parser.add_argument("netlist", nargs="?", help="write the channel and rx_term subcircuits here")
    parser.add_argument("--plot", help="write the loss and crosstalk plot here")
    args = parser.parse_args(argv)
    if not args.netlist and not args.plot:
        parser.error("give a netlist path or --plot")
    if args.netlist:
        build(args.netlist)
    if args.plot:
        plot(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
