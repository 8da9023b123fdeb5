"""Tests for tools/fingers.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"


def mos_cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "nmos" in line]


def parameters(card):
    return dict(token.split("=", 1) for token in card if "=" in token)


def test_known_merge():
    print("three fingers of gate G merge into one device, H stays apart")
    merged, counts = fingers.merge(CASE.read_text())
    assert counts == (4, 2, 3)
    cards = mos_cards(merged)
    assert len(cards) == 2
    switch = next(card for card in cards if card[2] == "G")
    values = parameters(switch)
    assert switch[1] == "A" and switch[3] == "B"
    assert fingers.value(values["w"]) == pytest.approx(6.6e-6)
    assert values["ng"] == "3"
    assert fingers.value(values["ad"]) == pytest.approx(1.2e-12)
    assert fingers.value(values["as"]) == pytest.approx(1.6e-12)
    assert fingers.value(values["pd"]) == pytest.approx(7.5e-6)
    assert fingers.value(values["ps"]) == pytest.approx(9.5e-6)
    assert fingers.value(values["l"]) == pytest.approx(0.13e-6)
    assert "X4 A B VSS rppd l=26u w=0.7u" in merged
    assert sum(1 for line in merged.splitlines() if line.startswith("C")) == 3


def test_drain_on_smaller_diffusion_in_either_order():
    print("the merged drain is the node with less diffusion, whichever way the fingers are written")
    forward = ".subckt t A B G VSS\nX0 A G B VSS sg13_lv_nmos ad=0.3p as=0.9p pd=1u ps=2u w=1u l=0.13u\n.ends\n"
    reverse = ".subckt t A B G VSS\nX0 B G A VSS sg13_lv_nmos ad=0.9p as=0.3p pd=2u ps=1u w=1u l=0.13u\n.ends\n"
    for text in (forward, reverse):
        card = mos_cards(fingers.merge(text)[0])[0]
        values = parameters(card)
        assert card[1] == "A" and card[3] == "B"
        assert fingers.value(values["ad"]) == pytest.approx(0.3e-12)
        assert fingers.value(values["as"]) == pytest.approx(0.9e-12)


def test_node_capacitance_counts_couplings_on_both_nodes():
    print("A has 2 fF + 1.5 fF, B has 2 fF, G and H 0.25 fF")
    caps = fingers.node_capacitance(CASE.read_text(), ["A", "B", "G", "H"])
    assert caps["A"] == pytest.approx(3.5e-15)
    assert caps["B"] == pytest.approx(2.0e-15)
    assert caps["G"] == pytest.approx(0.25e-15)
    assert caps["H"] == pytest.approx(0.25e-15)


def test_command_writes_netlist_and_table(tmp_path):
    print("the command writes the merged netlist and a line per node")
    lines = [".subckt sf_dac " + " ".join(fingers.CAP_NODES) + " VSS",
             "X0 P7 GT7 OUTP VSS sg13_lv_nmos ad=0.4p as=0.4p pd=2u ps=2u w=2.2u l=0.13u"]
    lines += [f"C{index} {node} VSS {index + 1}f" for index, node in enumerate(fingers.CAP_NODES)]
    lines.append(".ends")
    source = tmp_path / "in.spice"
    source.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "fingers.py"), str(source),
                             str(tmp_path / "out.spice"), "--caps", str(tmp_path / "caps.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    table = dict(line.split() for line in (tmp_path / "caps.txt").read_text().splitlines())
    assert list(table) == fingers.CAP_NODES
    assert float(table["P0"]) == pytest.approx(1.0)
    assert float(table["GX0"]) == pytest.approx(len(fingers.CAP_NODES))


@pytest.mark.parametrize("text", [
    ".subckt t A B G VSS\nX0 A G VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n",
    ".subckt t A B G VSS\nX0 A G B VSS sg13_lv_nmos w=wide l=0.13u\n.ends\n",
    ".subckt t A B G VSS\nX0 A G B VSS sg13_lv_nmos l=0.13u\n.ends\n",
    ".subckt t A B VSS\nX4 A B VSS rppd l=26u w=0.7u\n.ends\n",
    "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u\n",
])
def test_garbled_netlist_fails(text):
    print("a card without four terminals, a bad number, no w, no MOS or no subcircuit is an error")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)


def test_missing_node_or_file_fails(tmp_path):
    print("a node with no capacitor and a missing file both fail")
    with pytest.raises(fingers.NetlistError):
        fingers.node_capacitance(CASE.read_text(), ["A", "P7"])
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
