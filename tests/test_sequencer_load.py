"""Serial table load through the co-simulation wrapper"""

import subprocess
from pathlib import Path

import pytest

from planted import patched_copy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = ["rtl/sf_clock_gate.sv", "rtl/sf_sequencer.sv", "benches/cosim/sequencer_cosim.sv"]


def table_words():
    # Every bit position toggles across the words, so any slip shows.
    return [(index * 0x9D + 0x53) & 0x1FF for index in range(32)]


def run_wrapper(tmp_path, patch=None):
    tree = patched_copy(tmp_path, SOURCES, patch)
    table = tmp_path / "table.hex"
    table.write_text("".join(f"{word:03x}\n" for word in table_words()))
    program = tmp_path / "load.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(tree / s) for s in SOURCES]
                   + [str(CASES / "cosim_top.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+table{table}"], capture_output=True, text=True, check=True)
    print(result.stdout)
    return result.stdout


def test_clean_load_matches(tmp_path):
    output = run_wrapper(tmp_path)
    assert "TABLE OK" in output
    assert "MISMATCH" not in output
    assert "error flag 0" in output


@pytest.mark.parametrize("patch", ["slip_bit.patch", "slip_word.patch"])
def test_slipped_load_is_caught(tmp_path, patch):
    output = run_wrapper(tmp_path, patch)
    assert "TABLE MISMATCH" in output
    assert "TABLE OK" not in output
    assert "error flag 1" in output


def test_short_table_is_caught(tmp_path):
    tree_table = tmp_path / "short.hex"
    tree_table.write_text("".join(f"{word:03x}\n" for word in table_words()[:31]))
    program = tmp_path / "load.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / s) for s in SOURCES]
                   + [str(CASES / "cosim_top.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+table{tree_table}"], capture_output=True, text=True, check=True)
    assert "TABLE MISMATCH at word 31" in result.stdout
