#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frames  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_response(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    header, body = rows[0], np.array(rows[1:], dtype=float)
    return header[1:], body[:, 0], body[:, 1:]


def measured_levels(run_folder, name):
    """Relative level of each tone per corner, from the held samples of a signoff run."""
    points = {}
    for held in sorted(Path(run_folder).glob(f"{name}/*/held.txt")):
        plan = frames.PLANS[name]
        times, values, _ = frames.read_waveform(held)
        samples = [float(np.interp(frames.sample_time(i), times, values)) for i in range(len(plan))]
        levels = frames.tone_levels(plan, samples)
        reference = max(levels.values())
        points[held.parent.name] = {freq: 20 * np.log10(level / reference) for (freq, _), level in levels.items()}
    return points


def plot_bin(csv_path, run_folder, name, title, out, source):
    labels, freqs, gains = read_response(csv_path)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, label in enumerate(labels):
        axis.plot(freqs / 1e6, gains[:, index] - gains[:, index].max(), lw=1,
                  label=f"tap tool, {label.replace('gain_db_rc', 'RC x')}")
    markers = iter("osd^v")
    for corner, points in measured_levels(run_folder, name).items():
        xs = sorted(points)
        axis.plot(np.array(xs) / 1e6, [points[x] for x in xs], next(markers, "x"), ls="none",
                  label=f"transistors with the extracted DAC, {corner}")
    axis.set_xlim(0, 125)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("held-sample level (dB)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, f"written by tools/plots.py from {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the bin responses for the datasheet.")
    parser.add_argument("--taps", default="build/taps")
    parser.add_argument("--run", default="build/signoff/screenfilter/spec", help="spec folder of a signoff run")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--source", default="a signoff run", help="the run named on the plots")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    plot_bin(Path(args.taps) / "lowpass_6mhz.csv", args.run, "stopband",
             "6 MHz low-pass bin: tap tool against the stopband bench",
             Path(args.out) / "lowpass_6mhz.png", args.source)
    plot_bin(Path(args.taps) / "bandpass_31mhz.csv", args.run, "image",
             "31.25 MHz bin: tap tool against the image bench",
             Path(args.out) / "bandpass_31mhz.png", args.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
