#!/usr/bin/env python3
"""Frame stimulus and held-sample measurement"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundata  # noqa: E402
import taps  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOWPASS_TABLE = ROOT / "build" / "taps" / "lowpass_6mhz.hex"
WHOLE_BAND_FILE = ROOT / "build" / "taps" / "lowpass_6mhz_wholeband.txt"
KERNEL_FILE = ROOT / "tools" / "kernel.csv"
DAC_CAPS = ROOT / "build" / "layout" / "sf_dac_caps.txt"

FRAME_S = 130e-9
FIRST_FRAME_S = 4e-9
# Sample 20 ns after HOLD rises at half-slot 127 of the frame.
SAMPLE_OFFSET_S = 147e-9
# Tones change at the start of the reset slot, 2 ns before the frame.
SWITCH_LEAD_S = 2e-9
FULL_SCALE_V = 0.1
FLOOR_MARGIN_DB = 10.0
# The function row's window, held to the gain nearest either edge
GAIN_WINDOW_DB = (-3.0, 1.0)


@dataclasses.dataclass(frozen=True)
class Frame:
    freq_hz: float = 0.0
    phase_deg: float = 0.0
    cm_offset_v: float = 0.0

    @property
    def toned(self):
        return self.freq_hz > 0


def tone_pair(freq_hz, cm_offset_v=0.0):
    return [Frame(freq_hz, 0.0, cm_offset_v), Frame(freq_hz, 90.0, cm_offset_v)]


# Source common mode offsets from 0.30 V: VCM's measured spread over corners,
# temperature ends and mismatch (0.290 to 0.314 V) plus the +/- 20 mV that the
# input may sit away from VCM
FUNCTION_CM_STEP_V = 0.035

# The stop-band row's tones
STOP_TONES_HZ = (25e6, 60e6, 110e6)

PLANS = {
    "function": [Frame(), Frame()] + tone_pair(1.5e6)
    + [Frame(0.0, 0.0, FUNCTION_CM_STEP_V)] + tone_pair(1.5e6, FUNCTION_CM_STEP_V)
    + [Frame(0.0, 0.0, -FUNCTION_CM_STEP_V)] + tone_pair(1.5e6, -FUNCTION_CM_STEP_V),
    "stopband": [Frame(), Frame()] + sum((tone_pair(f) for f in (1.5e6, 5e6, 7e6) + STOP_TONES_HZ), []),
    "image": [Frame(), Frame()] + tone_pair(31.25e6) + tone_pair(93.75e6),
}


def whole_band_hz(path=None):
    """The table's worst stop-band frequency over the whole band, as the tap tool found it at build time."""
    try:
        return taps.read_whole_band(WHOLE_BAND_FILE if path is None else path)
    except taps.TableError as error:
        raise MeasureError(str(error)) from None


def plan_for(name, whole_band_path=None):
    """Frames of a bench: the stop-band bench adds a tone at the table's whole-band worst frequency."""
    if name not in PLANS:
        raise MeasureError(f"no frame plan for bench {name}")
    if name == "stopband":
        return PLANS[name] + tone_pair(whole_band_hz(whole_band_path))
    return PLANS[name]


MeasureError = rundata.RunDataError


# Stimulus

def frame_start(index):
    return FIRST_FRAME_S + index * FRAME_S


def stimulus(plan, points_per_cycle=128, max_step_s=1e-9):
    """Half-EMF per side and common-mode offset, as time, positive, negative columns."""
    rows = []
    for index, frame in enumerate(plan):
        begin = 0.0 if index == 0 else frame_start(index) - SWITCH_LEAD_S
        end = frame_start(index + 1) - SWITCH_LEAD_S
        step = max_step_s if not frame.toned else min(max_step_s, 1.0 / (frame.freq_hz * points_per_cycle))
        count = int(math.ceil((end - begin) / step))
        times = begin + np.arange(count) * (end - begin) / count
        if index > 0:
            times[0] += 1e-12
        phase = 2 * np.pi * frame.freq_hz * (times - frame_start(index)) + np.radians(frame.phase_deg)
        half = 0.5 * FULL_SCALE_V * np.cos(phase) if frame.toned else np.zeros_like(times)
        rows.append(np.column_stack([times, frame.cm_offset_v + half, frame.cm_offset_v - half]))
    return np.vstack(rows)


