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
    """Carry the reset variance through the taps; tap_terms is (alpha, variance) in time order."""
    variance = reset_variance
    for alpha, stationary in tap_terms:
        keep = (1.0 - alpha) ** 2
        variance = variance * keep + stationary * (1.0 - keep)
    return variance


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("noise: error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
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
        kelvin = temp_c + 273.15
        rppd = read_columns(folder / "rppd_noise.txt", 2)
        unit_ohm_squares = 26.0 / 0.7
        psd = rppd[0, 1] ** 2
        implied_sheet = psd / (4 * BOLTZMANN * kelvin) / unit_ohm_squares
        print(f"noise: rppd unit noise implies {implied_sheet:.0f} Ohm/sq")
        if not RPPD_OHM_PER_SQ_MIN <= implied_sheet <= RPPD_OHM_PER_SQ_MAX:
            raise NoiseError(f"rppd unit noise implies {implied_sheet:.0f} Ohm/sq, not thermal noise of the body")

        # Weight each spectrum by the follower's transfer
        window = taps.Circuit().window_s
        variances = {}
        alphas = {}
        follower = None
        for name, *_ in configs:
            freqs, (bank, follower_out) = complex_pairs(read_columns(folder / f"{name}_ac.txt", 6))
            if name.startswith("tap"):
                gain = np.abs(follower_out / bank)
                follower = (freqs, (gain / gain[0]) ** 2)
                alphas[name] = 1.0 - math.exp(-window / tau_from_ac(freqs, bank))
            noise = read_columns(folder / f"{name}_noise.txt", 2)
            variances[name] = (noise[:, 0], noise[:, 1] ** 2)
        if follower is None:
            raise NoiseError("the table has no tap")
        weighted = {}
        for name, (freqs, psd) in variances.items():
            weight = np.interp(freqs, follower[0], follower[1])
            weighted[name] = weighted_variance(freqs, psd, weight)

        # Split off the fast part that the hold state shows, then carry the rest through the frame
        fast = weighted["hold"]
        print(f"noise: hold state (select switches) {math.sqrt(fast) * 1e6:.1f} uV")
        print(f"noise: reset leaves {math.sqrt(weighted['reset']) * 1e6:.1f} uV")
        tap_terms = []
        for name, _, tap, _, _ in configs:
            if tap:
                tap_terms.append((alphas[name], max(weighted[name] - fast, 0.0)))
                print(f"noise: {name} alpha {alphas[name]:.4f}, stationary {math.sqrt(weighted[name]) * 1e6:.1f} uV")
        total = combine(max(weighted["reset"] - fast, 0.0), tap_terms) + fast
    except (NoiseError, ValueError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    ideal = math.sqrt(2 * BOLTZMANN * kelvin / taps.Circuit().bank_f)
    print(f"noise: 2kT/C of the bank alone is {ideal * 1e6:.1f} uV")
    print(f"rppd_sheet_ohm = {implied_sheet:.1f}")
    print(f"diff_uv = {math.sqrt(total) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
