#!/usr/bin/env python3
"""Routed sequencer figures"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "sf_sequencer" / "base"
SDC = ROOT / "flow" / "sf_sequencer.sdc"
SOURCES = [ROOT / "rtl" / "sf_clock_gate.sv", ROOT / "rtl" / "sf_sequencer.sv",
           *sorted((ROOT / "flow").glob("*.mk")), *sorted((ROOT / "flow").glob("*.sdc")),
           *sorted((ROOT / "flow").glob("*.tcl"))]
KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Routed capacitance at each corner, as sign-off scales the kit's nominal extraction
CAP_SCALE = {
    "slow": 1.12,
    "fast": 0.88,
}
CHECKS = ("setup", "hold")
# OpenSTA reports a slack of 1e30 where no path is constrained.
SLACK_BOUND_NS = 1e3


class FlowError(RuntimeError):
    pass


# Report parsing

def _one_number(text, pattern, what):
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{what}: expected one line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{what}: cannot read '{values[0]}'") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{values[0]}' is not finite")
    return value


def _count(text, pattern, what):
    value = _one_number(text, pattern, what)
    if value < 0 or value != int(value):
        raise FlowError(f"{what}: {value:g} is no count")
    return int(value)


def check_parasitics(text, what):
    """Fail where a driver pin with loads was left without parasitics."""
    missing = _count(text, r"^flow: unannotated_drivers (\S+)\s*$", f"{what} parasitics")
    if missing:
        raise FlowError(f"{what}: {missing} driver pins with loads have no parasitics")


def parse_timing(text, corner):
    """Setup and hold slack in ns from one corner's session log."""
    if f"flow: corner {corner}" not in text:
        raise FlowError(f"{corner}: the session did not load the {corner} corner")
    check_parasitics(text, corner)
    slacks = {}
    for check in CHECKS:
        slack = _one_number(text, rf"^flow: {check}_slack (\S+)\s*$", f"{corner} {check} slack")
        if abs(slack) >= SLACK_BOUND_NS:
            raise FlowError(f"{corner}: {check} slack {slack:g} ns, so no path is timed")
        slacks[check] = slack
    return slacks


def worst_slack(slacks):
    """The worst slack and its (corner, check) of {(corner, check): ns}."""
    if not slacks:
        raise FlowError("no slack to judge")
    key = min(slacks, key=lambda item: (slacks[item], item))
    return slacks[key], key


def parse_layout(text):
    """Antenna violations, unrouted nets, the nets checked, cells and area from the layout session."""
    if "flow: layout checked" not in text:
        raise FlowError("layout session: it did not finish")
    figures = {
        "antenna_violations": _count(text, r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$",
                                     "antenna check"),
        "unrouted_nets": _count(text, r"^flow: unrouted_nets (\S+)\s*$", "unrouted nets"),
        "nets": _count(text, r"^flow: routed_nets_checked (\S+)\s*$", "nets checked"),
        "cells": _count(text, r"^flow: cells (\S+)\s*$", "cell count"),
        "area_um2": _one_number(text, r"^Design area (\S+) um\^2 ", "design area"),
    }
    if figures["nets"] == 0 or figures["cells"] == 0 or figures["area_um2"] <= 0:
        raise FlowError("layout session: the design is empty")
    return figures


def parse_route(log_text, report_text):
    """Detailed-routing DRC count; the router's last count must match its report."""
    if "[INFO DRT-0180] Post processing." not in log_text:
        raise FlowError("detailed routing: the log does not reach post processing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$", log_text,
                        flags=re.MULTILINE)
    if not counts:
        raise FlowError("detailed routing: no violation count in the log")
    try:
        last = int(counts[-1])
    except ValueError:
        raise FlowError(f"detailed routing: cannot read the count '{counts[-1]}'") from None
    reported = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if not line.startswith((" ", "\t")):
            raise FlowError(f"detailed routing: cannot read the report line '{line.strip()}'")
        if line.strip().startswith("violation type:"):
            reported += 1
    if reported != last:
        raise FlowError(f"detailed routing: the log ends with {last} violations, the report lists {reported}")
    return last


# Parasitics

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _scaled(value, factor, line_number):
    if not re.fullmatch(NUMBER, value):
        raise FlowError(f"spef line {line_number}: cannot read the capacitance '{value}'")
    return f"{float(value) * factor:.6g}"


def scale_spef(text, factor):
    """The SPEF with every net's total, ground and coupling capacitance times factor, and how many were scaled."""
    if not (0.5 < factor < 2):
        raise FlowError(f"spef: scale {factor:g} is no corner's")
    lines = text.splitlines()
    section = None
    scaled = 0
    nets = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        if fields[0].startswith("*"):
            section = fields[0]
            if section == "*D_NET":
                if len(fields) != 3:
                    raise FlowError(f"spef line {index + 1}: cannot read the net '{line.strip()}'")
                lines[index] = f"{fields[0]} {fields[1]} {_scaled(fields[2], factor, index + 1)}"
                nets += 1
            elif section == "*R_NET":
                raise FlowError(f"spef line {index + 1}: reduced nets are not scaled")
            continue
        if section == "*CAP":
            if len(fields) not in (3, 4) or not fields[0].isdigit():
                raise FlowError(f"spef line {index + 1}: cannot read the capacitor '{line.strip()}'")
            lines[index] = " ".join(fields[:-1] + [_scaled(fields[-1], factor, index + 1)])
            scaled += 1
    if nets == 0 or scaled == 0:
        raise FlowError("spef: no net capacitance to scale")
    return "\n".join(lines) + "\n", scaled


