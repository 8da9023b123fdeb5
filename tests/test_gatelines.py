"""Tests for tools/gatelines.py and the ladder that tools/fingers.py adds"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fingers  # noqa: E402
import gatelines  # noqa: E402

LINES = ROOT / "tests" / "cases" / "gatelines.txt"
NETLIST = ROOT / "tests" / "cases" / "gatelines_extracted.spice"
FINGER = gatelines.FINGER_F


def line(feed, switches, metal2=1.0, metal4=0.0):
    xs = [x for x, _ in switches] + [feed]
    return {"feed": feed, "metal2": metal2, "metal4": metal4, "x_min": min(xs), "x_max": max(xs), "switches": switches}


def test_lumped_known_answer():
    print("100 um of 1 um Metal2 to 100 fingers: 8.8 Ohm and 8.8 Ohm x 243 fF")
    figures = gatelines.line_figures(line(0.0, [(100.0, 100)]), 0.0)
    assert figures["far_ohm"] == pytest.approx(8.8, rel=1e-6)
    assert figures["far_ps"] == pytest.approx(8.8 * 100 * FINGER * 1e12, rel=1e-3)
    assert figures["ladder_ohm"] == pytest.approx(8.8, rel=1e-3)


def test_distributed_wire():
    print("the wire's own capacitance counts half at the far end")
    figures = gatelines.line_figures(line(0.0, [(100.0, 1)]), 100e-15)
    assert figures["far_ps"] == pytest.approx(8.8 * (50e-15 + FINGER) * 1e12, rel=0.01)


def test_second_metal_halves_resistance():
    print("Metal4 as wide as the Metal2 halves the delay")
    single = gatelines.line_figures(line(0.0, [(100.0, 100)]), 0.0)
    double = gatelines.line_figures(line(0.0, [(100.0, 100)], metal4=1.0), 0.0)
    assert double["far_ps"] == pytest.approx(single["far_ps"] / 2, rel=1e-3)


def test_far_switch_either_side():
    print("the far switch is found on whichever side of the feed it lies")
    right = gatelines.line_figures(line(50.0, [(20.0, 10), (110.0, 10)]), 0.0)
    left = gatelines.line_figures(line(50.0, [(80.0, 10), (-10.0, 10)]), 0.0)
    assert right["far_ohm"] == pytest.approx(0.088 * 60, rel=1e-6)
    assert left["far_ohm"] == pytest.approx(right["far_ohm"], rel=1e-9)
    assert left["far_ps"] == pytest.approx(right["far_ps"], rel=1e-6)
    # the mean delay weights the near switch too
    assert right["mean_ps"] < right["far_ps"]


def test_read_case():
    print("the case file reads as 16 lines of one switch each")
    lines = gatelines.read_lines(LINES)
    assert sorted(lines) == sorted(gatelines.NETS)
    assert lines["GT7"]["metal4"] == 1.0 and lines["GT7"]["switches"] == [(110.0, 100)]


def test_bad_files(tmp_path):
    print("a missing line, a switch off its line and a garbled number fail")
    text = LINES.read_text()
    cases = {
        "missing": "\n".join(row for row in text.splitlines() if " GX3 " not in row),
        "off": text.replace("switch GX3 110.000", "switch GX3 120.000"),
        "garbled": text.replace("line GX3 10.000", "line GX3 ten"),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        with pytest.raises(gatelines.LinesError):
            gatelines.read_lines(path)
    with pytest.raises(gatelines.LinesError):
        gatelines.read_lines(tmp_path / "absent.txt")


def test_ladder_in_netlist():
    print("fingers puts every line's switches behind one resistor from the drawn line")
    text, counts, figures = fingers.add_ladder(NETLIST.read_text(), LINES)
    assert counts == (17, 16, 16)
    cards = [row.split() for row in text.splitlines()]
    resistors = {card[1]: card for card in cards if card and card[0].startswith("R")}
    assert sorted(resistors) == sorted(gatelines.NETS)
    # GT7: 4.4 Ohm of two metals into 243 fF of gates and 10 fF of wire
    assert resistors["GT7"][2] == "GT7_far"
    assert float(resistors["GT7"][3]) == pytest.approx(4.4 * (243e-15 + 5e-15) / 243e-15, rel=0.005)
    assert float(resistors["GX0"][3]) == pytest.approx(8.8 * (FINGER + 5e-15) / FINGER, rel=0.005)
    # every switch gate moved to its far node, no MOS added
    mos = [card for card in cards if card and card[0].startswith("X")]
    assert len(mos) == 16
    assert all(card[2].endswith("_far") for card in mos)
    assert text.splitlines()[-1].lower().startswith(".ends")


def test_ladder_needs_every_line(tmp_path):
    print("a netlist without a switch on one line fails")
    text = "\n".join(row for row in NETLIST.read_text().splitlines() if " GX5 B " not in row)
    with pytest.raises(fingers.NetlistError, match="(?i)gx5"):
        fingers.add_ladder(text, LINES)
