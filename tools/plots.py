#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frames  # noqa: E402
import model  # noqa: E402
import taps  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = taps.KERNEL_CORNERS
MARKERS = dict(zip(CORNERS, "osd"))
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))


class PlotError(Exception):
    pass


# Run folders

def corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the run has no {bench} at {corner}")
    return folder


def relative_levels(plan, samples):
    """Level of each tone in dB relative to the strongest one."""
    levels = frames.tone_levels(plan, samples)
    reference = max(levels.values())
    return {freq: 20 * np.log10(level / reference) for (freq, _), level in levels.items()}


def transistor_levels(spec, bench, corner):
    try:
        plan = frames.plan_for(bench)
    except frames.MeasureError as error:
        raise PlotError(str(error)) from None
    times, values, _ = frames.read_waveform(corner_folder(spec, bench, corner) / "held.txt")
    samples = [float(np.interp(frames.sample_time(index), times, values)) for index in range(len(plan))]
    return relative_levels(plan, samples)


def model_levels(spec, corner):
    folder = corner_folder(spec, "model", corner)
    samples = model.read_samples(folder / "frames_samples.txt", len(model.MODEL_PLAN))
    return relative_levels(model.MODEL_PLAN, samples)


def printed_figures(path, pattern):
    """Figures of a command bench's log whose names match a pattern."""
    if not Path(path).is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(rf"({pattern}) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise PlotError(f"{path} prints no figure matching {pattern}")
    return figures


def dnl_paths(spec):
    """Major-carry DNL of each path in each mismatch sample of the dnl bench."""
    samples = {}
    for folder in sorted(Path(spec, "dnl").glob("slow_cold_sample_*")):
        number = int(folder.name.rsplit("_", 1)[1])
        log = folder / "post.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        values = {}
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"dnl ([PN] (?:through|cross)): (\S+) LSB", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        if len(values) != 4:
            raise PlotError(f"{log} gives {len(values)} of the four paths")
        samples[number] = values
    if not samples:
        raise PlotError(f"{spec}/dnl has no slow_cold sample")
    return samples


# Plots

def finish(figure, axis, out, source, legend="best", columns=1):
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, loc=legend, ncol=columns)
    figure.text(0.01, 0.01, f"written by tools/plots.py from {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    print(f"plots: wrote {out}")


def plot_lowpass(words, circuits, spec, out, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    freqs = np.arange(0.25e6, 125.01e6, 0.25e6)
    for corner in CORNERS:
        gains = 20 * np.log10(np.abs(taps.response(words, freqs, 1.0, circuits[corner])))
        axis.plot(freqs / 1e6, gains - gains.max(), lw=0.8, color=COLOURS[corner], label=f"tap tool, {corner} kernel")
    for corner in CORNERS:
        points = model_levels(spec, corner)
        xs = sorted(points)
        axis.plot(np.array(xs) / 1e6, [points[x] for x in xs], MARKERS[corner], mfc="none", color=COLOURS[corner],
                  ls="none", label=f"model, {corner}")
        points = transistor_levels(spec, "stopband", corner)
        xs = sorted(points)
        axis.plot(np.array(xs) / 1e6, [points[x] for x in xs], MARKERS[corner], color=COLOURS[corner], ls="none",
                  ms=4, label=f"transistors, extracted DAC, {corner}")
    axis.set_xlim(0, 125)
    axis.set_ylim(-95, 5)
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("held-sample level (dB)")
    axis.set_title("6 MHz low-pass bin", fontsize=10)
    finish(figure, axis, out, source, "lower left", 3)


def plot_image_bins(spec, out, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        figures = printed_figures(corner_folder(spec, "image_model", corner) / "command.log", r"bin_k\d\d_db")
        numbers = sorted(int(name[5:7]) for name in figures)
        axis.plot([number * taps.BIN_SPACING_HZ / 1e6 for number in numbers],
                  [figures[f"bin_k{number:02d}_db"] for number in numbers], MARKERS[corner] + "-", lw=0.8,
                  color=COLOURS[corner], label=f"model, {corner}")
    axis.axhline(40, color="0.3", lw=0.8, ls="--", label="stretch row, 40 dB")
    axis.set_xlabel("bin centre (MHz)")
    axis.set_ylabel("worst harmonic-image rejection (dB)")
    axis.set_title("Image rejection per bin on the model", fontsize=10)
    finish(figure, axis, out, source)


def plot_dnl(spec, out, source):
    samples = dnl_paths(spec)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    names = sorted(next(iter(samples.values())))
    for offset, name in enumerate(names):
        numbers = sorted(samples)
        axis.plot(numbers, [samples[number][name] for number in numbers], "os^v"[offset % 4], ms=4, ls="none",
                  label=name)
    axis.axhline(1.0, color="0.3", lw=0.8, ls="--", label="row, 1 LSB")
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("major-carry DNL (LSB)")
    axis.set_title("DNL of the extracted DAC at slow_cold, 40 seeds", fontsize=10)
    finish(figure, axis, out, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from a signoff run.")
    parser.add_argument("--taps", default="build/taps", help="folder of the tap tables")
    parser.add_argument("--kernel", default="tools/kernel.csv")
    parser.add_argument("--caps", default="build/layout/sf_dac_caps.txt")
    parser.add_argument("--run", default="build/signoff/screenfilter/spec", help="spec folder of the scanner's run")
    parser.add_argument("--dac-run", default="build/signoff/sf_dac/spec", help="spec folder of the DAC core's run")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--source", required=True, help="the run named on the plots")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        words = taps.read_table(Path(args.taps) / "lowpass_6mhz.hex")
        circuits = taps.corner_circuits(args.kernel, args.caps)
        plot_lowpass(words, circuits, args.run, Path(args.out) / "lowpass_6mhz.png", args.source)
        plot_image_bins(args.run, Path(args.out) / "image_bins.png", args.source)
        plot_dnl(args.dac_run, Path(args.out) / "dnl_seeds.png", args.source)
    except (PlotError, taps.TableError, frames.MeasureError, model.ModelError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
