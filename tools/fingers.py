#!/usr/bin/env python3
"""Merged fingers and node capacitances of an extracted netlist"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gatelines  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps", "ng")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
CAP_NODES = ([f"{side}{bit}" for side in "PN" for bit in range(8)]
             + ["OUTP", "OUTN", "INP", "INN"]
             + [f"{gate}{bit}" for gate in ("GT", "GX") for bit in range(7, -1, -1)])


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    number = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"not finite: {text}")
    return number


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_card(line):
    """Name, nodes (d g s b), model and parameters of a MOS card, or None for other cards."""
    if not line[:1].upper() == "X":
        return None
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 2 or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 6:
        raise NetlistError(f"MOS card without four terminals: {line}")
    parameters = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise NetlistError(f"positional token after parameters: {line}")
        key, text = token.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS card without {key}: {line}")
    if "m" in parameters and value(parameters["m"]) != 1:
        raise NetlistError(f"MOS card with m: {line}")
    return positional[0], positional[1:5], positional[5], parameters


def merge(text, gates=None):
    """The netlist with parallel fingers as one device each, and counts of (fingers, devices, capacitors).

    gates maps a gate net to the node that its merged devices are moved to."""
    gates = {key.lower(): node for key, node in (gates or {}).items()}
    lines = joined_lines(text)
    groups = {}
    order = []
    kept = []
    fingers = 0
    for line in lines:
        card = mos_card(line)
        if card is None:
            kept.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, parameters = card
        fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        key = (model.lower(), gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())), fixed)
        if key not in groups:
            groups[key] = {"name": name, "gate": gate, "bulk": bulk, "model": model, "fixed": fixed,
                           "area": {}, "perimeter": {}, "w": 0.0, "ng": 0, "nodes": {}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += int(value(parameters.get("ng", "1")))
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["nodes"].setdefault(node.lower(), node)
            group["area"][node.lower()] = group["area"].get(node.lower(), 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][node.lower()] = group["perimeter"].get(node.lower(), 0.0) + value(parameters.get(perimeter, "0"))

    out = ["* parallel fingers merged by tools/fingers.py"]
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups[item]
        # drain on the smaller diffusion, source on the larger
        terminals = sorted(group["nodes"], key=lambda node: (group["area"][node], list(group["nodes"]).index(node)))
        drain = terminals[0]
        source = terminals[-1]
        gate = gates.get(group["gate"].lower(), group["gate"])
        fields = [group["name"], group["nodes"][drain], gate, group["nodes"][source], group["bulk"], group["model"],
                  f"w={group['w'] * 1e6:.6g}u", f"ng={group['ng']}",
                  f"ad={group['area'][drain] * 1e12:.6g}p", f"as={group['area'][source] * 1e12:.6g}p",
                  f"pd={group['perimeter'][drain] * 1e6:.6g}u", f"ps={group['perimeter'][source] * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in group["fixed"]]
        out.append(" ".join(fields))
    capacitors = sum(1 for line in lines if line[:1].upper() == "C")
    if not any(line.lower().startswith(".subckt") for line in lines) or not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .subckt ... .ends block")
    if fingers == 0:
        raise NetlistError("no MOS devices found")
    moved = {group["gate"].lower() for group in groups.values()} & set(gates)
    if moved != set(gates):
        raise NetlistError("no switch on gate " + " ".join(sorted(set(gates) - moved)))
    return "\n".join(out) + "\n", (fingers, len(order), capacitors)


def add_ladder(text, lines_path):
    """The netlist with each gate line's switches behind its drawn resistance, and the line figures."""
    lines = gatelines.read_lines(lines_path)
    wire = node_capacitance(text, gatelines.NETS)
    figures = gatelines.all_figures(lines, wire)
    merged, counts = merge(text, {net: f"{net}_far" for net in gatelines.NETS})
    out = merged.splitlines()
    end = max(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    cards = ["* gate-line resistance from the drawn widths at typical sheet resistance (tools/gatelines.py)"]
    cards += gatelines.ladder_cards(figures)
    return "\n".join(out[:end] + cards + out[end:]) + "\n", counts, figures


def node_capacitance(text, nodes=CAP_NODES):
    """Total capacitance in F on each named node, couplings counted on both of their nodes."""
    totals = {node.lower(): 0.0 for node in nodes}
    seen = set()
    for line in joined_lines(text):
        if line[:1].upper() != "C":
            continue
        tokens = line.split()
        if len(tokens) < 4:
            raise NetlistError(f"capacitor card too short: {line}")
        farads = value(tokens[3])
        if farads < 0:
            raise NetlistError(f"negative capacitor: {line}")
        for node in {tokens[1].lower(), tokens[2].lower()}:
            if node in totals:
                totals[node] += farads
                seen.add(node)
    missing = [node for node in nodes if node.lower() not in seen]
    if missing:
        raise NetlistError("no capacitance on " + " ".join(missing))
    return {node: totals[node.lower()] for node in nodes}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--caps", help="node capacitance table to write")
    parser.add_argument("--lines", help="gate line file of the layout, to put each line's resistance before its switches")
    args = parser.parse_args(argv)
    figures = None
    try:
        text = Path(args.extracted).read_text()
        if args.lines:
            merged, (fingers, devices, capacitors), figures = add_ladder(text, args.lines)
        else:
            merged, (fingers, devices, capacitors) = merge(text)
        if sum(1 for line in joined_lines(merged) if line[:1].upper() == "C") != capacitors:
            raise NetlistError("capacitor count changed in the merge")
        caps = node_capacitance(merged) if args.caps else None
    except (OSError, NetlistError, gatelines.LinesError) as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1

    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text(merged)
    print(f"fingers: {fingers} MOS cards into {devices} devices, {capacitors} capacitors kept, wrote {args.merged}")
    if figures:
        print(f"fingers: gate lines from {args.lines}, ladder resistor before each line's switches")
        for net, figure in figures.items():
            print(f"fingers: {net} far switch {figure['far_ohm']:.2f} Ohm, {figure['far_ps']:.3f} ps, ladder {figure['ladder_ohm']:.3f} Ohm")
    if caps:
        Path(args.caps).write_text("".join(f"{node} {farads * 1e15:.3f}\n" for node, farads in caps.items()))
        print(f"fingers: node capacitances of {len(caps)} nodes in {args.caps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
