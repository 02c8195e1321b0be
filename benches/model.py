"""Converter model at one corner and sample: block runs for its parameters, calibration, then a 19 kHz sine."""

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cpu_seconds, spice_run
from model import blocks, descant_model, measure, noise

SAMPLES = 4096
RATE_HZ = 40e3
TONE_HZ = 19e3
# full scale less one LSB, so that no sample of the ideal transfer clips
AMPLITUDE_LSB = 511
# the model's own noise draws, apart from the simulator's mismatch seed
NOISE_STREAM = 15


def corner():
    return {name: float(spice_run.environ(f"SIGNOFF_{name.upper()}")) for name in ("vdd", "vrefp", "vcm", "temp")}


def block_runs(folder, values):
    """The model's parameters from block runs through signoff's header and netlist."""
    header, netlist, _ = spice_run.signoff_files()
    return blocks.run(header, netlist, folder, values["vdd"], values["vcm"])


def converter(parameters, values):
    # nominal runs have no mismatch seed
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    rng = np.random.default_rng([NOISE_STREAM, seed])
    return descant_model.Converter(parameters, values["vrefp"], values["temp"], rng)


def print_parameters(runs, model):
    """The block runs' results, input-referred where the offset bench prints the same figure."""
    found = runs.parameters
    gain = (sum(found.weights_p) + sum(found.weights_n)) / 2
    lower, upper = found.band_mv
    unit = (found.trim_p[0] + found.trim_n[0]) / 2 / 16 * model.vrefp
    spice_run.figure("pretrim_offset_mv", found.offset_mv / gain)
    spice_run.figure("band_mv", (upper - lower) / gain)
    spice_run.figure("trim_unit_mv", unit / gain * 1e3)
    spice_run.figure("plate_gain", gain)
    spice_run.figure("top_capacitance_pf", (found.capacitance_p + found.capacitance_n) / 2 * 1e12)
    spice_run.figure("law_t0_ns", found.t0_ns)
    spice_run.figure("law_c", found.law_c)
    spice_run.figure("law_residual_ns", runs.fit_residual_ns)
    window = model.race_ns(found.offset_mv + 1.0) * 1e-9
    sigma = noise.input_sigma(found.noise_frequencies, found.noise_psd, window)
    spice_run.figure("noise_1mv_uv_estimate", sigma / gain * 1e6)
    for side in "pn":
        weights = getattr(found, f"weights_{side}")
        unit_weight = sum(weights) / 1024
        print(f"weights_{side} (units): " + " ".join(f"{w / unit_weight:.4f}" for w in weights))
    for comparison in runs.comparisons:
        outcome = {None: "timeout", 0: "clear", 1: "keep"}[comparison.decision]
        time = "-" if comparison.time_ns is None else f"{comparison.time_ns:.3f} ns"
        print(f"comparison {comparison.input_mv:+.4f} mV (top plates): {outcome} {time}")


def main():
    values = corner()
    _, _, folder = spice_run.signoff_files()
    runs = block_runs(folder / "blocks", values)
    model = converter(runs.parameters, values)
    code = int(model.calibrate()[0])

    cycles, _ = measure.coherent_cycles(SAMPLES, RATE_HZ, TONE_HZ)
    lsb = values["vrefp"] / 512
    vinp, vinm = descant_model.sine_record(SAMPLES, cycles, AMPLITUDE_LSB * lsb, values["vcm"])
    codes = model.convert(vinp, vinm, code)

    spice_run.figure("sndr_db", measure.sndr_db(codes, cycles))
    spice_run.figure("trim_code", code)
    print_parameters(runs, model)
    spice_run.figure("cpu_seconds", cpu_seconds.process_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
