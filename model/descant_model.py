"""descant-edge converter model: charge on the two top plates, the comparator's offset, band and noise,
and the engine's trim search and binary search, with parameters from the block runs."""

import math
from dataclasses import dataclass

import numpy as np

from model import noise

BOLTZMANN = 1.380649e-23
BITS = 10
TRIM_BITS = 5
FIRST_TRIAL = 1 << (BITS - 1)
FIRST_TRIM = 1 << (TRIM_BITS - 1)
FULL_CODE = (1 << BITS) - 1
FULL_TRIM = (1 << TRIM_BITS) - 1

# race windows on which the comparator's noise is tabulated, ns
NOISE_WINDOWS_NS = np.geomspace(2.0, 2000.0, 61)


@dataclass
class Parameters:
    """Model parameters, as the block runs give them.

    weights: top-plate share of a bottom-plate step, bits 9 to 0 and then the dummy, for each half.
    trim: top-plate share of a trim plate's step, trim bits 4 to 0, for each side.
    capacitance: each top plate's whole capacitance (F), for its kT/C.
    offset_mv, band_mv: the comparator's trip point and its band of timed-out inputs, in top_n less top_p.
    t0_ns, law_c: its decision time, t0 + c / sqrt(|v - offset|) (ns, v in mV).
    noise: frequencies (Hz) and input-referred density (V^2/Hz) of one ring stage, from .noise (an estimate).
    """
    weights_p: list
    weights_n: list
    trim_p: list
    trim_n: list
    capacitance_p: float
    capacitance_n: float
    offset_mv: float
    band_mv: tuple
    t0_ns: float
    law_c: float
    available_ns: float
    noise_frequencies: object
    noise_psd: object


def bit_levels(codes, width):
    """Bits of each code, MSB first, as 0/1 columns."""
    codes = np.asarray(codes, dtype=np.int64)
    return (codes[..., None] >> np.arange(width - 1, -1, -1)) & 1


class Converter:
    """Both CDAC halves, the trim arrays and the comparator, for a batch of conversions at once."""

    def __init__(self, parameters, vrefp, temperature_c, rng, noisy=True):
        self.p, self.vrefp, self.rng, self.noisy = parameters, vrefp, rng, noisy
        self.weights_p = np.asarray(parameters.weights_p, dtype=float)
        self.weights_n = np.asarray(parameters.weights_n, dtype=float)
        self.trim_p = np.asarray(parameters.trim_p, dtype=float)
        self.trim_n = np.asarray(parameters.trim_n, dtype=float)
        kelvin = temperature_c + 273.15
        self.ktc_p = math.sqrt(BOLTZMANN * kelvin / parameters.capacitance_p)
        self.ktc_n = math.sqrt(BOLTZMANN * kelvin / parameters.capacitance_n)
        sigmas = [noise.input_sigma(parameters.noise_frequencies, parameters.noise_psd, window * 1e-9)
                  for window in NOISE_WINDOWS_NS]
        self.noise_table = np.log(NOISE_WINDOWS_NS), np.log(sigmas)

    # top plates

    def bottoms(self, levels):
        """Bottom-plate levels of the bits, then the dummy on vrefn."""
        return np.concatenate([self.vrefp * levels, np.zeros(levels.shape[:-1] + (1,))], axis=-1)

    def plate_p(self, vinp, dac):
        """top_p less vcm when the P bottom plates move from vinp to the code: ones on vrefp, zeros on vrefn."""
        return (self.bottoms(bit_levels(dac, BITS)) - vinp[..., None]) @ self.weights_p

    def plate_n(self, vinm, dac):
        """top_n less vcm, the N half driven with the complement of the code."""
        return (self.bottoms(1 - bit_levels(dac, BITS)) - vinm[..., None]) @ self.weights_n

    def trim_difference(self, trim_p, trim_n):
        """top_n less top_p from the trim plates, which sit on vrefn while the top plates sample."""
        return self.vrefp * (bit_levels(trim_n, TRIM_BITS) @ self.trim_n - bit_levels(trim_p, TRIM_BITS) @ self.trim_p)

    # comparator

    def race_ns(self, input_mv):
        distance = np.maximum(np.abs(input_mv - self.p.offset_mv), 1e-9)
        return np.clip(self.p.t0_ns + self.p.law_c / np.sqrt(distance), NOISE_WINDOWS_NS[0], NOISE_WINDOWS_NS[-1])

    def noise_mv(self, input_mv):
        """The ring averages its stages' noise over its own race, so near balance it is quieter."""
        log_windows, log_sigmas = self.noise_table
        sigma = np.exp(np.interp(np.log(self.race_ns(input_mv)), log_windows, log_sigmas)) * 1e3
        return sigma * self.rng.standard_normal(np.shape(input_mv))

    def keep(self, difference):
        """Engine's bit for top_n less top_p (V): comp, or a timeout, which keeps the bit."""
        input_mv = difference * 1e3
        if self.noisy:
            input_mv = input_mv + self.noise_mv(input_mv)
        lower, upper = self.p.band_mv
        timed_out = (input_mv > lower) & (input_mv < upper)
        return timed_out | (input_mv > self.p.offset_mv)

    def sampled_noise(self, count):
        """kT/C of each top plate at the top switch's opening, as top_n less top_p."""
        if not self.noisy:
            return np.zeros(count)
        return self.ktc_n * self.rng.standard_normal(count) - self.ktc_p * self.rng.standard_normal(count)

    # engine

    def calibrate(self, count=1):
        """Trim search, trials at trim_p = t and trim_n = 32 - t.

        Both halves sample and hold the first trial on their bottom plates, so only the trim moves the top plates.
        """
        sampled = self.sampled_noise(count)
        found = np.zeros(count, dtype=np.int64)
        for bit in range(TRIM_BITS - 1, -1, -1):
            trial = found | (1 << bit)
            difference = self.trim_difference(trial, (32 - trial) & FULL_TRIM) + sampled
            found = np.where(self.keep(difference), trial, found)
        return found

    def convert(self, vinp, vinm, code):
        """Binary search of a batch of differential inputs (V about vcm) with trim code applied."""
        vinp, vinm = np.asarray(vinp, dtype=float), np.asarray(vinm, dtype=float)
        code = np.broadcast_to(np.asarray(code, dtype=np.int64), vinp.shape)
        sampled = self.sampled_noise(vinp.size).reshape(vinp.shape)
        found = np.zeros(vinp.shape, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            trial = found | (1 << bit)
            difference = (self.plate_n(vinm, trial) - self.plate_p(vinp, trial)
                          + self.trim_difference(code, FULL_TRIM - code) + sampled)
            found = np.where(self.keep(difference), trial, found)
        return found


def ideal_code(vd, vrefp):
    """data = 511 + round(vd / LSB), clipped, with LSB = vrefp / 512."""
    lsb = vrefp / (1 << (BITS - 1))
    return np.clip(FIRST_TRIAL - 1 + np.floor(np.asarray(vd) / lsb + 0.5), 0, FULL_CODE).astype(np.int64)


def sine_record(samples, cycles, amplitude, vcm):
    """A coherent differential sine about vcm: vinp and vinm."""
    vd = amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples)
    return vcm + vd / 2, vcm - vd / 2
