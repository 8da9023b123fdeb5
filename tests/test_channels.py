"""MOS capacitors split into channel segments"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import channels  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CELL = """\
* small cell

.subckt probe IN OUT VDDA VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; amplifier
XC1 VDDA OUT VDDA VDDA sg13_lv_pmos w=20u l=3u ng=2
+ as=6.8p ad=3p ps=21.36u pd=0.6u  ; decoupling
R1 IN VSS 1k
.ends probe
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_capacitor_is_split_and_the_rest_kept():
    print("channels: a 3 um capacitor in three segments beside an amplifier")
    found, text = channels.split_cell(CELL, 3, "probe_split")
    assert found == 1
    assert ".subckt probe_split IN OUT VDDA VSS" in text
    assert ".ends probe_split" in text
    assert "XM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.5u" in text
    assert "R1 IN VSS 1k" in text
    pieces = [words for words in instances(text) if words[0].startswith("XC1")]
    assert [words[0] for words in pieces] == ["XC1_s0", "XC1_s1", "XC1_s2"]
    assert [words[1:5] for words in pieces] == [["VDDA", "OUT", "XC1_c1", "VDDA"],
                                                ["XC1_c1", "OUT", "XC1_c2", "VDDA"],
                                                ["XC1_c2", "OUT", "VDDA", "VDDA"]]
    for words in pieces:
        assert "l=1u" in words and "w=20u" in words and "ng=2" in words


def test_junctions_stay_at_the_two_ends():
    print("channels: drain junction on the first segment, source junction on the last")
    _, text = channels.split_cell(CELL, 4, "probe_split")
    pieces = {words[0]: dict(item.split("=") for item in words[6:])
              for words in instances(text) if words[0].startswith("XC1")}
    assert pieces["XC1_s0"]["ad"] == "3p" and pieces["XC1_s0"]["as"] == "0"
    assert pieces["XC1_s3"]["as"] == "6.8p" and pieces["XC1_s3"]["ad"] == "0"
    assert pieces["XC1_s1"]["ad"] == pieces["XC1_s1"]["as"] == "0"
    assert sum(channels.value(piece["l"]) for piece in pieces.values()) == pytest.approx(3e-6)


def test_one_segment_keeps_the_length():
    print("channels: one segment is the device itself")
    _, text = channels.split_cell(CELL, 1, "probe_split")
    piece = [words for words in instances(text) if words[0].startswith("XC1")]
    assert len(piece) == 1 and "l=3u" in piece[0] and piece[0][3] == "VDDA"


def test_project_cell_has_capacitors_to_split():
    print("channels: sf_cmgen's decoupling is found")
    found, text = channels.split_cell((ROOT / "cells" / "sf_cmgen.spice").read_text(), 3, "sf_cmgen_segmented")
    assert found >= 1
    assert ".subckt sf_cmgen_segmented IBIAS VCM PB VDDA VSS" in text


@pytest.mark.parametrize("broken", [
    CELL.replace("XC1 VDDA OUT VDDA", "XC1 VDDA OUT VSS"),
    CELL.replace(".subckt probe IN OUT VDDA VSS\n", ""),
    CELL.replace(".ends probe\n", ""),
    CELL.replace("w=20u l=3u", "w=20u"),
    CELL.replace("w=20u l=3u", "w=20u l=3x"),
    CELL.replace("w=20u l=3u", "w=20u l=0"),
    CELL.replace("ng=2\n", "ng\n"),
    CELL + ".subckt other A B\n.ends other\n",
    "",
])
def test_garbled_cell_fails(broken):
    print("channels: a cell with no capacitor, no subcircuit or a garbled length")
    with pytest.raises(channels.ChannelError):
        channels.split_cell(broken, 3, "probe_split")


def test_segment_count_below_one_fails():
    print("channels: zero segments")
    with pytest.raises(channels.ChannelError):
        channels.split_cell(CELL, 0, "probe_split")


def test_command_writes_the_copy(tmp_path):
    print("channels: the command line writes a titled copy")
    cell = tmp_path / "probe.spice"
    cell.write_text(CELL)
    out = tmp_path / "copy" / "probe_split.spice"
    assert channels.main([str(cell), str(out), "--segments", "2", "--name", "probe_split"]) == 0
    text = out.read_text()
    assert text.startswith("* probe_split:") and "XC1_s1" in text
    cell.write_text(CELL.replace("XC1 VDDA OUT VDDA", "XC1 VDDA OUT VSS"))
    assert channels.main([str(cell), str(out), "--segments", "2", "--name", "probe_split"]) == 1
    assert channels.main([str(tmp_path / "missing.spice"), str(out), "--segments", "2", "--name", "probe_split"]) == 1
