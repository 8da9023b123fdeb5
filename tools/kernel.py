#!/usr/bin/env python3
"""Slot kernel benches and fit"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundata  # noqa: E402
import taps  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KERNEL_FILE = ROOT / "tools" / "kernel.csv"
DAC_CAPS = ROOT / "build" / "layout" / "sf_dac_caps.txt"
CORNERS = taps.KERNEL_CORNERS

# Frame timing, as in the scanner: reset slot, then tap and return slots
SETTLE_S = 5e-9
SLOT_S = 2e-9
RESET_HIGH_S = 1e-9
EDGE_S = 75e-12
START_S = 2e-9
# Sample the bank late in each return slot, before TH/CR change for the next tap
READ_AFTER_TAP_S = 2.9e-9
READ_AFTER_RESET_S = 1.85e-9
COMMON_V = 0.30
STEP_V = 0.1
WAVE_COLUMNS = 6
KERNEL_CODES = (1, 15, 16, 128, 255)
CROSS_CODES = (15, 255)
STEP_CODES = (1, 255)
PAIR_CODES = (1, 15, 16, 128, 255)
FIT_NAMES = ("window_ps", "turnoff_gain_ppm", "relax_scale", "branch_scale", "string_ff")
FILE_COLUMNS = taps.KERNEL_COLUMNS


class KernelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Frame:
    """Settle, reset slot, then one tap and return slot per word; input levels from the frame start."""

    name: str
    words: tuple
    levels: tuple = ((0.0, STEP_V),)
    settle_s: float = SETTLE_S

    @property
    def duration_s(self):
        return self.settle_s + SLOT_S + 2 * SLOT_S * len(self.words)


def cross(code):
    return 0x100 | code


def both_polarities(name, words, levels):
    """A frame with the input as given and its copy with the input inverted.

    The halved difference of the two cancels offsets and common-mode drift, which
    do not follow the input.
    """
    inverted = tuple((moment, -level) for moment, level in levels)
    return [Frame(f"{name}_p", words, levels), Frame(f"{name}_m", words, inverted)]


def kernel_plan():
    plan = []
    held = ((0.0, STEP_V),)

    # Floor: three equal pairs, the last two compared
    for index in range(3):
        plan += both_polarities(f"repeat{index}", (255,), held)

    # Single taps with the input held, both mixer signs for a few codes
    for code in KERNEL_CODES:
        plan += both_polarities(f"single_c{code}", (code,), held)
    for code in CROSS_CODES:
        plan += both_polarities(f"single_c{code}x", (cross(code),), held)

    # Single taps with the input stepped at the reset slot, as a tone changes
    for code in STEP_CODES:
        plan += both_polarities(f"step_c{code}", (code,), ((0.0, 0.0), (SETTLE_S, STEP_V)))

    # Two taps: full scale with input, then code c after the input returns to zero.
    # The input falls after the first tap is read, because at slow_cold the
    # switches still conduct a few hundred ps after TAP falls.
    drop = SETTLE_S + SLOT_S + READ_AFTER_TAP_S + 0.3e-9
    for code in PAIR_CODES:
        for word, suffix in ((code, ""), (cross(code), "x")):
            plan += both_polarities(f"pair_c{code}{suffix}", (255, word), ((0.0, STEP_V), (drop, 0.0)))

    # Run every frame with input first, then every inverted copy, so that each
    # frame follows one with the same input polarity.
    return [frame for frame in plan if frame.name.endswith("_p")] + [frame for frame in plan if frame.name.endswith("_m")]


WEIGHTS_SETTLE_S = 2e-9


def weights_plan(words, taps_measured=None):
    """A frame with no input, then one frame per tap with the input non-zero from the
    middle of the slot before that tap to the middle of its return slot."""
    plan = [Frame("weight_zero", tuple(words), ((0.0, 0.0),), WEIGHTS_SETTLE_S)]
    for index in range(len(words) if taps_measured is None else taps_measured):
        tap_start = WEIGHTS_SETTLE_S + SLOT_S + 2 * SLOT_S * index
        levels = ((0.0, 0.0), (tap_start - 0.5 * SLOT_S, STEP_V), (tap_start + 1.5 * SLOT_S, 0.0))
        plan.append(Frame(f"weight_t{index}", tuple(words), levels, WEIGHTS_SETTLE_S))
    return plan


# Frame times

def frame_starts(plan):
    starts = np.cumsum([0.0] + [frame.duration_s for frame in plan])
    return START_S + starts[:-1], START_S + starts[-1]


def reset_time(start, frame):
    return start + frame.settle_s


def tap_times(start, frame):
    return [start + frame.settle_s + SLOT_S + 2 * SLOT_S * index for index in range(len(frame.words))]


# Sources

def pwl(points, high="{vdd}"):
    """A PWL list from (time, level) steps, 75 ps edges centred on each step."""
    text = ["0 0" if points[0][1] == 0 else f"0 {high}"]
    level = points[0][1]
    for moment, value in points[1:]:
        if value == level:
            continue
        old = "0" if level == 0 else high
        new = "0" if value == 0 else high
        text.append(f"{moment - EDGE_S / 2:.6e} {old} {moment + EDGE_S / 2:.6e} {new}")
        level = value
    return " ".join(text)


def control_steps(plan):
    """Level steps of TAP, RST and each TH and CR line over the whole plan."""
    starts, _ = frame_starts(plan)
    lines = {"tap": [(0.0, 0)], "rst": [(0.0, 0)]}
    for side in ("th", "cr"):
        for bit in range(8):
            lines[f"{side}{bit}"] = [(0.0, 0)]
    for start, frame in zip(starts, plan):
        moment = reset_time(start, frame)
        lines["rst"] += [(moment, 1), (moment + RESET_HIGH_S, 0)]
        for word, tap in zip(frame.words, tap_times(start, frame)):
            lines["tap"] += [(tap, 1), (tap + SLOT_S, 0)]
            code, sign = word & 0xFF, word >> 8
            # TH and CR take the word one half-slot before its tap and hold it until the next
            for bit in range(8):
                on = (code >> bit) & 1
                lines[f"th{bit}"].append((tap - 0.5 * SLOT_S, on if sign == 0 else 0))
                lines[f"cr{bit}"].append((tap - 0.5 * SLOT_S, on if sign == 1 else 0))
        for bit in range(8):
            for side in ("th", "cr"):
                lines[f"{side}{bit}"].append((start + frame.duration_s - 0.5 * SLOT_S, 0))
    return lines


def input_steps(plan):
    starts, _ = frame_starts(plan)
    steps = [(0.0, plan[0].levels[0][1])]
    for start, frame in zip(starts, plan):
        steps += [(start + moment, level) for moment, level in frame.levels]
    return steps


def write_sources(plan, path):
    starts, end = frame_starts(plan)
    lines = ["* kernel bench sources, written by tools/kernel.py; do not edit", ""]
    for name, steps in control_steps(plan).items():
        lines.append(f"V{name.upper()} {name}src 0 pwl({pwl(steps)})")
        lines.append(f"R{name.upper()} {name}src {name} 200")

    # Differential input about a fixed common mode, 75 ps edges
    points = ["0", f"{COMMON_V + 0.5 * input_steps(plan)[0][1]:.6f}"]
    negative = ["0", f"{COMMON_V - 0.5 * input_steps(plan)[0][1]:.6f}"]
    level = input_steps(plan)[0][1]
    for moment, value in input_steps(plan)[1:]:
        if value == level:
            continue
        for target, sign in ((points, 1), (negative, -1)):
            target += [f"{moment - EDGE_S / 2:.6e}", f"{COMMON_V + sign * 0.5 * level:.6f}",
                       f"{moment + EDGE_S / 2:.6e}", f"{COMMON_V + sign * 0.5 * value:.6f}"]
        level = value
    lines.append(f"VINP inps 0 pwl({' '.join(points)})")
    lines.append(f"VINN inns 0 pwl({' '.join(negative)})")
    lines.append(f".tran 200p {end + 1e-9:.6e}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"kernel: {len(plan)} frames, {end * 1e9:.0f} ns, {path}")


# Measured samples

def read_wave(folder):
    """Bank differential, resistor unit current and cap unit voltage against time."""
    data = rundata.load_columns(Path(folder) / "kernel_wave.txt", WAVE_COLUMNS, min_rows=10)
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise KernelError("time runs backwards in kernel_wave.txt")
    return times, data[:, 1], data[:, 3], data[:, 5]


def samples(plan, times, bank):
    """Bank differential after each reset and after each tap, per frame."""
    starts, end = frame_starts(plan)
    if times[-1] < end:
        raise KernelError(f"the run ends at {times[-1] * 1e9:.1f} ns, before the last frame ({end * 1e9:.1f} ns)")
    result = []
    for start, frame in zip(starts, plan):
        reset = float(np.interp(reset_time(start, frame) + READ_AFTER_RESET_S, times, bank))
        after = [float(np.interp(tap + READ_AFTER_TAP_S, times, bank)) for tap in tap_times(start, frame)]
        result.append((reset, after))
    return result


def unit_values(times, unit_current, cap_volts):
    """rppd unit resistance at 0.1 V and cap_cmim unit capacitance from a 1 uA ramp over 10 ns."""
    current = float(np.mean(unit_current[times > 1e-9]))
    if not current < 0:
        raise KernelError(f"resistor unit current {current:g} A has the wrong sign")
    ramp = float(np.interp(11e-9, times, cap_volts) - np.interp(1e-9, times, cap_volts))
    if not ramp > 0:
        raise KernelError(f"cap unit ramp {ramp:g} V has the wrong sign")
    return -0.1 / current, 1e-6 * 10e-9 / ramp


# Model of the bench

def circuit_for(unit_ohm, cap_unit_f, values, base=taps.Circuit()):
    return taps.circuit_for(unit_ohm, cap_unit_f, *values, base=base)


def predict(plan, measured, circuit):
    """Bank after each tap of each frame, from the measured bank after its reset."""
    starts, _ = frame_starts(plan)
    source = taps.Steps(input_steps(plan))
    nodes = None
    predicted = []
    for start, frame, (reset, _) in zip(starts, plan, measured):
        times = tap_times(start, frame)
        if nodes is None:
            nodes = [(source.value(start), start) for _ in range(8)]
        after, nodes = taps.run_taps(list(frame.words), times, source, circuit, 1.0, bank=reset, nodes=nodes)
        predicted.append(after)
    return predicted


def lsb_v(circuit):
    return STEP_V * circuit.alpha_max / taps.CODE_MAX


def differences(plan, values):
    """Halved difference of each frame with input and its inverted copy, by name."""
    named = {frame.name: value for frame, value in zip(plan, values)}
    result = {}
    for name in named:
        if name.endswith("_p"):
            stem = name[:-2]
            if stem + "_m" not in named:
                raise KernelError(f"frame {name} has no inverted copy")
            result[stem] = [0.5 * (plus - minus) for plus, minus in zip(named[name], named[stem + "_m"])]
    return result


def errors_lsb(plan, measured, circuit, kinds=("single", "step", "pair")):
    """Model minus transistors after every tap, in LSB of the full-scale step."""
    model = differences(plan, predict(plan, measured, circuit))
    transistors = differences(plan, [after for _, after in measured])
    values = []
    for stem, after in transistors.items():
        if stem.startswith(kinds):
            values += [(m - a) / lsb_v(circuit) for m, a in zip(model[stem], after)]
    return np.array(values)


def largest(errors):
    """Largest error by magnitude."""
    if len(errors) == 0:
        raise KernelError("no errors to take the largest of")
    return float(np.max(np.abs(errors)))


def fit(plan, measured, unit_ohm, cap_unit_f, base=taps.Circuit()):
    start = np.array([base.window_s * 1e12, 0.0, 1.0, 1.0, 0.0])

    def residuals(values):
        return errors_lsb(plan, measured, circuit_for(unit_ohm, cap_unit_f, values, base))

    result = optimize.least_squares(residuals, start, x_scale=[50.0, 50.0, 0.5, 0.2, 1.0],
                                    bounds=([1000.0, -2000.0, 0.0, 0.2, 0.0], [2100.0, 2000.0, 5.0, 5.0, 20.0]))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise KernelError(f"kernel fit failed: {result.message}")
    return result.x, largest(result.fun)


# Kernel file

def write_kernels(path, rows, command):
    lines = [f"# generated by `{command}` (tools/kernel.py); do not edit", ",".join(FILE_COLUMNS)]
    for corner in CORNERS:
        row = rows[corner]
        lines.append(",".join([corner] + [f"{row[name]:.6g}" for name in FILE_COLUMNS[1:-1]] + [row["branch_base"]]))
    Path(path).write_text("\n".join(lines) + "\n")


# Measurement of one run

def analyse(folder, plan=None, base=taps.Circuit()):
    plan = kernel_plan() if plan is None else plan
    times, bank, unit_current, cap_volts = read_wave(folder)
    measured = samples(plan, times, bank)
    unit_ohm, cap_unit_f = unit_values(times, unit_current, cap_volts)
    values, fit_error = fit(plan, measured, unit_ohm, cap_unit_f, base)
    return plan, measured, unit_ohm, cap_unit_f, values, fit_error


def figures_for(plan, measured, unit_ohm, cap_unit_f, values, fit_error, committed, base=taps.Circuit()):
    """Figures of one run: units, effective alphas, fitted terms and the committed kernel's error."""
    fitted = circuit_for(unit_ohm, cap_unit_f, values, base)
    lsb = lsb_v(fitted)
    signal = differences(plan, [after for _, after in measured])
    resets = differences(plan, [[reset] for reset, _ in measured])
    named = {frame.name: after for frame, (_, after) in zip(plan, measured)}
    figures = {"unit_kohm": unit_ohm / 1e3, "cap_unit_ff": cap_unit_f * 1e15}
    for code in KERNEL_CODES:
        figures[f"alpha_c{code}"] = (signal[f"single_c{code}"][0] - resets[f"single_c{code}"][0]) / STEP_V
    for code in CROSS_CODES:
        figures[f"alpha_c{code}x"] = (signal[f"single_c{code}x"][0] - resets[f"single_c{code}x"][0]) / STEP_V
    for code in PAIR_CODES:
        for suffix in ("", "x"):
            first, second = signal[f"pair_c{code}{suffix}"]
            figures[f"keep_c{code}{suffix}"] = second / first

    # Offsets do not follow the input, so they are the mean of the two polarities
    offsets = [0.5 * (named[stem + "_p"][0] + named[stem + "_m"][0]) / lsb for stem in signal if stem.startswith("single")]
    figures["offset_lsb"] = largest(np.array(offsets))
    figures["floor_lsb"] = abs(signal["repeat2"][0] - signal["repeat1"][0]) / lsb
    figures.update(dict(zip(FIT_NAMES, values)))
    figures["fit_error_lsb"] = fit_error
    errors = errors_lsb(plan, measured, committed)
    figures["alpha_error_lsb"] = largest(errors_lsb(plan, measured, committed, ("single",)))
    figures["kernel_error_lsb"] = largest(errors)
    figures["kernel_rms_lsb"] = float(np.sqrt(np.mean(errors ** 2)))
    return figures


