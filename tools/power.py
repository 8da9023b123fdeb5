#!/usr/bin/env python3
"""Sequencer power from OpenSTA and the scanner total"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frames  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sf_clock_gate.sv", ROOT / "rtl" / "sf_sequencer.sv"]
ACTIVITY_BENCH = ROOT / "tools" / "power_activity.sv"
TAP_TABLE = ROOT / "build" / "taps" / "lowpass_6mhz.hex"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOP = "sf_sequencer"
CLOCK_NS = 2.0
# The largest sequencer load is the bit 7 NAND of sf_drivers, about 8 fF of gate; 10 fF adds its wire.
OUTPUT_LOAD_PF = 0.010
# These inputs only move while a table is shifted in, never while the scanner runs.
STATIC_INPUTS = ("rst_n", "load", "sdi", "run")
VCD_SCOPE = "power_activity.dut"
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class PowerError(RuntimeError):
    pass


# Report parsing

def parse_power_report(text):
    """Total power in mW from the summary table of report_power."""
    if not re.search(r"Power\s*\(Watts\)", text):
        raise PowerError("report_power: no '(Watts)' header, so the unit is unknown")
    rows = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise PowerError(f"report_power: expected one Total row, found {len(rows)}")
    fields = rows[0].split()
    try:
        internal, switching, leakage, total = (float(field) for field in fields[1:5])
    except ValueError:
        raise PowerError(f"report_power: cannot read the Total row: {rows[0].strip()}") from None
    values = (internal, switching, leakage, total)
    if not all(math.isfinite(value) and value >= 0 for value in values) or total <= 0:
        raise PowerError(f"report_power: the Total row is not finite and positive: {rows[0].strip()}")
    parts = internal + switching + leakage
    if abs(parts - total) > 0.01 * total:
        raise PowerError(f"report_power: Total {total:g} W does not match its parts, {parts:g} W")
    return total * 1e3


def parse_figure(text, name):
    """The one value printed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if not values:
        raise PowerError(f"no '{name} = ...' line in the deck output")
    try:
        numbers = {float(value) for value in values}
    except ValueError:
        raise PowerError(f"cannot read {name} from {values}") from None
    if len(numbers) != 1 or not all(math.isfinite(number) for number in numbers):
        raise PowerError(f"{name} is printed as {values}, expected one finite value")
    return numbers.pop()


# Activity from the RTL dump

def _vcd_header(tokens, scope):
    seconds_per_unit = None
    path = []
    bits_of = {}
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if not token.startswith("$"):
            raise PowerError(f"VCD: unexpected '{token}' in the header")
        try:
            end = tokens.index("$end", position)
        except ValueError:
            raise PowerError(f"VCD: {token} has no $end") from None
        fields = tokens[position + 1:end]
        if token == "$enddefinitions":
            if seconds_per_unit is None:
                raise PowerError("VCD: no $timescale")
            return seconds_per_unit, bits_of, end + 1
        if token == "$timescale":
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(fields))
            if not match:
                raise PowerError(f"VCD: cannot read the time scale {' '.join(fields)}")
            seconds_per_unit = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif token == "$scope":
            path.append(fields[1])
        elif token == "$upscope":
            path.pop()
        elif token == "$var" and ".".join(path) == scope and fields[0] != "parameter":
            width, code, name = int(fields[1]), fields[2], fields[3]
            if width == 1:
                bits = [name]
            else:
                match = re.fullmatch(r"\[(\d+):(\d+)\]", "".join(fields[4:]))
                if not match:
                    raise PowerError(f"VCD: cannot read the range of {name}")
                msb, lsb = int(match.group(1)), int(match.group(2))
                step = -1 if msb >= lsb else 1
                bits = [f"{name}[{index}]" for index in range(msb, lsb + step, step)]
                if len(bits) != width:
                    raise PowerError(f"VCD: {name} has {width} bits but the range {msb}:{lsb}")
            bits_of[code] = bits
        position = end + 1
    raise PowerError("VCD: no $enddefinitions")


