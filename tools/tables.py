#!/usr/bin/env python3
"""Datasheet performance tables"""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
LOGS = ("post.log", "command.log", "run.log")
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class TableError(Exception):
    pass


# Reading a run

def bench_figures(spec, bench, corner):
    """Every `name = number` line that a bench printed at a corner (its folder name, with any
    suffix such as _temp_85), last value winning."""
    folder = Path(spec) / bench / corner
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder} has no log: the run has no {bench} at {corner}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.fullmatch(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def row_values(spec):
    """Values of every row and sample from the run's values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable record {record}") from None
    return values


class Run:
    def __init__(self, spec):
        self.spec = Path(spec)
        self.cache = {}
        self.rows = row_values(spec)

    def figure(self, bench, name, corner):
        key = (bench, corner)
        if key not in self.cache:
            self.cache[key] = bench_figures(self.spec, bench, corner)
        if name not in self.cache[key]:
            raise TableError(f"{bench} at {corner} printed no {name}")
        return self.cache[key][name]

    def samples(self, row):
        if row not in self.rows:
            raise TableError(f"values.csv has no row {row}")
        return [value for where, value in self.rows[row] if "sample" in where]


# Table contents: a label, the limit, and per corner the figures and their format

def each(bench, names, form, corners=CORNERS, suffix=""):
    return {"bench": bench, "names": names, "form": form, "corners": corners, "suffix": suffix}


SPECIFICATION = [
    ("Gain at 1.5 MHz, nearest either limit over source common modes of 0.265, 0.30 and 0.335 V",
     "-3 to +1 dB", each("function", ["gain_db"], "{:+.2f} dB")),
    ("Stop-band, worst of 25, 60 and 110 MHz (extracted core)", "at least 30 dB",
     each("stopband", ["atten_db"], "{:.1f} dB")),
    ("Attenuation at 25, 60, 110 MHz", "",
     each("stopband", ["atten_25mhz_db", "atten_60mhz_db", "atten_110mhz_db"], "{:.1f}, {:.1f}, {:.1f} dB")),
    ("Stop-band at the whole-band tone, where the tap tool puts the 6 MHz table's least attenuation "
     "over 25 to 125 MHz at tt (project row; extracted core)", "at least 30 dB",
     each("stopband", ["atten_wholeband_db", "wholeband_tone_mhz"], "{:.1f} dB at {:.2f} MHz")),
    ("Gain at 5 MHz over 1.5 MHz", "at least -3 dB", each("stopband", ["gain_5mhz_db"], "{:.2f} dB")),
    ("Loss at 7 MHz over 1.5 MHz", "at least 3 dB", each("stopband", ["loss_7mhz_db"], "{:.2f} dB")),
    ("Image rejection, 31.25 MHz bin at 93.75 MHz (extracted core)", "at least 30 dB",
     each("image", ["rejection_db"], "{:.1f} dB")),
    ("Major-carry DNL, worst of 40 seeds (extracted core)", "at most 1 LSB", "dnl"),
    ("Differential noise at the bank, 85 C (estimate from .noise)", "at most 65 uV rms",
     each("noise", ["diff_uv"], "{:.1f} uV", suffix="_temp_85")),
    ("Power: analog blocks on transistors plus the routed sequencer", "at most 5 mW",
     each("power", ["total_mw"], "{:.2f} mW", ("tt",))),
    ("Model against extracted transistors, stop-band", "at most 3 dB",
     each("agreement", ["gap_db"], "{:.2f} dB")),
    ("Common-mode loop phase margin, worse of reset open and closed", "at least 45 deg",
     each("cmgen", ["phase_margin_deg"], "{:.1f} deg")),
]

MODEL = [
    ("Stop-band of the 6 MHz bin on the model (project row)", "at least 30 dB", each("model", ["atten_db"], "{:.1f} dB")),
    ("Agreement bench: model, transistors", "", each("agreement", ["model_atten_db", "transistor_atten_db"],
                                                      "{:.1f}, {:.1f} dB")),
    ("Worst harmonic-image rejection of every bin, on the model (stretch)", "at least 40 dB",
     each("image_model", ["worst_db", "worst_bin_mhz"], "{:.1f} dB at {:.2f} MHz")),
    ("Parameter fit to the short kernel frames, RMS error (LSB of code 255)", "",
     each("model", ["param_fit_rms_lsb"], "{:.2f}")),
    ("Follower and sampler gain", "", each("model", ["follower_gain"], "{:.4f}")),
    ("CPU seconds: parameter benches, agreement in all", "", each("agreement", ["param_cpu_s", "cpu_s"], "{:.0f}, {:.0f}")),
    ("CPU seconds: image scan in all", "", each("image_model", ["cpu_s"], "{:.0f}")),
]

SEQUENCER = [
    ("Worst slack, setup and hold at slow and fast, 5 % derate, routed", "at least 0 ns",
     each("flow", ["worst_slack_ns"], "{:+.3f} ns", ("tt",))),
    ("Routing DRC, antenna and unrouted nets", "0", each("flow", ["violations"], "{:.0f}", ("tt",))),
    ("Sequencer bench failures, reset test unknown outputs", "0, 0",
     each("sequencer_tb", ["failures", "unknown_outputs"], "{:.0f}, {:.0f}", ("tt",))),
    ("Sequencer power at typical, routed netlist with a gate-level activity file", "",
     each("power", ["sequencer_mw"], "{:.2f} mW", ("tt",))),
    ("Analog power at typical", "", each("power", ["analog_mw"], "{:.2f} mW", ("tt",))),
]

BLOCKS = [
    ("Bank peak, single-ended, in the function bench", "below the check level",
     each("function", ["bank_peak_v"], "{:.3f} V")),
    ("Margin of the check level of dac_ron, dnl and follower over the bank peak", "at least 0 mV",
     each("function", ["peak_margin_mv"], "{:.0f} mV")),
    ("Unit switch Ron at the check level", "at most 3 % of R_u", each("dac_ron", ["unit_ron_pct"], "{:.2f} %")),
    ("Ron/R spread across the eight bits", "at most 0.1 % of R",
     each("dac_ron", ["ron_ratio_spread_pct"], "{:.1e} %")),
    ("Conductance-weighted on-time spread, 16 lines", "at most 8 ps", each("drivers", ["ontime_spread_ps"], "{:.1f} ps")),
    ("Rise plus fall spread, 16 lines", "at most 10 ps", each("drivers", ["edge_spread_ps"], "{:.1f} ps")),
    ("VCM at the corner", "0.27 to 0.33 V", each("cmgen", ["vcm_v"], "{:.3f} V")),
    ("VDDA less IBIAS, room for the bias source", "at least 0.1 V", each("vcm", ["ibias_headroom_v"], "{:.3f} V")),
    ("Differential charge left after the 1 ns reset", "at most 2 %",
     each("cmgen_kick", ["reset_residual_pct"], "{:.2f} %")),
    ("VCM recovery to 1 mV after the reset kick", "at most 130 ns", each("cmgen_kick", ["vcm_recovery_ns"], "{:.1f} ns")),
    ("The same two with each decoupling channel in three segments", "at most 2 %, 130 ns",
     each("cmgen_kick_segmented", ["reset_residual_pct", "vcm_recovery_ns"], "{:.2f} %, {:.1f} ns")),
    ("VCM kick at the reset, decoupling channels in segments", "",
     each("cmgen_kick_segmented", ["vcm_kick_mv"], "{:.1f} mV")),
    ("Follower current-source Vds at the check level", "at least 100 mV",
     each("follower", ["vds_margin_mv"], "{:.0f} mV")),
    ("Slot kernel: largest single-tap error, RMS error, floor (LSB of code 255)", "1, 1, 0.25",
     each("kernel", ["alpha_error_lsb", "kernel_rms_lsb", "floor_lsb"], "{:.2f}, {:.2f}, {:.2f}")),
    ("CPU seconds per run: function, stopband, image", "",
     "cpu"),
]

MISMATCH = [
    ("Major-carry DNL at slow_cold (extracted core)", "at most 1 LSB", "dnl", "{:.2f} LSB", "max"),
    ("VCM at each corner", "0.27 to 0.33 V", "cmgen_vcm_mismatch", "{:.3f} V", "range"),
    ("Follower differential offset at each corner", "at most 5 mV", "follower_offset", "{:.2f} mV", "max"),
]


# Cells

def cell(run, content, corner):
    if content == "dnl":
        if corner != "slow_cold":
            return ""
        return f"{max(abs(value) for value in run.samples('dnl')):.2f} LSB"
    if content == "cpu":
        return ", ".join(f"{run.figure(bench, 'cpu_s', corner):.0f}" for bench in ("function", "stopband", "image"))
    if corner not in content["corners"]:
        return ""
    values = [run.figure(content["bench"], name, corner + content["suffix"]) for name in content["names"]]
    return content["form"].format(*values)


def list_table(title, rows, run):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit"] + [f"     - {corner}" for corner in CORNERS]
    for label, limit, content in rows:
        lines.append(f"   * - {label}")
        lines.append(f"     - {limit}".rstrip())
        lines += [f"     - {cell(run, content, corner)}".rstrip() for corner in CORNERS]
    return lines + [""]


def single_table(title, rows, run):
    """A table of benches that run once, with no corner of their own (their folder is tt)."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit", "     - Value"]
    for label, limit, content in rows:
        lines += [f"   * - {label}", f"     - {limit}".rstrip(), f"     - {cell(run, content, 'tt')}"]
    return lines + [""]


