#!/usr/bin/env python3
"""screenfilter tap tables"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

TAPS = 32
CODE_MAX = 255
WORD_MAX = 0x1FF
RC_FACTORS = (0.80, 1.00, 1.27)
STOP_FREQS_HZ = (25e6, 60e6, 110e6)
REF_FREQ_HZ = 1.5e6
GAIN_5MHZ_MIN_DB = -2.5
LOSS_7MHZ_MIN_DB = 3.3


@dataclasses.dataclass(frozen=True)
class Circuit:
    """Slot kernel values of the scanner at its nominal corner."""

    tap_period_s: float = 4e-9
    window_s: float = 1.95e-9
    bank_f: float = 7.75e-12
    source_ohm: float = 50.0
    lsb_ohm: float = 154.5e3
    extra_ohm: float = 0.0
    # Branch-node capacitance of bits 0 to 7; it shares its charge with the bank
    # as the branch closes, before the RC charging starts.
    branch_f: tuple = (18.8e-15, 14.0e-15, 14.2e-15, 20.5e-15, 36.2e-15, 72.4e-15, 145e-15, 290e-15)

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

    def alpha_of_code(self, codes, rc_factor=1.0):
        share, charged, _ = self.kernel(codes, rc_factor)
        return 1.0 - (1.0 - share) * (1.0 - charged)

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


def design_table(cutoff_hz, beta, center_hz=0.0, circuit=Circuit()):
    prototype = lowpass_prototype(cutoff_hz, beta, circuit)
    weights = tap_weights(prototype, center_hz, circuit)
    alphas = fit_alphas(weights, circuit.alpha_max)
    codes = codes_for_alphas(alphas, circuit)
    return table_words(codes, np.sign(weights))


# Response of a table

def decode(words):
    words = np.asarray(words, dtype=int)
    return words & 0xFF, np.where(words & 0x100, -1.0, 1.0)


def response(words, freqs_hz, rc_factor=1.0, circuit=Circuit()):
    """Complex response of the held sample to a tone, with the exact slot kernel."""
    codes, signs = decode(words)
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    omega = 2 * np.pi * freqs[:, None]
    share, charged, tau = circuit.kernel(codes, rc_factor)
    on = codes > 0
    alphas = 1.0 - (1.0 - share) * (1.0 - charged)
    later = np.append(np.cumprod((1.0 - alphas)[::-1])[::-1][1:], 1.0)
    times = np.arange(TAPS) * circuit.tap_period_s
    tau = np.where(on, tau, 1.0)
    shared = share * (1.0 - charged)
    ramp = (np.exp(1j * omega * circuit.window_s) - (1.0 - charged)) / (1.0 + 1j * omega * tau)
    kernel = np.where(on, shared + ramp, 0.0)
    return np.sum(signs * kernel * np.exp(1j * omega * times) * later, axis=1)


def lowpass_figures(words, rc_factor=1.0, circuit=Circuit()):
    freqs = (REF_FREQ_HZ, 5e6, 7e6) + STOP_FREQS_HZ
    magnitude = np.abs(response(words, freqs, rc_factor, circuit))
    ref = magnitude[0]
    return {
        "gain_db": 20 * math.log10(ref),
        "gain_5mhz_db": 20 * math.log10(magnitude[1] / ref),
        "loss_7mhz_db": -20 * math.log10(magnitude[2] / ref),
        "atten_db": min(-20 * math.log10(m / ref) for m in magnitude[3:]),
    }


def image_rejection_db(words, center_hz, image_hz, rc_factor=1.0, circuit=Circuit()):
    magnitude = np.abs(response(words, (center_hz, image_hz), rc_factor, circuit))
    return 20 * math.log10(magnitude[0] / magnitude[1])


# Window search

def choose_lowpass(circuit=Circuit(), betas=np.arange(8.0, 14.01, 0.5), cutoffs_hz=np.arange(5.0e6, 6.51e6, 0.1e6),
                   design_factors=(1.0, 1.05, 1.1, 1.15, 1.2)):
    """Largest worst-case stop-band over the RC factors with the bandwidth inside 5 to 7 MHz.

    The table may be designed for an RC above nominal, because the slow corner
    (RC x1.27) loses more stop-band than the fast one gains.
    """
    best = None
    for design_factor in design_factors:
        design_circuit = dataclasses.replace(circuit, bank_f=circuit.bank_f * design_factor)
        for beta in betas:
            for cutoff in cutoffs_hz:
                try:
                    words = design_table(cutoff, beta, 0.0, design_circuit)
                except TableError:
                    continue
                figures = [lowpass_figures(words, factor, circuit) for factor in RC_FACTORS]
                if min(f["gain_5mhz_db"] for f in figures) < GAIN_5MHZ_MIN_DB:
                    continue
                if min(f["loss_7mhz_db"] for f in figures) < LOSS_7MHZ_MIN_DB:
                    continue
                worst = min(f["atten_db"] for f in figures)
                if best is None or worst > best.worst_db:
                    best = Choice(worst, cutoff, beta, design_factor, words)
    if best is None:
        raise TableError("no window meets the bandwidth at every RC factor")
    return best


# Table files

def write_table(path, words, header):
    lines = [f"// {line}" for line in header]
    lines += [f"{word:03x}" for word in words]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read exactly 32 nine-bit hexadecimal words."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read table ({error.strerror})") from None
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
    parser.add_argument("--window-ps", type=float, default=Circuit.window_s * 1e12)
    parser.add_argument("--lsb-kohm", type=float, default=Circuit.lsb_ohm / 1e3)
    parser.add_argument("--bank-pf", type=float, default=Circuit.bank_f * 1e12)
    args = parser.parse_args(argv)

    circuit = Circuit(window_s=args.window_ps * 1e-12, lsb_ohm=args.lsb_kohm * 1e3, bank_f=args.bank_pf * 1e-12)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    source = "written by tools/taps.py; do not edit"
    kernel = f"window {circuit.window_s * 1e12:.0f} ps, bank {circuit.bank_f * 1e12:.2f} pF, LSB {circuit.lsb_ohm / 1e3:.1f} kOhm"

    # Design the low-pass bin
    print("taps: searching the low-pass window")
    choice = choose_lowpass(circuit)
    cutoff, beta, lowpass = choice.cutoff_hz, choice.beta, choice.words
    design_circuit = dataclasses.replace(circuit, bank_f=circuit.bank_f * choice.design_factor)
    window = f"cutoff {cutoff / 1e6:.2f} MHz, Kaiser beta {beta:.1f}, designed at RC x{choice.design_factor:.2f}"
    print(f"taps: low-pass {window}, worst stop-band {choice.worst_db:.1f} dB")
    for factor in RC_FACTORS:
        figures = lowpass_figures(lowpass, factor, circuit)
        print(f"taps:   RC x{factor:.2f}: " + ", ".join(f"{k} {v:.2f}" for k, v in figures.items()))
    write_table(out / "lowpass_6mhz.hex", lowpass,
                [source, f"6 MHz low-pass bin, {window}", kernel])
    write_response(out / "lowpass_6mhz.csv", lowpass, 0.0, circuit)

    # Design the 31.25 MHz bin from the same prototype
    bandpass = design_table(cutoff, beta, 31.25e6, design_circuit)
    rejections = [image_rejection_db(bandpass, 31.25e6, 93.75e6, f, circuit) for f in RC_FACTORS]
    print("taps: 31.25 MHz bin image rejection " + ", ".join(f"{r:.1f}" for r in rejections) + " dB")
    write_table(out / "bandpass_31mhz.hex", bandpass,
                [source, f"31.25 MHz band-pass bin, {window}", kernel])
    write_response(out / "bandpass_31mhz.csv", bandpass, 31.25e6, circuit)

    # Read both back
    for name in ("lowpass_6mhz.hex", "bandpass_31mhz.hex"):
        read_table(out / name)
    print(f"taps: tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
