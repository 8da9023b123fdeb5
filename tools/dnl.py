#!/usr/bin/env python3
"""Major-carry conductance DNL of sf_dac from the dnl bench's conductances."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rundata  # noqa: E402

DATA_NAME = "dnl_conductance.txt"
CODES = (0, 127, 128, 255)

# Sweep point -> (group, code) for each column. Points 0 to 3 are the through
# path, 4 to 7 the cross path, so OUTN carries the P side in the cross half.
COLUMNS = {
    "g_outp": ("P through", "N cross"),
    "g_outn": ("N through", "P cross"),
}


DnlError = rundata.RunDataError


def read_conductances(path):
    header, *rows = rundata.read_rows(path)
    if len(header) != 3 or header[1:] != list(COLUMNS):
        raise DnlError(f"{path}: unexpected header {' '.join(header)}")
    if len(rows) != 8:
        raise DnlError(f"{path}: expected 8 sweep points, found {len(rows)}")

    groups = {}
    for index, fields in enumerate(rows):
        if len(fields) != 3:
            raise DnlError(f"{path}: row {index + 1} has {len(fields)} fields")
        try:
            point, g_outp, g_outn = (float(field) for field in fields)
        except ValueError as error:
            raise DnlError(f"{path}: row {index + 1} is not numeric") from error
        if not all(math.isfinite(x) for x in (point, g_outp, g_outn)):
            raise DnlError(f"{path}: row {index + 1} is not finite")
        if abs(point - index) > 1e-6:
            raise DnlError(f"{path}: row {index + 1} is sweep point {point}")
        half = index // 4
        code = CODES[index % 4]
        for name, value in (("g_outp", g_outp), ("g_outn", g_outn)):
            groups.setdefault(COLUMNS[name][half], {})[code] = value
    return groups


def major_carry_lsb(conductance):
    lsb = (conductance[255] - conductance[0]) / 255
    if not lsb > 0:
        raise DnlError(f"full-scale conductance is not above code 0 (LSB {lsb:g} S)")
    return abs((conductance[128] - conductance[127]) / lsb - 1)


def worst_dnl(groups):
    results = {name: major_carry_lsb(values) for name, values in groups.items()}
    worst = max(results, key=results.get)
    return worst, results


def main():
    try:
        path = os.path.join(rundata.run_folder(), DATA_NAME)
        groups = read_conductances(path)
        worst, results = worst_dnl(groups)
    except DnlError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in sorted(results):
        print(f"dnl {name}: {results[name]:.4f} LSB")
    print(f"worst: {worst}")
    print(f"major_carry_lsb = {results[worst]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