def corner_of_run():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CORNERS:
        raise KernelError(f"SIGNOFF_CORNER is '{corner}', not one of {', '.join(CORNERS)}")
    return corner


def branch_base(caps_path):
    if caps_path is None:
        return taps.Circuit(), "schematic"
    return taps.Circuit(branch_f=taps.read_branch_caps(caps_path)), "extracted"


def run_caps():
    """Extracted branch capacitances when the DAC layout has been built, as for the tables."""
    return DAC_CAPS if DAC_CAPS.is_file() else None


def measure(folder, kernel_path=KERNEL_FILE, caps_path=None):
    corner = corner_of_run()
    base, _ = branch_base(caps_path)
    committed = taps.corner_circuits(kernel_path, caps_path)[corner]
    rundata.check_operating_point(Path(folder) / "run.log")
    result = analyse(folder, base=base)
    plan, measured = result[0], result[1]
    for frame, (reset, after) in zip(plan, measured):
        values = " ".join(f"{value * 1e3:9.4f}" for value in after)
        print(f"kernel: {frame.name:14s} reset {reset * 1e3:8.4f} mV, after taps {values} mV")
    figures = figures_for(*result, committed, base)
    figures["cpu_s"] = rundata.analysis_seconds(Path(folder) / "run.log")
    return figures


