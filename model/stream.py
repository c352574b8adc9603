import math

import numpy as np

from hoaser import prbs
from hoaser.deck import code_bits
from model import line
from model.line import UI

# jitter on every lane edge
RJ_PS = 0.5
DJ_PS = 5.0
# sinusoidal, at a frequency that is no harmonic of the bit or word rate
DJ_HZ = 97.3e6

# aggressor pairs, each with its own PRBS31 seed and its skew against the lane's bit edges
AGGRESSORS = ((0x1234567, 37e-12), (0x2ABCDEF, 71e-12))


def even_minus_odd_ps(params, duty_code):
    """Even minus odd at the pad (ps): the raw error plus the change of every duty bit that the code sets."""
    raw, bits = params.need("duty_raw_ps", "duty_bit_ps")
    return raw + sum(step for step, set_bit in zip(bits, code_bits(duty_code, 7, signed=True)) if set_bit)


def trim_mv(params, trim_code):
    """Rise of a comparator's trip point (mV) for a trim code, the sum over the bits that it sets."""
    bits = params.need("trim_bit_mv")
    return sum(step for step, set_bit in zip(bits, code_bits(trim_code, 6, signed=True)) if set_bit)


def tap_ratio(params, tap_code):
    code_bits(tap_code, 4, signed=False)
    return params.need("tap_step_ratio") * tap_code


def levels(bits, active, amplitude_mv, ratio):
    """Pad level (mV) of every bit: main cursor less the post-cursor, zero while the driver idles."""
    signs = 2.0 * np.asarray(bits, dtype=float) - 1
    previous = np.concatenate([[0.0], signs[:-1]])
    return np.asarray(active, dtype=float) * amplitude_mv * (signs - ratio * previous)


def boundary_shift(index, even_odd_ps):
    """Shift (s) of the edge that starts bit index: even bits start d/4 early and end d/4 late."""
    index = np.asarray(index)
    return np.where(index % 2 == 0, -1.0, 1.0) * even_odd_ps * 1e-12 / 4


class Jitter:
    """Random and sinusoidal jitter (s) of the edges at given times, from a seeded generator."""

    def __init__(self, seed, rj_ps=RJ_PS, dj_ps=DJ_PS, dj_hz=DJ_HZ):
        self.random = np.random.default_rng(seed)
        self.rj = rj_ps * 1e-12
        self.dj = dj_ps * 1e-12
        self.dj_hz = dj_hz
        self.dj_phase = self.random.uniform(0, 2 * math.pi)

    def __call__(self, times):
        times = np.asarray(times, dtype=float)
        swing = self.dj * np.sin(2 * math.pi * self.dj_hz * times + self.dj_phase)
        return swing + self.random.normal(0.0, self.rj, times.shape)


def evaluate(times, starts, deltas, table):
    """Sum of the step response table (every line.DT) started at each start and scaled by its delta.

    starts must increase. Past line.SPAN a step holds the table's last value.
    """
    times = np.atleast_1d(np.asarray(times, dtype=float))
    starts = np.asarray(starts, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    if starts.shape != deltas.shape or starts.ndim != 1:
        raise ValueError("edge starts and steps must be matching vectors")
    if starts.size > 1 and np.any(np.diff(starts) < 0):
        raise ValueError("edge starts must not decrease")
    grid = np.arange(table.size) * line.DT
    span = table.size * line.DT

    # a few instants: every edge against every instant
    if times.size * starts.size <= 1 << 16:
        delay = times[:, None] - starts[None, :]
        inside = (delay >= 0) & (delay < span)
        response = np.where(inside, np.interp(delay, grid, table), np.where(delay >= span, table[-1], 0.0))
        return response @ deltas

    settled = np.concatenate([[0.0], np.cumsum(deltas)])
    newest = np.searchsorted(starts, times, side="right")
    oldest = np.searchsorted(starts, times - span, side="right")
    value = table[-1] * settled[oldest]
    for offset in range(int((newest - oldest).max(initial=0))):
        index = oldest + offset
        inside = index < newest
        index = np.minimum(index, starts.size - 1)
        value += np.where(inside, deltas[index] * np.interp(times - starts[index], grid, table), 0.0)
    return value


def aggressor_bits(pair, count):
    seed, _ = AGGRESSORS[pair]
    return prbs.prbs31(count, seed=seed)


def aggressor_edges(pair, bits, first_index, amplitude_mv, lead):
    """Edge starts and steps of an aggressor pair whose bit first_index starts at first_index UI plus its skew."""
    _, skew = AGGRESSORS[pair]
    level = levels(bits, np.ones(len(bits)), amplitude_mv, 0.0)
    deltas = np.diff(np.concatenate([[0.0], level]))
    starts = (first_index + np.arange(len(bits))) * UI + skew - lead
    return starts, deltas
