import math
from dataclasses import dataclass

import numpy as np
import scipy.special

from hoaser import measure, prbs
from model import line, stream
from model.line import UI

# PRBS7 after a warm-up longer than the step responses, eight periods compared
WARMUP_BITS = 96
PERIODS = 8
GRID = 1e-12

# BER estimate at the far end: assumed random noise at the receiver input, random jitter as
# Gaussian and deterministic jitter as two Diracs at its peaks
NOISE_MV = 1.0
BER_RJ_PS = stream.RJ_PS
BER_DJ_PS = stream.DJ_PS


class Link:
    """The lane from driver to far end at one corner and one set of codes."""

    def __init__(self, params, codes, seed=1, jitter=True):
        swing, rise, offset = params.need("swing_mvppd", "rise_ps", "pad_offset_mv")
        if not swing > 0:
            raise ValueError(f"{params.corner}: pad swing {swing} mVppd is not positive")
        self.amplitude = swing / 2
        self.ratio = stream.tap_ratio(params, codes.tap)
        if not 0 <= self.ratio < 1:
            raise ValueError(f"{params.corner}: post-cursor of {self.ratio:.3g} of the main cursor at tap {codes.tap}")
        self.even_odd_ps = stream.even_minus_odd_ps(params, codes.duty)
        self.offset = offset
        self.steps = line.steps(rise)
        self.jitter = stream.Jitter(seed) if jitter else None

    def lane_edges(self, bits, active=None, first_index=0):
        bits = np.asarray(bits)
        active = np.ones(bits.size) if active is None else np.asarray(active, dtype=float)
        level = stream.levels(bits, active, self.amplitude, self.ratio)
        deltas = np.diff(np.concatenate([[0.0], level]))
        index = first_index + np.arange(bits.size)
        centres = index * UI + stream.boundary_shift(index, self.even_odd_ps)
        if self.jitter is not None:
            centres = centres + self.jitter(index * UI)
        return centres - self.steps.lead, deltas

    def waveform(self, end, times, bits, active=None, first_index=0, aggressors=True):
        """Differential voltage (mV) at the lane's pad or far end at times, for bits from first_index on."""
        table, crossing = self.steps.tables(end)
        starts, deltas = self.lane_edges(bits, active, first_index)
        value = stream.evaluate(times, starts, deltas, table)
        if aggressors:
            count = first_index + len(bits)
            for pair in range(len(stream.AGGRESSORS)):
                other = stream.aggressor_bits(pair, count)[first_index:]
                other_starts, other_deltas = stream.aggressor_edges(pair, other, first_index, self.amplitude,
                                                                     self.steps.lead)
                value += stream.evaluate(times, other_starts, other_deltas, crossing[pair])
        scale = 1.0 if end == "pad" else self.steps.far[-1] / self.steps.pad[-1]
        return value + scale * self.offset

    def centre(self, end, index):
        """Middle of bit index at the line end, between its own crossings with no duty error."""
        delay = self.steps.pad_delay if end == "pad" else self.steps.far_delay
        return np.asarray(index) * UI + delay + UI / 2


def pattern():
    bits = prbs.prbs7(WARMUP_BITS + PERIODS * 127)
    return bits, np.arange(WARMUP_BITS, bits.size)


def opening(values, bits):
    """Lowest one less highest zero (mV)."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an opening needs matching values and bits of both levels")
    return float(values[bits == 1].min() - values[bits == 0].max())


@dataclass
class Eye:
    """Far-end eye: the waveform on a 1 ps grid, its best phase from the first compared bit's nominal centre."""

    time: np.ndarray
    voltage: np.ndarray
    bits: np.ndarray
    phase_ui: float
    height_mv: float
    width_ui: float


