import math
from pathlib import Path

import numpy as np
import pytest

from benches import adc, spice_run
from model import blocks, descant_model, measure

CASES = Path(__file__).parent / "cases"
VREFP = 1.8
LSB = VREFP / 512
GAIN = 0.96
UNIT = 0.000343


def parameters(offset_mv=0.0, band_mv=None, weights=None, trim=None):
    """Exact binary weights with the plates' gain, a white noise spectrum and a narrow band."""
    weights = weights or [GAIN * units / 1024 for units in (512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1)]
    trim = trim or [UNIT * units for units in (16, 8, 4, 2, 1)]
    frequencies = np.geomspace(10, 1e10, 181)
    return descant_model.Parameters(
        weights, list(weights), trim, list(trim), 7.7e-12, 7.7e-12, offset_mv,
        band_mv or (offset_mv - 1e-6, offset_mv + 1e-6), -7.0, 80.0, 918.0,
        frequencies, np.full(frequencies.shape, (20e-9) ** 2))


def quiet(found):
    return descant_model.Converter(found, VREFP, 27, np.random.default_rng(5), noisy=False)


def convert(model, vd, code=15, vcm=0.9):
    vd = np.asarray(vd, dtype=float)
    return model.convert(vcm + vd / 2, vcm - vd / 2, code)


# transfer

NO_TRIM = [0.0] * 5


def test_exact_weights_give_the_ideal_transfer():
    # middles of codes and points a tenth of an LSB either side of every 37th transition
    middles = (np.arange(1024) - 511) * LSB
    near = np.concatenate([(np.arange(0, 1023, 37) - 510.5 + sign * 0.1) * LSB for sign in (-1, 1)])
    model = quiet(parameters(trim=NO_TRIM))
    for vd in (middles, near):
        assert np.array_equal(convert(model, vd), descant_model.ideal_code(vd, VREFP))


def test_ends_clip():
    model = quiet(parameters())
    assert convert(model, [-1.9, 1.9]).tolist() == [0, 1023]


@pytest.mark.parametrize("shift_lsb", [3, -3])
def test_comparator_offset_moves_the_transfer_its_own_way(shift_lsb):
    # an offset of +3 LSB at the plates (top_n less top_p) needs 3 LSB more input for each code
    found = parameters(offset_mv=shift_lsb * LSB * GAIN * 1e3, trim=NO_TRIM)
    vd = (np.arange(-400, 400, 7) + 0.3) * LSB
    assert np.array_equal(convert(quiet(found), vd), descant_model.ideal_code(vd - shift_lsb * LSB, VREFP))


def test_trim_code_offsets_the_transfer():
    # code 15 puts one unit on top_n against 0.3 LSB below the transitions: 0.64 mV, 0.18 LSB, is not enough
    # and code 10 (11 units, 2.0 LSB) is
    vd = (np.arange(-400, 400, 7) - 0.2) * LSB
    model = quiet(parameters())
    assert np.array_equal(convert(model, vd, code=15), descant_model.ideal_code(vd, VREFP))
    assert np.array_equal(convert(model, vd, code=10), descant_model.ideal_code(vd + 11 * UNIT * VREFP / GAIN, VREFP))


def test_heavier_msb_skews_mid_scale():
    # two extra units on the MSB of both halves move its threshold from 0.5 to 1.5 LSB, and the codes below
    # mid-scale by 1026/1024
    weights = [GAIN * units / 1024 for units in (514, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1)]
    model = quiet(parameters(weights=weights, trim=NO_TRIM))
    assert convert(model, [0.6 * LSB, -300.2 * LSB]).tolist() == [511, 211]


# comparator

def test_timeout_keeps_the_bit():
    # a band of 2 mV below and above the offset: every input inside it keeps every trial bit
    found = parameters(offset_mv=0.0, band_mv=(-2.0, 2.0))
    model = quiet(found)
    assert model.keep(np.array([-1.5e-3, -2.5e-3, 1.5e-3, 2.5e-3])).tolist() == [True, False, True, True]


def test_noise_follows_the_race():
    found = parameters()
    model = descant_model.Converter(found, VREFP, 27, np.random.default_rng(3))
    inputs = np.full(200_000, 1.0)
    spread = np.std(model.noise_mv(inputs))
    window = (found.t0_ns + found.law_c / math.sqrt(1.0)) * 1e-9
    expected = math.sqrt(0.4 * (20e-9) ** 2 / (2 * window)) * 1e3
    assert spread == pytest.approx(expected, rel=0.01)
    # nearer balance the race is longer and quieter
    assert np.std(model.noise_mv(np.full(200_000, 0.05))) < 0.5 * spread


# calibration

@pytest.mark.parametrize("steps, code", [(0.4, 15), (3.4, 12), (-2.6, 18), (-14.2, 30), (14.2, 1)])
def test_trim_search_rounds(steps, code):
    # trial t puts (32 - 2t) units on the plates, so an offset of 2k units ends below 16 - k
    found = parameters(offset_mv=steps * 2 * UNIT * VREFP * 1e3)
    assert quiet(found).calibrate(1).tolist() == [code]