def fit_folders(folders, out, command, caps_path=None):
    """Fit each corner's run folder and write the kernel file."""
    base, base_name = branch_base(caps_path)
    rows = {}
    for corner in CORNERS:
        folder = folders[corner]
        rundata.check_operating_point(Path(folder) / "run.log")
        _, _, unit_ohm, cap_unit_f, values, fit_error = analyse(folder, base=base)
        row = dict(zip(FIT_NAMES, values))
        row.update(corner=corner, unit_ohm=unit_ohm, cap_unit_ff=cap_unit_f * 1e15, fit_error_lsb=fit_error,
                   branch_base=base_name)
        rows[corner] = row
        print(f"kernel: {corner}: " + ", ".join(f"{name} {row[name]:.4g}" for name in FILE_COLUMNS[1:-1])
              + f", on {base_name} branch capacitances")
    write_kernels(out, rows, command)
    print(f"kernel: written {out}")


def weights_table(folder, words, corner, kernel_path=KERNEL_FILE, taps_measured=None, caps_path=None):
    """Frame weight of each tap on transistors beside the tool's, as rows of a table."""
    plan = weights_plan(words, taps_measured)
    times, bank, _, _ = read_wave(folder)
    measured = samples(plan, times, bank)
    circuit = taps.corner_circuits(kernel_path, caps_path)[corner]
    keep_all = float(np.prod(circuit.passing_of_code(np.array(words) & 0xFF)))

    # Take the frame without input off every other, since offsets do not follow the input
    zero_reset, zero_after = measured[0]
    offset = zero_after[-1] - zero_reset * keep_all

    # Model each frame from an empty bank, and take the reset residual off the transistors
    predicted = predict(plan, [(0.0, after) for _, after in measured], circuit)
    product = taps.tap_weights_of_table(words, circuit)
    lsb = circuit.alpha_max / taps.CODE_MAX
    rows = []
    for index, ((reset, after), model) in enumerate(zip(measured[1:], predicted[1:])):
        transistors = (after[-1] - reset * keep_all - offset) / STEP_V
        slots = model[-1] / STEP_V
        rows.append({"tap": index, "word": f"{words[index]:03x}", "transistors": transistors,
                     "slot_model": slots, "kernel_product": float(product[index]),
                     "slot_model_error_lsb": (slots - transistors) / lsb,
                     "kernel_product_error_lsb": (float(product[index]) - transistors) / lsb})
    return rows


