#!/usr/bin/env python3
"""Sampled bank noise from .noise per configuration"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rundata  # noqa: E402
import taps  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOLTZMANN = 1.380649e-23
# Integrate to 20 GHz; the follower's transfer sets the real band.
BAND_HZ = (1e3, 20e9)
POINTS_PER_DECADE = 20
RPPD_OHM_PER_SQ_MIN, RPPD_OHM_PER_SQ_MAX = 200.0, 320.0
UNIT_SQUARES = 26.0 / 0.7


NoiseError = rundata.RunDataError


# Configurations

def configurations(words):
    """Hold, reset, then every tap in time order: (name, rst, tap, th, cr)."""
    codes, signs = taps.decode(words)
    configs = [("hold", 0, 0, 0, 0), ("reset", 1, 0, 0, 0)]
    for index, (code, sign) in enumerate(zip(codes, signs)):
        if code == 0:
            continue
        th, cr = (int(code), 0) if sign > 0 else (0, int(code))
        configs.append((f"tap{index}", 0, 1, th, cr))
    return configs


def control_lines(name, rst, tap, th, cr, vdd):
    lines = [f"alter vrst dc = {rst * vdd}", f"alter vtap dc = {tap * vdd}"]
    for bit in range(8):
        lines.append(f"alter vth{bit} dc = {((th >> bit) & 1) * vdd}")
        lines.append(f"alter vcr{bit} dc = {((cr >> bit) & 1) * vdd}")
    lines += [
        f"ac dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
        "let bank = v(outp) - v(outn)",
        "let follower = v(fop) - v(fon)",
        f"wrdata {name}_ac.txt bank follower",
        f"noise v(outp,outn) vinp dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
        "setplot noise1",
        f"wrdata {name}_noise.txt onoise_spectrum",
        "destroy all",
    ]
    return lines


def write_deck(path, configs, vdd, header, netlist):
    bits = " ".join(f"th{b}" for b in range(7, -1, -1)) + " " + " ".join(f"cr{b}" for b in range(7, -1, -1))
    lines = [
        "* screenfilter bank noise per configuration",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'sf_top.spice'}",
        f".include {ROOT / 'benches' / 'include' / 'sampler.spice'}",
        f".include {STDCELLS}",
        "",
        "* supplies and bias",
        "Vvdda vdda 0 {vdd}",
        "Ibias vdda ibias 20u",
        "",
        "* source, 50 Ohm per side",
        "Vinp emf_p 0 dc 0.3 ac 0.5",
        "Vinn emf_n 0 dc 0.3 ac -0.5",
        "Rsp emf_p inp 50",
        "Rsn emf_n inn 50",
        "",
        "* static control lines",
        "Vtap tap 0 0",
        "Vrst rst 0 0",
    ]
    lines += [f"V{name} {name} 0 0" for name in bits.split()]
    lines += [
        "",
        f"Xcore inp inn fop fon outp outn vcm tap rst {bits} vdda vdda vdda vdda vdda ibias vdda 0 sf_top",
        "Xsampler fop fon sop son 0 vdda 0 sampler",
        "",
        "* single rppd unit for the thermal noise check",
        "Vunit unit_top 0 dc 0 ac 1",
        "Xunit unit_top unit_out 0 rppd w=0.7u l=26u b=0",
        "Cunit unit_out 0 1p",
        "",
        "* rshunt gives the open bank a 1 TOhm path, without which the operating point fails when cold",
        ".options sparse rshunt=1e12",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vcm) v(outp) v(outn)",
        "noise v(unit_out) vunit lin 1 1k 1k",
        "setplot noise1",
        "wrdata rppd_noise.txt onoise_spectrum",
        "destroy all",
    ]
    for config in configs:
        lines += control_lines(*config, vdd)
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


# Results

def simulation_problem(returncode, log):
    """Why the noise run cannot be used, or None."""
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    if "transient op" in log.lower():
        return "an operating point fell back to a transient one"
    if "error" in log.lower():
        return "ngspice reported an error"
    return None


def read_columns(path, width):
    return rundata.load_columns(path, width)


def check_grid(freqs, name):
    """The spectrum must cover the whole band at the deck's density.

    ngspice's decade sweep stops at the last grid point below the stop
    frequency, so the top point may lie up to one step short of it.
    """
    freqs = np.asarray(freqs, dtype=float)
    low, high = BAND_HZ
    step = 10 ** (1.0 / POINTS_PER_DECADE)
    expected = int(math.floor(POINTS_PER_DECADE * math.log10(high / low) + 1e-9)) + 1
    if len(freqs) < expected:
        raise NoiseError(f"{name}: {len(freqs)} frequencies, the band needs {expected}")
    if abs(freqs[0] / low - 1) > 1e-6 or not high / step * (1 - 1e-6) <= freqs[-1] <= high * (1 + 1e-6):
        raise NoiseError(f"{name}: runs from {freqs[0]:g} to {freqs[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if np.any(np.diff(freqs) <= 0):
        raise NoiseError(f"{name}: frequencies do not rise")


def implied_sheet_ohm(density, temp_c, squares=UNIT_SQUARES):
    """Sheet resistance whose thermal noise gives this spectral density (V/sqrt(Hz))."""
    kelvin = temp_c + 273.15
    return density ** 2 / (4 * BOLTZMANN * kelvin) / squares


def sharing_variance(temp_c, branch_f, bank_f, charged):
    """Differential variance that the branch nodes hand to the bank as a tap closes.

    Each side's branch node carries kT/Cb when its switch closes; the bank takes
    the share Cb/(C + Cb) of it, and the RC charging then forgets all but
    (1 - charged) before the switch opens.
    """
    if branch_f <= 0:
        return 0.0
    kelvin = temp_c + 273.15
    share = branch_f / (bank_f + branch_f)
    per_side = share ** 2 * BOLTZMANN * kelvin / branch_f
    return 2 * per_side * (1.0 - charged) ** 2


def complex_pairs(data):
    """wrdata writes each complex vector as its scale, real and imaginary columns."""
    freqs = data[:, 0]
    return freqs, [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(data.shape[1] // 3)]


def tau_from_ac(freqs, bank):
    """Time constant of a first-order charging, from the lowest-frequency point."""
    inverse = 1.0 / bank[0] if bank[0] != 0 else complex("nan")
    # The ratio holds for either mixer sign.
    tau = inverse.imag / inverse.real / (2 * np.pi * freqs[0])
    if not np.isfinite(tau) or tau <= 0:
        raise NoiseError("the bank does not charge in a tap configuration")
    return tau


def weighted_variance(freqs, psd, weight):
    return float(np.trapezoid(psd * weight, freqs))


def combine(reset_variance, tap_terms):
    """Carry the reset variance through the taps.

    tap_terms holds (alpha, stationary variance) or (alpha, stationary, shared)
    in time order, where shared is what the branch nodes add as the tap closes.
    """
    variance = reset_variance
    for term in tap_terms:
        alpha, stationary = term[0], term[1]
        shared = term[2] if len(term) > 2 else 0.0
        keep = (1.0 - alpha) ** 2
        variance = variance * keep + stationary * (1.0 - keep) + shared
    return variance


def sampled_noise(spectra, follower, taps_in_order, temp_c, bank_f):
    """Differential bank variance as the follower samples it, in V^2.

    spectra maps a configuration name to (freqs, output density in V/sqrt(Hz)), with
    "hold" and "reset" among them; follower is (freqs, power transfer);
    taps_in_order holds (name, alpha, branch capacitance) in time order.
    """
    weighted = {}
    for name, (freqs, density) in spectra.items():
        check_grid(freqs, name)
        psd = np.asarray(density) ** 2
        weight = np.interp(freqs, follower[0], follower[1])
        weighted[name] = weighted_variance(freqs, psd, weight)
    for name in ("hold", "reset"):
        if name not in weighted:
            raise NoiseError(f"no {name} spectrum")
    if not taps_in_order:
        raise NoiseError("the table has no tap")

    # Split off the fast part that the hold state shows, then carry the rest
    fast = weighted["hold"]
    terms = []
    for name, alpha, branch_f in taps_in_order:
        if name not in weighted:
            raise NoiseError(f"no spectrum for {name}")
        if not 0 < alpha < 1:
            raise NoiseError(f"{name}: alpha {alpha} is outside 0 to 1")
        shared = sharing_variance(temp_c, branch_f, bank_f, alpha)
        terms.append((alpha, max(weighted[name] - fast, 0.0), shared))
    total = combine(max(weighted["reset"] - fast, 0.0), terms) + fast
    return total, weighted


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("noise: error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        vdd = rundata.corner_value("SIGNOFF_VDD")
        temp_c = rundata.corner_value("SIGNOFF_TEMP")
    except NoiseError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 2
    words = taps.read_table(ROOT / "build" / "taps" / "lowpass_6mhz.hex")
    configs = configurations(words)

    # Simulate every configuration
    deck = folder / "noise.sp"
    write_deck(deck, configs, vdd, header, netlist)
    print(f"noise: {len(configs)} configurations at {temp_c:g} C, {vdd:g} V")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(result.stdout + result.stderr)
    problem = simulation_problem(result.returncode, result.stdout + result.stderr)
    if problem:
        print(f"noise: error: {problem}, see noise.log", file=sys.stderr)
        return 1

    try:
        # Check the rppd unit against 4kTR
        rppd = read_columns(folder / "rppd_noise.txt", 2)
        implied_sheet = implied_sheet_ohm(rppd[0, 1], temp_c)
        print(f"noise: rppd unit noise implies {implied_sheet:.0f} Ohm/sq")
        if not RPPD_OHM_PER_SQ_MIN <= implied_sheet <= RPPD_OHM_PER_SQ_MAX:
            raise NoiseError(f"rppd unit noise implies {implied_sheet:.0f} Ohm/sq, not thermal noise of the body")

        # Read every spectrum and the follower's transfer
        circuit = taps.Circuit()
        window = circuit.window_s
        spectra = {}
        taps_in_order = []
        follower = None
        for name, _, tap, th, cr in configs:
            freqs, (bank, follower_out) = complex_pairs(read_columns(folder / f"{name}_ac.txt", 6))
            check_grid(freqs, f"{name} ac")
            if tap:
                gain = np.abs(follower_out / bank)
                follower = (freqs, (gain / gain[0]) ** 2)
                alpha = 1.0 - math.exp(-window / tau_from_ac(freqs, bank))
                taps_in_order.append((name, alpha, float(circuit.branch_of_code(th | cr))))
            noise = read_columns(folder / f"{name}_noise.txt", 2)
            spectra[name] = (noise[:, 0], noise[:, 1])
        if follower is None:
            raise NoiseError("the table has no tap")

        # Combine through the frame
        total, weighted = sampled_noise(spectra, follower, taps_in_order, temp_c, circuit.bank_f)
        print(f"noise: hold state (select switches) {math.sqrt(weighted['hold']) * 1e6:.1f} uV")
        print(f"noise: reset leaves {math.sqrt(weighted['reset']) * 1e6:.1f} uV")
        for name, alpha, branch_f in taps_in_order:
            shared = sharing_variance(temp_c, branch_f, circuit.bank_f, alpha)
            print(f"noise: {name} alpha {alpha:.4f}, stationary {math.sqrt(weighted[name]) * 1e6:.1f} uV, "
                  f"branch share {math.sqrt(shared) * 1e6:.1f} uV")
        without_sharing, _ = sampled_noise(spectra, follower, [(n, a, 0.0) for n, a, _ in taps_in_order],
                                           temp_c, circuit.bank_f)
        print(f"noise: without the branch share {math.sqrt(without_sharing) * 1e6:.2f} uV")
    except (NoiseError, ValueError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    ideal = math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / taps.Circuit().bank_f)
    print("noise: the figure is an estimate from .noise; ngspice has no periodic noise analysis")
    print(f"noise: 2kT/C of the bank alone is {ideal * 1e6:.1f} uV")
    print(f"rppd_sheet_ohm = {implied_sheet:.1f}")
    print(f"diff_uv = {math.sqrt(total) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