def write_stimulus(name, path):
    plan = plan_for(name)
    data = stimulus(plan)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, data, fmt="%.6e")
    end = sample_time(len(plan) - 1) + 5e-9
    print(f"frames: {name}: {len(plan)} frames, {len(data)} points, run to {end * 1e9:.0f} ns, {path}")


# Held samples

def read_waveform(path):
    """Read wrdata columns: time and held differential, time and VALID, time and table error."""
    data = rundata.load_columns(path, 6, min_rows=2)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if np.max(data[:, 5]) > 0.5:
        raise MeasureError(f"{path}: the sequencer flagged a table or output error")
    return data[:, 0], data[:, 1], data[:, 3]


def sample_time(index):
    return frame_start(index) + SAMPLE_OFFSET_S


# Bank peak

# Level at which dac_ron, dnl and follower check the bank side. It rises with the
# supply because the gate feedthrough that lifts the bank grows with the gate swing.
CHECK_LEVEL_V = 0.44
CHECK_SLOPE = 0.125
CHECK_SUPPLY_V = 1.08


def check_level(vdd):
    return CHECK_LEVEL_V + CHECK_SLOPE * (vdd - CHECK_SUPPLY_V)


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a supply voltage: '{text}'") from None
    if not math.isfinite(value) or not 0.5 < value < 2.0:
        raise MeasureError(f"SIGNOFF_VDD is not a supply voltage: '{text}'")
    return value


def read_bank(path):
    """Read wrdata columns: time and v(outp), time and v(outn)."""
    data = rundata.load_columns(path, 4, min_rows=2)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 3]


def bank_peak(times, outp, outn, start_s=None):
    """Highest single-ended bank voltage on either side after the first frame."""
    start_s = frame_start(1) if start_s is None else start_s
    if times[-1] <= start_s:
        raise MeasureError(f"the bank waveform ends at {times[-1] * 1e9:.1f} ns, before frame 1")
    later = times >= start_s
    return float(max(np.max(outp[later]), np.max(outn[later])))


# Amplitudes

def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


def tone_amplitude(in_phase, quadrature, offset):
    """Amplitude of a tone from its 0 and 90 degree frames."""
    return math.hypot(in_phase - offset, quadrature - offset)


def worst(figures):
    """Name and value of the smallest figure."""
    if not figures:
        raise MeasureError("nothing to pick a worst from")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def closest_to_limits(figures, window=GAIN_WINDOW_DB):
    """Name and value of the figure with the least margin to either end of a window."""
    if not figures:
        raise MeasureError("nothing to pick from")
    low, high = window
    name = min(figures, key=lambda key: min(figures[key] - low, high - figures[key]))
    return name, figures[name]


def tone_levels(plan, samples):
    """Relative amplitude of each toned pair, keyed by (freq, cm offset)."""
    if len(samples) != len(plan):
        raise MeasureError(f"{len(samples)} samples for {len(plan)} frames")
    offsets = {}
    for frame, value in zip(plan, samples):
        if not frame.toned:
            offsets.setdefault(frame.cm_offset_v, []).append(value)
    levels = {}
    index = 0
    while index < len(plan):
        frame = plan[index]
        if not frame.toned:
            index += 1
            continue
        pair = plan[index:index + 2]
        if len(pair) != 2 or pair[1].freq_hz != frame.freq_hz or pair[1].phase_deg - frame.phase_deg != 90.0:
            raise MeasureError(f"frame {index}: a tone needs frames at 0 and 90 degrees")
        if frame.cm_offset_v not in offsets:
            raise MeasureError(f"frame {index}: no untoned frame at its common mode")
        offset = float(np.mean(offsets[frame.cm_offset_v]))
        amplitude = tone_amplitude(samples[index], samples[index + 1], offset)
        levels[(frame.freq_hz, frame.cm_offset_v)] = amplitude / FULL_SCALE_V
        index += 2
    return levels


def floor_db(plan, samples):
    """Spread of the first two untoned frames, relative to full scale."""
    untoned = [value for frame, value in zip(plan, samples) if not frame.toned and frame.cm_offset_v == 0.0]
    if len(untoned) < 2:
        raise MeasureError("the floor needs two untoned frames")
    spread = max(abs(untoned[1] - untoned[0]), 1e-9)
    return db(spread / FULL_SCALE_V)


