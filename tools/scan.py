#!/usr/bin/env python3
"""Bin scan on the real-number model"""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frames  # noqa: E402
import model  # noqa: E402
import taps  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "params_tt.txt"


def scan_bin(number, params, tables, out):
    """Gain at the centre and the rejection of each image of one bin, on the model."""
    center = number * taps.BIN_SPACING_HZ
    plan = model.bin_plan(center)
    start = time.monotonic()
    samples, _ = model.run_model(Path(out) / f"bin_k{number:02d}", params, plan,
                                 Path(tables) / f"bin_k{number:02d}.hex", f"bin_k{number:02d}")
    levels = frames.tone_levels(plan, samples)
    images = taps.harmonic_images(center)
    rejections = model.bin_rejections(plan, samples, center, images) if images else {}
    return {"number": number, "center_hz": center, "gain_db": frames.db(levels[(center, 0.0)]),
            "rejections": rejections, "seconds": time.monotonic() - start}


def describe(result):
    text = f"bin k = {result['number']:2d} at {result['center_hz'] / 1e6:8.4f} MHz: gain {result['gain_db']:6.2f} dB"
    if result["rejections"]:
        image, worst = frames.worst(result["rejections"])
        text += f", worst image {worst:5.1f} dB at {image / 1e6:7.3f} MHz"
    else:
        text += ", every harmonic folds onto the bin"
    return text + f" ({result['seconds']:.0f} s)"


def plot(results, circuit, tables, out, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    freqs = np.arange(0.5e6, 125.01e6, 0.5e6)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(results)))
    for colour, result in zip(colours, results):
        words = taps.read_table(Path(tables) / f"bin_k{result['number']:02d}.hex")
        gains = 20 * np.log10(np.abs(taps.response(words, freqs, 1.0, circuit)) + 1e-30)
        axis.plot(freqs / 1e6, gains, lw=0.7, color=colour)
        axis.plot(result["center_hz"] / 1e6, result["gain_db"], "o", ms=4, color=colour)
        for image, rejection in result["rejections"].items():
            axis.plot(image / 1e6, result["gain_db"] - rejection, "x", ms=4, color=colour)
    axis.plot([], [], "k-", lw=0.7, label="tap tool, tt kernel")
    axis.plot([], [], "ko", ms=4, label="model, bin centre")
    axis.plot([], [], "kx", ms=4, label="model, harmonic images")
    axis.set_xlim(0, 125)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("held-sample level (dB of full scale)")
    axis.set_title("Bins k x 7.8125 MHz, k = 1 to 14", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"written by tools/scan.py from {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan every bin k x 7.8125 MHz on the real-number model.")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file (default: tt, committed)")
    parser.add_argument("--tables", default=str(ROOT / "build" / "taps" / "bins"))
    parser.add_argument("--kernel", default=str(ROOT / "tools" / "kernel.csv"))
    parser.add_argument("--caps", default=str(ROOT / "build" / "layout" / "sf_dac_caps.txt"))
    parser.add_argument("--out", default=str(ROOT / "build" / "scan"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        params = Path(args.params).resolve()
        model.read_params(params)
        circuit = taps.corner_circuits(args.kernel, args.caps)["tt"]
        print(f"scan: 14 bins on the model with {params.name}, {args.jobs} at a time")

        # Run the bins, reporting each as it finishes
        results = []
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(scan_bin, number, params, args.tables, args.out) for number in taps.BINS]
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                results.append(result)
                print(f"scan: {describe(result)}", flush=True)
        results.sort(key=lambda result: result["number"])

        # Name the worst bin and plot
        worst = {result["number"]: frames.worst(result["rejections"])[1] for result in results if result["rejections"]}
        number, value = frames.worst(worst)
        print(f"scan: worst image rejection {value:.1f} dB in bin k = {number} ({number * taps.BIN_SPACING_HZ / 1e6:.4f} MHz)")
        picture = Path(args.out) / "bins.png"
        plot(results, circuit, args.tables, picture, f"the model at tt ({params.name})")
        print(f"scan: response plot in {picture}, {time.monotonic() - start:.0f} s in all")
    except (model.ModelError, taps.TableError, frames.MeasureError) as error:
        print(f"scan: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
