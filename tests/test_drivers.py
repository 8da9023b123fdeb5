"""Gate-line spreads from the drivers bench"""

import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import drivers  # noqa: E402


def write_lines(folder, rows, header="line ontime_ps rise_ps fall_ps"):
    path = folder / drivers.DATA_NAME
    text = [header] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def even_rows(ontime=2000.0, rise=40.0, fall=35.0):
    return [[name, ontime, rise, fall] for name in drivers.LINES]


def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(TOOLS / "drivers.py")],
                          env=env, capture_output=True, text=True)


def figures_of(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_spreads(tmp_path):
    print("checking spreads with one long line and one slow line")
    rows = even_rows()
    rows[0][1] = 2006.0
    rows[9][1] = 1998.0
    rows[3][2] = 44.0
    rows[12][3] = 32.0
    write_lines(tmp_path, rows)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["ontime_spread_ps"] == pytest.approx(8.0, abs=1e-3)
    assert values["ontime_mean_ps"] == pytest.approx(2000.25, abs=1e-3)
    assert values["edge_spread_ps"] == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_extremes_in_both_orders(tmp_path, order):
    print(f"checking the extremes with the longest line {order}")
    rows = even_rows()
    long_row, short_row = (0, 15) if order == "first" else (15, 0)
    rows[long_row][1] = 2010.0
    rows[short_row][1] = 1995.0
    rows[long_row][2] = 50.0
    rows[short_row][3] = 30.0
    figures = drivers.read_lines(write_lines(tmp_path, rows))
    values = drivers.spreads(figures)
    assert values["ontime_spread_ps"] == pytest.approx(15.0)
    assert values["edge_spread_ps"] == pytest.approx(15.0)


def test_missing_file_fails(tmp_path):
    print("checking that a missing file fails")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_line_fails(tmp_path):
    print("checking that a missing line fails")
    write_lines(tmp_path, even_rows()[:-1])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "gx0" in result.stderr


@pytest.mark.parametrize("damage", ["text", "fields", "header", "twice", "negative"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"checking that a garbled file fails: {damage}")
    rows = even_rows()
    header = "line ontime_ps rise_ps fall_ps"
    if damage == "text":
        rows[4][1] = "nan?"
    elif damage == "fields":
        rows[4] = rows[4][:3]
    elif damage == "header":
        header = "ontime rise fall"
    elif damage == "twice":
        rows[5][0] = rows[4][0]
    elif damage == "negative":
        rows[4][2] = -40.0
    write_lines(tmp_path, rows, header)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
