#!/usr/bin/env python3
"""Gate-line spreads from the drivers bench"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rundata  # noqa: E402

DATA_NAME = "drivers_lines.txt"
HEADER = ["line", "ontime_ps", "rise_ps", "fall_ps"]
LINES = [f"g{path}{bit}" for path in "tx" for bit in range(7, -1, -1)]


LinesError = rundata.RunDataError


def read_lines(path):
    rows = rundata.read_rows(path, HEADER)
    figures = {}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 4:
            raise LinesError(f"{path}: row {number} has {len(fields)} fields")
        name = fields[0]
        if name not in LINES:
            raise LinesError(f"{path}: row {number} names an unknown line {name}")
        if name in figures:
            raise LinesError(f"{path}: line {name} appears twice")
        try:
            ontime, rise, fall = (float(field) for field in fields[1:])
        except ValueError as error:
            raise LinesError(f"{path}: row {number} is not numeric") from error
        if not all(math.isfinite(x) and x > 0 for x in (ontime, rise, fall)):
            raise LinesError(f"{path}: row {number} holds a value that is not positive")
        figures[name] = (ontime, rise + fall)

    missing = [name for name in LINES if name not in figures]
    if missing:
        raise LinesError(f"{path}: no figures for {' '.join(missing)}")
    return figures


def spreads(figures):
    ontimes = [ontime for ontime, _ in figures.values()]
    edges = [edge for _, edge in figures.values()]
    return {
        "ontime_spread_ps": max(ontimes) - min(ontimes),
        "ontime_mean_ps": sum(ontimes) / len(ontimes),
        "edge_spread_ps": max(edges) - min(edges),
    }


def main():
    try:
        path = os.path.join(rundata.run_folder(), DATA_NAME)
        print(f"reading {path}")
        figures = read_lines(path)
    except LinesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    ontime = {name: value[0] for name, value in figures.items()}
    edge = {name: value[1] for name, value in figures.items()}
    print(f"on-time from {min(ontime, key=ontime.get)} (shortest) to {max(ontime, key=ontime.get)} (longest)")
    print(f"rise plus fall from {min(edge, key=edge.get)} (fastest) to {max(edge, key=edge.get)} (slowest)")
    for name, value in spreads(figures).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