def mismatch_table(run):
    lines = [".. list-table:: Mismatch runs (fixed seeds)", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit", "     - Seeds", "     - Worst"]
    for label, limit, row, form, kind in MISMATCH:
        values = run.samples(row)
        if not values:
            raise TableError(f"row {row} has no mismatch sample")
        if kind == "max":
            worst = form.format(max(abs(value) for value in values))
        else:
            worst = form.format(min(values)) + " to " + form.format(max(values))
        lines += [f"   * - {label}", f"     - {limit}", f"     - {len(values)}", f"     - {worst}"]
    return lines + [""]


def write_tables(spec, dac_spec, out, source):
    run = Run(spec)
    dac = Run(dac_spec)
    run.rows["dnl"] = dac.rows.get("dnl", run.rows.get("dnl", []))
    lines = [f".. generated by `make tables` (tools/tables.py) from {source}; do not edit", ""]
    lines += list_table("Specification rows", SPECIFICATION, run)
    lines += list_table("Real-number model", MODEL, run)
    lines += single_table("Sequencer (flow at the slow and fast Liberty corners, power at typical)", SEQUENCER, run)
    lines += list_table("Block figures (the project's own rows)", BLOCKS, run)
    lines += mismatch_table(run)
    Path(out).write_text("\n".join(lines))
    print(f"tables: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's performance tables from a signoff run.")
    parser.add_argument("--run", default="build/signoff/screenfilter/spec")
    parser.add_argument("--dac-run", default="build/signoff/sf_dac/spec")
    parser.add_argument("--out", default="doc/performance.rst")
    parser.add_argument("--source", required=True, help="the run the figures come from")
    args = parser.parse_args(argv)
    try:
        write_tables(args.run, args.dac_run, args.out, args.source)
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
