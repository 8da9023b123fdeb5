"""Tests for tools/dnl.py."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import dnl  # noqa: E402

CASE = ROOT / "tests" / "cases" / "dnl_conductance_known.txt"


def write_sweep(path, g_outp, g_outn):
    lines = [" v-sweep g_outp g_outn"]
    for point, (p, n) in enumerate(zip(g_outp, g_outn)):
        lines.append(f" {point:.1f} {p:.12e} {n:.12e}")
    path.write_text("\n".join(lines) + "\n")


def run_tool(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "dnl.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("major_carry_lsb = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# LSB 10 uS: P through steps 15 uS at the carry (+0.5 LSB), N cross 8 uS
# (-0.2 LSB), P cross 6 uS (-0.4 LSB) and N through 10 uS (0 LSB).
def test_known_case(tmp_path):
    print("known conductances, worst is P through at 0.5 LSB")
    shutil.copy(CASE, tmp_path / dnl.DATA_NAME)
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(0.5, abs=1e-9)
    assert "worst: P through" in result.stdout


def test_groups_map_to_sides_and_paths():
    print("each column half goes to its own side and path")
    groups = dnl.read_conductances(CASE)
    _, results = dnl.worst_dnl(groups)
    assert results["P through"] == pytest.approx(0.5)
    assert results["N through"] == pytest.approx(0.0, abs=1e-9)
    assert results["N cross"] == pytest.approx(0.2)
    assert results["P cross"] == pytest.approx(0.4)


def test_sign_of_a_short_carry():
    print("a carry step of half an LSB reads 0.5, not 1.5")
    lsb = 1e-5
    values = {0: 0.0, 127: 127 * lsb, 128: 127.5 * lsb, 255: 255 * lsb}
    assert dnl.major_carry_lsb(values) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(3e-6, 25e-6), (25e-6, 3e-6)])
def test_worst_in_both_orders(tmp_path, first, second):
    print(f"carry steps {first} and {second} S, worst picked either way")
    lsb = 1e-5
    base = [0.0, 127 * lsb, 127 * lsb, 255 * lsb]
    g_outp = base[:2] + [127 * lsb + first, base[3]] + base
    g_outn = base[:2] + [127 * lsb + second, base[3]] + base
    write_sweep(tmp_path / dnl.DATA_NAME, g_outp, g_outn)
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(1.5, abs=1e-6)


def test_missing_file_fails(tmp_path):
    print("no conductance file")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "major_carry_lsb" not in result.stdout
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    " v-sweep g_outp g_outn\n 0 1e-3 1e-3\n",
    open(CASE).read().replace("1.285000000000e-03", "nan"),
    open(CASE).read().replace("1.285000000000e-03", "1.28x-03"),
    open(CASE).read().replace("g_outn", "g_other"),
])
def test_garbled_file_fails(tmp_path, text):
    print("garbled conductance file")
    (tmp_path / dnl.DATA_NAME).write_text(text)
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "major_carry_lsb" not in result.stdout
    assert result.stderr.startswith("error:")


def test_no_run_folder_fails():
    print("SIGNOFF_DIR unset")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "dnl.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "major_carry_lsb" not in result.stdout
