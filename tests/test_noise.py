import math
from pathlib import Path

import numpy as np
import pytest

from model import noise

CASES = Path(__file__).parent / "cases"

# the grid of the noise deck, 20 points a decade from 10 Hz to 10 GHz
GRID = np.logspace(1, 10, 181)
WHITE = 1e-16
FLICKER = 1e-12


def white(psd, window):
    return math.sqrt(0.4 * psd / (2 * window))


def flicker_variance(k, low, window):
    # k/f integrated with sinc^2(pi f T) from low to infinity, for low T << 1:
    # k (3/2 - euler_gamma - ln(2 pi low T))
    return 0.4 * k * (1.5 - np.euler_gamma - math.log(2 * math.pi * low * window))


# windowed noise of known spectra

@pytest.mark.parametrize("window", [75e-9, 900e-9, 33e-9, 1.23e-6])
def test_white_spectrum(window):
    found = noise.input_sigma(GRID, np.full_like(GRID, WHITE), window)
    assert found / white(WHITE, window) == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("window", [75e-9, 450e-9])
def test_doubled_window_halves_variance(window):
    psd = np.full_like(GRID, WHITE)
    ratio = (noise.input_sigma(GRID, psd, 2 * window) / noise.input_sigma(GRID, psd, window)) ** 2
    assert ratio == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("window", [75e-9, 900e-9])
def test_flicker_known_answer(window):
    found = noise.input_sigma(GRID, FLICKER / GRID, window) ** 2
    assert found / flicker_variance(FLICKER, GRID[0], window) == pytest.approx(1, rel=0.005)


def test_flicker_is_not_averaged_away():
    psd = FLICKER / GRID
    short, long = (noise.input_sigma(GRID, psd, window) ** 2 for window in (75e-9, 900e-9))
    # white noise would keep 75/900 of the variance, 1/f keeps about 0.81 of it
    assert long > 9 * short * 75 / 900


@pytest.mark.parametrize("window", [75e-9, 900e-9])
def test_rising_spectrum_known_answer(window):
    # k f^2 sinc^2(pi f T) = k sin^2(pi f T) / (pi T)^2, whose integral to a null at f T = n is k f / (2 (pi T)^2)
    found = noise.input_sigma(GRID, FLICKER * GRID ** 2, window) ** 2
    assert found / (0.4 * FLICKER * GRID[-1] / (2 * (math.pi * window) ** 2)) == pytest.approx(1, rel=0.01)


def test_zero_spectrum():
    assert noise.input_sigma(GRID, np.zeros_like(GRID), 75e-9) == 0.0


@pytest.mark.parametrize("stages, input_stages, factor", [(10, 5, 0.4), (4, 2, 1.0), (6, 3, 2 / 3)])
def test_stage_factor(stages, input_stages, factor):
    psd = np.full_like(GRID, WHITE)
    one = noise.input_sigma(GRID, psd, 75e-9, stages=1, input_stages=1) ** 2
    ring = noise.input_sigma(GRID, psd, 75e-9, stages=stages, input_stages=input_stages) ** 2
    assert ring / one == pytest.approx(factor, rel=1e-12)


def test_default_ring_is_ten_stages_five_per_input():
    psd = np.full_like(GRID, WHITE)
    assert noise.input_sigma(GRID, psd, 75e-9) == noise.input_sigma(GRID, psd, 75e-9, stages=10, input_stages=5)


def bad_inputs():
    psd = np.full_like(GRID, WHITE)
    with_nan, with_inf, negative = psd.copy(), GRID.copy(), psd.copy()
    with_nan[40] = np.nan
    with_inf[-1] = np.inf
    negative[90] = -WHITE
    repeated = GRID.copy()
    repeated[50] = repeated[49]
    from_zero = np.linspace(0, 1e9, 181)
    return {
        "psd nan": (GRID, with_nan, 75e-9),
        "frequency inf": (with_inf, psd, 75e-9),
        "negative psd": (GRID, negative, 75e-9),
        "unequal lengths": (GRID, psd[:-1], 75e-9),
        "nine points": (GRID[:9], psd[:9], 75e-9),
        "decreasing": (GRID[::-1], psd, 75e-9),
        "repeated frequency": (repeated, psd, 75e-9),
        "zero frequency": (from_zero, psd, 75e-9),
        "zero window": (GRID, psd, 0.0),
        "negative window": (GRID, psd, -75e-9),
        "nan window": (GRID, psd, math.nan),
    }


@pytest.mark.parametrize("case", bad_inputs())
def test_bad_input_raises(case):
    frequencies, psd, window = bad_inputs()[case]
    with pytest.raises(ValueError):
        noise.input_sigma(frequencies, psd, window)


