"""Measurements on converter output: test tone, SNDR, comparator decision times, log records."""

import math
import re
from numbers import Integral

import numpy as np
from scipy.optimize import least_squares

# Beyond 180 dB (about 30 bits) an SNDR only measures the float64 rounding of a synthetic
# record, so sndr_db raises there. A sine from np.sin over 2**20 samples rounds near 199 dB.
RESOLUTION_DB = 180.0

# Python's float() also takes "nan", "inf" and "1_0", none of which ngspice prints as a value.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    return int(value)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _finite_vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if vector.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(vector)):
        raise ValueError(f"{name} holds a value that is not finite")
    return vector


# coherent test tone

def coherent_cycles(samples: int, rate_hz: float, target_hz: float) -> tuple[int, float]:
    """Odd cycle count coprime with samples nearest the target, and its frequency."""
    samples = _whole(samples, "samples")
    if samples < 16:
        raise ValueError(f"need at least 16 samples, got {samples}")
    rate_hz = _finite(rate_hz, "rate_hz")
    target_hz = _finite(target_hz, "target_hz")
    if rate_hz <= 0:
        raise ValueError(f"sample rate must be positive, got {rate_hz}")
    if not 0 < target_hz < rate_hz / 2:
        raise ValueError(f"target {target_hz} Hz is not between 0 and half the rate {rate_hz} Hz")

    ideal = target_hz * samples / rate_hz
    candidates = np.arange(1, (samples + 1) // 2, 2)
    candidates = candidates[np.gcd(candidates, samples) == 1]
    cycles = int(candidates[np.argmin(np.abs(candidates - ideal))])
    return cycles, cycles * rate_hz / samples


# SNDR

def sndr_db(codes, cycles: int) -> float:
    """SNDR in dB of a coherent sine with the given cycle count, no window."""
    record = _finite_vector(codes, "codes")
    size = record.size
    if size < 16:
        raise ValueError(f"need at least 16 samples, got {size}")
    cycles = _whole(cycles, "cycles")
    if cycles < 1 or 2 * cycles >= size:
        raise ValueError(f"cycles {cycles} is not a bin between DC and Nyquist of {size} samples")

    # one-sided bin powers, DC dropped
    spectrum = np.fft.rfft(record)
    weight = np.full(spectrum.size, 2.0)
    weight[0] = 0.0
    if size % 2 == 0:
        weight[-1] = 1.0
    power = weight * np.abs(spectrum) ** 2

    signal = power[cycles]
    rest = np.delete(power, cycles).sum()
    floor = 10.0 ** (-RESOLUTION_DB / 10.0) * (signal + rest)
    if not signal > floor:
        raise ValueError(f"no signal power in bin {cycles}")
    if not rest > floor:
        raise ValueError("no noise or distortion power above float64 rounding")
    return float(10.0 * np.log10(signal / rest))


# decision-time law, t = t0 + c / sqrt(|v - vos|)

def _law(params, inputs):
    t0, c, vos = params
    return t0 + c / np.sqrt(np.abs(inputs - vos))


def pair_estimate(low_mv: float, low_ns: float, high_mv: float, high_ns: float) -> float:
    """Offset from one comparison decided 0 and one decided 1, taking t0 as zero."""
    low_mv = _finite(low_mv, "low_mv")
    high_mv = _finite(high_mv, "high_mv")
    low_ns = _finite(low_ns, "low_ns")
    high_ns = _finite(high_ns, "high_ns")
    if low_mv >= high_mv:
        raise ValueError(f"low input {low_mv} mV is not below high input {high_mv} mV")
    if low_ns <= 0 or high_ns <= 0:
        raise ValueError(f"decision times must be positive, got {low_ns} and {high_ns} ns")

    ratio = (high_ns / low_ns) ** 2
    return (low_mv + ratio * high_mv) / (1.0 + ratio)


def fit_decision_times(inputs_mv, times_ns, decisions) -> dict:
    """Least-squares fit of t0, c and vos to decided comparisons."""
    inputs = _finite_vector(inputs_mv, "inputs_mv")
    times = _finite_vector(times_ns, "times_ns")
    decided = _finite_vector(decisions, "decisions")
    if not inputs.size == times.size == decided.size:
        raise ValueError(f"lengths differ: {inputs.size} inputs, {times.size} times, {decided.size} decisions")
    if not np.all((decided == 0) | (decided == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    zeros = np.flatnonzero(decided == 0)
    ones = np.flatnonzero(decided == 1)
    if zeros.size < 2 or ones.size < 2:
        raise ValueError(f"need two decisions of each value, got {zeros.size} zeros and {ones.size} ones")

    # every 0 below every 1
    below = zeros[np.argmax(inputs[zeros])]
    above = ones[np.argmin(inputs[ones])]
    if inputs[below] >= inputs[above]:
        raise ValueError(
            f"not monotonic: {inputs[below]} mV decided 0 but {inputs[above]} mV decided 1")

    # The offset stops just short of the nearest inputs, where the law's time is infinite.
    margin = 1e-9 * (inputs[above] - inputs[below])
    lower = inputs[below] + margin
    upper = inputs[above] - margin

    # start from the nearest pair, then t0 and c linear
    vos = np.clip(pair_estimate(inputs[below], times[below], inputs[above], times[above]), lower, upper)
    basis = np.column_stack([np.ones_like(inputs), 1.0 / np.sqrt(np.abs(inputs - vos))])
    (t0, c), *_ = np.linalg.lstsq(basis, times, rcond=None)
    start = [t0, max(c, 1e-9), vos]

    result = least_squares(
        lambda params: _law(params, inputs) - times,
        start,
        bounds=([-np.inf, 0.0, lower], [np.inf, np.inf, upper]),
        x_scale="jac",
        xtol=1e-14,
        ftol=1e-14,
        gtol=1e-14,
        max_nfev=2000,
    )
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise ValueError(f"decision-time fit did not converge: {result.message}")
    t0, c, vos = result.x
    if not c > 0:
        raise ValueError("decision-time fit found no dependence on the input")
    return {
        "vos_mv": float(vos),
        "t0_ns": float(t0),
        "c": float(c),
        "residual_ns": float(np.max(np.abs(result.fun))),
    }


def band_edges(fit: dict, available_ns: float) -> tuple[float, float]:
    """Inputs (mV) between which the decision would come after the available time."""
    try:
        vos = _finite(fit["vos_mv"], "vos_mv")
        t0 = _finite(fit["t0_ns"], "t0_ns")
        c = _finite(fit["c"], "c")
    except KeyError as missing:
        raise ValueError(f"fit has no {missing}") from None
    available = _finite(available_ns, "available_ns")
    if c <= 0:
        raise ValueError(f"fit constant c must be positive, got {c}")
    if available <= t0:
        raise ValueError(f"available time {available} ns is not after t0 {t0} ns")

    half = (c / (available - t0)) ** 2
    return vos - half, vos + half


# simulator records

def read_records(text: str, tag: str, keys: tuple[str, ...], count: int | None = None) -> list[dict]:
    """Lines 'record TAG key value ...' of the given tag as dicts of floats, in order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "record" or words[1] != tag:
            continue
        pairs = words[2:]
        if len(pairs) % 2:
            raise ValueError(f"odd number of words in record: {line.strip()}")

        entry = {}
        for key, value in zip(pairs[::2], pairs[1::2]):
            if key in entry:
                raise ValueError(f"key {key} repeated in record: {line.strip()}")
            if not NUMBER.fullmatch(value):
                raise ValueError(f"garbled value {value!r} in record: {line.strip()}")
            number = float(value)
            if not math.isfinite(number):
                raise ValueError(f"value {value!r} is out of range in record: {line.strip()}")
            entry[key] = number

        missing = [key for key in keys if key not in entry]
        if missing:
            raise ValueError(f"record lacks {', '.join(missing)}: {line.strip()}")
        found.append(entry)

    if count is not None and len(found) != count:
        raise ValueError(f"expected {count} records tagged {tag}, found {len(found)}")
    return found