def parse_vcd(text, scope):
    """Density in transitions per second and duty of each bit under scope.

    The window runs from the first time stamp to $dumpoff. Only changes between 0 and 1 count.
    """
    tokens = text.split()
    seconds_per_unit, bits_of, position = _vcd_header(tokens, scope)
    if not bits_of:
        raise PowerError(f"VCD: no signals under scope {scope}")

    values = {}
    toggles = {}
    high_time = {}
    high_since = {}
    start = now = stop = None

    def change(bit, value):
        if now is None:
            raise PowerError(f"VCD: {bit} changes before the first time stamp")
        old = values.get(bit, "x")
        if old != value and {old, value} == {"0", "1"}:
            toggles[bit] = toggles.get(bit, 0) + 1
        if old == "1" and value != "1":
            high_time[bit] = high_time.get(bit, 0) + now - high_since.pop(bit)
        if value == "1" and old != "1":
            high_since[bit] = now
        values[bit] = value

    while position < len(tokens) and stop is None:
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            try:
                stamp = int(token[1:])
            except ValueError:
                raise PowerError(f"VCD: bad time stamp {token}") from None
            if now is not None and stamp < now:
                raise PowerError(f"VCD: time runs backwards at {token}")
            now = stamp
            start = now if start is None else start
        elif token == "$dumpoff":
            stop = now
        elif token == "$comment":
            try:
                position = tokens.index("$end", position) + 1
            except ValueError:
                raise PowerError("VCD: a $comment has no $end") from None
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
            continue
        elif token[0] in "bB":
            if position >= len(tokens):
                raise PowerError(f"VCD: vector change {token} has no signal")
            vector, code = token[1:].lower(), tokens[position]
            position += 1
            if not re.fullmatch(r"[01xz]+", vector):
                raise PowerError(f"VCD: cannot read the vector value {token}")
            if code in bits_of:
                bits = bits_of[code]
                vector = vector.rjust(len(bits), "x" if vector[0] == "x" else "0")
                for bit, value in zip(bits, vector[-len(bits):]):
                    change(bit, value)
        elif token[0] in "01xzXZ" and len(token) > 1:
            if token[1:] in bits_of:
                change(bits_of[token[1:]][0], token[0].lower())
        elif token[0] in "rR":
            raise PowerError(f"VCD: real value {token} in a logic dump")
        else:
            raise PowerError(f"VCD: cannot read '{token}'")

    if stop is None:
        raise PowerError("VCD: no $dumpoff, so the dump window is unknown")
    window = stop - start
    if window <= 0:
        raise PowerError("VCD: the dump window is empty")
    activity = {}
    for bits in bits_of.values():
        for bit in bits:
            if values.get(bit) not in ("0", "1"):
                raise PowerError(f"VCD: {bit} is unknown at the end of the window")
            high = high_time.get(bit, 0) + (stop - high_since[bit] if bit in high_since else 0)
            activity[bit] = (toggles.get(bit, 0) / (window * seconds_per_unit), high / window)
    return activity, window * seconds_per_unit


# Tools

def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise PowerError(f"{tool} is not on PATH")
    return path


def run(command, folder, log_name):
    print(f"power: running {' '.join(str(part) for part in command)}", flush=True)
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise PowerError(f"{command[0]} failed with code {result.returncode}, see {log}\n{tail}")
    return log.read_text(errors="replace")


def liberty_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    path = Path(pdk) / LIBERTY
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    return path


def synthesise(folder, liberty):
    netlist = folder / f"{TOP}.v"
    script = folder / "synth.ys"
    rtl = " ".join(str(path) for path in RTL)
    script.write_text(f"""\
read_liberty -lib {liberty}
read_slang -D SYNTHESIS --top {TOP} {rtl}
synth -top {TOP} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty {liberty}
check -assert
write_verilog -noattr -noexpr {netlist}
""")
    run([require("yosys"), "-q", "-l", "yosys.log", script], folder, "yosys.out")
    log = (folder / "yosys.log").read_text(errors="replace")
    gates = re.findall(r"(\d+)\s+\S+\s+sg13g2_lgcp_1", log)
    if gates != ["1"]:
        raise PowerError("synthesis: expected exactly one sg13g2_lgcp_1 shift-clock gate")
    return netlist


