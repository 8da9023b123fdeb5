#!/usr/bin/env python3
"""Sequencer power from the routed netlist and the scanner total"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402
import frames  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ACTIVITY_BENCH = ROOT / "tools" / "power_activity.sv"
TAP_TABLE = ROOT / "build" / "taps" / "lowpass_6mhz.hex"
FLOW_RESULTS = flow.FLOW_WORK / "results" / flow.STAGE
SDC = flow.SDC
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
TOP = "sf_sequencer"
SHIFT_GATE = "shift_gate.gate"
CLOCK_NS = 2.0
VCD_SCOPE = "power_activity/dut"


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


# Liberty copy for power

LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|(\w+)\s*\(([^()]*)\)\s*\{|[{}]', re.S)


def liberty_groups(text):
    """Every group of a Liberty text as a dict: kind, name, start, body, end, parent and children."""
    stack = []
    top = []
    for match in LIBERTY_TOKEN.finditer(text):
        token = match.group(0)
        if token.startswith(("/*", '"')):
            continue
        if token == "{":
            raise PowerError(f"liberty: a brace without a group name at character {match.start()}")
        if token == "}":
            if not stack:
                raise PowerError(f"liberty: an unmatched closing brace at character {match.start()}")
            group = stack.pop()
            group["end"] = match.end()
            continue
        group = {"kind": match.group(1), "name": match.group(2).strip().strip('"'), "start": match.start(),
                 "body": match.end(), "end": None, "parent": stack[-1] if stack else None, "children": []}
        (stack[-1]["children"] if stack else top).append(group)
        stack.append(group)
    if stack:
        raise PowerError(f"liberty: the group {stack[-1]['kind']} ({stack[-1]['name']}) is never closed")
    return top


def _own_text(text, group):
    """A group's attributes without its subgroups."""
    parts = []
    position = group["body"]
    for child in group["children"]:
        parts.append(text[position:child["start"]])
        position = child["end"]
    parts.append(text[position:group["end"] - 1])
    return "".join(parts)


def _attribute(text, group, name):
    found = re.findall(rf"^\s*{name}\s*:\s*(.+?)\s*;", _own_text(text, group), flags=re.MULTILINE)
    return found[0].strip('"') if found else None


def _tables(text, group):
    return {(child["kind"], re.sub(r"\s+", "", text[child["body"]:child["end"]])) for child in group["children"]}


def _walk(groups):
    for group in groups:
        yield group
        yield from _walk(group["children"])


def duplicate_defaults(text):
    """Default internal-power groups of input pins whose every table repeats one of the pin's conditional groups.

    OpenSTA adds each input-pin group at its when-duty and a group without when
    at a duty of 1, so such a default counts the pin's energy a second time.
    Output pins are left as they are, because OpenSTA weights their groups
    against each other.
    """
    pins = [group for group in _walk(liberty_groups(text)) if group["kind"] == "pin"]
    if not pins:
        raise PowerError("liberty: no pin group found")
    found = []
    for pin in pins:
        if _attribute(text, pin, "direction") != "input":
            continue
        powers = [group for group in pin["children"] if group["kind"] == "internal_power"]
        conditional = [group for group in powers if _attribute(text, group, "when") is not None]
        for group in powers:
            if _attribute(text, group, "when") is not None or not conditional:
                continue
            related = (_attribute(text, group, "related_pin"), _attribute(text, group, "related_pg_pin"))
            tables = set()
            for other in conditional:
                if (_attribute(text, other, "related_pin"), _attribute(text, other, "related_pg_pin")) == related:
                    tables |= _tables(text, other)
            if _tables(text, group) and _tables(text, group) <= tables:
                found.append(group)
    return found


def trim_liberty(text):
    """The Liberty text without its duplicate default internal-power groups, and how many were removed."""
    removed = duplicate_defaults(text)
    parts = []
    position = 0
    for group in sorted(removed, key=lambda group: group["start"]):
        parts.append(text[position:group["start"]])
        position = group["end"]
    parts.append(text[position:])
    return "".join(parts), len(removed)


def power_liberty(source, folder):
    """Write the run's copy of the kit's Liberty for power and return its path."""
    text, removed = trim_liberty(source.read_text(errors="replace"))
    if removed == 0:
        raise PowerError(f"liberty: {source.name} has no duplicate default internal-power group to remove, "
                         "which this kit's Liberty is known to have")
    copy = folder / f"power_{source.name}"
    copy.write_text(f"/* {source} without {removed} duplicate default internal_power groups, "
                    f"written by tools/power.py */\n" + text)
    print(f"power: {copy.name} leaves out {removed} duplicate default internal-power groups", flush=True)
    return copy


# Activity and power checks

