"""Plots of the datasheet, from figures that scripts/datasheet.py has read from the records."""

import io

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
WIDTH_IN = 8.0
DPI = 100


def colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def save(figure, path):
    """PNG with a palette of its own few colours, which keeps a plot to a few tens of kB."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def comparator_curve(curve, path):
    """Decision time and energy against the input's size, + sign solid and - sign dashed.

    curve: {corner: [(vdiff_mv, t_decide_ns, energy_pj, decision)]}
    """
    figure, (time_axis, energy_axis) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4))
    for corner, points in curve.items():
        for sign, style in ((1, "-"), (-1, "--")):
            chosen = sorted((abs(v), t, e, d) for v, t, e, d in points if np.sign(v) == sign)
            inputs, times, energies, decisions = (np.array(column) for column in zip(*chosen))
            label = f"{corner}, {'+' if sign > 0 else '-'}"
            time_axis.plot(inputs, times, style, color=colour(corner), marker=".", label=label)
            energy_axis.plot(inputs, energies, style, color=colour(corner), marker=".")
            wrong = decisions != sign
            time_axis.plot(inputs[wrong], times[wrong], "x", color="black", markersize=7)
    for axis, name in ((time_axis, "decision time, START to ready (ns)"), (energy_axis, "comparison energy (pJ)")):
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("input |vdiff| (mV)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.3)
    time_axis.legend(fontsize=7, ncol=2)
    save(figure, path)


def offsets(points, limit_mv, path):
    """Offset after calibration against the pre-trim offset of the same part.

    points: {corner: {"seeds": [(pretrim_mv, after_mv)], "nominal": (pretrim_mv, after_mv)}}
    """
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.6))
    for corner, found in points.items():
        seeds = np.array(found["seeds"])
        axis.plot(seeds[:, 0], seeds[:, 1], "o", color=colour(corner), markersize=4,
                  label=f"{corner}, {len(seeds)} seeds")
        pretrim, after = found["nominal"]
        axis.plot([pretrim], [after], "D", markerfacecolor="none", color=colour(corner), markersize=8,
                  label=f"{corner}, nominal")
    for level in limit_mv:
        axis.axhline(level, color="black", linestyle=":", linewidth=1)
    axis.set_xlabel("pre-trim offset (mV)")
    axis.set_ylabel("offset after calibration (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    save(figure, path)


def spectrum(frequencies_hz, level_dbfs, sndr_db, path):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.4))
    axis.plot(np.asarray(frequencies_hz) / 1e3, level_dbfs, color="tab:blue", linewidth=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_xlim(0, frequencies_hz[-1] / 1e3)
    axis.set_ylim(max(min(level_dbfs), -160), 5)
    axis.set_title(f"model, SNDR {sndr_db:.2f} dB", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def linearity(codes, dnl, inl, path):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.4), sharex=True)
    dnl_axis.plot(codes, dnl, color="tab:blue", linewidth=0.7)
    inl_axis.plot(codes, inl, color="tab:red", linewidth=0.7)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    for axis in (dnl_axis, inl_axis):
        axis.grid(True, alpha=0.3)
    save(figure, path)
