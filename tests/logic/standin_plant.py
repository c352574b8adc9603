"""A small plant with the model's interface, for the logic bench until the bit-by-bit model exists."""
import math

import numpy as np

NOISE_MV = 0.3
SAMPLED_BIT = 16


class Plant:
    def __init__(self, params, seed=1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.detector_mv = 0.0
        self.time_s = None
        params.need("swing_mvppd", "duty_raw_ps", "duty_bit_ps", "det_mv_per_ps", "det_tau_ns",
                    "comp0_offset_mv", "comp1_offset_mv", "trim_bit_mv", "thr_step_mv")

    def even_odd_ps(self, duty):
        bits = [(duty >> bit) & 1 for bit in range(7)]
        return self.params.duty_raw_ps + sum(bit * step for bit, step in zip(bits, self.params.duty_bit_ps))

    def trip_mv(self, trim):
        bits = [(trim >> bit) & 1 for bit in range(6)]
        return sum(bit * step for bit, step in zip(bits, self.params.trim_bit_mv))

    def strobe(self, time_s, codes, word):
        p = self.params
        if len(word) != 32:
            raise ValueError("a word has 32 bits")

        # detector: pad mean, even bits against odd, first order in time
        if codes.idle:
            target = 0.0
        else:
            balance = sum((2 * bit - 1) * (1 if index % 2 == 0 else -1) for index, bit in enumerate(word)) / 32
            target = p.det_mv_per_ps * self.even_odd_ps(codes.duty) * balance
        if self.time_s is None:
            self.detector_mv = target
        else:
            weight = math.exp(-(time_s - self.time_s) / (p.det_tau_ns * 1e-9))
            self.detector_mv = target + (self.detector_mv - target) * weight
        self.time_s = time_s

        noise = self.random.normal(0.0, NOISE_MV, 2)
        comp0 = self.detector_mv + p.comp0_offset_mv - self.trip_mv(codes.trim0) + noise[0] > 0
        pad = 0.0 if codes.idle else (2 * word[SAMPLED_BIT] - 1) * p.swing_mvppd / 2
        comp1 = pad + p.comp1_offset_mv - self.trip_mv(codes.trim1) - codes.thr1 * p.thr_step_mv + noise[1] > 0
        return int(comp0), int(comp1)
