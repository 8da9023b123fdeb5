"""Tap tool"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import taps  # noqa: E402

CIRCUIT = taps.Circuit()


def test_recursion_returns_known_alphas():
    alphas = np.linspace(0.01, 0.3, taps.TAPS)
    remaining = np.append(np.cumprod((1 - alphas)[::-1])[::-1][1:], 1.0)
    weights = alphas * remaining
    assert np.allclose(taps.alphas_for_scale(weights, 1.0), alphas)


def test_gain_bisection_hits_code_255():
    prototype = taps.lowpass_prototype(5.5e6, 9.5)
    alphas = taps.fit_alphas(taps.tap_weights(prototype, 0.0), CIRCUIT.alpha_max)
    assert max(alphas) == pytest.approx(CIRCUIT.alpha_max, rel=1e-6)
    assert max(taps.codes_for_alphas(alphas)) == 255


def test_full_scale_code_gives_full_scale_alpha():
    assert CIRCUIT.alpha_of_code(255) == pytest.approx(CIRCUIT.alpha_max)
    codes = taps.codes_for_alphas(np.array([CIRCUIT.alpha_max] + [0.0] * 31))
    assert codes[0] == 255 and not codes[1:].any()


def test_alpha_of_code_includes_the_branch_charge():
    circuit = taps.Circuit(branch_f=(0.0,) * 8)
    plain = 1 - math.exp(-circuit.window_s / (circuit.bank_f * (circuit.lsb_ohm / 128 + circuit.source_ohm)))
    assert circuit.alpha_of_code(128) == pytest.approx(plain, rel=1e-9)
    branch = CIRCUIT.branch_f[7]
    share = branch / (CIRCUIT.bank_f + branch)
    charged = 1 - math.exp(-CIRCUIT.window_s / ((CIRCUIT.bank_f + branch) * (CIRCUIT.lsb_ohm / 128 + CIRCUIT.source_ohm)))
    assert CIRCUIT.alpha_of_code(128) == pytest.approx(1 - (1 - share) * (1 - charged), rel=1e-9)
    assert CIRCUIT.alpha_of_code(128) > plain


def test_single_tap_response_is_its_alpha():
    for code in (1, 9, 128, 255):
        words = [0] * 31 + [code]
        assert abs(taps.response(words, [1.0])[0]) == pytest.approx(CIRCUIT.alpha_of_code(code), rel=1e-6)


def test_mixer_sign_inverts_the_response():
    words = [0] * 31 + [100]
    through = taps.response(words, [1e6])[0]
    crossed = taps.response(words[:-1] + [0x100 | 100], [1e6])[0]
    assert crossed == pytest.approx(-through)


def test_earlier_tap_is_discounted_by_later_ones():
    early = abs(taps.response([200] + [0] * 30 + [200], [1.0])[0])
    late_alpha = abs(taps.response([0] * 31 + [200], [1.0])[0])
    assert early == pytest.approx(late_alpha * (2 - late_alpha), rel=1e-6)


def test_lowpass_meets_the_rows_at_every_rc_factor():
    choice = taps.choose_lowpass(CIRCUIT, betas=[10.0], cutoffs_hz=[5.0e6], design_factors=[1.1])
    for factor in taps.RC_FACTORS:
        figures = taps.lowpass_figures(choice.words, factor)
        assert figures["atten_db"] >= 40.0
        assert figures["gain_5mhz_db"] >= -3.0
        assert figures["loss_7mhz_db"] >= 3.0
        assert -1.0 <= figures["gain_db"] <= 0.0


def test_bandpass_bin_uses_both_mixer_paths():
    words = taps.design_table(5.0e6, 10.0, 31.25e6, taps.Circuit(bank_f=CIRCUIT.bank_f * 1.1))
    signs = [word >> 8 for word in words]
    assert 0 in signs and 1 in signs
    assert taps.image_rejection_db(words, 31.25e6, 93.75e6) >= 30.0


def test_out_of_range_alpha_is_rejected():
    with pytest.raises(taps.TableError):
        taps.codes_for_alphas(np.array([0.99] + [0.0] * 31))
    with pytest.raises(taps.TableError):
        taps.fit_alphas(np.full(taps.TAPS, np.nan), CIRCUIT.alpha_max)


def write_words(path, words):
    path.write_text("".join(f"{word:03x}\n" for word in words))
    return path


def test_reader_accepts_exactly_32_words(tmp_path):
    words = [(index * 37) & 0x1FF for index in range(32)]
    assert taps.read_table(write_words(tmp_path / "ok.hex", words)) == words


@pytest.mark.parametrize("count", [31, 33])
def test_reader_rejects_a_word_slip(tmp_path, count):
    with pytest.raises(taps.TableError, match="exactly 32"):
        taps.read_table(write_words(tmp_path / "slip.hex", [1] * count))


def test_reader_rejects_a_bit_slip(tmp_path):
    # Shifting the whole table one bit left leaves a ten-bit word.
    words = [0x1FF] + [0x0AA] * 31
    slipped = [(word << 1) & 0x3FF for word in words]
    with pytest.raises(taps.TableError, match="nine bits"):
        taps.read_table(write_words(tmp_path / "bit.hex", slipped))


@pytest.mark.parametrize("text", ["xyz\n" * 32, "1 2\n" * 32, ""])
def test_reader_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "bad.hex"
    path.write_text(text)
    with pytest.raises(taps.TableError):
        taps.read_table(path)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(taps.TableError, match="cannot read"):
        taps.read_table(tmp_path / "absent.hex")