def test_search_ends_on_end_codes():
    assert quiet(parameters(offset_mv=40 * UNIT * VREFP * 1e3)).calibrate(1).tolist() == [0]
    assert quiet(parameters(offset_mv=-40 * UNIT * VREFP * 1e3)).calibrate(1).tolist() == [31]


def test_calibrated_converter_leaves_less_than_a_unit():
    for offset_units in (-9.3, -2.6, 0.4, 5.1, 11.7):
        found = parameters(offset_mv=offset_units * UNIT * VREFP * 1e3)
        code = int(quiet(found).calibrate(1)[0])
        residual = offset_units - (31 - 2 * code)
        assert abs(residual) <= 1.0 + 1e-9


# block runs: weights from step records

def test_step_records_give_weights_in_order():
    text = (CASES / "model_cdac.log").read_text()
    entries = measure.read_records(text, "weight", blocks.STEP_KEYS)
    found = blocks.step_weights(entries, blocks.WEIGHT_NAMES)
    assert found["p"][0] == pytest.approx(0.479719) and found["n"][-1] == pytest.approx(0.000936889)
    trims = blocks.step_weights(measure.read_records(text, "trim", blocks.STEP_KEYS), blocks.TRIM_BITS)
    assert trims["p"] == pytest.approx([0.0054916, 0.00274579, 0.00137285, 0.000686453, 0.000343169])


def test_step_records_out_of_order_or_missing_raise():
    text = (CASES / "model_cdac.log").read_text()
    entries = measure.read_records(text, "weight", blocks.STEP_KEYS)
    with pytest.raises(ValueError):
        blocks.step_weights(entries[::-1], blocks.WEIGHT_NAMES)
    with pytest.raises(ValueError):
        blocks.step_weights(entries[:-1], blocks.WEIGHT_NAMES)


def test_plate_that_did_not_move_raises():
    entry = {"bit": 9, "weight_p": 0.48, "moved_p": 0.9, "weight_n": 0.48, "moved_n": 0.02}
    with pytest.raises(ValueError):
        blocks.step_weights([entry], (9,))


def test_garbled_cdac_log_raises():
    with pytest.raises(ValueError):
        measure.read_records((CASES / "model_cdac_garbled.log").read_text(), "weight", blocks.STEP_KEYS)


# block runs: the offset search

def law_comparator(offset_mv, t0=-7.0, c=80.0, band=0.01, shuffle=False):
    """A comparator that follows the decision-time law, as blocks.compare would report it."""
    made = []

    def compare(value):
        distance = abs(value - offset_mv)
        decided = distance > band
        found = blocks.Comparison(value, value, (1 if value > offset_mv else 0) if decided else None,
                                  t0 + c / math.sqrt(distance) if decided else None, 80.0)
        made.append(found)
        return found
    return compare, made


@pytest.mark.parametrize("offset_mv", [0.7, -0.04, -9.5, 13.2, 25.0, -38.0])
def test_offset_search_finds_the_law(offset_mv):
    compare, made = law_comparator(offset_mv)
    used = blocks.search_offset(compare)
    assert sum(f.decision == 0 for f in used) >= 2 and sum(f.decision == 1 for f in used) >= 2
    fit = measure.fit_decision_times([f.input_mv for f in used], [f.time_ns for f in used],
                                     [f.decision for f in used])
    assert fit["vos_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert len(made) <= blocks.MAX_COMPARISONS
    # no comparison falls near the band
    assert min(abs(f.input_mv - offset_mv) for f in made) > 0.5


def test_offset_beyond_the_search_raises():
    compare, _ = law_comparator(60.0)
    with pytest.raises(spice_run.SimulationError):
        blocks.search_offset(compare)


def test_reversed_comparator_raises():
    def compare(value):
        return blocks.Comparison(value, value, 0 if value > 0.3 else 1, 40.0, 80.0)
    with pytest.raises(spice_run.SimulationError):
        blocks.search_offset(compare)


@pytest.mark.parametrize("offset_mv", [8.0, -24.0])
def test_timeout_in_the_bracket_becomes_the_estimate(offset_mv):
    compare, made = law_comparator(offset_mv, band=0.5)
    used = blocks.search_offset(compare)
    assert any(f.decision is None for f in made)
    fit = measure.fit_decision_times([f.input_mv for f in used], [f.time_ns for f in used],
                                     [f.decision for f in used])
    assert fit["vos_mv"] == pytest.approx(offset_mv, abs=1e-6)


def test_far_decisions_are_left_out_of_the_fit():
    compare, made = law_comparator(-21.0)
    used = blocks.search_offset(compare)
    assert any(abs(f.input_mv + 21.0) > blocks.FIT_RANGE_MV for f in made)
    assert all(abs(f.input_mv + 21.0) <= blocks.FIT_RANGE_MV + 1.0 for f in used)


# agreement

def test_model_errors_are_model_less_transistors():
    assert adc.model_errors([2, 199, 512, 684], [2, 200, 511, 684]) == [0, -1, 1, 0]


def test_model_errors_need_every_conversion():
    with pytest.raises(spice_run.SimulationError):
        adc.model_errors([2, 199], [2, 199, 511])
