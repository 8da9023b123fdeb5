"""Sequencer reset test and bench around the model"""

import sys
from pathlib import Path

import pytest

from planted import patched_copy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sequencer_tb  # noqa: E402
import taps  # noqa: E402

SOURCES = list(sequencer_tb.MODEL_SOURCES) + [sequencer_tb.RESET_BENCH]
POSITIONS = 6
FRAMES_PER_LOAD = 3

# Each planted bug, the log of the bench that must see it and the line that shows it
PLANTED = {
    "fault_logic_last_tap_unstaged.patch": ("model.log", "TH "),
    "valid_every_second_frame.patch": ("model.log", "VALID 0, expected 1"),
    "hold_at_reset.patch": ("reset.log", "HOLD rose 2 times after reset"),
}


def run_command(tmp_path, patch=None, positions=POSITIONS):
    tree = patched_copy(tmp_path, SOURCES, patch)
    out = tmp_path / "run"
    code = sequencer_tb.main(["--out", str(out), "--sources", str(tree), "--positions", str(positions)])
    return code, out


def printed_counts(capsys):
    return sequencer_tb.counts(capsys.readouterr().out)


def test_clean_design_passes(tmp_path, capsys):
    code, out = run_command(tmp_path)
    found = printed_counts(capsys)
    print(found)
    assert code == 0
    assert found == {"failures": 0, "unknown_outputs": 0}
    assert sequencer_tb.counts((out / "model.log").read_text(), ("held_failures",)) == {"held_failures": 0}
    assert f"{FRAMES_PER_LOAD * POSITIONS} held samples checked" in (out / "model.log").read_text()


@pytest.mark.parametrize("patch", list(PLANTED))
def test_planted_bug_is_caught(tmp_path, capsys, patch):
    code, out = run_command(tmp_path, patch)
    found = printed_counts(capsys)
    print(patch, found)
    log, shown = PLANTED[patch]
    assert code == 0
    assert found["failures"] > 0
    assert shown in (out / log).read_text()


def test_hold_from_reset_is_checked_by_the_model_bench(tmp_path, capsys):
    code, out = run_command(tmp_path, "hold_at_reset.patch", positions=1)
    print(printed_counts(capsys))
    assert code == 0
    assert "HOLD 1, expected 0" in (out / "model.log").read_text()


def test_unreset_table_shows_unknown_outputs(tmp_path, capsys):
    code, _ = run_command(tmp_path, "table_not_reset.patch", positions=1)
    found = printed_counts(capsys)
    print(found)
    assert code == 0
    assert found["unknown_outputs"] > 0


def test_index_lag_moves_the_held_samples(tmp_path, capsys):
    code, out = run_command(tmp_path, "index_lags_one_tap.patch")
    print(printed_counts(capsys))
    assert code == 0
    held = sequencer_tb.counts((out / "model.log").read_text(), ("held_failures",))
    print(held)
    assert held["held_failures"] > 0


@pytest.mark.parametrize("patch", list(PLANTED))
def test_planted_bug_says_so(patch):
    assert (ROOT / "tests/cases" / patch).read_text().startswith("Deliberate test bug:")


def test_model_parameters_follow_the_kernel():
    circuit = taps.Circuit(lsb_ohm=128e3, extra_ohm=0.0, window_s=1.8e-9, bank_f=7.75e-12, turnoff_gain=1e-4)
    values = sequencer_tb.model_parameters(circuit)
    assert values["bit_ohm0"] == pytest.approx(128e3)
    assert values["bit_ohm7"] == pytest.approx(1e3)
    assert values["bit_ohm3"] == pytest.approx(16e3)
    assert values["branch_f7"] == circuit.branch_f[7] and values["branch_f0"] == circuit.branch_f[0]
    assert values["window_s"] == 1.8e-9 and values["bank_f"] == 7.75e-12
    assert values["window_t0"] == values["window_x7"] == 1.8e-9
    assert values["turnoff_gain"] == 1e-4 and values["reset_residual"] == 0.0 and values["follower_gain"] == 1.0


def test_counts_read_known_values():
    assert sequencer_tb.counts("x\nfailures = 3\nunknown_outputs = 0\n") == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = none\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_counts_reject_missing_or_garbled_output(text):
    with pytest.raises(sequencer_tb.BenchError):
        sequencer_tb.counts(text)


def test_missing_response_file_fails(tmp_path):
    tree = patched_copy(tmp_path, SOURCES)
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(sequencer_tb.BenchError):
        sequencer_tb.simulate(folder, "model", sequencer_tb.MODEL_SOURCES,
                              ["+model_params=none", f"+lowpass={ROOT / sequencer_tb.TABLES[0]}"], tree)


def test_broken_rtl_fails_to_build(tmp_path):
    tree = patched_copy(tmp_path, SOURCES)
    (tree / "rtl/sf_sequencer.sv").write_text("module sf_sequencer (\n")
    with pytest.raises(sequencer_tb.BenchError):
        sequencer_tb.simulate(tmp_path, "reset", sequencer_tb.RTL + (sequencer_tb.RESET_BENCH,), source_root=tree)
