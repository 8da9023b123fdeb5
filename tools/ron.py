#!/usr/bin/env python3
"""Ron/R figures from the dac_ron bench"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rundata  # noqa: E402

SIDES = "pn"
BITS = range(8)
UNIT_BIT = 4
LINE = re.compile(r"^(hi|lo)_([pn])([0-7])\s*=\s*(\S+)")


def read_ratios(text):
    """Highest and lowest Ron/R of every side and bit from the deck's measures."""
    ratios = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        bound, side, bit, value = match.groups()
        key = (bound, side, int(bit))
        if key in ratios:
            raise rundata.RunDataError(f"{bound}_{side}{bit} is reported twice")
        try:
            ratios[key] = float(value)
        except ValueError:
            raise rundata.RunDataError(f"{bound}_{side}{bit} is not a number: {value}") from None
        if not ratios[key] > 0:
            raise rundata.RunDataError(f"{bound}_{side}{bit} is not positive: {value}")
    missing = [f"{b}_{s}{n}" for b in ("hi", "lo") for s in SIDES for n in BITS if (b, s, n) not in ratios]
    if missing:
        raise rundata.RunDataError("no measure for " + " ".join(missing))
    return ratios


def figures(ratios):
    highest = max(value for (bound, _, _), value in ratios.items() if bound == "hi")
    lowest = min(value for (bound, _, _), value in ratios.items() if bound == "lo")
    unit = max(ratios[("hi", side, UNIT_BIT)] for side in SIDES)
    return {"ron_ratio_spread_pct": 100 * (highest - lowest), "unit_ron_pct": 100 * unit}


def main():
    try:
        path = os.path.join(rundata.run_folder(), "run.log")
        with open(path, errors="replace") as handle:
            results = figures(read_ratios(handle.read()))
    except (rundata.RunDataError, OSError) as error:
        print(f"ron: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
