"""Datasheet performance tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tables  # noqa: E402


def write_run(root, rows, logs):
    spec = Path(root) / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, corner, name), text in logs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return spec


def test_figures_from_every_log_of_a_bench(tmp_path):
    print("tables: figures of a bench at a corner")
    spec = write_run(tmp_path, [], {
        ("stopband", "tt", "run.log"): "analog_mw = 1.062\nNo. of Data Rows : 10\n",
        ("stopband", "tt", "post.log"): "frames: frame 1\natten_db = 45.42\ngain_5mhz_db = -1.77e0\n"})
    figures = tables.bench_figures(spec, "stopband", "tt")
    assert figures == {"analog_mw": 1.062, "atten_db": 45.42, "gain_5mhz_db": -1.77}


def test_a_missing_bench_or_figure_fails(tmp_path):
    spec = write_run(tmp_path, [], {("stopband", "tt", "post.log"): "atten_db = 45.4\n"})
    with pytest.raises(tables.TableError):
        tables.bench_figures(spec, "image", "tt")
    run = tables.Run(spec)
    with pytest.raises(tables.TableError):
        run.figure("stopband", "gain_5mhz_db", "tt")


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.row_values(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ndnl,slow_cold sample 1,abc,LSB,layout\n")
    with pytest.raises(tables.TableError):
        tables.row_values(tmp_path)


@pytest.mark.parametrize("values", [(0.2, -0.6, 0.4), (0.4, 0.2, -0.6)])
def test_mismatch_worst_is_the_largest_magnitude(tmp_path, values):
    rows = [("follower_offset", f"tt sample {index}", value) for index, value in enumerate(values, 1)]
    rows += [("dnl", f"slow_cold sample {index}", abs(value)) for index, value in enumerate(values, 1)]
    rows += [("cmgen_vcm_mismatch", f"tt sample {index}", 0.3 + value / 10) for index, value in enumerate(values, 1)]
    run = tables.Run(write_run(tmp_path, rows, {}))
    text = "\n".join(tables.mismatch_table(run))
    assert "0.60 mV" in text and "0.60 LSB" in text
    assert "0.240 V to 0.340 V" in text


def test_formatting_of_a_row_at_its_corners(tmp_path):
    spec = write_run(tmp_path, [], {("power", "tt", "post.log"): "total_mw = 3.2788\n"})
    run = tables.Run(spec)
    content = tables.each("power", ["total_mw"], "{:.2f} mW", ("tt",))
    assert [tables.cell(run, content, corner) for corner in tables.CORNERS] == ["3.28 mW", "", ""]
