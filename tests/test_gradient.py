"""Tests for tools/gradient.py"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gradient  # noqa: E402

UNSPLIT = ROOT / "tests" / "cases" / "sf_dac_columns_unsplit.txt"
DRAWN = ROOT / "build" / "layout" / "sf_dac_columns.txt"
UNITS = {**gradient.PARALLEL_UNITS, **gradient.SERIES_UNITS}


def write_columns(path, position):
    """A column file with every unit of side and bit at position(side, bit)."""
    rows = []
    for side in "PN":
        for bit, count in UNITS.items():
            for unit in range(count):
                name = f"{side}{bit}:{unit}" if bit in gradient.SERIES_UNITS else f"{side}{bit}"
                rows.append(f"{name} {position(side, bit):.3f}")
    path.write_text("\n".join(rows) + "\n")
    return path


def expected_dnl(r7, r_rest):
    """Closed form: bit 7 units at r7, all others at r_rest, unit resistance 1."""
    g7 = 8 / r7
    below = (4 + 2 + 1 + 1 / 2 + 1 / 4 + 1 / 8 + 1 / 16) / r_rest
    return (g7 - below) / ((g7 + below) / 255) - 1


def test_known_answer(tmp_path):
    print("P7 at +100 um and everything else at -100 um from the centre, 1 %/100 um")
    path = write_columns(tmp_path / "columns.txt", lambda side, bit: 200.0 if (side, bit) == ("P", 7) else 0.0)
    results = gradient.gradient_dnl(gradient.read_columns(path), 1.0)
    assert results["P"] == pytest.approx(expected_dnl(1.01, 0.99), rel=1e-9)
    assert results["P"] == pytest.approx(-2.550, abs=0.001)
    # N sits wholly at -100 um: a uniform scale leaves no DNL
    assert results["N"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_sign(tmp_path):
    print("the opposite gradient gives the mirrored answer, not the same one")
    path = write_columns(tmp_path / "columns.txt", lambda side, bit: 200.0 if (side, bit) == ("N", 7) else 0.0)
    units = gradient.read_columns(path)
    rising = gradient.gradient_dnl(units, 1.0)["N"]
    falling = gradient.gradient_dnl(units, -1.0)["N"]
    assert rising == pytest.approx(expected_dnl(1.01, 0.99), rel=1e-9)
    assert falling == pytest.approx(expected_dnl(0.99, 1.01), rel=1e-9)
    assert falling > 2.0 and rising < -2.0


def test_unsplit_strings():
    print("the strings drawn whole give the +0.08 / +0.11 LSB of the earlier core")
    results = gradient.gradient_dnl(gradient.read_columns(UNSPLIT), 1.0)
    assert results["P"] == pytest.approx(0.0793, abs=0.0005)
    assert results["N"] == pytest.approx(0.1072, abs=0.0005)


def test_drawn_core():
    print(f"the drawn core ({DRAWN}) keeps the gradient DNL under 0.01 LSB on both sides")
    results = gradient.gradient_dnl(gradient.read_columns(DRAWN), 1.0)
    assert all(abs(dnl) < 0.01 for dnl in results.values())


def test_missing_unit(tmp_path):
    print("a column file short of one unit fails")
    path = write_columns(tmp_path / "columns.txt", lambda side, bit: 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("N0:15")) + "\n")
    with pytest.raises(gradient.ColumnsError, match="N0 has 15 units"):
        gradient.read_columns(path)


def test_garbled_and_absent(tmp_path):
    print("a garbled line and an absent file fail, and so does the command")
    path = write_columns(tmp_path / "columns.txt", lambda side, bit: 0.0)
    path.write_text(path.read_text() + "P3:0 here\n")
    with pytest.raises(gradient.ColumnsError, match="no number"):
        gradient.read_columns(path)
    with pytest.raises(gradient.ColumnsError):
        gradient.read_columns(tmp_path / "absent.txt")
    assert gradient.main([str(tmp_path / "absent.txt")]) == 1
