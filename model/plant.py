import dataclasses
import math

import numpy as np

from hoaser.deck import WORD, WORD_BITS, code_bits
from model import eye, stream
from model.line import UI

# input-referred noise of each comparator decision, a model assumption (the transistor benches are
# noiseless); about a third of a trim step, so single decisions near the trip point still dither
NOISE_MV = 0.8

# serial bit of the strobed word that comp1 decides on; the checker seeds from comp1's own samples,
# so the position only has to be fixed
SAMPLED_BIT = 20

# bits kept ahead of the strobed word: the step responses settle within line.SPAN (80 bits)
HISTORY_BITS = 96

DETECTOR_CARRIER_HZ = 5e9
CROSSTALK_WORDS = 512


class Plant:
    """The lane as the logic sees it: both comparators' decisions for each strobed word.

    Words and codes between two strobes are taken to be those of the later strobe.
    """

    def __init__(self, params, seed=1, noise_mv=NOISE_MV, sampled_bit=SAMPLED_BIT):
        self.params = params
        (self.gain, self.ripple, tau, self.offset0, self.offset1, self.threshold_step,
         self.phase) = params.need("det_mv_per_ps", "det_ripple_mv", "det_tau_ns", "comp0_offset_mv",
                                   "comp1_offset_mv", "thr_step_mv", "sample_phase_ui")
        params.need("swing_mvppd", "rise_ps", "tap_step_ratio", "pad_offset_mv", "duty_raw_ps", "duty_bit_ps",
                    "trim_bit_mv")
        if not tau > 0:
            raise ValueError(f"{params.corner}: detector time constant {tau} ns is not positive")
        if not abs(self.phase) < 0.5:
            raise ValueError(f"{params.corner}: sampling phase {self.phase} UI lies outside its bit")
        if not 0 <= sampled_bit < WORD_BITS - 1:
            raise ValueError(f"sampled bit {sampled_bit} must have a bit after it in the word")
        if not noise_mv >= 0:
            raise ValueError(f"comparator noise {noise_mv} mV is negative")
        # two equal poles whose sum is the characterised time constant
        self.pole = tau * 1e-9 / 2
        self.noise = noise_mv
        self.sampled_bit = sampled_bit
        self.random = np.random.default_rng(seed)
        self.jitter = stream.Jitter(seed + 1)
        self.ripple_phase = self.random.uniform(0, 2 * math.pi)
        self.links = {}

        self.time = None
        self.first_index = None
        self.detector = np.zeros(2)
        self.history = None
        self.history_active = None
        self.last_index = None
        self.last_word = None
        self.aggressor_cache = [np.zeros(0, dtype=np.uint8) for _ in stream.AGGRESSORS]
        self.crosstalk_cache = {}

    def link(self, codes):
        key = (codes.duty, codes.tap)
        if key not in self.links:
            self.links[key] = eye.Link(self.params, codes, jitter=False)
        return self.links[key]

    def strobe(self, time_s, codes, word):
        """comp0 and comp1 (0 or 1) for the word that carried strobe_en, sent from time_s, first bit first."""
        word = np.asarray(word)
        if word.shape != (WORD_BITS,) or not np.all((word == 0) | (word == 1)):
            raise ValueError(f"a strobed word is {WORD_BITS} bits of 0 and 1")
        if not math.isfinite(time_s):
            raise ValueError(f"strobe time {time_s} is not finite")
        for name, width, signed in (("duty", 7, True), ("tap", 4, False), ("idle", 1, False),
                                    ("trim0", 6, True), ("trim1", 6, True), ("thr1", 7, True)):
            code_bits(getattr(codes, name), width, signed)
        if self.time is not None and time_s < self.time:
            raise ValueError(f"strobe at {time_s:.6g} s comes before the last one at {self.time:.6g} s")

        index = self.word_index(time_s)
        bits, active = self.stream(index, word, 0 if codes.idle else 1)
        link = self.link(codes)
        comp0 = self.decide(self.detect(time_s, link, bits, active) + self.offset0 - stream.trim_mv(self.params, codes.trim0))
        pad = self.pad(link, bits, active, index)
        comp1 = self.decide(pad + self.offset1 - stream.trim_mv(self.params, codes.trim1)
                            - codes.thr1 * self.threshold_step)
        self.time = time_s
        return comp0, comp1

    def word_index(self, time_s):
        """Serial index of the word's first bit, counted in whole words from the first strobe."""
        if self.first_index is None:
            self.start = time_s
            self.first_index = HISTORY_BITS
        words = round((time_s - self.start) / WORD)
        return self.first_index + words * WORD_BITS

    def stream(self, index, word, active):
        """History and word as one stretch of bits and driver states, bit 0 of the stretch at index - HISTORY_BITS."""
        if self.last_index is None:
            history = np.tile(word, HISTORY_BITS // WORD_BITS + 1)[-HISTORY_BITS:]
            history_active = np.zeros(HISTORY_BITS)
        else:
            gap = index - self.last_index
            if gap < 0:
                raise ValueError("two strobes fall in one word")
            keep = max(HISTORY_BITS - gap, 0)
            history = self.history[HISTORY_BITS - keep:]
            history_active = self.history_active[HISTORY_BITS - keep:]

            # bits that no strobe showed: the same word where the pattern repeats, random bits otherwise
            missing = HISTORY_BITS - keep
            if np.array_equal(word, self.last_word):
                filler = np.tile(word, missing // WORD_BITS + 1)[len(word) * (missing // WORD_BITS + 1) - missing:]
            else:
                filler = self.random.integers(0, 2, missing).astype(word.dtype)
            history = np.concatenate([history, filler])
            history_active = np.concatenate([history_active, np.full(missing, float(active))])
        bits = np.concatenate([history, word])
        states = np.concatenate([history_active, np.full(WORD_BITS, float(active))])
        self.history = bits[-HISTORY_BITS:]
        self.history_active = states[-HISTORY_BITS:]
        self.last_index = index + WORD_BITS
        self.last_word = word.copy()
        return bits, states

    def detect(self, time_s, link, bits, active):
        """Detector output (mV) at time_s after settling toward the pad mean of this word since the last strobe."""
        word = slice(HISTORY_BITS, HISTORY_BITS + WORD_BITS)
        level = stream.levels(bits, active, link.amplitude, link.ratio)
        target = float(level[word].mean())

        # duty: area that each boundary's shift moves between its two bits, scaled to the characterised
        # gain, which an alternating pattern with the tap off gives exactly (A / 2 a boundary for d = 1 ps)
        index = np.arange(HISTORY_BITS, HISTORY_BITS + WORD_BITS)
        moved = (level[index - 1] - level[index]) * stream.boundary_shift(index, 1.0) * 1e12
        if active[word].any():
            target += self.gain * link.even_odd_ps * moved.mean() / (link.amplitude / 2)
            target += link.offset * active[word].mean()

        if self.time is not None:
            decay = math.exp(-(time_s - self.time) / self.pole)
            span = (time_s - self.time) / self.pole
            first, second = self.detector - target
            self.detector = target + np.array([first * decay, (second + first * span) * decay])
        ripple = self.ripple * math.cos(2 * math.pi * DETECTOR_CARRIER_HZ * time_s + self.ripple_phase)
        return self.detector[1] + ripple * active[word].mean()

    def pad(self, link, bits, active, index):
        """Pad differential (mV) at comp1's sampling instant in the strobed word."""
        start = index - HISTORY_BITS
        sampled = HISTORY_BITS + self.sampled_bit
        at = link.centre("pad", start + sampled) + self.phase * UI
        count = bits.size
        level = stream.levels(bits, active, link.amplitude, link.ratio)
        deltas = np.diff(np.concatenate([[0.0], level]))
        serial = start + np.arange(count)
        centres = serial * UI + stream.boundary_shift(serial, link.even_odd_ps) + self.jitter(serial * UI)
        value = stream.evaluate([at], centres - link.steps.lead, deltas, link.steps.pad)[0]

        # an idle driver leaves both pads at vdd with no differential, so no crosstalk is added then
        if not active[sampled]:
            return value
        return value + self.crosstalk(link, index) + link.offset * active[sampled]

    def crosstalk(self, link, index):
        """Crosstalk of both aggressor pairs (mV) at comp1's instant in the word from serial bit index.

        The aggressors do not depend on the codes, so a block of words is worked out at once.
        """
        block = index // (WORD_BITS * CROSSTALK_WORDS)
        key = (block, link.steps.width)
        if key not in self.crosstalk_cache:
            first = block * WORD_BITS * CROSSTALK_WORDS
            words = first + WORD_BITS * np.arange(CROSSTALK_WORDS)
            at = link.centre("pad", words + self.sampled_bit) + self.phase * UI
            start = max(first - HISTORY_BITS, 0)
            count = first + WORD_BITS * CROSSTALK_WORDS - start
            values = np.zeros(CROSSTALK_WORDS)
            for pair in range(len(stream.AGGRESSORS)):
                other = self.aggressor(pair, start + count)[start:]
                starts, steps = stream.aggressor_edges(pair, other, start, link.amplitude, link.steps.lead)
                values += stream.evaluate(at, starts, steps, link.steps.next[pair])
            self.crosstalk_cache = {key: values}
        return self.crosstalk_cache[key][(index // WORD_BITS) % CROSSTALK_WORDS]

    def aggressor(self, pair, count):
        if self.aggressor_cache[pair].size < count:
            self.aggressor_cache[pair] = stream.aggressor_bits(pair, max(count, 2 * self.aggressor_cache[pair].size))
        return self.aggressor_cache[pair][:count]

    def decide(self, value_mv):
        noisy = value_mv + (self.random.normal(0.0, self.noise) if self.noise > 0 else 0.0)
        return 1 if noisy > 0 else 0


class BringupPlant(Plant):
    """The plant for bring-up alone, which runs without the monitor bench's figures.

    Bring-up reads comp1 only in its trim, with the driver idle and the threshold at code 0. Both
    pads then sit at vdd, so comp1 decides its offset less its trim wherever it samples, and
    neither its sampling phase nor its threshold step moves a decision. Zero stands in for both, a
    threshold code is refused, and comp1 reads low while the driver is active, where the sequencer
    takes comp0 alone.
    """

    def __init__(self, params, seed=1, **options):
        super().__init__(dataclasses.replace(params, sample_phase_ui=0.0, thr_step_mv=0.0), seed, **options)

    def strobe(self, time_s, codes, word):
        if codes.thr1:
            raise ValueError(f"threshold code {codes.thr1} during bring-up, whose plant has no threshold step")
        comp0, comp1 = super().strobe(time_s, codes, word)
        return comp0, comp1 if codes.idle else 0
