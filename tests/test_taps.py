"""Tap tool"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import taps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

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


# Picks of the window search, each with unequal candidates in both orders

LOWPASS = taps.design_table(5.0e6, 10.0, 0.0, taps.Circuit(bank_f=CIRCUIT.bank_f * 1.1))


@pytest.mark.parametrize("factors", [(0.80, 1.27), (1.27, 0.80)])
def test_worst_figures_take_the_worst_case_in_either_order(factors):
    cases = [(CIRCUIT, factor) for factor in factors]
    each = {factor: taps.lowpass_figures(LOWPASS, factor) for factor in factors}
    worst = taps.worst_figures(LOWPASS, cases)
    for name in ("atten_db", "gain_5mhz_db", "loss_7mhz_db"):
        values = [each[factor][name] for factor in factors]
        assert abs(values[0] - values[1]) > 0.1
        assert worst[name][0] == pytest.approx(min(values))
        lowest = factors[int(np.argmin(values))]
        assert worst[name][1].endswith(f"x{lowest:.2f}")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_take_the_worst_corner_in_either_order(order):
    slow = taps.Circuit(bank_f=CIRCUIT.bank_f * 1.2, label="slow")
    fast = taps.Circuit(bank_f=CIRCUIT.bank_f * 0.85, label="fast")
    cases = [(slow, 1.0), (fast, 1.0)][::order]
    atten = {case.label: taps.lowpass_figures(LOWPASS, 1.0, case)["atten_db"] for case, _ in cases}
    assert abs(atten["slow"] - atten["fast"]) > 0.5
    worst = taps.worst_figures(LOWPASS, cases)
    assert worst["atten_db"][0] == pytest.approx(min(atten.values()))
    assert worst["atten_db"][1].startswith(min(atten, key=atten.get))


def test_worst_figures_need_a_case():
    with pytest.raises(taps.TableError):
        taps.worst_figures(LOWPASS, [])


@pytest.mark.parametrize("betas", [(9.0, 10.0), (10.0, 9.0)])
def test_window_search_keeps_the_best_in_either_order(betas):
    cases = taps.rc_cases(CIRCUIT)
    scores = {}
    for beta in betas:
        words = taps.design_table(5.0e6, beta, 0.0, taps.Circuit(bank_f=CIRCUIT.bank_f * 1.1))
        worst = taps.worst_figures(words, cases)
        assert worst["gain_5mhz_db"][0] >= taps.GAIN_5MHZ_MIN_DB and worst["loss_7mhz_db"][0] >= taps.LOSS_7MHZ_MIN_DB
        scores[beta] = worst["atten_db"][0]
    assert abs(scores[9.0] - scores[10.0]) > 0.5
    choice = taps.choose_lowpass(CIRCUIT, betas=list(betas), cutoffs_hz=[5.0e6], design_factors=[1.1])
    assert choice.beta == max(scores, key=scores.get)
    assert choice.worst_db == pytest.approx(max(scores.values()))


@pytest.mark.parametrize("fraction, step", [(0.3, 0), (0.7, 1)])
def test_nearest_code_in_either_direction(fraction, step):
    # Without branch charge alpha rises with code, so the two neighbours are the only candidates.
    plain = taps.Circuit(branch_f=(0.0,) * 8)
    table = plain.alpha_of_code(np.arange(256))
    assert np.all(np.diff(table) > 0)
    for code in (3, 100, 200):
        alpha = table[code] + fraction * (table[code + 1] - table[code])
        assert taps.codes_for_alphas(np.array([alpha]), plain)[0] == code + step


@pytest.mark.parametrize("order", [1, -1])
def test_gain_bisection_meets_the_bound_with_the_peak_at_either_end(order):
    weights = np.linspace(0.2, 1.0, taps.TAPS)[::order]
    alphas = taps.fit_alphas(weights, 0.2)
    assert max(alphas) == pytest.approx(0.2, rel=1e-6)
    assert max(alphas) <= 0.2 * (1 + 1e-12)
    # Every alpha keeps the weights' ratios through the recursion
    remaining = np.append(np.cumprod((1 - alphas)[::-1])[::-1][1:], 1.0)
    rebuilt = alphas * remaining
    assert np.allclose(rebuilt / rebuilt.max(), weights / weights.max(), rtol=1e-9)


# Slot kernel terms

def test_slot_model_without_new_terms_is_the_plain_kernel():
    # Closed form of the kernel before the turn-off and memory terms
    codes, signs = taps.decode(LOWPASS)
    freqs = np.array([1.5e6, 25e6, 110e6])
    omega = 2 * np.pi * freqs[:, None]
    share, charged, tau = CIRCUIT.kernel(codes)
    on = codes > 0
    alphas = 1.0 - (1.0 - share) * (1.0 - charged)
    later = np.append(np.cumprod((1.0 - alphas)[::-1])[::-1][1:], 1.0)
    times = np.arange(taps.TAPS) * CIRCUIT.tap_period_s
    tau = np.where(on, tau, 1.0)
    ramp = (np.exp(1j * omega * CIRCUIT.window_s) - (1.0 - charged)) / (1.0 + 1j * omega * tau)
    kernel = np.where(on, share * (1.0 - charged) + ramp, 0.0)
    expected = np.sum(signs * kernel * np.exp(1j * omega * times) * later, axis=1)
    assert np.allclose(taps.response(LOWPASS, freqs), expected, rtol=1e-9)


def test_turnoff_gain_scales_the_bank_by_code():
    gained = taps.Circuit(turnoff_gain=200e-6)
    for code in (1, 100, 255):
        words = [0] * 31 + [code]
        plain = taps.response(words, [1.0])[0]
        assert taps.response(words, [1.0], circuit=gained)[0] == pytest.approx(plain * (1 + 200e-6 * code), rel=1e-9)
    assert gained.passing_of_code(255) == pytest.approx((1 + 0.051) * (1 - CIRCUIT.alpha_of_code(255)), rel=1e-9)


def test_slow_branch_node_carries_the_earlier_bank():
    # Code 255 charges the bank, the input is then zero, and code 1 shares bit 0's node.
    source = taps.Steps([(0.0, 1.0), (2.5e-9, 0.0)])
    times = [0.0, 4e-9]
    settled, _ = taps.run_taps([255, 1], times, source, CIRCUIT)
    slow = taps.Circuit(relax_scale=1.0)
    held, _ = taps.run_taps([255, 1], times, source, slow)
    crossed, _ = taps.run_taps([255, 0x101], times, source, slow)
    assert settled[0] == pytest.approx(held[0], rel=1e-12)
    tau = slow.node_tau()[0]
    assert tau == pytest.approx((CIRCUIT.lsb_ohm + CIRCUIT.source_ohm) * CIRCUIT.branch_f[0], rel=1e-12)
    # The node leaves the bank at the end of the window, relaxes toward 1 until 2.5 ns, then toward zero
    node = 1.0 + (held[0] - 1.0) * math.exp(-(2.5e-9 - CIRCUIT.window_s) / tau)
    node *= math.exp(-1.5e-9 / tau)
    share = CIRCUIT.branch_f[0] / (CIRCUIT.bank_f + CIRCUIT.branch_f[0])
    assert held[1] - settled[1] == pytest.approx(share * node * (1 - CIRCUIT.kernel(1)[1]), rel=1e-6)
    assert crossed[1] - settled[1] == pytest.approx(-(held[1] - settled[1]), rel=1e-6)


def test_turnoff_gain_is_carried_into_the_codes():
    gained = taps.Circuit(turnoff_gain=150e-6)
    words = taps.design_table(5.0e6, 10.0, 0.0, gained)
    ideal = taps.tap_weights(taps.lowpass_prototype(5.0e6, 10.0), 0.0)
    plain = taps.design_table(5.0e6, 10.0, 0.0, CIRCUIT)
    got = taps.tap_weights_of_table(words, gained)
    naive = taps.tap_weights_of_table(plain, gained)

    def shape_error(weights):
        return np.max(np.abs(weights / weights.sum() - ideal / ideal.sum()))

    assert shape_error(got) < 0.5 * shape_error(naive)


def write_caps(path, skip=None, text=None):
    lines = [f"{side}{bit} {10.0 + bit + (1.0 if side == 'N' else 0.0)}" for bit in range(8) for side in "PN"]
    lines += ["OUTP 900", "OUTN 900"]
    if skip:
        lines = [line for line in lines if not line.startswith(skip + " ")]
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    return path


def test_branch_caps_are_the_mean_of_both_sides(tmp_path):
    caps = taps.read_branch_caps(write_caps(tmp_path / "caps.txt"))
    assert caps == pytest.approx(tuple((10.5 + bit) * 1e-15 for bit in range(8)))


@pytest.mark.parametrize("skip, text", [("N3", None), (None, "P0 ten\n"), (None, "P0 1 2\n")])
def test_bad_branch_caps_fail(tmp_path, skip, text):
    with pytest.raises(taps.TableError):
        taps.read_branch_caps(write_caps(tmp_path / "caps.txt", skip, text))
    with pytest.raises(taps.TableError, match="cannot read"):
        taps.read_branch_caps(tmp_path / "absent.txt")


def test_kernel_cases_cover_each_corner_and_the_spread():
    design, cases = taps.kernel_cases(Path(__file__).resolve().parent / "cases" / "kernel_nominal.csv")
    labels = [f"{case.label} x{factor:.2f}" for case, factor in cases]
    assert design.label == "tt"
    assert labels == ["tt x1.00", "slow_cold x1.00", "fast_hot x1.00", "tt x0.80", "tt x1.27"]


def test_kernel_base_must_match_the_branch_capacitances(tmp_path):
    nominal = Path(__file__).resolve().parent / "cases" / "kernel_nominal.csv"
    caps = write_caps(tmp_path / "caps.txt")
    with pytest.raises(taps.TableError, match="refit"):
        taps.corner_circuits(nominal, caps)
    extracted = tmp_path / "kernel.csv"
    extracted.write_text(nominal.read_text().replace("schematic", "extracted"))
    with pytest.raises(taps.TableError, match="refit"):
        taps.corner_circuits(extracted)
    # A fitted branch scale of 1.5 applies to the extracted values
    extracted.write_text(nominal.read_text().replace(",1,0,9600", ",1.5,0,9600").replace("schematic", "extracted"))
    circuits = taps.corner_circuits(extracted, caps)
    assert circuits["fast_hot"].branch_f == pytest.approx(tuple(1.5 * (10.5 + bit) * 1e-15 for bit in range(8)))
    extracted.write_text(nominal.read_text().replace("schematic", "drawn"))
    with pytest.raises(taps.TableError, match="branch base"):
        taps.read_kernels(extracted)


# Bins of the scan and the command line for one bin

def test_harmonic_images_fold_about_the_tap_rate():
    print("taps: harmonic images of known bins")
    assert taps.harmonic_images(31.25e6) == pytest.approx([93.75e6])
    assert taps.harmonic_images(7.8125e6) == pytest.approx([23.4375e6, 39.0625e6, 54.6875e6])
    # 3 x 46.875 MHz lands at 140.625 MHz, which a 250 MHz tap rate folds to 109.375 MHz
    assert taps.harmonic_images(46.875e6)[0] == pytest.approx(109.375e6)
    assert taps.harmonic_images(62.5e6) == []


def test_harmonic_images_reject_a_bin_outside_the_span():
    for center in (0.0, -5e6, 130e6):
        with pytest.raises(taps.TableError):
            taps.harmonic_images(center)


@pytest.mark.parametrize("order", [(20.0, 35.0), (35.0, 20.0)])
def test_worst_image_takes_the_lowest_rejection(monkeypatch, order):
    rejections = dict(zip((23.4375e6, 39.0625e6), order))
    monkeypatch.setattr(taps, "harmonic_images", lambda center: list(rejections))
    monkeypatch.setattr(taps, "image_rejection_db", lambda words, center, image, factor, circuit: rejections[image])
    rejection, image = taps.worst_image([1] * taps.TAPS, 7.8125e6)
    assert rejection == 20.0
    assert rejections[image] == 20.0


def test_worst_image_of_a_bin_with_no_image_is_none():
    assert taps.worst_image([1] * taps.TAPS, 62.5e6) is None


def test_band_scales_from_the_6mhz_bin():
    assert taps.band_for(6e6) == taps.Band()
    band = taps.band_for(3e6)
    assert band.inner_hz == pytest.approx(2e6) and band.outer_hz == pytest.approx(4e6)
    assert band.stop_hz == pytest.approx((12.5e6, 30e6, 55e6))
    assert taps.band_for(20e6).stop_hz[-1] == taps.SPAN_HZ
    for width in (1e6, 25e6):
        with pytest.raises(taps.TableError):
            taps.band_for(width)


def test_one_bin_from_the_command_line(tmp_path, monkeypatch, capsys):
    search = taps.choose_lowpass

    def narrow(circuit, cases=None, band=taps.Band()):
        return search(circuit, betas=[9.0], cutoffs_hz=[5.5e6], design_factors=[1.1], cases=cases, band=band)

    monkeypatch.setattr(taps, "choose_lowpass", narrow)
    table = tmp_path / "bin.hex"
    assert taps.main(["--out", str(tmp_path), "--center-mhz", "31.25", "--table", str(table)]) == 0
    words = taps.read_table(table)
    codes, signs = taps.decode(words)
    assert (signs < 0).any() and (signs > 0).any()
    assert "worst image" in capsys.readouterr().out
    assert table.with_suffix(".csv").is_file()
    with pytest.raises(taps.TableError):
        taps.main(["--out", str(tmp_path), "--center-mhz", "150"])


# Whole-band worst frequency

def two_peaks(first_hz, first, second_hz, second, width_hz=0.3e6):
    def magnitude(freqs):
        freqs = np.asarray(freqs)
        return (first * np.exp(-((freqs - first_hz) / width_hz) ** 2)
                + second * np.exp(-((freqs - second_hz) / width_hz) ** 2) + 1e-3)
    return magnitude


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
def test_peak_search_takes_the_larger_peak_in_either_order(low, high):
    freq, value = taps.peak_frequency(two_peaks(40e6, low, 100e6, high))
    expected_hz = 40e6 if low > high else 100e6
    assert freq == pytest.approx(expected_hz, abs=0.01e6)
    assert value == pytest.approx(max(low, high), rel=1e-3)


def test_peak_between_grid_points_is_refined():
    freq, value = taps.peak_frequency(two_peaks(60.13e6, 1.0, 90e6, 0.9, width_hz=1e6))
    assert freq == pytest.approx(60.13e6, abs=0.006e6)
    assert value == pytest.approx(1.0, rel=0.02)


def test_peak_at_the_band_edge_stays_inside_the_band():
    freq, _ = taps.peak_frequency(lambda freqs: 1.0 / np.asarray(freqs))
    assert freq == pytest.approx(25e6)
    freq, _ = taps.peak_frequency(lambda freqs: np.asarray(freqs))
    assert freq == pytest.approx(125e6)


def test_peak_search_rejects_a_non_finite_response():
    with pytest.raises(taps.TableError, match="not finite"):
        taps.peak_frequency(lambda freqs: np.where(np.asarray(freqs) > 80e6, np.nan, 1.0))


def test_whole_band_worst_matches_a_dense_sweep():
    words = taps.read_table(CASES / "lowpass_nominal_kernel.hex")
    freq, atten = taps.whole_band_worst(words)
    dense = np.arange(25e6, 125e6 + 1, 0.005e6)
    reference = abs(taps.response(words, (1.5e6,))[0])
    levels = np.abs(taps.response(words, dense)) / reference
    assert atten == pytest.approx(-20 * math.log10(levels.max()), abs=0.05)
    assert freq == pytest.approx(dense[np.argmax(levels)], abs=0.02e6)
    assert atten < taps.lowpass_figures(words)["atten_db"]


def test_whole_band_file_round_trip(tmp_path):
    words = taps.read_table(CASES / "lowpass_nominal_kernel.hex")
    freq, _ = taps.write_whole_band(tmp_path / "whole.txt", words, taps.Circuit(), ["test"])
    assert taps.read_whole_band(tmp_path / "whole.txt") == pytest.approx(freq, abs=1.0)


@pytest.mark.parametrize("text, match", [
    ("", "expected one line"),
    ("88590000\n", "expected one line"),
    ("88.59MHz 37.1\n", "not two numbers"),
    ("12000000 37.1\n", "outside"),
    ("88590000 37.1\n60000000 40.0\n", "expected one line"),
])
def test_whole_band_file_must_be_well_formed(tmp_path, text, match):
    (tmp_path / "whole.txt").write_text(text)
    with pytest.raises(taps.TableError, match=match):
        taps.read_whole_band(tmp_path / "whole.txt")


def test_whole_band_file_must_exist(tmp_path):
    with pytest.raises(taps.TableError, match="cannot read"):
        taps.read_whole_band(tmp_path / "absent.txt")


# Window choice on the whole band and the image

def test_judged_score_is_the_worse_of_whole_band_and_image():
    cases = taps.rc_cases(CIRCUIT)
    design = taps.Circuit(bank_f=CIRCUIT.bank_f * 1.1)
    words = taps.design_table(5.0e6, 9.0, 0.0, design)
    tones = taps.worst_figures(words, cases)
    score = taps.score_of(tones, words, 5.0e6, 9.0, design, cases, judge=True)
    whole = taps.worst_figures(words, cases, taps.WHOLE_BAND_SEARCH)["atten_db"][0]
    bandpass = taps.design_table(5.0e6, 9.0, 31.25e6, design)
    image = min(taps.image_rejection_db(bandpass, 31.25e6, 93.75e6, f, c) for c, f in cases)
    assert score == pytest.approx(min(whole, image))
    assert whole <= taps.worst_figures(words, cases)["atten_db"][0]
    assert taps.score_of(tones, words, 5.0e6, 9.0, design, cases, judge=False) == pytest.approx(
        taps.worst_figures(words, cases)["atten_db"][0])


@pytest.mark.parametrize("betas", [(8.5, 10.0), (10.0, 8.5)])
def test_judged_search_keeps_the_best_in_either_order(betas):
    cases = taps.rc_cases(CIRCUIT)
    design = taps.Circuit(bank_f=CIRCUIT.bank_f * 1.1)
    tables = {beta: taps.design_table(5.0e6, beta, 0.0, design) for beta in betas}
    scores = {beta: taps.score_of(taps.worst_figures(words, cases), words, 5.0e6, beta, design, cases, judge=True)
              for beta, words in tables.items()}
    assert abs(scores[8.5] - scores[10.0]) > 0.5
    choice = taps.choose_lowpass(CIRCUIT, betas=list(betas), cutoffs_hz=[5.0e6], design_factors=[1.1], judge=True)
    assert choice.beta == max(scores, key=scores.get)
    assert choice.worst_db == pytest.approx(max(scores.values()))