def record_activity(folder):
    if not TAP_TABLE.is_file():
        raise PowerError(f"{TAP_TABLE} is missing; run make all")
    program = folder / "activity.vvp"
    dump = folder / "activity.vcd"
    run([require("iverilog"), "-g2012", "-o", program, *RTL, ACTIVITY_BENCH], folder, "iverilog.log")
    text = run([require("vvp"), "-n", program, f"+table={TAP_TABLE}", f"+dump={dump}"], folder, "activity.log")
    if "clocks of running dumped" not in text:
        raise PowerError(f"the activity bench did not finish its dump, see {folder / 'activity.log'}")
    activity, window = parse_vcd(dump.read_text(), VCD_SCOPE)
    moving = [name for name in STATIC_INPUTS if activity.get(name, (None,))[0] != 0]
    if moving:
        raise PowerError(f"inputs {moving} move or are missing in the running dump")
    print(f"power: {len(activity)} bits over {window * 1e9:.0f} ns of running, "
          f"slot[0] at {activity['slot[0]'][0] * CLOCK_NS * 1e-9:.3f} transitions per clock")
    return activity


def sta_script(liberty, netlist, activity, report):
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name clk -period {CLOCK_NS} [get_ports clk]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        "set annotated 0",
        "proc annotate {name activity duty} {",
        "    set net [get_nets -quiet $name]",
        "    if {$net eq \"\"} return",
        "    set drivers [get_pins -quiet -of_objects $net -filter \"direction == output\"]",
        "    if {$drivers eq \"\"} return",
        "    set_power_activity -pins $drivers -activity $activity -duty $duty",
        "    incr ::annotated",
        "}",
    ]
    for name in STATIC_INPUTS:
        lines.append(f"set_power_activity -input_ports [get_ports {name}] -activity 0 -duty {activity[name][1]:.0f}")

    # Give transitions per clock, because -density is read per ns, not per second.
    for name, (density, duty) in sorted(activity.items()):
        if name in STATIC_INPUTS or name == "clk":
            continue
        lines.append(f"annotate {{{name}}} {density * CLOCK_NS * 1e-9:.6f} {duty:.6f}")
    lines += [
        "puts \"power: annotated $annotated driver pins from the dump\"",
        "set gate [get_cells -hierarchical -filter \"ref_name == sg13g2_lgcp_1\"]",
        "set gclk [get_pins -of_objects $gate -filter \"lib_pin_name == GCLK\"]",
        "puts \"power: shift clock activity [get_property $gclk activity]\"",
        f"report_power -digits 6 > {report}",
    ]
    return "\n".join(lines) + "\n"


def sequencer_power(folder):
    liberty = liberty_path()
    netlist = synthesise(folder, liberty)
    activity = record_activity(folder)
    report = folder / "power.rpt"
    script = folder / "power.tcl"
    script.write_text(sta_script(liberty, netlist, activity, report))
    text = run([require("sta"), "-no_init", "-exit", script], folder, "sta.log")
    gclk = re.search(r"shift clock activity (\S+)", text)
    if not gclk:
        raise PowerError("sta: the shift clock activity was not printed")
    if float(gclk.group(1)) > 0.05 / (CLOCK_NS * 1e-9):
        raise PowerError(f"sta: the shift clock still toggles ({gclk.group(1)}/s) while running")
    if not report.is_file():
        raise PowerError(f"{report} is missing")
    return parse_power_report(report.read_text())


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("power: ERROR, SIGNOFF_DIR is not set to a run folder", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise PowerError(f"{log} is missing")
        analog_mw = parse_figure(log.read_text(errors="replace"), "analog_mw")
        cpu_s = frames.analysis_seconds(log)
        work = folder / "sequencer"
        work.mkdir(exist_ok=True)
        sequencer_mw = sequencer_power(work)
    except (PowerError, frames.MeasureError) as error:
        print(f"power: ERROR, {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"sequencer_mw = {sequencer_mw:.4f}")
    print(f"total_mw = {analog_mw + sequencer_mw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
