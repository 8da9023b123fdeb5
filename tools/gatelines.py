#!/usr/bin/env python3
"""Resistance and delay of the drawn sf_dac gate lines, and their ladder for the extracted netlist"""

import argparse
import math
import sys
from pathlib import Path

# Metal2 to Metal5 at typical, Ohm per square
SHEET_OHM = 0.088
# Switch gate per 2.5 x 0.13 um finger, from 623 fF on the 256 fingers of a bit 7 line
FINGER_F = 2.43e-15
STEP_UM = 0.05
NETS = [f"G{path}{bit}" for path in "TX" for bit in range(8)]


class LinesError(Exception):
    pass


def number(text, what, path, line_number):
    try:
        value = float(text)
    except ValueError as error:
        raise LinesError(f"{path}: line {line_number} has no number for {what}") from error
    if not math.isfinite(value) or value < 0:
        raise LinesError(f"{path}: line {line_number} has a {what} that is negative or not finite")
    return value


def read_lines(path):
    """Each gate line's feed, widths, extent and switches (x in um, fingers)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LinesError(f"{path}: {error.strerror}") from error
    lines = {}
    switches = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        row = raw.split("#", 1)[0].split()
        if not row:
            continue
        kind = row[0]
        if kind == "line" and len(row) == 8:
            net = row[1]
            if net not in NETS or net in lines:
                raise LinesError(f"{path}: line {line_number} names {net}, unknown or twice")
            feed, _, metal2, metal4, x_min, x_max = (number(text, "field", path, line_number) for text in row[2:])
            if metal2 <= 0 or not x_min <= feed <= x_max:
                raise LinesError(f"{path}: line {line_number} has no Metal2 or a feed off the line")
            lines[net] = {"feed": feed, "metal2": metal2, "metal4": metal4, "x_min": x_min, "x_max": x_max, "switches": []}
        elif kind == "switch" and len(row) == 4:
            switches.append((row[1], number(row[2], "x", path, line_number), int(number(row[3], "fingers", path, line_number)), line_number))
        else:
            raise LinesError(f"{path}: line {line_number} is not a line or switch row")

    for net, x, fingers, line_number in switches:
        if net not in lines:
            raise LinesError(f"{path}: line {line_number} puts a switch on {net}, which has no line row")
        if not lines[net]["x_min"] <= x <= lines[net]["x_max"] or fingers < 1:
            raise LinesError(f"{path}: line {line_number} puts a switch off its line or without fingers")
        lines[net]["switches"].append((x, fingers))
    missing = [net for net in NETS if net not in lines or not lines[net]["switches"]]
    if missing:
        raise LinesError(f"{path}: no line or no switches for {' '.join(missing)}")
    return lines


def branch_delays(line, wire_f, sheet_ohm=SHEET_OHM, finger_f=FINGER_F):
    """Resistance from the feed and Elmore delay at each switch, per side of the feed."""
    ohm_per_um = sheet_ohm / (line["metal2"] + line["metal4"])
    wire_per_um = wire_f / (line["x_max"] - line["x_min"])
    results = []
    for direction, end in ((-1, line["x_min"]), (1, line["x_max"])):
        length = abs(end - line["feed"])
        # loads on this side as distance from the feed
        loads = sorted((abs(x - line["feed"]), fingers * finger_f) for x, fingers in line["switches"]
                       if (x - line["feed"]) * direction > 0 or (x == line["feed"] and direction > 0))
        steps = max(1, int(math.ceil(length / STEP_UM)))
        step = length / steps
        delay = 0.0
        load_index = 0
        downstream = sum(c for _, c in loads) + wire_per_um * length
        for index in range(steps):
            start = index * step
            while load_index < len(loads) and loads[load_index][0] <= start:
                results.append((loads[load_index][0] * ohm_per_um, delay, loads[load_index][1]))
                downstream -= loads[load_index][1]
                load_index += 1
            downstream -= wire_per_um * step / 2
            delay += ohm_per_um * step * max(downstream, 0.0)
            downstream -= wire_per_um * step / 2
        while load_index < len(loads):
            results.append((loads[load_index][0] * ohm_per_um, delay, loads[load_index][1]))
            load_index += 1
    return results


def line_figures(line, wire_f, sheet_ohm=SHEET_OHM, finger_f=FINGER_F):
    """Far switch resistance and delay, the gate-weighted mean delay, and the lumped ladder resistor."""
    points = branch_delays(line, wire_f, sheet_ohm, finger_f)
    far = max(points, key=lambda point: point[1])
    gates = sum(c for _, _, c in points)
    mean = sum(delay * c for _, delay, c in points) / gates
    return {
        "far_ohm": far[0],
        "far_ps": far[1] * 1e12,
        "mean_ps": mean * 1e12,
        "gate_ff": gates * 1e15,
        # the merged switch sits behind the resistor whose product with its
        # gates gives the far switch's delay
        "ladder_ohm": far[1] / gates,
    }


def all_figures(lines, wire, sheet_ohm=SHEET_OHM, finger_f=FINGER_F):
    missing = [net for net in NETS if net not in wire]
    if missing:
        raise LinesError(f"no wire capacitance for {' '.join(missing)}")
    return {net: line_figures(lines[net], wire[net], sheet_ohm, finger_f) for net in NETS}


def ladder_cards(figures):
    return [f"R{net}_line {net} {net}_far {figures[net]['ladder_ohm']:.4g}" for net in NETS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lines", help="gate line file written by layout/sf_dac.tcl")
    parser.add_argument("--caps", required=True, help="node capacitance table written by tools/fingers.py (fF)")
    args = parser.parse_args(argv)
    try:
        lines = read_lines(args.lines)
        wire = {}
        for raw in Path(args.caps).read_text().splitlines():
            fields = raw.split()
            if len(fields) == 2 and fields[0] in NETS:
                wire[fields[0]] = float(fields[1]) * 1e-15
        figures = all_figures(lines, wire)
    except (OSError, ValueError, LinesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gatelines: {args.lines}, wire from {args.caps}, {SHEET_OHM} Ohm/sq")
    print("net   feed_um  gate_fF  wire_fF  far_ohm  far_ps  mean_ps  ladder_ohm")
    for net in NETS:
        f = figures[net]
        print(f"{net:5} {lines[net]['feed']:8.1f} {f['gate_ff']:8.1f} {wire[net] * 1e15:8.1f} {f['far_ohm']:8.2f} "
              f"{f['far_ps']:7.3f} {f['mean_ps']:8.3f} {f['ladder_ohm']:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
