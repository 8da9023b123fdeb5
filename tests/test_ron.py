"""Ron/R figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ron  # noqa: E402
import rundata  # noqa: E402


def deck_log(values):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for (bound, side, bit), value in values.items():
        lines.append(f"{bound}_{side}{bit}               =  {value:.6e} at=  0.000000e+00")
    return "\n".join(lines) + "\n"


def flat(value=0.02):
    return {(b, s, n): value for b in ("hi", "lo") for s in "pn" for n in range(8)}


def test_known_spread_and_unit():
    values = flat()
    values[("hi", "n", 7)] = 0.0203
    values[("lo", "p", 0)] = 0.0199
    values[("hi", "p", 4)] = 0.025
    results = ron.figures(ron.read_ratios(deck_log(values)))
    assert results["ron_ratio_spread_pct"] == pytest.approx(0.51, abs=1e-9)
    assert results["unit_ron_pct"] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("worse_side", ["p", "n"])
def test_unit_takes_the_worse_side_in_either_order(worse_side):
    values = flat()
    values[("hi", worse_side, 4)] = 0.029
    assert ron.figures(ron.read_ratios(deck_log(values)))["unit_ron_pct"] == pytest.approx(2.9)


def test_equal_bits_have_no_spread():
    assert ron.figures(ron.read_ratios(deck_log(flat())))["ron_ratio_spread_pct"] == pytest.approx(0.0)


def test_missing_measure_fails():
    values = flat()
    del values[("lo", "n", 3)]
    with pytest.raises(rundata.RunDataError, match="lo_n3"):
        ron.read_ratios(deck_log(values))


@pytest.mark.parametrize("bad", ["nan", "-0.02", "2..0"])
def test_garbled_measure_fails(bad):
    text = deck_log(flat()).replace("hi_p2               =  2.000000e-02", f"hi_p2 = {bad}")
    with pytest.raises(rundata.RunDataError):
        ron.read_ratios(text)


def test_repeated_measure_fails():
    with pytest.raises(rundata.RunDataError, match="twice"):
        ron.read_ratios(deck_log(flat()) + "hi_p0 = 0.03\n")
