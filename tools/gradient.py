#!/usr/bin/env python3
"""Major-carry DNL of the drawn sf_dac columns under a linear resistance gradient"""

import argparse
import math
import re
import sys
from pathlib import Path

PARALLEL_UNITS = {7: 8, 6: 4, 5: 2, 4: 1}
SERIES_UNITS = {3: 2, 2: 4, 1: 8, 0: 16}
COLUMN = re.compile(r"^(?:D|([PN])([0-7])(?::(\d+))?)$")


class ColumnsError(Exception):
    pass


def read_columns(path):
    """Unit x positions in um for each side and bit, from the layout's column file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ColumnsError(f"{path}: {error.strerror}") from error
    units = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ColumnsError(f"{path}: line {number} has {len(fields)} fields")
        match = COLUMN.match(fields[0])
        if not match:
            raise ColumnsError(f"{path}: line {number} names an unknown column {fields[0]}")
        try:
            x = float(fields[1])
        except ValueError as error:
            raise ColumnsError(f"{path}: line {number} has no number for x") from error
        if not math.isfinite(x):
            raise ColumnsError(f"{path}: line {number} has an x that is not finite")
        if fields[0] == "D":
            continue
        side, bit = match.group(1), int(match.group(2))
        series = match.group(3) is not None
        if series != (bit in SERIES_UNITS):
            raise ColumnsError(f"{path}: line {number} draws bit {bit} the wrong way")
        units.setdefault((side, bit), []).append(x)

    # every bit of both sides, with its own unit count
    for side in "PN":
        for bit, count in {**PARALLEL_UNITS, **SERIES_UNITS}.items():
            found = len(units.get((side, bit), []))
            if found != count:
                raise ColumnsError(f"{path}: {side}{bit} has {found} units, expected {count}")
    return units


def bit_conductances(units, side, gradient_per_um, centre):
    """Conductance of each bit in unit conductances, every unit scaled by 1 + gradient (x - centre)."""
    conductances = {}
    for bit in range(8):
        resistances = [1.0 + gradient_per_um * (x - centre) for x in units[(side, bit)]]
        if bit in PARALLEL_UNITS:
            conductances[bit] = sum(1.0 / r for r in resistances)
        else:
            conductances[bit] = 1.0 / sum(resistances)
    return conductances


def major_carry_dnl(conductances):
    """Signed DNL of the 127 to 128 step in LSB, LSB from the full-scale conductance."""
    lsb = sum(conductances.values()) / 255
    below = sum(conductances[bit] for bit in range(7))
    return (conductances[7] - below) / lsb - 1


def gradient_dnl(units, percent_per_100um):
    gradient_per_um = percent_per_100um / 100 / 100
    positions = [x for xs in units.values() for x in xs]
    centre = (min(positions) + max(positions)) / 2
    return {side: major_carry_dnl(bit_conductances(units, side, gradient_per_um, centre)) for side in "PN"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("columns", help="column file written by layout/sf_dac.tcl")
    parser.add_argument("--gradient", type=float, default=1.0, help="resistance gradient in %% per 100 um along x")
    args = parser.parse_args(argv)
    print(f"gradient: {args.columns} at {args.gradient:g} % per 100 um")
    try:
        results = gradient_dnl(read_columns(args.columns), args.gradient)
    except ColumnsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for side, dnl in results.items():
        print(f"gradient_dnl_{side.lower()}_lsb = {dnl:+.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
