import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    band_edges,
    coherent_cycles,
    fit_decision_times,
    pair_estimate,
    read_records,
    sndr_db,
)

CASES = Path(__file__).parent / "cases"
SAMPLES = 4096
RATE_HZ = 40e3


def tone(cycles, samples=SAMPLES, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def clean_noise(sigma, cycles_list, samples=SAMPLES, seed=7):
    # Gaussian noise with its DC and the given bins projected out, so the expected SNDR
    # follows from its realised power exactly and no statistical spread is left.
    noise = np.random.default_rng(seed).normal(0.0, sigma, samples)
    index = np.arange(samples)
    columns = [np.ones(samples)]
    for cycles in cycles_list:
        angle = 2 * np.pi * cycles * index / samples
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    return noise


# coherent tone

def test_coherent_tone_of_the_converter():
    assert coherent_cycles(4096, 40e3, 19e3) == (1945, 18994.140625)


def test_coherent_tone_skips_a_common_factor():
    # 105 is nearer 105.5 but shares 5 with 1000
    assert coherent_cycles(1000, 1000.0, 105.5) == (107, 107.0)


def test_coherent_tone_is_odd():
    # 100 is coprime with 1001 but even, and 99 shares 11 with it
    assert coherent_cycles(1001, 1001.0, 100.0) == (101, 101.0)


@pytest.mark.parametrize("samples, target_hz", [(4096, 20e3), (4096, 25e3), (4096, 0.0), (4096, -1e3), (15, 1e3)])
def test_coherent_tone_rejects(samples, target_hz):
    with pytest.raises(ValueError):
        coherent_cycles(samples, RATE_HZ, target_hz)


# SNDR known answers

def test_sndr_of_sine_noise_and_third_harmonic():
    cycles, _ = coherent_cycles(SAMPLES, RATE_HZ, 1e3)
    amplitude, sigma, harmonic = 1.0, 3e-3, 5e-3
    noise = clean_noise(sigma, [cycles, 3 * cycles])
    codes = tone(cycles, amplitude=amplitude) + tone(3 * cycles, amplitude=harmonic, phase=1.1) + noise

    realised = np.mean(noise ** 2)
    assert realised == pytest.approx(sigma ** 2, rel=0.05)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (realised + harmonic ** 2 / 2))
    assert sndr_db(codes, cycles) == pytest.approx(expected, abs=0.01)


def test_double_amplitude_gains_six_db():
    cycles, _ = coherent_cycles(SAMPLES, RATE_HZ, 19e3)
    noise = clean_noise(0.01, [cycles])
    gain = sndr_db(tone(cycles, amplitude=2.0) + noise, cycles) - sndr_db(tone(cycles) + noise, cycles)
    assert gain == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("samples", [SAMPLES, 1001])
def test_harmonic_at_minus_40_dbc(samples):
    cycles, _ = coherent_cycles(samples, RATE_HZ, 1e3)
    codes = tone(cycles, samples) + tone(3 * cycles, samples, amplitude=0.01, phase=0.0)
    assert sndr_db(codes, cycles) == pytest.approx(40.0, abs=0.01)


def test_top_bin_of_even_record_counts_once():
    # a square wave at Nyquist of amplitude 0.1 holds 0.01, a cosine of 0.1 elsewhere holds 0.005
    cycles, _ = coherent_cycles(SAMPLES, RATE_HZ, 1e3)
    nyquist = 0.1 * (-1.0) ** np.arange(SAMPLES)
    assert sndr_db(tone(cycles) + nyquist, cycles) == pytest.approx(10 * math.log10(0.5 / 0.01), abs=0.01)


