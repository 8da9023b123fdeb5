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


# Known answers of the sampled figure

KELVIN_27C = 300.15
BANK_F = 7.75e-12


def band_grid():
    """The points of ngspice's decade sweep over the band."""
    low, high = noise.BAND_HZ
    count = int(np.floor(noise.POINTS_PER_DECADE * np.log10(high / low) + 1e-9)) + 1
    return low * 10 ** (np.arange(count) / noise.POINTS_PER_DECADE)


def rc_density(freqs, ohms, farads, temp_c=27.0):
    """Differential density of two sides, each a resistor charging its capacitor."""
    kelvin = temp_c + 273.15
    per_side = 4 * noise.BOLTZMANN * kelvin * ohms / (1 + (2 * np.pi * freqs * ohms * farads) ** 2)
    return np.sqrt(2 * per_side)


def rc_frame(ohms=650.0, alpha=0.3, taps=32):
    freqs = band_grid()
    spectra = {"hold": (freqs, np.full(len(freqs), 1e-15)), "reset": (freqs, rc_density(freqs, 20.0, BANK_F))}
    order = []
    for index in range(taps):
        spectra[f"tap{index}"] = (freqs, rc_density(freqs, ohms, BANK_F))
        order.append((f"tap{index}", alpha, 0.0))
    follower = (freqs, np.ones(len(freqs)))
    return spectra, follower, order


def test_rc_taps_give_two_kt_over_c():
    spectra, follower, order = rc_frame()
    total, _ = noise.sampled_noise(spectra, follower, order, 27.0, BANK_F)
    expected = np.sqrt(2 * noise.BOLTZMANN * KELVIN_27C / BANK_F)
    assert np.sqrt(total) == pytest.approx(expected, rel=0.02)


def test_temperature_enters_the_sharing_term():
    cold = noise.sharing_variance(-40.0, BANK_F, BANK_F, 0.0)
    hot = noise.sharing_variance(85.0, BANK_F, BANK_F, 0.0)
    assert hot / cold == pytest.approx(358.15 / 233.15)


def test_branch_share_known_answer():
    # Equal branch and bank capacitance: each side hands over a quarter of kT/Cb
    kt_over_c = noise.BOLTZMANN * KELVIN_27C / BANK_F
    assert noise.sharing_variance(27.0, BANK_F, BANK_F, 0.0) == pytest.approx(0.5 * kt_over_c)
    assert noise.sharing_variance(27.0, BANK_F, BANK_F, 0.5) == pytest.approx(0.125 * kt_over_c)
    assert noise.sharing_variance(27.0, 0.0, BANK_F, 0.5) == 0.0


def test_branch_share_adds_to_the_frame():
    spectra, follower, order = rc_frame()
    plain, _ = noise.sampled_noise(spectra, follower, order, 27.0, BANK_F)
    shared_order = [(name, alpha, 300e-15) for name, alpha, _ in order]
    shared, _ = noise.sampled_noise(spectra, follower, shared_order, 27.0, BANK_F)
    one_tap = noise.sharing_variance(27.0, 300e-15, BANK_F, 0.3)
    # Every tap adds one share; the stationary limit holds (1 - (1 - alpha)^2) of them
    assert shared - plain == pytest.approx(one_tap / (1 - 0.7 ** 2), rel=0.01)


def test_rppd_unit_gives_its_sheet_resistance():
    kelvin = 85.0 + 273.15
    density = np.sqrt(4 * noise.BOLTZMANN * kelvin * 260.0 * noise.UNIT_SQUARES)
    assert noise.implied_sheet_ohm(density, 85.0) == pytest.approx(260.0, rel=1e-9)
    assert noise.implied_sheet_ohm(density, 27.0) == pytest.approx(260.0 * kelvin / KELVIN_27C, rel=1e-9)


def test_truncated_spectrum_fails():
    spectra, follower, order = rc_frame()
    freqs, density = spectra["tap3"]
    keep = freqs <= 1e6
    spectra["tap3"] = (freqs[keep], density[keep])
    with pytest.raises(noise.NoiseError, match="tap3"):
        noise.sampled_noise(spectra, follower, order, 27.0, BANK_F)


def test_sparse_spectrum_fails():
    freqs = band_grid()[::2]
    with pytest.raises(noise.NoiseError, match="frequencies"):
        noise.check_grid(freqs, "hold")


def test_missing_state_fails():
    spectra, follower, order = rc_frame()
    del spectra["reset"]
    with pytest.raises(noise.NoiseError, match="reset"):
        noise.sampled_noise(spectra, follower, order, 27.0, BANK_F)


def test_alpha_out_of_range_fails():
    spectra, follower, order = rc_frame()
    order[0] = (order[0][0], 1.2, 0.0)
    with pytest.raises(noise.NoiseError, match="alpha"):
        noise.sampled_noise(spectra, follower, order, 27.0, BANK_F)


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_corner_variables_are_required(monkeypatch, name):
    monkeypatch.delenv(name, raising=False)
    with pytest.raises(noise.NoiseError, match=name):
        noise.rundata.corner_value(name)
    monkeypatch.setenv(name, "warm")
    with pytest.raises(noise.NoiseError, match="number"):
        noise.rundata.corner_value(name)
    monkeypatch.setenv(name, "85")
    assert noise.rundata.corner_value(name) == 85.0
