"""Converter model at one corner and sample: block runs for its parameters, calibration, then a 19 kHz sine."""

import dataclasses
import json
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
# the run's parameters and settings, from which the datasheet rebuilds this converter
PARAMETERS_FILE = "model_parameters.json"
SETTINGS = ("corner", "seed", "noise_stream", "samples", "rate_hz", "tone_hz", "amplitude_lsb")


def corner():
    return {name: float(spice_run.environ(f"SIGNOFF_{name.upper()}")) for name in ("vdd", "vrefp", "vcm", "temp")}


def block_runs(folder, values):
    """The model's parameters from block runs through signoff's header and netlist."""
    header, netlist, _ = spice_run.signoff_files()
    return blocks.run(header, netlist, folder, values["vdd"], values["vcm"])


def mismatch_seed():
    # nominal runs have no mismatch seed
    return int(os.environ.get("SIGNOFF_SEED") or 0)


def converter(parameters, values, seed=None, stream=NOISE_STREAM):
    seed = mismatch_seed() if seed is None else seed
    rng = np.random.default_rng([stream, seed])
    return descant_model.Converter(parameters, values["vrefp"], values["temp"], rng)


def sine_codes(model, values, samples=SAMPLES, rate_hz=RATE_HZ, tone_hz=TONE_HZ, amplitude_lsb=AMPLITUDE_LSB):
    """Calibrate, then convert the coherent sine: the trim code, the sine's cycle count and the codes."""
    code = int(model.calibrate()[0])
    cycles, _ = measure.coherent_cycles(samples, rate_hz, tone_hz)
    lsb = values["vrefp"] / 512
    vinp, vinm = descant_model.sine_record(samples, cycles, amplitude_lsb * lsb, values["vcm"])
    return code, cycles, model.convert(vinp, vinm, code)


def write_parameters(path, parameters, values, seed):
    """Parameters, corner and settings of this run as JSON, exact to the last bit of every float."""
    found = {}
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        found[field.name] = np.asarray(value, dtype=float).tolist() if np.ndim(value) else float(value)
    record = {"parameters": found, "corner": values, "seed": seed, "noise_stream": NOISE_STREAM,
              "samples": SAMPLES, "rate_hz": RATE_HZ, "tone_hz": TONE_HZ, "amplitude_lsb": AMPLITUDE_LSB}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_parameters(path):
    """The record that write_parameters left, with its Parameters rebuilt; a missing or odd field raises."""
    try:
        record = json.loads(Path(path).read_text())
        found = record["parameters"]
        names = {field.name for field in dataclasses.fields(descant_model.Parameters)}
        if set(found) != names:
            raise ValueError(f"fields {sorted(set(found) ^ names)} missing or unknown")
        found = dict(found, band_mv=tuple(found["band_mv"]),
                     noise_frequencies=np.asarray(found["noise_frequencies"], dtype=float),
                     noise_psd=np.asarray(found["noise_psd"], dtype=float))
        missing = [name for name in SETTINGS if name not in record]
        if missing:
            raise ValueError(f"settings {missing} missing")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: {error!r}") from None
    record["parameters"] = descant_model.Parameters(**found)
    return record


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
    write_parameters(folder / PARAMETERS_FILE, runs.parameters, values, mismatch_seed())
    model = converter(runs.parameters, values)
    code, cycles, codes = sine_codes(model, values)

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