def corner_spef(spef, corner, folder):
    """A copy of the routed SPEF with the corner's capacitance scale."""
    text, scaled = scale_spef(spef.read_text(errors="replace"), CAP_SCALE[corner])
    copy = folder / f"6_final_{corner}.spef"
    copy.write_text(text)
    print(f"flow: {scaled} capacitances scaled by {CAP_SCALE[corner]:g} for the {corner} corner", flush=True)
    return copy


# Sessions

UNANNOTATED_DRIVERS = r"""# Count drivers left without parasitics, leaving out the tree's dummy loads, which drive nothing
set unannotated 0
with_output_to_variable listing { report_parasitic_annotation -report_unannotated }
foreach line [split $listing "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { set pin [get_ports -quiet $name] }
    if {$pin eq ""} { error "cannot find the unannotated driver $name" }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} continue
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] == 0
         && [llength [get_ports -quiet -of_objects $net]] == 0} continue
    puts "flow: unannotated driver $name"
    incr unannotated
}
puts "flow: unannotated_drivers $unannotated"
"""


def timing_script(corner, liberty, odb, spef):
    return f"""\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "flow: corner {corner}"

{UNANNOTATED_DRIVERS}
puts "flow: setup_slack [worst_slack -max]"
puts "flow: hold_slack [worst_slack -min]"
report_checks -path_delay max -digits 3 -group_path_count 3
report_checks -path_delay min -digits 3 -group_path_count 3
"""


def layout_script(odb):
    return f"""\
read_db {odb}
check_antennas

# Count signal nets with two or more pins and no wire
set block [ord::get_db_block]
set checked 0
set unrouted 0
foreach net [$block getNets] {{
    if {{[$net isSpecial] || [$net getSigType] in {{POWER GROUND}}}} continue
    if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
    incr checked
    if {{[$net getWire] eq "NULL"}} {{
        puts "flow: unrouted net [$net getName]"
        incr unrouted
    }}
}}
puts "flow: routed_nets_checked $checked"
puts "flow: unrouted_nets $unrouted"

set cells 0
foreach instance [$block getInsts] {{
    if {{![[$instance getMaster] isFiller]}} {{ incr cells }}
}}
puts "flow: cells $cells"
report_design_area
puts "flow: layout checked"
"""


def run_session(script, folder, name):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    path = folder / f"{name}.tcl"
    path.write_text(script)
    log = folder / f"{name}.log"
    print(f"flow: running openroad on {path.name}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR ", text, flags=re.MULTILINE):
        tail = "".join(text.splitlines(keepends=True)[-20:])
        raise FlowError(f"openroad failed on {path.name} (code {result.returncode}), see {log}\n{tail}")
    return text


def require_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make flow")
    return path


def require_fresh(products):
    newest = max(source.stat().st_mtime for source in SOURCES)
    for product in products:
        if product.stat().st_mtime < newest:
            raise FlowError(f"{product} is older than the RTL or the flow settings; run make flow")


def kit_liberty(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    return require_file(Path(pdk) / KIT_LIBERTY / CORNERS[corner])


def measure(folder, work=FLOW_WORK):
    results = work / "results" / STAGE
    odb = require_file(results / "6_final.odb")
    spef = require_file(results / "6_final.spef")
    route_log = require_file(work / "logs" / STAGE / "5_2_route.log")
    drc_report = require_file(work / "reports" / STAGE / "5_route_drc.rpt")
    require_fresh([odb, spef])

    slacks = {}
    for corner in CORNERS:
        scaled = corner_spef(spef, corner, folder)
        text = run_session(timing_script(corner, kit_liberty(corner), odb, scaled), folder, f"timing_{corner}")
        for check, slack in parse_timing(text, corner).items():
            slacks[(corner, check)] = slack
            print(f"flow: {check} slack at {corner} {slack:.4f} ns", flush=True)
    layout = parse_layout(run_session(layout_script(odb), folder, "layout"))
    drc = parse_route(route_log.read_text(errors="replace"), drc_report.read_text(errors="replace"))
    return slacks, layout, drc


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("flow: ERROR, SIGNOFF_DIR is not set to a run folder", file=sys.stderr)
        return 1
    try:
        slacks, layout, drc = measure(Path(folder).resolve())
        worst, (corner, check) = worst_slack(slacks)
    except FlowError as error:
        print(f"flow: ERROR, {error}", file=sys.stderr)
        return 1
    print(f"flow: worst slack is {check} at {corner}")
    for (corner_name, check_name), slack in sorted(slacks.items()):
        print(f"{check_name}_slack_{corner_name}_ns = {slack:.4f}")
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {layout['antenna_violations']}")
    print(f"unrouted_nets = {layout['unrouted_nets']}")
    print(f"violations = {drc + layout['antenna_violations'] + layout['unrouted_nets']}")
    print(f"cells = {layout['cells']}")
    print(f"area_um2 = {layout['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
