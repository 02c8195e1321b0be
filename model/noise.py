"""Comparator input noise, an estimate from .noise of a ring stage at its switching point."""

import math
import re
from pathlib import Path

import numpy as np

from benches import spice_run

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells" / "epc.spice"
FIXTURE = ROOT / "benches" / "model_noise.sp"
SPECTRUM_FILES = ("noise_fall.txt", "noise_rise.txt")
MINUTES = 5

# each branch must carry a race current, or the stage is not switching
BRANCH_CURRENT = (1e-6, 1e-3)

MIN_POINTS = 10
POINTS_PER_DECADE = 400
# sinc^2 is integrated point by point up to this null and by its mean of 1/(2 (pi f T)^2) above it, where
# its lobes are far narrower than any grid step
EXACT_NULLS = 8


def cell_text(path=CELLS, name="epc_cell"):
    """The lines of one subcircuit, from its .subckt to its .ends."""
    lines = Path(path).read_text().splitlines()
    for first, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            break
    else:
        raise spice_run.SimulationError(f"no .subckt {name} in {path}")

    for last in range(first + 1, len(lines)):
        words = lines[last].lower().split()
        if words[:1] == [".ends"]:
            return "\n".join(lines[first:last + 1])
        if words[:1] == [".subckt"]:
            break
    raise spice_run.SimulationError(f".subckt {name} in {path} has no .ends")


def deck(header, vdd, vcm):
    return "\n".join([
        "* ring stage noise at its switching point (estimate)",
        f".include {header}",
        f".param vdd={vdd:.9g} vcm={vcm:.9g}",
        cell_text(),
        FIXTURE.read_text(),
        ".end",
    ]) + "\n"


def branch_currents(output):
    """Currents (A) of the falling and rising branches from the deck's print; a branch that is off raises."""
    found = []
    for name in ("vsense_fall", "vsense_rise"):
        values = re.findall(rf"^\s*i\({name}\)\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise spice_run.SimulationError(f"the deck printed no single operating point of i({name})")
        try:
            value = abs(float(values[0]))
        except ValueError:
            raise spice_run.SimulationError(f"garbled operating point i({name}) = {values[0]}") from None
        low, high = BRANCH_CURRENT
        if not low < value < high:
            raise spice_run.SimulationError(f"i({name}) = {value:.4g} A is not a race current")
        found.append(value)
    return found


def read_spectrum(path):
    """Frequencies (Hz) and density (V/sqrt(Hz) as ngspice writes it) from a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise spice_run.SimulationError(f"{path} is missing")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 2:
            raise spice_run.SimulationError(f"garbled line {number} in {path}: {line.strip()}")
        rows.append(values)
    if not rows:
        raise spice_run.SimulationError(f"{path} holds no data")

    frequencies, density = np.array(rows).T
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise spice_run.SimulationError(f"{path} holds non-finite values")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise spice_run.SimulationError(f"frequencies in {path} are not positive and increasing")
    if np.any(density <= 0):
        raise spice_run.SimulationError(f"{path} holds a density that is not positive")
    return frequencies, density


def stage_noise(header, folder, vdd, vcm):
    """Input-referred noise of one ring stage at its limiter gate: frequencies (Hz) and PSD (V^2/Hz).

    ngspice's devices are silent in transient, so this .noise result is an estimate of the comparator noise
    and must be reported as one.
    """
    header, folder = Path(header), Path(folder)
    if not header.is_file():
        raise spice_run.SimulationError(f"{header} is missing")

    # Remove the data of an earlier run first, so that a run which writes none cannot pass on stale data.
    for name in SPECTRUM_FILES:
        (folder / name).unlink(missing_ok=True)

    output = spice_run.run(deck(header.resolve(), vdd, vcm), folder, "model_noise", minutes=MINUTES)
    branch_currents(output)

    # every stage makes rising and falling transitions alike, so the two branches weigh the same
    fall_frequencies, fall = read_spectrum(folder / SPECTRUM_FILES[0])
    rise_frequencies, rise = read_spectrum(folder / SPECTRUM_FILES[1])
    if not np.array_equal(fall_frequencies, rise_frequencies):
        raise spice_run.SimulationError("the two branches' spectra have different frequencies")
    return fall_frequencies, (fall ** 2 + rise ** 2) / 2


def checked_spectrum(frequencies, psd):
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape:
        raise ValueError(f"frequencies {frequencies.shape} and psd {psd.shape} differ in shape")
    if len(frequencies) < MIN_POINTS:
        raise ValueError(f"{len(frequencies)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(psd))):
        raise ValueError("non-finite frequency or psd")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise ValueError("negative psd")
    return frequencies, psd


def windowed_integral(frequencies, psd, window_s):
    """Integral of psd |H|^2 over the spectrum's range, H the average over window_s.

    The psd is resampled on a finer log grid, because the grid of a .noise run is far too coarse for the
    lobes of sinc^2 near 1/window_s. It is taken as a power law between its points, which is exact for white
    and 1/f noise, or as linear in log frequency if it holds a zero.
    """
    low, high = frequencies[0], frequencies[-1]
    split = min(max(EXACT_NULLS / window_s, low), high)
    parts = ((low, split, lambda f: np.sinc(f * window_s) ** 2),
             (split, high, lambda f: 0.5 / (math.pi * f * window_s) ** 2))

    total = 0.0
    for begin, end, weight in parts:
        if end <= begin:
            continue
        points = max(2, math.ceil(POINTS_PER_DECADE * math.log10(end / begin)) + 1)
        grid = np.geomspace(begin, end, points)
        if np.all(psd > 0):
            density = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(psd)))
        else:
            density = np.interp(np.log(grid), np.log(frequencies), psd)
        total += np.trapezoid(density * weight(grid) * grid, np.log(grid))
    return total


def input_sigma(frequencies, psd, window_s, stages=10, input_stages=5):
    """RMS (V) of the comparator's equivalent differential input noise over a race of window_s (estimate).

    Every stage's noise moves its own limiter gate only, while the input moves all input_stages stages of
    its side, so the differential input sees stages / input_stages^2 times the variance of one stage
    (0.4 for the ring of 10 with 5 per side).
    """
    frequencies, psd = checked_spectrum(frequencies, psd)
    if not (math.isfinite(window_s) and window_s > 0):
        raise ValueError(f"window of {window_s} s")
    if stages < 1 or input_stages < 1:
        raise ValueError(f"{stages} stages with {input_stages} on each input")

    return math.sqrt(stages / input_stages ** 2 * windowed_integral(frequencies, psd, window_s))
