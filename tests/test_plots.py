"""Datasheet plots' readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import frames  # noqa: E402
import plots  # noqa: E402


def test_relative_levels_of_known_tones():
    print("plots: tone levels relative to the strongest")
    plan = [frames.Frame()] + frames.tone_pair(1.5e6) + frames.tone_pair(25e6)
    samples = [0.0, 0.08, 0.0, 0.0, 0.0008]
    levels = plots.relative_levels(plan, samples)
    assert levels[1.5e6] == pytest.approx(0.0)
    assert levels[25e6] == pytest.approx(-40.0)


def test_printed_figures_reads_only_matching_names(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: bin k = 1\nbin_k01_db = 23.5\nbin_k02_db = 34\nworst_db = 23.5\n")
    assert plots.printed_figures(log, r"bin_k\d\d_db") == {"bin_k01_db": 23.5, "bin_k02_db": 34.0}


def test_printed_figures_fails_on_a_missing_or_empty_log(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.printed_figures(tmp_path / "none.log", "x")
    (tmp_path / "empty.log").write_text("nothing here\n")
    with pytest.raises(plots.PlotError):
        plots.printed_figures(tmp_path / "empty.log", r"bin_k\d\d_db")


def test_dnl_paths_need_all_four_paths(tmp_path):
    folder = tmp_path / "dnl" / "slow_cold_sample_3"
    folder.mkdir(parents=True)
    lines = ["dnl P through: 0.1 LSB", "dnl P cross: -0.2 LSB", "dnl N through: 0.3 LSB", "dnl N cross: 0.4 LSB"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    assert plots.dnl_paths(tmp_path) == {3: {"P through": 0.1, "P cross": -0.2, "N through": 0.3, "N cross": 0.4}}
    (folder / "post.log").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.dnl_paths(tmp_path)


def test_a_run_without_the_bench_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.corner_folder(tmp_path, "stopband", "tt")