def test_top_bin_of_odd_record_counts_twice():
    samples = 1001
    cycles, _ = coherent_cycles(samples, RATE_HZ, 1e3)
    top = tone(samples // 2, samples, amplitude=0.1, phase=0.0)
    assert sndr_db(tone(cycles, samples) + top, cycles) == pytest.approx(10 * math.log10(0.5 / 0.005), abs=0.01)


def test_ideal_ten_bit_quantiser():
    cycles, _ = coherent_cycles(SAMPLES, RATE_HZ, 19e3)
    codes = np.round(511 + 511 * tone(cycles))
    assert 61.0 <= sndr_db(codes, cycles) <= 62.2


def test_dc_offset_is_ignored():
    cycles, _ = coherent_cycles(SAMPLES, RATE_HZ, 19e3)
    codes = np.round(511 + 511 * tone(cycles))
    assert sndr_db(codes + 100, cycles) == pytest.approx(sndr_db(codes, cycles), abs=1e-9)


# SNDR refusals

def exact_quarter_rate():
    return np.tile([0.0, 1.0, 0.0, -1.0], 16)


def noisy(codes, sigma=0.01):
    return codes + np.random.default_rng(3).normal(0.0, sigma, len(codes))


@pytest.mark.parametrize("codes, cycles, reason", [
    (noisy(tone(3, 15)), 3, "at least 16"),
    (np.where(np.arange(SAMPLES) == 9, np.nan, tone(101)), 101, "not finite"),
    (np.where(np.arange(SAMPLES) == 9, np.inf, tone(101)), 101, "not finite"),
    (noisy(tone(101)), 0, "not a bin"),
    (noisy(tone(101)) + (-1.0) ** np.arange(SAMPLES), SAMPLES // 2, "not a bin"),
    (noisy(tone(101)), SAMPLES, "not a bin"),
    (noisy(tone(101)), -101, "not a bin"),
    (noisy(tone(101)), 101.0, "whole number"),
    (np.full(SAMPLES, 511.0), 101, "no signal"),
    (tone(101) + 1e-3 * (-1.0) ** np.arange(SAMPLES), 103, "no signal"),
    (exact_quarter_rate(), 16, "no noise"),
    (tone(101), 101, "no noise"),
])
def test_sndr_rejects(codes, cycles, reason):
    with pytest.raises(ValueError, match=reason):
        sndr_db(codes, cycles)


def test_no_signal_in_the_named_bin():
    codes = tone(101) + clean_noise(0.01, [101, 103])
    with pytest.raises(ValueError, match="no signal"):
        sndr_db(codes, 103)


def test_exact_sine_has_no_figure():
    with pytest.raises(ValueError, match="no noise"):
        sndr_db(exact_quarter_rate(), 16)
    with pytest.raises(ValueError, match="no noise"):
        sndr_db(tone(1945), 1945)


# decision-time law

def law(inputs, t0, c, vos):
    return t0 + c / np.sqrt(np.abs(np.asarray(inputs) - vos))


@pytest.mark.parametrize("t0, c, vos", [(-7.0, 80.0, 0.7), (-15.0, 108.0, -1.3), (-2.0, 57.0, -0.35)])
def test_fit_recovers_the_law(t0, c, vos):
    inputs = vos + np.array([-4.5, -2.0, 2.0, 4.5])
    fit = fit_decision_times(inputs, law(inputs, t0, c, vos), inputs > vos)
    assert fit["vos_mv"] == pytest.approx(vos, abs=1e-6)
    assert fit["t0_ns"] == pytest.approx(t0, rel=1e-3)
    assert fit["c"] == pytest.approx(c, rel=1e-3)
    assert fit["residual_ns"] < 1e-6


def test_fit_on_the_simulated_inputs():
    inputs = np.array([-20, -10, -5, -2, -1, -0.5, 0.5, 1, 2, 5, 10, 20], dtype=float)
    fit = fit_decision_times(inputs, law(inputs, -7.0, 80.0, 0.04), (inputs > 0.04).astype(int))
    assert fit["vos_mv"] == pytest.approx(0.04, abs=1e-6)
    assert fit["t0_ns"] == pytest.approx(-7.0, rel=1e-3)
    assert fit["c"] == pytest.approx(80.0, rel=1e-3)


@pytest.mark.parametrize("outlier", [(3, 1.0), (8, -1.0), (3, -1.0), (8, 1.0)])
def test_fit_residual_is_the_largest_magnitude(outlier):
    inputs = np.array([-20, -10, -5, -2, -1, -0.5, 0.5, 1, 2, 5, 10, 20], dtype=float)
    times = law(inputs, -7.0, 80.0, 0.04)
    index, error = outlier
    times[index] += error
    fit = fit_decision_times(inputs, times, inputs > 0)

    residuals = law(inputs, fit["t0_ns"], fit["c"], fit["vos_mv"]) - times
    assert fit["residual_ns"] == pytest.approx(np.max(np.abs(residuals)), rel=1e-6)
    assert fit["residual_ns"] > 0.3


def test_swapped_decision_sign_is_not_monotonic():
    inputs = 0.7 + np.array([-4.5, -2.0, 2.0, 4.5])
    with pytest.raises(ValueError, match="not monotonic"):
        fit_decision_times(inputs, law(inputs, -7.0, 80.0, 0.7), inputs < 0.7)


def test_crossed_sides_are_not_monotonic():
    inputs = np.array([-4.0, 1.0, -1.0, 4.0])
    with pytest.raises(ValueError, match="not monotonic"):
        fit_decision_times(inputs, law(inputs, -7.0, 80.0, 0.0), [0, 0, 1, 1])


@pytest.mark.parametrize("inputs, times, decisions, reason", [
    ([-4.0, -2.0, 2.0], [30.0, 50.0, 50.0], [0, 0, 1], "two decisions"),
    ([-2.0, 2.0, 4.0], [50.0, 50.0, 30.0], [0, 1, 1], "two decisions"),
    ([-4.0, -2.0, 2.0, 4.0], [30.0, 50.0, 50.0], [0, 0, 1, 1], "lengths"),
    ([-4.0, -2.0, 2.0, 4.0], [30.0, 50.0, 50.0, 30.0], [0, 0, 1], "lengths"),
    ([-4.0, -2.0, 2.0, 4.0, 6.0], [30.0, 50.0, 50.0, 30.0, 25.0], [0, 0, 2, 1, 1], "neither"),
    ([-4.0, -2.0, 2.0, np.nan], [30.0, 50.0, 50.0, 30.0], [0, 0, 1, 1], "not finite"),
    ([-4.0, -2.0, 2.0, 4.0], [30.0, np.nan, 50.0, 30.0], [0, 0, 1, 1], "not finite"),
    ([-4.0, -2.0, 2.0, 4.0], [30.0, 50.0, 50.0, 30.0], [0, 0, np.nan, 1], "not finite"),
])
def test_fit_rejects(inputs, times, decisions, reason):
    with pytest.raises(ValueError, match=reason):
        fit_decision_times(inputs, times, decisions)


def test_band_of_a_known_fit():
    fit = {"vos_mv": 0.04, "t0_ns": -7.0, "c": 80.0, "residual_ns": 0.0}
    half = (80.0 / 907.0) ** 2
    assert half == pytest.approx(0.00778, abs=1e-5)
    assert band_edges(fit, 900.0) == pytest.approx((0.04 - half, 0.04 + half), rel=1e-12)


@pytest.mark.parametrize("available_ns", [-7.0, -20.0, np.nan, np.inf])
def test_band_rejects(available_ns):
    with pytest.raises(ValueError):
        band_edges({"vos_mv": 0.04, "t0_ns": -7.0, "c": 80.0}, available_ns)


def test_band_rejects_an_incomplete_fit():
    with pytest.raises(ValueError):
        band_edges({"vos_mv": 0.04, "c": 80.0}, 900.0)


@pytest.mark.parametrize("low, high, vos", [(-2.0, 4.5, 0.7), (-4.5, 2.0, 0.7), (-1.0, 0.5, -0.35)])
def test_pair_estimate_on_the_law(low, high, vos):
    # the nearer side is the slower one, in either order
    low_ns, high_ns = law([low, high], 0.0, 80.0, vos)
    assert pair_estimate(low, low_ns, high, high_ns) == pytest.approx(vos, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("low, low_ns, high, high_ns", [
    (2.0, 50.0, -2.0, 50.0),
    (1.0, 50.0, 1.0, 50.0),
    (-2.0, 0.0, 2.0, 50.0),
    (-2.0, 50.0, 2.0, -1.0),
    (-2.0, np.nan, 2.0, 50.0),
    (np.nan, 50.0, 2.0, 50.0),
    (-2.0, 50.0, 2.0, np.inf),
])
def test_pair_estimate_rejects(low, low_ns, high, high_ns):
    with pytest.raises(ValueError):
        pair_estimate(low, low_ns, high, high_ns)


# simulator records

LOG = """\
Circuit: adc
record conversion index 0 vd 1.234e-05 done 1
record calibration t_reset 2.5e-07 t_cal 1.1e-06 fail 0
record conversion index 1 vd -3.5e-04 done 1
"""


def test_records_of_one_tag():
    found = read_records(LOG, "conversion", ("index", "vd"), count=2)
    assert found == [{"index": 0.0, "vd": 1.234e-05, "done": 1.0}, {"index": 1.0, "vd": -3.5e-04, "done": 1.0}]
    assert read_records("record charge seconds 2.E-5 level .5 step +3\n", "charge", ("seconds",)) == [
        {"seconds": 2e-5, "level": 0.5, "step": 3.0}]


@pytest.mark.parametrize("text, keys, count", [
    ("record conversion index 0 done 1\n", ("index", "vd"), None),
    ("record conversion index 0 vd 1.2.3e-05\n", ("index", "vd"), None),
    ("record conversion index 0 vd nan\n", ("index", "vd"), None),
    ("record conversion index 0 vd -inf\n", ("index", "vd"), None),
    ("record conversion index 0 vd 1e999\n", ("index", "vd"), None),
    ("record conversion index 0 vd 1_0\n", ("index", "vd"), None),
    ("record conversion index 0 vd\n", ("index",), None),
    ("record conversion index 0 index 1 vd 0\n", ("index", "vd"), None),
    (LOG, ("index", "vd"), 3),
    ("record calibration fail 0\n", ("index",), 1),
    ("", (), 1),
])
def test_records_reject(text, keys, count):
    with pytest.raises(ValueError):
        read_records(text, "conversion", keys, count)


def test_garbled_log():
    text = (CASES / "model_garbled.log").read_text()
    with pytest.raises(ValueError, match="odd number"):
        read_records(text, "decision", ("vin", "t", "out"))
    windows = read_records(text, "charge", ("window", "seconds"), count=2)
    assert [entry["seconds"] for entry in windows] == [1.234e-05, 2.468e-05]