# spectrum file

def test_spectrum_read(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0000000000e+01  1.0091438737e-04 \n 1.1220184543e+01  9.6064484371e-05 \n")
    frequencies, density = noise.read_spectrum(path)
    assert frequencies.tolist() == [10.0, 11.220184543]
    assert density.tolist() == [1.0091438737e-04, 9.6064484371e-05]


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_empty.txt", "absent.txt"])
def test_bad_spectrum_file_raises(name):
    with pytest.raises(RuntimeError):
        noise.read_spectrum(CASES / name)


@pytest.mark.parametrize("line", ["2.0e+01 nan", "2.0e+01 inf", "2.0e+01 0", "2.0e+01 -3e-05", "2.0e+01",
                                  "5.0e+00 3e-05", "1.0e+01 3e-05"])
def test_bad_spectrum_row_raises(tmp_path, line):
    path = tmp_path / "spectrum.txt"
    path.write_text(f" 1.0e+01  1.0e-04\n{line}\n")
    with pytest.raises(RuntimeError):
        noise.read_spectrum(path)


# run, with the simulator replaced

def fake_run(log, fall, rise):
    def run(text, folder, name, minutes):
        assert text.startswith("* ") and text.endswith(".end\n")
        assert ".subckt epc_cell " in text and "noise v(sense_fall) vlim_fall" in text
        assert "noise v(sense_rise) vlim_rise" in text
        assert ".param vdd=1.8 vcm=0.9\n" in text
        for name, rows in zip(noise.SPECTRUM_FILES, (fall, rise)):
            if rows:
                (Path(folder) / name).write_text(rows)
        return log
    return run


GOOD_LOG = "i(vsense_fall) = 3.5e-05\ni(vsense_rise) = -6.9e-05\n"
FALL = " 1.0e+01  2.0e-06\n 1.0e+02  3.0e-07\n"
RISE = " 1.0e+01  1.0e-06\n 1.0e+02  1.0e-07\n"


def test_run_returns_the_branches_mean_squared_density(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setattr(noise.spice_run, "run", fake_run(GOOD_LOG, FALL, RISE))
    frequencies, psd = noise.stage_noise(header, tmp_path, np.float64(1.8), 0.9)
    assert frequencies.tolist() == [10.0, 100.0]
    assert psd / [(4e-12 + 1e-12) / 2, (9e-14 + 1e-14) / 2] == pytest.approx([1, 1], rel=1e-12)


@pytest.mark.parametrize("log", ["i(vsense_fall) = 3.5e-05\ni(vsense_rise) = 2e-09\n",
                                 "i(vsense_fall) = 0.02\ni(vsense_rise) = 6.9e-05\n",
                                 "i(vsense_fall) = 3.5e-05\n", "",
                                 "i(vsense_fall) = 3.5e-0x\ni(vsense_rise) = 6.9e-05\n"])
def test_branch_off_its_race_current_raises(tmp_path, monkeypatch, log):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setattr(noise.spice_run, "run", fake_run(log, FALL, RISE))
    with pytest.raises(RuntimeError):
        noise.stage_noise(header, tmp_path, 1.8, 0.9)


@pytest.mark.parametrize("stale", [0, 1])
def test_stale_spectrum_is_not_read(tmp_path, monkeypatch, stale):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    (tmp_path / noise.SPECTRUM_FILES[stale]).write_text(FALL)
    written = [FALL, RISE]
    written[stale] = ""
    monkeypatch.setattr(noise.spice_run, "run", fake_run(GOOD_LOG, *written))
    with pytest.raises(RuntimeError):
        noise.stage_noise(header, tmp_path, 1.8, 0.9)


def test_branches_on_different_grids_raise(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setattr(noise.spice_run, "run", fake_run(GOOD_LOG, FALL, " 1.0e+01  1.0e-06\n 2.0e+02  1.0e-07\n"))
    with pytest.raises(RuntimeError):
        noise.stage_noise(header, tmp_path, 1.8, 0.9)


# cell text

def test_cell_text_is_the_stage_only():
    text = noise.cell_text()
    lines = text.splitlines()
    assert lines[0].startswith(".subckt epc_cell ") and lines[-1] == ".ends"
    assert "epc_injector" not in text and "xnl nd lim vss vss" in text


@pytest.mark.parametrize("body", [".subckt epc_inv a y vdd vss\n.ends\n", ".subckt epc_cell in out lim vdd vss\nx1 a b\n"])
def test_missing_cell_raises(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(body)
    with pytest.raises(RuntimeError):
        noise.cell_text(path)
