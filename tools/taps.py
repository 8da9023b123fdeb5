#!/usr/bin/env python3
"""screenfilter tap tables"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import signal

TAPS = 32
CODE_MAX = 255
WORD_MAX = 0x1FF
RC_FACTORS = (0.80, 1.00, 1.27)
STOP_FREQS_HZ = (25e6, 60e6, 110e6)
WHOLE_BAND_HZ = (25e6, 125e6)
WHOLE_BAND_GRID_HZ = 0.25e6
WHOLE_BAND_FINE_HZ = 0.01e6
REF_FREQ_HZ = 1.5e6
SPAN_HZ = 120e6
BIN_SPACING_HZ = 7.8125e6
BINS = range(1, 15)
GAIN_5MHZ_MIN_DB = -2.5
LOSS_7MHZ_MIN_DB = 3.3


@dataclasses.dataclass(frozen=True)
class Circuit:
    """Slot kernel values of the scanner at one corner."""

    tap_period_s: float = 4e-9
    window_s: float = 1.95e-9
    bank_f: float = 7.75e-12
    source_ohm: float = 50.0
    lsb_ohm: float = 154.5e3
    extra_ohm: float = 0.0
    # Branch-node capacitance of bits 0 to 7; it shares its charge with the bank
    # as the branch closes, before the RC charging starts.
    branch_f: tuple = (18.8e-15, 14.0e-15, 14.2e-15, 20.5e-15, 36.2e-15, 72.4e-15, 145e-15, 290e-15)
    # Bank gain per code unit at turn-off: channel charge that follows the bank voltage.
    turnoff_gain: float = 0.0
    # Branch-node relaxation toward the input, as a multiple of its string RC.
    # Zero means every node has settled to the input by the time its switch closes.
    relax_scale: float = 0.0
    label: str = "nominal"

    def branch_of_code(self, codes):
        codes = np.asarray(codes, dtype=int)
        return sum(((codes >> bit) & 1) * self.branch_f[bit] for bit in range(8))

    def kernel(self, codes, rc_factor=1.0):
        """Charge-share fraction, RC alpha and time constant of each code."""
        codes = np.asarray(codes, dtype=int)
        branch = self.branch_of_code(codes)
        share = branch / (self.bank_f + branch)
        with np.errstate(divide="ignore"):
            ohms = np.where(codes > 0, self.lsb_ohm / np.maximum(codes, 1), np.inf)
        tau = rc_factor * (self.bank_f + branch) * (ohms + self.source_ohm + self.extra_ohm)
        charged = np.where(codes > 0, 1.0 - np.exp(-self.window_s / tau), 0.0)
        return share, charged, tau

    def gain_of_code(self, codes):
        codes = np.asarray(codes, dtype=int)
        return 1.0 + self.turnoff_gain * codes

    def alpha_of_code(self, codes, rc_factor=1.0):
        """Input gain of one tap with its branch nodes settled, turn-off gain included."""
        share, charged, _ = self.kernel(codes, rc_factor)
        return self.gain_of_code(codes) * (1.0 - (1.0 - share) * (1.0 - charged))

    def passing_of_code(self, codes, rc_factor=1.0):
        """Fraction of the bank voltage that one tap keeps."""
        share, charged, _ = self.kernel(codes, rc_factor)
        return self.gain_of_code(codes) * (1.0 - share) * (1.0 - charged)

    def node_tau(self, rc_factor=1.0):
        """Relaxation time of each branch node toward the input while its switch is open."""
        ohms = self.lsb_ohm / 2.0 ** np.arange(8) + self.source_ohm
        return rc_factor * self.relax_scale * ohms * np.asarray(self.branch_f)

    @property
    def alpha_max(self):
        return float(self.alpha_of_code(CODE_MAX))


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Choice:
    worst_db: float
    cutoff_hz: float
    beta: float
    design_factor: float
    words: list


# Prototype and weights

def lowpass_prototype(cutoff_hz, beta, circuit=Circuit()):
    """32-tap minimum-phase low-pass, in time order (last tap nearest the sample)."""
    rate = 1.0 / circuit.tap_period_s
    linear = signal.firwin(2 * TAPS - 1, cutoff_hz, window=("kaiser", beta), fs=rate)
    minimum = signal.minimum_phase(linear, method="homomorphic")
    if len(minimum) != TAPS:
        raise TableError(f"minimum-phase prototype has {len(minimum)} taps")
    return minimum[::-1] / np.sum(minimum)


def tap_weights(prototype, center_hz, circuit=Circuit()):
    """Cosine-weighted taps for a band-pass bin; the low-pass bin has center 0."""
    times = np.arange(TAPS) * circuit.tap_period_s
    return prototype * np.cos(2 * np.pi * center_hz * times)


# Alpha recursion

def alphas_for_scale(weights, scale):
    """Run the recursion backwards from the last tap; None when a tap cannot be reached."""
    alphas = np.zeros(TAPS)
    remaining = 1.0
    for index in range(TAPS - 1, -1, -1):
        alpha = scale * abs(weights[index]) / remaining
        if not np.isfinite(alpha) or alpha >= 1.0:
            return None
        alphas[index] = alpha
        remaining *= 1.0 - alpha
    return alphas


def fit_alphas(weights, alpha_max, steps=60):
    """Bisect the gain so that the largest alpha equals alpha_max."""
    if not np.all(np.isfinite(weights)) or not np.any(weights):
        raise TableError("weights are empty or not finite")
    low, high = 0.0, 1.0 / np.max(np.abs(weights))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        alphas = alphas_for_scale(weights, middle)
        if alphas is None or np.max(alphas) > alpha_max:
            high = middle
        else:
            low = middle
    alphas = alphas_for_scale(weights, low)
    if alphas is None:
        raise TableError("no gain reaches the taps")
    return alphas


# Conductance and codes

def codes_for_alphas(alphas, circuit=Circuit()):
    """Nearest code by alpha; series bits make alpha(code) slightly non-monotonic."""
    alphas = np.asarray(alphas, dtype=float)
    if not np.all(np.isfinite(alphas)) or np.any(alphas < 0):
        raise TableError("alphas are not finite and positive")
    table = circuit.alpha_of_code(np.arange(CODE_MAX + 1))
    if np.any(alphas > table[-1] * (1 + 1e-9)):
        raise TableError(f"an alpha of {alphas.max():.4f} is beyond code 255 ({table[-1]:.4f})")
    return np.array([int(np.argmin(np.abs(table - alpha))) for alpha in alphas])


def table_words(codes, signs):
    return [int(code) | (0x100 if sign < 0 else 0) for code, sign in zip(codes, signs)]


def design_table(cutoff_hz, beta, center_hz=0.0, circuit=Circuit(), passes=3):
    prototype = lowpass_prototype(cutoff_hz, beta, circuit)
    weights = tap_weights(prototype, center_hz, circuit)
    target = weights
    for _ in range(passes):
        alphas = fit_alphas(target, circuit.alpha_max)
        codes = codes_for_alphas(alphas, circuit)

        # Turn-off gain makes a tap keep more than 1 - alpha of the bank: scale each
        # target by what the recursion assumed over what the later codes really keep.
        keep = circuit.passing_of_code(codes)
        assumed = 1.0 - circuit.alpha_of_code(codes)
        ratio = np.append(np.cumprod((keep / assumed)[::-1])[::-1][1:], 1.0)
        if np.allclose(ratio, 1.0, rtol=1e-12):
            break
        target = weights / ratio
    return table_words(codes, np.sign(weights))


# Response of a table

def decode(words):
    words = np.asarray(words, dtype=int)
    return words & 0xFF, np.where(words & 0x100, -1.0, 1.0)


class Tone:
    """Unit complex tone at the input, one or more frequencies at once."""

    def __init__(self, freqs_hz):
        self.omega = 2 * np.pi * np.atleast_1d(np.asarray(freqs_hz, dtype=float))
        self.phasors = {}

    def phasor(self, time):
        if time not in self.phasors:
            self.phasors[time] = np.exp(1j * self.omega * time)
        return self.phasors[time]

    def steady(self, time, tau):
        return self.phasor(time) / (1.0 + 1j * self.omega * tau)

    def follow(self, start, begin, end, tau):
        """A node that starts at start and follows the input through time constant tau."""
        if tau <= 0:
            return self.phasor(end)
        decay = math.exp(-(end - begin) / tau)
        drive = self.phasor(end) - self.phasor(begin) * decay
        return start * decay + drive / (1.0 + 1j * self.omega * tau)


class Steps:
    """Piecewise-constant input: levels as (time, value) pairs in time order."""

    def __init__(self, levels):
        self.levels = sorted(levels)
        if not self.levels:
            raise TableError("an input needs at least one level")

    def value(self, time):
        current = self.levels[0][1]
        for moment, level in self.levels:
            if moment <= time:
                current = level
        return current

    def steady(self, time, tau):
        return self.value(time)

    def follow(self, start, begin, end, tau):
        value = start
        edges = [begin] + [moment for moment, _ in self.levels if begin < moment < end] + [end]
        for first, last in zip(edges[:-1], edges[1:]):
            level = self.value(first)
            value = level if tau <= 0 else level + (value - level) * math.exp(-(last - first) / tau)
        return value


def run_taps(words, times, source, circuit=Circuit(), rc_factor=1.0, bank=0.0, nodes=None):
    """Bank voltage after each tap and the branch-node state, slot by slot.

    nodes is a list of (value, time) per bit, or None for nodes settled to the input.
    """
    codes, signs = decode(words)
    node_tau = circuit.node_tau(rc_factor)
    if nodes is None:
        nodes = [(source.steady(times[0], node_tau[bit]), times[0]) for bit in range(8)]
    nodes = list(nodes)
    after = []
    for code, sign, start in zip(codes, signs, times):
        if code == 0:
            after.append(bank)
            continue
        on = [bit for bit in range(8) if (code >> bit) & 1]

        # Bring each closing node up to the tap and share its charge
        shared = 0.0
        for bit in on:
            value, moment = nodes[bit]
            value = source.follow(value, moment, start, node_tau[bit])
            shared = shared + circuit.branch_f[bit] * sign * value
        branch = sum(circuit.branch_f[bit] for bit in on)
        bank = (circuit.bank_f * bank + shared) / (circuit.bank_f + branch)

        # Charge through the branch over the conduction window
        tau = rc_factor * (circuit.bank_f + branch) * (circuit.lsb_ohm / code + circuit.source_ohm + circuit.extra_ohm)
        end = start + circuit.window_s
        bank = sign * source.follow(sign * bank, start, end, tau)
        for bit in on:
            nodes[bit] = (sign * bank, end)

        # Channel charge at turn-off
        bank = bank * (1.0 + circuit.turnoff_gain * code)
        after.append(bank)
    return after, nodes


def response(words, freqs_hz, rc_factor=1.0, circuit=Circuit()):
    """Complex response of the held sample to a tone, slot by slot."""
    times = np.arange(TAPS) * circuit.tap_period_s
    after, _ = run_taps(words, times, Tone(freqs_hz), circuit, rc_factor, bank=0.0)
    return np.atleast_1d(after[-1])


def tap_weights_of_table(words, circuit=Circuit(), rc_factor=1.0):
    """Kernel of each tap times the passing of every later tap, at DC with settled nodes."""
    codes, signs = decode(words)
    gains = circuit.alpha_of_code(codes, rc_factor)
    passing = circuit.passing_of_code(codes, rc_factor)
    later = np.append(np.cumprod(passing[::-1])[::-1][1:], 1.0)
    return signs * np.where(codes > 0, gains, 0.0) * later


@dataclasses.dataclass(frozen=True)
class Band:
    """Frequencies at which a low-pass bin is judged: the 6 MHz bin by default."""

    bandwidth_hz: float = 6e6
    ref_hz: float = REF_FREQ_HZ
    stop_hz: tuple = STOP_FREQS_HZ

    @property
    def inner_hz(self):
        return self.bandwidth_hz - 1e6

    @property
    def outer_hz(self):
        return self.bandwidth_hz + 1e6


def band_for(bandwidth_hz):
    """A band of another width: the reference and stop points scaled from the 6 MHz bin."""
    if not 2e6 <= bandwidth_hz <= 20e6:
        raise TableError(f"a bandwidth of {bandwidth_hz / 1e6:g} MHz is outside 2 to 20 MHz")
    scale = bandwidth_hz / Band.bandwidth_hz
    stops = tuple(min(freq * scale, SPAN_HZ) for freq in STOP_FREQS_HZ)
    return Band(bandwidth_hz, REF_FREQ_HZ * scale, stops)


def lowpass_figures(words, rc_factor=1.0, circuit=Circuit(), band=Band()):
    """Gain, band-edge and stop-band figures; gain_5mhz_db and loss_7mhz_db are taken at the
    bandwidth less and plus 1 MHz."""
    freqs = (band.ref_hz, band.inner_hz, band.outer_hz) + tuple(band.stop_hz)
    magnitude = np.abs(response(words, freqs, rc_factor, circuit))
    ref = magnitude[0]
    return {
        "gain_db": 20 * math.log10(ref),
        "gain_5mhz_db": 20 * math.log10(magnitude[1] / ref),
        "loss_7mhz_db": -20 * math.log10(magnitude[2] / ref),
        "atten_db": min(-20 * math.log10(m / ref) for m in magnitude[3:]),
    }


def peak_frequency(magnitude, band_hz=WHOLE_BAND_HZ, grid_hz=WHOLE_BAND_GRID_HZ, fine_hz=WHOLE_BAND_FINE_HZ):
    """Frequency and value of the largest magnitude over a band, on a grid refined around its peak."""
    low, high = band_hz
    if not 0 < low < high or not 0 < fine_hz <= grid_hz:
        raise TableError(f"cannot search {low / 1e6:g} to {high / 1e6:g} MHz on a {grid_hz / 1e6:g} MHz grid")
    best = None
    for step, span in ((grid_hz, (low, high)), (fine_hz, None)):
        if span is None:
            span = (max(low, best[0] - grid_hz), min(high, best[0] + grid_hz))
        count = int(round((span[1] - span[0]) / step))
        freqs = span[0] + step * np.arange(count + 1)
        values = np.asarray(magnitude(freqs), dtype=float)
        if values.shape != freqs.shape or not np.all(np.isfinite(values)):
            raise TableError("the response is not finite over the band")
        index = int(np.argmax(values))
        best = (float(freqs[index]), float(values[index]))
    return best


def whole_band_worst(words, rc_factor=1.0, circuit=Circuit(), band_hz=WHOLE_BAND_HZ):
    """Frequency of the least stop-band attenuation over a whole band, and that attenuation below 1.5 MHz."""
    reference = abs(response(words, (REF_FREQ_HZ,), rc_factor, circuit)[0])
    freq, level = peak_frequency(lambda freqs: np.abs(response(words, freqs, rc_factor, circuit)) / reference, band_hz)
    return freq, -20 * math.log10(level)


def write_whole_band(path, words, circuit, header):
    freq, atten = whole_band_worst(words, 1.0, circuit)
    lines = [f"// {line}" for line in header]
    lines.append(f"{freq:.0f} {atten:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return freq, atten


def read_whole_band(path):
    """Frequency in Hz of the whole-band tone, from a file written by write_whole_band."""
    text = read_text(path, "whole-band tone")
    rows = [line.split("//", 1)[0].split() for line in text.splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise TableError(f"{path}: expected one line 'frequency_hz attenuation_db'")
    try:
        freq = float(rows[0][0])
        float(rows[0][1])
    except ValueError:
        raise TableError(f"{path}: '{' '.join(rows[0])}' is not two numbers") from None
    low, high = WHOLE_BAND_HZ
    if not low <= freq <= high:
        raise TableError(f"{path}: {freq / 1e6:g} MHz is outside {low / 1e6:g} to {high / 1e6:g} MHz")
    return freq


def image_rejection_db(words, center_hz, image_hz, rc_factor=1.0, circuit=Circuit()):
    magnitude = np.abs(response(words, (center_hz, image_hz), rc_factor, circuit))
    return 20 * math.log10(magnitude[0] / magnitude[1])


def harmonic_images(center_hz, tap_period_s=Circuit.tap_period_s, orders=(3, 5, 7), span_hz=SPAN_HZ):
    """Where a square-wave mixer would put a bin's images: its 3rd, 5th and 7th harmonics,
    folded about the tap rate, that land inside the IF span and not on the bin itself."""
    if not 0 < center_hz <= span_hz:
        raise TableError(f"a bin at {center_hz / 1e6:g} MHz is outside the span")
    rate = 1.0 / tap_period_s
    images = []
    for order in orders:
        folded = (order * center_hz) % rate
        folded = min(folded, rate - folded)
        if folded <= span_hz and all(abs(folded - other) > 1.0 for other in [center_hz] + images):
            images.append(folded)
    return images


def worst_image(words, center_hz, rc_factor=1.0, circuit=Circuit()):
    """Lowest image rejection of a bin over its harmonic images, with the image that set it;
    None when every harmonic folds onto the bin itself."""
    worst = None
    for image_hz in harmonic_images(center_hz):
        rejection = image_rejection_db(words, center_hz, image_hz, rc_factor, circuit)
        if worst is None or rejection < worst[0]:
            worst = (rejection, image_hz)
    return worst


# Window search

def rc_cases(circuit=Circuit()):
    return [(circuit, factor) for factor in RC_FACTORS]


def worst_figures(words, cases, band=Band()):
    """Each low-pass figure at its worst over (circuit, RC factor) cases, with the case that set it."""
    if not cases:
        raise TableError("no case to take a worst from")
    worst = {}
    for circuit, factor in cases:
        figures = lowpass_figures(words, factor, circuit, band)
        for name in ("atten_db", "gain_5mhz_db", "loss_7mhz_db"):
            if name not in worst or figures[name] < worst[name][0]:
                worst[name] = (figures[name], f"{circuit.label} RC x{factor:.2f}")
    return worst


# Whole stop band of the 6 MHz bin on a grid fine against its 8 MHz lobes
WHOLE_BAND_SEARCH = Band(stop_hz=tuple(np.arange(WHOLE_BAND_HZ[0], WHOLE_BAND_HZ[1] + 1.0, 0.5e6)))
SCAN_IMAGE_HZ = (31.25e6, 93.75e6)


def score_of(worst, words, cutoff, beta, design_circuit, cases, judge):
    """The figure a window is chosen on: the stop-band at the band's tones (worst, from
    worst_figures), or with judge set the worst of the whole stop band and the 31.25 MHz bin's
    image from the same prototype."""
    if not judge:
        return worst["atten_db"][0]
    whole = worst_figures(words, cases, WHOLE_BAND_SEARCH)["atten_db"][0]
    center, image = SCAN_IMAGE_HZ
    bandpass = design_table(cutoff, beta, center, design_circuit)
    rejection = min(image_rejection_db(bandpass, center, image, factor, case) for case, factor in cases)
    return min(whole, rejection)


def best_for_factor(design_factor, betas, cutoffs_hz, circuit, cases, band, judge=False):
    """Best admissible table designed at one RC factor, or None."""
    design_circuit = dataclasses.replace(circuit, bank_f=circuit.bank_f * design_factor)
    best = None
    for beta in betas:
        for cutoff in cutoffs_hz:
            try:
                words = design_table(cutoff, beta, 0.0, design_circuit)
                worst = worst_figures(words, cases, band)
                if worst["gain_5mhz_db"][0] < GAIN_5MHZ_MIN_DB:
                    continue
                if worst["loss_7mhz_db"][0] < LOSS_7MHZ_MIN_DB:
                    continue
                score = score_of(worst, words, cutoff, beta, design_circuit, cases, judge)
            except TableError:
                continue
            if best is None or score > best.worst_db:
                best = Choice(score, cutoff, beta, design_factor, words)
    return best


def choose_lowpass(circuit=Circuit(), betas=np.arange(8.0, 14.01, 0.5), cutoffs_hz=None,
                   design_factors=(1.0, 1.05, 1.1, 1.15, 1.2), cases=None, band=Band(), jobs=None, judge=False):
    """Largest worst-case score over the cases with the bandwidth inside its 1 MHz margins.

    The score is the stop-band at the band's tones, or with judge set the worst of the whole
    stop band from 25 to 125 MHz and the 31.25 MHz bin's image rejection. The table may be
    designed for an RC above nominal, because the slow corner (RC x1.27) loses more
    stop-band than the fast one gains. Each RC factor is searched in its own process; the
    first of equal tables in search order wins.
    """
    cases = rc_cases(circuit) if cases is None else cases
    if cutoffs_hz is None:
        cutoffs_hz = np.arange(5.0e6, 6.51e6, 0.1e6) * band.bandwidth_hz / Band.bandwidth_hz
    arguments = [(factor, betas, cutoffs_hz, circuit, cases, band, judge) for factor in design_factors]
    jobs = min(len(arguments), jobs or os.cpu_count() or 1)
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(best_for_factor, *zip(*arguments)))
    else:
        results = [best_for_factor(*argument) for argument in arguments]
    best = None
    for result in results:
        if result is not None and (best is None or result.worst_db > best.worst_db):
            best = result
    if best is None:
        raise TableError("no window meets the bandwidth at every case")
    return best


# Kernel and branch capacitance files

KERNEL_CORNERS = ("tt", "slow_cold", "fast_hot")
KERNEL_COLUMNS = ("corner", "window_ps", "turnoff_gain_ppm", "relax_scale", "branch_scale", "string_ff",
                  "unit_ohm", "cap_unit_ff", "fit_error_lsb", "branch_base")
# rppd units between the input and each branch node, bits 0 to 7
STRING_UNITS = (16, 8, 4, 2, 1, 2, 4, 8)
BRANCH_BASES = ("schematic", "extracted")
# Kit values at tt of the rppd unit and the cap_cmim unit behind the nominal circuit
UNIT_OHM_NOMINAL = 9.6e3
CAP_UNIT_NOMINAL_F = 0.25e-12


def circuit_for(unit_ohm, cap_unit_f, window_ps, turnoff_gain_ppm, relax_scale, branch_scale, string_ff,
                base=Circuit()):
    """Circuit at a corner from its measured units and fitted terms.

    string_ff is the body capacitance per rppd unit that a branch node shares in
    effect; the extracted node capacitance leaves the resistor bodies out.
    """
    return dataclasses.replace(
        base,
        window_s=window_ps * 1e-12,
        lsb_ohm=base.lsb_ohm * unit_ohm / UNIT_OHM_NOMINAL,
        bank_f=base.bank_f * cap_unit_f / CAP_UNIT_NOMINAL_F,
        branch_f=tuple(value * branch_scale + string_ff * 1e-15 * units
                       for value, units in zip(base.branch_f, STRING_UNITS)),
        turnoff_gain=turnoff_gain_ppm * 1e-6,
        relax_scale=relax_scale,
    )


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read {what} ({error.strerror})") from None


def read_kernels(path):
    """Fitted kernel terms per corner, from the generated kernel file."""
    path = Path(path)
    text = read_text(path, "kernel file")
    rows = [line.split(",") for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != KERNEL_COLUMNS:
        raise TableError(f"{path}: the first row is not the header {','.join(KERNEL_COLUMNS)}")
    kernels = {}
    for row in rows[1:]:
        if len(row) != len(KERNEL_COLUMNS):
            raise TableError(f"{path}: row '{','.join(row)}' has {len(row)} fields")
        try:
            numbers = [float(value) for value in row[1:-1]]
        except ValueError:
            raise TableError(f"{path}: row '{','.join(row)}' is not numeric") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"{path}: row '{','.join(row)}' is not finite")
        if row[-1] not in BRANCH_BASES:
            raise TableError(f"{path}: branch base '{row[-1]}' is not one of {', '.join(BRANCH_BASES)}")
        kernels[row[0]] = dict(zip(KERNEL_COLUMNS[1:-1], numbers), branch_base=row[-1])
    missing = [corner for corner in KERNEL_CORNERS if corner not in kernels]
    if missing:
        raise TableError(f"{path}: no kernel for {', '.join(missing)}")
    return kernels


def kernel_circuit(corner, path, base=Circuit()):
    kernels = read_kernels(path)
    if corner not in kernels:
        raise TableError(f"{path}: no kernel for corner '{corner}'")
    row = kernels[corner]
    circuit = circuit_for(row["unit_ohm"], row["cap_unit_ff"] * 1e-15, row["window_ps"], row["turnoff_gain_ppm"],
                          row["relax_scale"], row["branch_scale"], row["string_ff"], base)
    return dataclasses.replace(circuit, label=corner)


def corner_circuits(path, caps_path=None):
    """Circuit of each measured corner, its branch scale applied to the base that it was fitted on."""
    if caps_path:
        base, name = Circuit(branch_f=read_branch_caps(caps_path)), "extracted"
    else:
        base, name = Circuit(), "schematic"
    kernels = read_kernels(path)
    for corner in KERNEL_CORNERS:
        if kernels[corner]["branch_base"] != name:
            raise TableError(f"{path}: the {corner} kernel was fitted on {kernels[corner]['branch_base']} branch "
                             f"capacitances, not {name} ones; refit it with make kernel")
    return {corner: kernel_circuit(corner, path, base) for corner in KERNEL_CORNERS}


def kernel_cases(path, caps_path=None):
    """Each measured corner at its own RC, and the typical kernel across the RC spread."""
    corners = corner_circuits(path, caps_path)
    cases = [(corners[corner], 1.0) for corner in KERNEL_CORNERS]
    cases += [(corners["tt"], factor) for factor in RC_FACTORS if factor != 1.0]
    return corners["tt"], cases


def read_branch_caps(path):
    """Branch capacitance per bit, the mean of the P and N nodes, from `name value_fF` lines."""
    path = Path(path)
    text = read_text(path, "branch capacitances")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TableError(f"{path}:{number}: expected 'name value_fF', got '{line.strip()}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise TableError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise TableError(f"{path}:{number}: {fields[0]} has {value} fF")
        values[fields[0]] = value
    missing = [f"{side}{bit}" for bit in range(8) for side in "PN" if f"{side}{bit}" not in values]
    if missing:
        raise TableError(f"{path}: no capacitance for {', '.join(missing)}")
    return tuple(0.5e-15 * (values[f"P{bit}"] + values[f"N{bit}"]) for bit in range(8))


# Table files

def write_table(path, words, header):
    lines = [f"// {line}" for line in header]
    lines += [f"{word:03x}" for word in words]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read exactly 32 nine-bit hexadecimal words."""
    text = read_text(path, "table")
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("//", 1)[0].strip()
        if not body:
            continue
        if len(body) > 3 or any(c not in "0123456789abcdefABCDEF" for c in body):
            raise TableError(f"{path}:{number}: '{body}' is not a nine-bit hex word")
        word = int(body, 16)
        if word > WORD_MAX:
            raise TableError(f"{path}:{number}: {body} is wider than nine bits")
        words.append(word)
    if len(words) != TAPS:
        raise TableError(f"{path}: {len(words)} words, a table has exactly {TAPS}")
    return words