def parse_annotation(text):
    """Pins that the dump annotated; any pin left unannotated fails."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, flags=re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise PowerError("report_activity_annotation: expected one 'vcd' and one 'unannotated' line")
    listed = text.split("Unannotated pins:", 1)[1].split("\n")[1:] if "Unannotated pins:" in text else None
    if listed is None:
        raise PowerError("report_activity_annotation: no list of unannotated pins")
    names = []
    for line in listed:
        if not line.startswith(" ") or not line.strip():
            break
        names.append(line.strip())
    if int(unannotated[0]) or names:
        shown = ", ".join(names[:5]) if names else "none listed"
        raise PowerError(f"the dump leaves {unannotated[0]} pins unannotated ({shown})")
    if int(annotated[0]) == 0:
        raise PowerError("the dump annotated no pin")
    return int(annotated[0])


def parse_activity(text, name):
    """Transitions per second of one pin as printed by the power script."""
    values = re.findall(rf"^power: {re.escape(name)} activity (\S+) (\S+) (\S+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise PowerError(f"sta: expected one activity line for {name}, found {len(values)}")
    density, duty, origin = values[0]
    try:
        density = float(density)
        float(duty)
    except ValueError:
        raise PowerError(f"sta: cannot read the activity of {name}: {' '.join(values[0])}") from None
    if origin != "vcd" and not (name == "clk" and origin == "clock"):
        raise PowerError(f"sta: the activity of {name} comes from '{origin}', not from the dump")
    return density


def check_activity(text):
    """Annotated pin count, once the clock runs at its period and the shift clock is stopped."""
    pins = parse_annotation(text)
    clock = parse_activity(text, "clk")
    if abs(clock * CLOCK_NS * 1e-9 - 2) > 0.01:
        raise PowerError(f"sta: the clock makes {clock * CLOCK_NS * 1e-9:.3f} transitions per period, not 2")
    shift = parse_activity(text, "shift clock")
    if shift != 0:
        raise PowerError(f"sta: the shift clock toggles ({shift:g}/s) while running")
    return pins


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


def kit_file(relative):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    path = Path(pdk) / relative
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    return path


def routed_design(results=FLOW_RESULTS):
    """The routed netlist with its clock tree and its parasitics, newer than the RTL."""
    try:
        netlist = flow.require_file(results / "6_final.v")
        spef = flow.require_file(results / "6_final.spef")
        flow.require_fresh([netlist, spef])
    except flow.FlowError as error:
        raise PowerError(str(error)) from None
    return netlist, spef


def record_activity(folder, netlist):
    if not TAP_TABLE.is_file():
        raise PowerError(f"{TAP_TABLE} is missing; run make all")
    program = folder / "activity.vvp"
    dump = folder / "activity.vcd"
    models = [kit_file(path) for path in CELL_MODELS]
    run([require("iverilog"), "-g2012", "-o", program, *models, netlist, ACTIVITY_BENCH], folder, "iverilog.log")
    text = run([require("vvp"), "-n", program, f"+table={TAP_TABLE}", f"+dump={dump}"], folder, "activity.log")
    if "frames of running dumped" not in text or "ERROR" in text:
        raise PowerError(f"the activity bench did not finish cleanly, see {folder / 'activity.log'}")
    return dump


def sta_script(liberty, netlist, spef, dump, report):
    return f"""\
read_liberty {liberty}
read_verilog {netlist}
link_design {TOP}
set ::clock_tree_built 1
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {spef}
{flow.UNANNOTATED_DRIVERS}
read_vcd -scope {VCD_SCOPE} {dump}
report_activity_annotation -report_unannotated
puts "power: clk activity [get_property [get_ports clk] activity]"
puts "power: shift clock activity [get_property [get_pins {{{SHIFT_GATE}/GCLK}}] activity]"
report_power -digits 6 > {report}
"""


def sequencer_power(folder, results=FLOW_RESULTS):
    netlist, spef = routed_design(results)
    source = kit_file(LIBERTY)
    dump = record_activity(folder, netlist)
    liberty = power_liberty(source, folder)
    report = folder / "power.rpt"
    script = folder / "power.tcl"
    script.write_text(sta_script(liberty, netlist, spef, dump, report))
    text = run([require("sta"), "-no_init", "-exit", script], folder, "sta.log")
    try:
        flow.check_parasitics(text, "sta")
    except flow.FlowError as error:
        raise PowerError(str(error)) from None
    pins = check_activity(text)
    print(f"power: {pins} pins annotated from the gate-level dump")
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
    print(f"power: analog {analog_mw:.4f} mW, sequencer {sequencer_mw:.4f} mW")
    print(f"sequencer_mw = {sequencer_mw:.4f}")
    print(f"total_mw = {analog_mw + sequencer_mw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