def figures_for(name, plan, samples):
    levels = tone_levels(plan, samples)
    figures = {}
    if name == "function":
        gains = {f"gain_cm{int(round(cm * 1000)):+d}mv_db": db(level) for (freq, cm), level in levels.items()}
        _, figures["gain_db"] = closest_to_limits(gains)
        figures.update(gains)
    elif name == "stopband":
        reference = levels[(1.5e6, 0.0)]
        stops = {f: db(reference / levels[(f, 0.0)]) for f in STOP_TONES_HZ}
        _, figures["atten_db"] = worst(stops)
        for freq, value in stops.items():
            figures[f"atten_{freq / 1e6:.0f}mhz_db"] = value
        whole = [frame.freq_hz for frame in plan if frame.toned][-1]
        figures["wholeband_tone_mhz"] = whole / 1e6
        figures["atten_wholeband_db"] = db(reference / levels[(whole, 0.0)])
        figures["gain_5mhz_db"] = db(levels[(5e6, 0.0)] / reference)
        figures["loss_7mhz_db"] = -db(levels[(7e6, 0.0)] / reference)
    elif name == "image":
        figures["rejection_db"] = db(levels[(31.25e6, 0.0)] / levels[(93.75e6, 0.0)])
    else:
        raise MeasureError(f"no figures for bench {name}")
    smallest = min(db(level) for level in levels.values())
    figures["floor_depth_db"] = -floor_db(plan, samples)
    figures["floor_margin_db"] = smallest - floor_db(plan, samples)
    return figures


def stopband_prediction(measured_db, corner, table_path=None, kernel_path=None):
    """The tap tool's stop-band for the run's table with the corner's own kernel, and the gap to the run."""
    table_path = LOWPASS_TABLE if table_path is None else table_path
    kernel_path = KERNEL_FILE if kernel_path is None else kernel_path
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set, so the corner's kernel is unknown")
    # Take the branch capacitances as the table's build did: extracted ones when present
    caps_path = DAC_CAPS if DAC_CAPS.is_file() else None
    try:
        circuits = taps.corner_circuits(kernel_path, caps_path)
        if corner not in circuits:
            raise taps.TableError(f"no kernel for corner '{corner}'")
        circuit = circuits[corner]
        words = taps.read_table(table_path)
    except taps.TableError as error:
        raise MeasureError(str(error)) from None
    predicted = taps.lowpass_figures(words, 1.0, circuit)["atten_db"]
    return {"predicted_atten_db": predicted, "prediction_gap_db": predicted - measured_db}


analysis_seconds = rundata.analysis_seconds


def measure(name, folder, whole_band_path=None):
    rundata.check_operating_point(Path(folder) / "run.log")
    plan = plan_for(name, whole_band_path)
    times, values, valid = read_waveform(Path(folder) / "held.txt")
    samples = [float(np.interp(sample_time(i), times, values)) for i in range(len(plan))]
    for index in range(len(plan)):
        moment = sample_time(index)
        if moment > times[-1]:
            raise MeasureError(f"frame {index}: the run ends at {times[-1] * 1e9:.1f} ns, before its sample")
        if float(np.interp(moment, times, valid)) < 0.5:
            raise MeasureError(f"frame {index}: VALID is low at its sample ({moment * 1e9:.1f} ns)")
    for index, (frame, value) in enumerate(zip(plan, samples)):
        tone = f"{frame.freq_hz / 1e6:g} MHz at {frame.phase_deg:g} deg" if frame.toned else "no tone"
        print(f"frames: frame {index:2d}, {tone}, CM {frame.cm_offset_v * 1e3:+.0f} mV: held {value * 1e3:9.4f} mV")
    figures = figures_for(name, plan, samples)
    if name == "function":
        peak = bank_peak(*read_bank(Path(folder) / "bank.txt"))
        figures["bank_peak_v"] = peak
        figures["peak_margin_mv"] = 1000 * (check_level(supply_volts()) - peak)
    if name == "stopband":
        figures.update(stopband_prediction(figures["atten_db"], os.environ.get("SIGNOFF_CORNER", "")))
    figures["cpu_s"] = analysis_seconds(Path(folder) / "run.log")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write frame stimuli and measure held samples.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("stimulus")
    make.add_argument("name", choices=sorted(PLANS))
    make.add_argument("path")
    post = commands.add_parser("measure")
    post.add_argument("name", choices=sorted(PLANS))
    post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)

    if args.command == "stimulus":
        write_stimulus(args.name, args.path)
        return 0
    if not args.folder:
        print("frames: error: no run folder (SIGNOFF_DIR is unset)", file=sys.stderr)
        return 2
    try:
        figures = measure(args.name, args.folder)
    except MeasureError as error:
        print(f"frames: error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
