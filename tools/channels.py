#!/usr/bin/env python3
"""MOS capacitors split into channel segments"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum])?$", re.IGNORECASE)


class ChannelError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ChannelError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, comments kept apart."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise ChannelError(f"continuation with nothing to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, nodes, model and parameters of an instance of a kit MOS, or None for any other line."""
    body = line.split(";")[0].split()
    if len(body) < 6 or not body[0].upper().startswith("X") or body[5] not in MOS_MODELS:
        return None
    parameters = {}
    for item in body[6:]:
        key, separator, text = item.partition("=")
        if not separator:
            raise ChannelError(f"{body[0]}: parameter without a value: {item}")
        parameters[key.lower()] = text
    if "l" not in parameters:
        raise ChannelError(f"{body[0]}: no channel length")
    return body[0], body[1:5], body[5], parameters


def split_capacitor(name, nodes, model, parameters, segments):
    """The channel from drain to source as segments of L/N in series, junctions at the two ends only."""
    drain, gate, source, bulk = nodes
    length = value(parameters["l"])
    if not length > 0:
        raise ChannelError(f"{name}: channel length {parameters['l']} is not positive")
    kept = {key: text for key, text in parameters.items() if key not in ("l", "as", "ad", "ps", "pd")}
    chain = [drain] + [f"{name}_c{index}" for index in range(1, segments)] + [source]
    lines = []
    for index in range(segments):
        piece = dict(kept)
        piece["l"] = f"{length / segments * 1e6:.6g}u"
        piece["ad"] = parameters.get("ad", "0") if index == 0 else "0"
        piece["pd"] = parameters.get("pd", "0") if index == 0 else "0"
        piece["as"] = parameters.get("as", "0") if index == segments - 1 else "0"
        piece["ps"] = parameters.get("ps", "0") if index == segments - 1 else "0"
        text = " ".join(f"{key}={piece[key]}" for key in piece)
        lines.append(f"{name}_s{index} {chain[index]} {gate} {chain[index + 1]} {bulk} {model} {text}")
    return lines


def split_cell(text, segments, name):
    """The cell renamed, each MOS with drain and source on one net split into segments."""
    if segments < 1:
        raise ChannelError(f"segment count {segments} is below 1")
    output = []
    found = 0
    opened = closed = False
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if opened:
                raise ChannelError("more than one .subckt")
            if len(words) < 3:
                raise ChannelError(f"no ports: {line}")
            opened = True
            output.append(" ".join([words[0], name] + words[2:]))
            continue
        if words and words[0].lower() == ".ends":
            closed = opened
            output.append(f".ends {name}")
            continue
        mos = parse_mos(line) if opened and not closed else None
        if mos and mos[1][0] == mos[1][2]:
            found += 1
            output += split_capacitor(*mos, segments)
        else:
            output.append(line)
    if not opened or not closed:
        raise ChannelError("no complete .subckt")
    if not found:
        raise ChannelError("no MOS capacitor (drain and source on one net) to split")
    return found, "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="hand-written subcircuit")
    parser.add_argument("out", help="copy with split channels")
    parser.add_argument("--segments", type=int, required=True)
    parser.add_argument("--name", required=True, help="name of the copy's subcircuit")
    arguments = parser.parse_args(argv)
    try:
        found, text = split_cell(Path(arguments.cell).read_text(), arguments.segments, arguments.name)
    except (ChannelError, OSError) as error:
        print(f"channels: {error}", file=sys.stderr)
        return 1
    heading = (f"* {arguments.name}: {arguments.cell} with each MOS capacitor's channel in "
               f"{arguments.segments} series segments, written by tools/channels.py; do not edit\n")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(heading + text)
    print(f"channels: {found} MOS capacitors in {arguments.segments} segments each, {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
