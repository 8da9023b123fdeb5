"""Sequencer slot timing and VALID"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from planted import patched_copy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = ["rtl/sf_clock_gate.sv", "rtl/sf_sequencer.sv"]
REFERENCE = ROOT / "benches" / "sequencer" / "sequencer_reference.sv"
BENCH = CASES / "sequencer_timing_tb.sv"
TIMEOUT_S = 900
WORKERS = min(4, os.cpu_count() or 1)

CHECKS = ["bench", "tap", "rst", "hold", "valid", "th_cr", "th_cr_during_tap",
          "valid_frame_taps", "valid_after_load"]

# Each planted bug and the check that must see it
PLANTED = {
    "run_sampled_every_edge.patch": "valid_frame_taps",
    "load_ignored_at_accept.patch": "valid_frame_taps",
    "tap0_staged_late.patch": "th_cr",
    "index_lags_one_tap.patch": "th_cr",
    "run_on_cleared_table.patch": "valid_frame_taps",
    "bus_on_rising_edge.patch": "th_cr_during_tap",
    "hold_falls_late.patch": "hold",
    "load_flag_never_clears.patch": "valid_after_load",
    "reset_one_slot_early.patch": "rst",
    "counter_skips_synchroniser.patch": "rst",
    "table_not_reset.patch": "unknown_outputs",
    "valid_every_second_frame.patch": "valid",
    "hold_at_reset.patch": "hold",
}


def summary(text):
    """Counts from the bench's closing lines; anything missing or garbled raises."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(?:check (\w+)|(failures|unknown_outputs)) = (.*)", line.strip())
        if not match:
            continue
        name = match.group(1) or match.group(2)
        if not re.fullmatch(r"\d+", match.group(3)):
            raise ValueError(f"unparsed count: {line!r}")
        if name in counts:
            raise ValueError(f"count {name} given twice")
        counts[name] = int(match.group(3))
    missing = [name for name in CHECKS + ["failures", "unknown_outputs"] if name not in counts]
    if missing:
        raise ValueError(f"bench output lacks {', '.join(missing)}")
    if sum(counts[name] for name in CHECKS) != counts["failures"]:
        raise ValueError("check counts do not add up to the failure count")
    return counts


def simulate(folder, patch=None):
    tree = patched_copy(folder, SOURCES, patch)
    program = folder / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(tree / s) for s in SOURCES]
                   + [str(REFERENCE), str(BENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True,
                            timeout=TIMEOUT_S)
    (folder / "bench.log").write_text(result.stdout)
    return result.stdout


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    # Run the clean design and every planted bug side by side to save time
    runs = [None] + list(PLANTED)
    folders = [tmp_path_factory.mktemp((name or "clean").replace(".", "_")) for name in runs]
    print(f"sequencer_timing: {len(runs)} benches on up to {WORKERS} processes")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        texts = list(pool.map(simulate, folders, runs))
    return dict(zip(runs, texts))


def test_design_meets_the_slot_table(outputs):
    text = outputs[None]
    print("\n".join(line for line in text.splitlines() if not line.startswith("FAIL"))[-3000:])
    counts = summary(text)
    assert counts["unknown_outputs"] == 0
    assert counts["failures"] == 0, "\n".join(line for line in text.splitlines() if line.startswith("FAIL"))[:6000]
    assert "148 of them first after a load" in text


@pytest.mark.parametrize("patch", list(PLANTED))
def test_planted_bug_is_caught(outputs, patch):
    counts = summary(outputs[patch])
    print(patch, counts)
    assert counts[PLANTED[patch]] > 0
    assert counts["failures"] + counts["unknown_outputs"] > 0


@pytest.mark.parametrize("patch", list(PLANTED))
def test_planted_bug_says_so(patch):
    assert (CASES / patch).read_text().startswith("Deliberate test bug:")


def test_summary_reads_known_counts():
    text = "\n".join([f"check {name} = {index}" for index, name in enumerate(CHECKS)]
                     + [f"failures = {sum(range(len(CHECKS)))}", "unknown_outputs = 3"])
    counts = summary(text)
    assert counts["th_cr"] == 5 and counts["valid_after_load"] == 8
    assert counts["failures"] == 36 and counts["unknown_outputs"] == 3


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "\n".join(f"check {name} = 0" for name in CHECKS) + "\nfailures = 0\n",
    "\n".join(f"check {name} = 0" for name in CHECKS) + "\nfailures = none\nunknown_outputs = 0\n",
    "\n".join(f"check {name} = 0" for name in CHECKS) + "\nfailures = 1\nunknown_outputs = 0\n",
    "\n".join(f"check {name} = 0" for name in CHECKS[1:]) + "\nfailures = 0\nunknown_outputs = 0\n",
])
def test_summary_rejects_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        summary(text)