def far_eye(params, codes, seed=1):
    link = Link(params, codes, seed)
    bits, compared = pattern()
    first = link.centre("far", compared[0]) - UI / 2
    time = np.arange(first, first + compared.size * UI, GRID)
    voltage = link.waveform("far", time, bits)
    window = (time[0], time[-1])
    phase = measure.best_phase(time, voltage * 1e-3, UI, window)
    samples = time[0] + phase + np.arange(compared.size) * UI
    values = np.interp(samples, time, voltage)
    height = opening(values, bits[compared])
    width = measure.eye_width(time, voltage, UI, window)
    return Eye(time, voltage, bits[compared], phase / UI - 0.5, height, width)


def far_end(params, codes, seed=1):
    """Far-end eye height (mVppd) at the best phase and width (UI) at zero, PRBS7 with aggressors and jitter."""
    eye = far_eye(params, codes, seed)
    return eye.height_mv, eye.width_ui


def pad_levels(params, codes, phase_ui, seed=1):
    """Lowest one and highest zero (mV) of the lane's pad at phase_ui from the bit centre, as comp1 samples it."""
    if not math.isfinite(phase_ui) or abs(phase_ui) >= 0.5:
        raise ValueError(f"sampling phase {phase_ui} UI lies outside its bit")
    link = Link(params, codes, seed)
    bits, compared = pattern()
    samples = link.centre("pad", compared) + phase_ui * UI
    values = link.waveform("pad", samples, bits)
    sent = bits[compared]
    opening(values, sent)
    return float(values[sent == 1].min()), float(values[sent == 0].max())


def pad(params, codes, phase_ui, seed=1):
    """Eye height (mVppd) of the lane's pad at phase_ui from the bit centre."""
    low, high = pad_levels(params, codes, phase_ui, seed)
    return low - high


def q_log10(margin, sigma):
    """log10 of the Gaussian tail beyond margin for a standard deviation sigma."""
    return scipy.special.log_ndtr(-np.asarray(margin, dtype=float) / np.asarray(sigma, dtype=float)) / math.log(10)


def error_rate_log10(margins_mv, slopes_mv_ps, noise_mv, rj_ps):
    """log10 of the mean error rate of decisions with the given margins (mV, signed toward the right bit).

    Each decision sees noise_mv of voltage noise and rj_ps of jitter through its own slope.
    """
    margins = np.asarray(margins_mv, dtype=float)
    slopes = np.asarray(slopes_mv_ps, dtype=float)
    if margins.size == 0 or margins.shape != slopes.shape:
        raise ValueError("margins and slopes must be matching, non-empty")
    if not (noise_mv > 0 and rj_ps >= 0):
        raise ValueError("noise must be positive and jitter not negative")
    sigma = np.sqrt(noise_mv ** 2 + (slopes * rj_ps) ** 2)
    logs = q_log10(margins, sigma)
    return float(scipy.special.logsumexp(logs * math.log(10)) / math.log(10) - math.log10(margins.size))


def ber_log10(params, codes):
    """BER estimate (log10) at the far end's best phase, and the noise and jitter that it assumes.

    The waveform carries ISI, duty and crosstalk without jitter; each bit is decided at the best
    phase moved by the deterministic jitter's peak either way.
    """
    eye = far_eye(params, codes)
    link = Link(params, codes, jitter=False)
    bits, compared = pattern()
    centres = link.centre("far", compared) + eye.phase_ui * UI
    signs = 2.0 * bits[compared] - 1
    margins, slopes = [], []
    for shift in (-BER_DJ_PS, BER_DJ_PS):
        at = centres + shift * 1e-12
        value = link.waveform("far", at, bits)
        slope = (link.waveform("far", at + 0.5e-12, bits) - link.waveform("far", at - 0.5e-12, bits))
        margins.append(signs * value)
        slopes.append(np.abs(slope))
    estimate = error_rate_log10(np.concatenate(margins), np.concatenate(slopes), NOISE_MV, BER_RJ_PS)
    return estimate, {"ber_noise_mv": NOISE_MV, "ber_rj_ps": BER_RJ_PS, "ber_dj_ps": BER_DJ_PS,
                      "ber_bits": int(compared.size)}