def write_weights(path, rows, corner, command, netlist="schematic"):
    names = list(rows[0])
    lines = [f"# generated by `{command}` (tools/kernel.py) at {corner}, transistors with the {netlist} DAC; do not edit",
             ",".join(names)]
    for row in rows:
        lines.append(",".join(str(row[name]) if isinstance(row[name], (int, str)) else f"{row[name]:.6g}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")
    worst_slot = largest(np.array([row["slot_model_error_lsb"] for row in rows]))
    worst_product = largest(np.array([row["kernel_product_error_lsb"] for row in rows]))
    print(f"kernel: {len(rows)} taps at {corner}: slot model within {worst_slot:.2f} LSB, "
          f"kernel product within {worst_product:.2f} LSB, {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slot kernel benches and fit.")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources")
    sources.add_argument("path")
    weight_sources = commands.add_parser("weight-sources")
    weight_sources.add_argument("path")
    weight_sources.add_argument("--table", required=True)
    weight_sources.add_argument("--taps", type=int)
    weights = commands.add_parser("weights")
    weights.add_argument("folder")
    weights.add_argument("--table", required=True)
    weights.add_argument("--taps", type=int)
    weights.add_argument("--corner", required=True, choices=CORNERS)
    weights.add_argument("--out", required=True)
    weights.add_argument("--made-by", default="make kernel-weights")
    weights.add_argument("--caps")
    post = commands.add_parser("measure")
    post.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    fitter = commands.add_parser("fit")
    fitter.add_argument("--out", default=str(KERNEL_FILE))
    fitter.add_argument("--made-by", default="make kernel")
    fitter.add_argument("--caps")
    for corner in CORNERS:
        fitter.add_argument(f"--{corner.replace('_', '-')}", required=True, dest=corner)
    args = parser.parse_args(argv)

    try:
        if args.command == "sources":
            write_sources(kernel_plan(), args.path)
            return 0
        if args.command == "weight-sources":
            write_sources(weights_plan(taps.read_table(args.table), args.taps), args.path)
            return 0
        if args.command == "weights":
            rows = weights_table(args.folder, taps.read_table(args.table), args.corner, KERNEL_FILE, args.taps, args.caps)
            write_weights(args.out, rows, args.corner, args.made_by, "extracted" if args.caps else "schematic")
            return 0
        if args.command == "fit":
            fit_folders({corner: getattr(args, corner) for corner in CORNERS}, args.out, args.made_by, args.caps)
            return 0
        if not args.folder:
            raise KernelError("no run folder (SIGNOFF_DIR is unset)")
        figures = measure(args.folder, KERNEL_FILE, run_caps())
    except (KernelError, rundata.RunDataError, taps.TableError) as error:
        print(f"kernel: error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
