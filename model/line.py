import functools
import math
from dataclasses import dataclass

import numpy as np

from hoaser import channel

UI = 100e-12

# frequency grid of the responses: 25 MHz bins repeat every 40 ns, far longer than any tail
STEP_HZ = 25e6
TOP_HZ = 60e9
DT = 0.5e-12
# a step response is kept this long after its edge starts, and later holds its last value; the
# skin loss lifts the pad 1.5% over its settled value 4 ns after an edge, 0.2% after 8 ns
SPAN = 8e-9

# near-end ports of the line in channel.CONDUCTORS order, then the far ends
LANE = (2, 3)
AGGRESSORS = ((0, 1), (4, 5))
FAR = 6

NEAR_RESISTANCE = 50.0  # ohm, rppd to vdd on the lane, source resistance on the aggressors


def end_admittance(f):
    """Admittance (S) that the pads, the near-end resistors and the three far-end rx_term add to the line's 12 ports."""
    f = np.asarray(f, dtype=float)
    omega = 2 * math.pi * f
    y = np.zeros(f.shape + (12, 12), dtype=complex)
    y += 1j * omega[:, None, None] * channel.C_PAD * np.eye(12)
    y[:, range(6), range(6)] += 1 / NEAR_RESISTANCE

    # each far-end pair: 50 ohm a side to a centre tap decoupled by C_CENTRE
    g = 1 / channel.R_TERM
    centre = 1j * omega * channel.C_CENTRE
    shared = g * g / (2 * g + centre)
    for pair in range(3):
        p, n = FAR + 2 * pair, FAR + 2 * pair + 1
        block = np.array([[1, 1], [1, 1]])
        y[:, p:n + 1, p:n + 1] += g * np.eye(2) - shared[:, None, None] * block
    return y


def impedances(f, ends=end_admittance):
    """Port voltages (V) for 1 A into each port, shape (F, 12, 12): Z[:, port, driven]."""
    y = channel.line_admittance(f) + ends(f)
    return np.linalg.inv(y)


def differential(z, out, driven):
    """Differential voltage across the pair out for +1/2 A into driven[0] and -1/2 A into driven[1]."""
    p, n = out
    a, b = driven
    return 0.5 * (z[:, p, a] - z[:, p, b] - z[:, n, a] + z[:, n, b])


@functools.cache
def transfers():
    """Frequency grid and the transfers of a differential current step, normalised to the lane pad's DC value.

    pad and far are the lane's own pad and far end; next and fext list the lane's pad and far end
    for each aggressor pair driven the same way.
    """
    # the first bin stands for DC, where the line admittance is singular
    f = np.arange(0, TOP_HZ + STEP_HZ / 2, STEP_HZ)
    z = impedances(np.maximum(f, 1e3))
    far = (FAR + LANE[0], FAR + LANE[1])
    pad = differential(z, LANE, LANE)
    scale = pad[0].real
    result = {"pad": pad / scale, "far": differential(z, far, LANE) / scale,
              "next": [differential(z, LANE, pair) / scale for pair in AGGRESSORS],
              "fext": [differential(z, far, pair) / scale for pair in AGGRESSORS]}
    return f, result


def ramp_response(transfer, f, width):
    """Response to a linear step of unit height that rises from 0 to 1 over width from t = 0, every DT."""
    points = int(round(1 / (STEP_HZ * DT)))
    edge = np.sinc(f * width) * np.exp(-1j * math.pi * f * width)
    impulse = np.fft.irfft(transfer * edge, n=points) / DT
    keep = int(round(SPAN / DT))
    return np.cumsum(impulse)[:keep] * DT


def rise_20_80(step):
    """20 to 80% time (s) of a step response that settles at its last value."""
    final = step[-1]
    if not final > 0:
        raise ValueError("step response does not settle positive")
    low = np.argmax(step >= 0.2 * final)
    high = np.argmax(step >= 0.8 * final)
    return _crossing(step, high, 0.8 * final) - _crossing(step, low, 0.2 * final)


def _crossing(step, index, level):
    if index == 0:
        return 0.0
    a, b = step[index - 1], step[index]
    return (index - 1 + (level - a) / (b - a)) * DT


@dataclass
class Steps:
    """Step responses of the pad and far end to one driver edge, every DT from the start of the edge.

    Values are per unit of settled pad amplitude. An edge is centred at lead after its start, and
    bit centres lie pad_delay (or far_delay) after the edge centre plus half a UI.
    """

    width: float
    lead: float
    pad: np.ndarray
    far: np.ndarray
    next: list
    fext: list
    pad_delay: float
    far_delay: float

    def tables(self, end):
        if end == "pad":
            return self.pad, self.next
        if end == "far":
            return self.far, self.fext
        raise ValueError(f"no line end {end!r}")


@functools.cache
def steps(rise_ps):
    """Step responses for a driver whose pad edge is rise_ps from 20 to 80%, line and pads as load.

    The driver's current ramps linearly, and its width is found so that the modelled pad, with its
    capacitance and the line, has the characterised edge.
    """
    rise = float(rise_ps) * 1e-12
    if not math.isfinite(rise) or rise <= 0:
        raise ValueError(f"pad edge of {rise_ps} ps is not a positive time")
    f, transfer = transfers()

    def pad_rise(width):
        return rise_20_80(ramp_response(transfer["pad"], f, width))

    low, high = 1e-12, rise / 0.6
    if pad_rise(low) > rise:
        raise ValueError(f"the pad's own load gives a {pad_rise(low) * 1e12:.3g} ps edge, "
                         f"slower than the characterised {rise_ps} ps")
    if pad_rise(high) < rise:
        raise ValueError(f"no current ramp up to {high * 1e12:.3g} ps gives a {rise_ps} ps pad edge")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if pad_rise(middle) < rise else (low, middle)
    width = 0.5 * (low + high)

    def ramp(transfer_f):
        return ramp_response(transfer_f, f, width)

    pad, far = ramp(transfer["pad"]), ramp(transfer["far"])
    lead = width / 2
    return Steps(width=width, lead=lead, pad=pad, far=far,
                 next=[ramp(item) for item in transfer["next"]], fext=[ramp(item) for item in transfer["fext"]],
                 pad_delay=_crossing(pad, np.argmax(pad >= 0.5 * pad[-1]), 0.5 * pad[-1]) - lead,
                 far_delay=_crossing(far, np.argmax(far >= 0.5 * far[-1]), 0.5 * far[-1]) - lead)