def write_response(path, words, center_hz, circuit=Circuit()):
    freqs = np.arange(0.25e6, 125.01e6, 0.25e6)
    lines = ["freq_hz," + ",".join(f"gain_db_rc{factor:.2f}" for factor in RC_FACTORS)]
    columns = [20 * np.log10(np.abs(response(words, freqs, f, circuit)) + 1e-30) for f in RC_FACTORS]
    for index, freq in enumerate(freqs):
        lines.append(f"{freq:.0f}," + ",".join(f"{c[index]:.3f}" for c in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design the screenfilter tap tables.")
    parser.add_argument("--out", default="build/taps", help="output folder")
    parser.add_argument("--kernel", help="fitted slot kernel per corner (tools/kernel.csv)")
    parser.add_argument("--caps", help="extracted branch-node capacitances, 'name value_fF' lines")
    parser.add_argument("--window-ps", type=float, default=Circuit.window_s * 1e12)
    parser.add_argument("--lsb-kohm", type=float, default=Circuit.lsb_ohm / 1e3)
    parser.add_argument("--bank-pf", type=float, default=Circuit.bank_f * 1e12)
    parser.add_argument("--bins", action="store_true",
                        help="also write the table of every bin k x 7.8125 MHz, k = 1 to 14, into OUT/bins")
    parser.add_argument("--center-mhz", type=float,
                        help="design one bin at this centre frequency instead (0 for a low-pass bin)")
    parser.add_argument("--bandwidth-mhz", type=float, default=6.0,
                        help="-3 dB bandwidth of the low-pass prototype (default 6)")
    parser.add_argument("--table", help="hex file of the one bin (default OUT/bin_<centre>mhz.hex)")
    args = parser.parse_args(argv)

    # Pick the branch capacitances and the kernel
    base = Circuit(window_s=args.window_ps * 1e-12, lsb_ohm=args.lsb_kohm * 1e3, bank_f=args.bank_pf * 1e-12)
    if args.caps:
        caps_note = f"branch capacitance from {args.caps}"
    else:
        caps_note = "branch capacitance from the schematic estimates"
    if args.kernel:
        circuit, cases = kernel_cases(args.kernel, args.caps)
        kernel_note = f"kernel from {args.kernel}, worst over " + ", ".join(
            f"{case.label} RC x{factor:.2f}" for case, factor in cases)
    else:
        if args.caps:
            base = dataclasses.replace(base, branch_f=read_branch_caps(args.caps))
        circuit, cases = base, rc_cases(base)
        kernel_note = "nominal kernel, worst over RC x" + ", x".join(f"{factor:.2f}" for factor in RC_FACTORS)
    print(f"taps: {caps_note}")
    print(f"taps: {kernel_note}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.center_mhz is not None:
        return design_one_bin(args, circuit, cases, caps_note, kernel_note, out)
    source = "written by tools/taps.py; do not edit"
    kernel = (f"window {circuit.window_s * 1e12:.0f} ps, bank {circuit.bank_f * 1e12:.2f} pF, "
              f"LSB {circuit.lsb_ohm / 1e3:.1f} kOhm, turn-off gain {circuit.turnoff_gain * 1e6:.1f} ppm per code, "
              f"node relaxation x{circuit.relax_scale:.2f}")

    # Design the low-pass bin
    print("taps: searching the low-pass window")
    choice = choose_lowpass(circuit, cases=cases, judge=True)
    cutoff, beta, lowpass = choice.cutoff_hz, choice.beta, choice.words
    design_circuit = dataclasses.replace(circuit, bank_f=circuit.bank_f * choice.design_factor)
    window = f"cutoff {cutoff / 1e6:.2f} MHz, Kaiser beta {beta:.1f}, designed at RC x{choice.design_factor:.2f}"
    print(f"taps: low-pass {window}, worst of the whole stop band and the 31.25 MHz image {choice.worst_db:.1f} dB")
    for case, factor in cases:
        figures = lowpass_figures(lowpass, factor, case)
        print(f"taps:   {case.label} RC x{factor:.2f}: " + ", ".join(f"{k} {v:.2f}" for k, v in figures.items()))
    write_table(out / "lowpass_6mhz.hex", lowpass,
                [source, f"6 MHz low-pass bin, {window}", kernel, caps_note, kernel_note])
    write_response(out / "lowpass_6mhz.csv", lowpass, 0.0, circuit)
    freq, atten = write_whole_band(out / "lowpass_6mhz_wholeband.txt", lowpass, circuit, [
        source, "least attenuation of the 6 MHz table over 25 to 125 MHz with the tt kernel at RC x1.00",
        "frequency_hz attenuation_db"])
    print(f"taps: whole-band worst of the 6 MHz table at {freq / 1e6:.2f} MHz, {atten:.1f} dB (tt kernel)")

    # Design the 31.25 MHz bin from the same prototype
    bandpass = design_table(cutoff, beta, 31.25e6, design_circuit)
    rejections = [image_rejection_db(bandpass, 31.25e6, 93.75e6, factor, case) for case, factor in cases]
    print("taps: 31.25 MHz bin image rejection " + ", ".join(f"{r:.1f}" for r in rejections) + " dB")
    write_table(out / "bandpass_31mhz.hex", bandpass,
                [source, f"31.25 MHz band-pass bin, {window}", kernel, caps_note, kernel_note])
    write_response(out / "bandpass_31mhz.csv", bandpass, 31.25e6, circuit)

    # Design every bin of the scan from the same prototype
    names = ["lowpass_6mhz.hex", "bandpass_31mhz.hex"]
    if args.bins:
        (out / "bins").mkdir(exist_ok=True)
        for number in BINS:
            center = number * BIN_SPACING_HZ
            words = design_table(cutoff, beta, center, design_circuit)
            name = f"bins/bin_k{number:02d}.hex"
            write_table(out / name, words, [source, f"{center / 1e6:.4f} MHz band-pass bin, {window}", kernel,
                                            caps_note, kernel_note])
            names.append(name)
            worst = worst_image(words, center, 1.0, circuit)
            image = "every harmonic folds onto the bin" if worst is None else \
                f"worst image {worst[0]:.1f} dB at {worst[1] / 1e6:.2f} MHz"
            print(f"taps: bin k = {number:2d} at {center / 1e6:8.4f} MHz, {image} (tt kernel)")

    # Read every table back
    for name in names:
        read_table(out / name)
    print(f"taps: tables written to {out}")
    return 0


def design_one_bin(args, circuit, cases, caps_note, kernel_note, out):
    """One bin at any centre and bandwidth, for a system designer."""
    center = args.center_mhz * 1e6
    if center < 0 or center > SPAN_HZ:
        raise TableError(f"a centre of {args.center_mhz:g} MHz is outside 0 to {SPAN_HZ / 1e6:g} MHz")
    band = band_for(args.bandwidth_mhz * 1e6)

    # Search the prototype's window for this bandwidth
    print(f"taps: searching the window of a {args.bandwidth_mhz:g} MHz low-pass prototype")
    choice = choose_lowpass(circuit, cases=cases, band=band)
    design_circuit = dataclasses.replace(circuit, bank_f=circuit.bank_f * choice.design_factor)
    window = (f"cutoff {choice.cutoff_hz / 1e6:.2f} MHz, Kaiser beta {choice.beta:.1f}, "
              f"designed at RC x{choice.design_factor:.2f}")
    print(f"taps: {window}")

    # Modulate it to the centre and report each case
    words = choice.words if center == 0 else design_table(choice.cutoff_hz, choice.beta, center, design_circuit)
    for case, factor in cases:
        label = f"{case.label} RC x{factor:.2f}"
        if center == 0:
            figures = lowpass_figures(words, factor, case, band)
            print(f"taps:   {label}: gain {figures['gain_db']:.2f} dB, "
                  f"{band.inner_hz / 1e6:g} MHz {figures['gain_5mhz_db']:.2f} dB, "
                  f"{band.outer_hz / 1e6:g} MHz loss {figures['loss_7mhz_db']:.2f} dB, "
                  f"stop-band {figures['atten_db']:.1f} dB")
            continue
        gain = 20 * math.log10(abs(response(words, [center], factor, case)[0]))
        worst = worst_image(words, center, factor, case)
        image = "every harmonic folds onto the bin" if worst is None else \
            f"worst image {worst[0]:.1f} dB at {worst[1] / 1e6:.2f} MHz"
        print(f"taps:   {label}: gain at the centre {gain:.2f} dB, {image}")

    # Write the table and its response
    path = Path(args.table) if args.table else out / f"bin_{args.center_mhz:g}mhz.hex"
    write_table(path, words, ["written by tools/taps.py; do not edit",
                              f"{args.center_mhz:g} MHz bin, {args.bandwidth_mhz:g} MHz prototype, {window}",
                              caps_note, kernel_note])
    read_table(path)
    write_response(path.with_suffix(".csv"), words, center, circuit)
    print(f"taps: table written to {path}, response to {path.with_suffix('.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
