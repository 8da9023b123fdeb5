#!/usr/bin/env python3
"""Sequencer benches in Icarus: the reset test and the bench around the model"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import taps  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/sf_clock_gate.sv", "rtl/sf_sequencer.sv")
MODEL = "model/sf_model.sv"
RESET_BENCH = "benches/sequencer/sequencer_reset_tb.sv"
REFERENCE = "benches/sequencer/sequencer_reference.sv"
MODEL_BENCH = "benches/sequencer/sequencer_model_tb.sv"
MODEL_SOURCES = RTL + (MODEL, REFERENCE, MODEL_BENCH)
TABLES = ("build/taps/lowpass_6mhz.hex", "build/taps/bandpass_31mhz.hex")
KERNEL = "tools/kernel.csv"
DAC_CAPS = "build/layout/sf_dac_caps.txt"
CORNER = "tt"
TONES_HZ = (0.0, 1.5e6, 5e6, 7e6, 25e6, 31.25e6, 60e6, 93.75e6, 110e6)
FULL_SCALE_V = 0.1
TIMEOUT_S = 1800

# The tap tool starts each window on the tap edge; the model needs a delay of
# at least its idle step, and the bench moves the tone's phase reference by it.
WINDOW_DELAY_S = 100e-12
# The tool's strings are pure resistors; the model needs some capacitance on
# their inner nodes, so they get a negligible one.
STRING_NODE_F = 1e-18
# Held samples against the tool's response, in mV with a 100 mV tone. The model
# carries what the tool leaves out (the input node loaded by the open strings,
# branch nodes relaxing through their whole string, the input held over each
# step), which came to 1.04 mV at most over the 65 frames here. The limit still
# catches a sign or a factor of 2 on any held sample over 2.5 mV; each tap's
# code is checked exactly on TH/CR.
TOLERANCE_MV = 2.5

COUNTS = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def model_parameters(circuit):
    """The model's parameter set for the tap tool's kernel at one corner."""
    values = {
        "window_s": circuit.window_s,
        "window_delay_s": WINDOW_DELAY_S,
        "source_ohm": circuit.source_ohm,
        "bank_f": circuit.bank_f,
        "string_node_f": STRING_NODE_F,
        "turnoff_gain": circuit.turnoff_gain,
        "turnoff_offset_v": 0.0,
        "reset_residual": 0.0,
        "follower_gain": 1.0,
    }
    # The tool's lines all conduct over the common window, so every bit's own window is that one
    for bit in range(8):
        values[f"bit_ohm{bit}"] = circuit.lsb_ohm / 2 ** bit + circuit.extra_ohm
        values[f"branch_f{bit}"] = circuit.branch_f[bit]
        values[f"window_t{bit}"] = circuit.window_s
        values[f"window_x{bit}"] = circuit.window_s
    return values


def write_parameters(path, circuit):
    lines = [f"# model parameters for the sequencer bench, from the tap tool's {circuit.label} kernel",
             "# written by tools/sequencer_tb.py"]
    lines += [f"{key} = {value:.9g}" for key, value in model_parameters(circuit).items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_responses(path, tables, circuit):
    """The tool's complex response of each table to each tone: 'table frequency_hz real imaginary'."""
    lines = ["# tap tool response of each table, written by tools/sequencer_tb.py"]
    for index, words in enumerate(tables):
        for freq, value in zip(TONES_HZ, taps.response(words, TONES_HZ, 1.0, circuit)):
            lines.append(f"{index} {freq:.6g} {value.real:.9g} {value.imag:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def counts(text, names=COUNTS):
    """Each named count exactly once as 'name = integer'; anything missing or garbled raises."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in names:
            continue
        if not re.fullmatch(r"\d+", match.group(2)):
            raise BenchError(f"unparsed count: {line.strip()!r}")
        if match.group(1) in found:
            raise BenchError(f"count {match.group(1)} given twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"bench output lacks {', '.join(missing)}")
    return found


def simulate(folder, name, sources, plusargs=(), source_root=ROOT):
    program = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source_root / s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{build.stderr}")
    start = time.process_time()
    result = subprocess.run(["vvp", "-n", str(program)] + list(plusargs), capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}\n{result.stdout[-3000:]}{result.stderr}")
    # Echo progress; the counts are summed and printed once by the caller
    for line in result.stdout.splitlines():
        if not line.startswith(("FAIL", "UNKNOWN")) and not re.match(r"\w+ = ", line):
            print(f"{name}: {line}", flush=True)
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's reset test and its bench around the model.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/sequencer/tb"), help="run folder")
    parser.add_argument("--sources", default=str(ROOT), help="tree holding the RTL, model and benches")
    parser.add_argument("--positions", type=int, default=65, help="slot positions at which loads end, from 0")
    args = parser.parse_args(argv)
    sources = Path(args.sources).resolve()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        # Set up the model from the tap tool's kernel
        circuit = taps.corner_circuits(ROOT / KERNEL, ROOT / DAC_CAPS)[CORNER]
        tables = [taps.read_table(ROOT / path) for path in TABLES]
        params = folder / "model_params.txt"
        responses = folder / "responses.txt"
        write_parameters(params, circuit)
        write_responses(responses, tables, circuit)
        print(f"sequencer_tb: model parameters from the {circuit.label} kernel in {params}", flush=True)

        print("sequencer_tb: reset test", flush=True)
        reset = counts(simulate(folder, "reset", RTL + (RESET_BENCH,), source_root=sources))
        print(f"sequencer_tb: reset test, {reset['failures']} failures, {reset['unknown_outputs']} unknown outputs")

        print("sequencer_tb: bench around the model", flush=True)
        plusargs = [f"+model_params={params}", f"+response={responses}",
                    f"+lowpass={ROOT / TABLES[0]}", f"+bandpass={ROOT / TABLES[1]}",
                    f"+window_delay_ps={WINDOW_DELAY_S * 1e12:g}", f"+tolerance_mv={TOLERANCE_MV:g}",
                    f"+positions={args.positions}"]
        bench = counts(simulate(folder, "model", MODEL_SOURCES, plusargs, sources))
        print(f"sequencer_tb: bench around the model, {bench['failures']} failures, "
              f"{bench['unknown_outputs']} unknown outputs")
    except (BenchError, taps.TableError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer_tb: {error}", file=sys.stderr)
        return 1

    children = os.times()
    print(f"failures = {reset['failures'] + bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs'] + bench['unknown_outputs']}")
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")
    print(f"sequencer_tb: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
