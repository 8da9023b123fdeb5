"""Noise combination"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import noise  # noqa: E402


def test_reset_variance_is_carried_through_the_taps():
    assert noise.combine(4.0, [(0.5, 1.0)]) == pytest.approx(4.0 * 0.25 + 1.0 * 0.75)
    assert noise.combine(4.0, []) == pytest.approx(4.0)


def test_later_tap_counts_more_than_an_earlier_one():
    early_noisy = noise.combine(0.0, [(0.3, 2.0), (0.3, 1.0)])
    late_noisy = noise.combine(0.0, [(0.3, 1.0), (0.3, 2.0)])
    assert late_noisy > early_noisy
    assert early_noisy == pytest.approx(2.0 * 0.51 * 0.49 + 1.0 * 0.51)


def test_long_frame_settles_to_the_stationary_variance():
    assert noise.combine(9.0, [(0.5, 1.0)] * 40) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_time_constant_from_either_mixer_path(sign):
    tau = 5e-9
    freqs = np.array([1e3, 1e4])
    bank = sign / (1 + 2j * np.pi * freqs * tau)
    assert noise.tau_from_ac(freqs, bank) == pytest.approx(tau, rel=1e-9)


def test_open_bank_has_no_time_constant():
    with pytest.raises(noise.NoiseError):
        noise.tau_from_ac(np.array([1e3]), np.array([0j]))


def test_flat_spectrum_integrates_to_its_band():
    freqs = np.linspace(0, 1e6, 101)
    assert noise.weighted_variance(freqs, np.full(101, 2e-15), np.ones(101)) == pytest.approx(2e-9)
    half = np.where(freqs <= 5e5, 1.0, 0.0)
    assert noise.weighted_variance(freqs, np.full(101, 2e-15), half) == pytest.approx(1e-9, rel=0.02)


def test_configurations_follow_the_mixer_sign():
    words = [0x105, 0x0A0] + [0] * 30
    configs = noise.configurations(words)
    assert configs[:2] == [("hold", 0, 0, 0, 0), ("reset", 1, 0, 0, 0)]
    assert configs[2] == ("tap0", 0, 1, 0, 5)
    assert configs[3] == ("tap1", 0, 1, 0xA0, 0)
    assert len(configs) == 4


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_columns(tmp_path / "absent.txt", 2)
    (tmp_path / "bad.txt").write_text("1e3 x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "bad.txt", 2)
    (tmp_path / "short.txt").write_text("1e3 1e-9\n")
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_columns(tmp_path / "short.txt", 6)


def test_operating_point_fallback_fails():
    log = "Note: Starting true gmin stepping\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert "transient" in noise.simulation_problem(0, log)
    assert noise.simulation_problem(0, "Doing analysis at TEMP = 85\n") is None
    assert "exited" in noise.simulation_problem(1, "")
    assert "error" in noise.simulation_problem(0, "Error: unknown subckt\n")
