#!/usr/bin/env python3
"""Real-number model parameters, runs and figures"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frames  # noqa: E402
import kernel  # noqa: E402
import rundata  # noqa: E402
import taps  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = (ROOT / "model" / "sf_model_tb.sv", ROOT / "model" / "sf_model.sv",
                 ROOT / "rtl" / "sf_sequencer.sv", ROOT / "rtl" / "sf_clock_gate.sv")
LOWPASS_TABLE = ROOT / "build" / "taps" / "lowpass_6mhz.hex"
BIN_TABLES = ROOT / "build" / "taps" / "bins"
DAC_CAPS = ROOT / "build" / "layout" / "sf_dac_caps.txt"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BITS = 8
UNITS = (16, 8, 4, 2, 1, 2, 4, 8)
SERIES = (True, True, True, True, False, False, False, False)
SCALAR_KEYS = ("window_s", "window_delay_s", "source_ohm", "bank_f", "string_node_f", "turnoff_gain",
               "turnoff_offset_v", "reset_residual", "follower_gain")
LINE_KEYS = tuple(f"window_t{bit}" for bit in range(BITS)) + tuple(f"window_x{bit}" for bit in range(BITS))
KEYS = (SCALAR_KEYS + tuple(f"bit_ohm{bit}" for bit in range(BITS)) + tuple(f"branch_f{bit}" for bit in range(BITS))
        + LINE_KEYS)
# The conduction window opens this long after TAP rises. It shifts every tap
# alike, so no held-sample magnitude depends on it.
WINDOW_DELAY_S = 0.1e-9
SOURCE_OHM = 50.0
FULL_SCALE_V = frames.FULL_SCALE_V
STOP_FREQS_HZ = (25e6, 60e6, 110e6)
# A miswired line may switch a larger branch or none, so its effective window
# may exceed the slot or be zero
LINE_WINDOW_MAX_S = 1e-6
REF_FREQ_HZ = 1.5e6


class ModelError(Exception):
    pass


# Parameter file

@dataclasses.dataclass(frozen=True)
class Parameters:
    window_s: float
    window_delay_s: float
    source_ohm: float
    bank_f: float
    string_node_f: float
    turnoff_gain: float
    turnoff_offset_v: float
    reset_residual: float
    follower_gain: float
    bit_ohm: tuple
    branch_f: tuple
    # Effective window of each gate line, through then cross
    window_through: tuple
    window_cross: tuple

    def values(self):
        result = {key: getattr(self, key) for key in SCALAR_KEYS}
        result.update({f"bit_ohm{bit}": self.bit_ohm[bit] for bit in range(BITS)})
        result.update({f"branch_f{bit}": self.branch_f[bit] for bit in range(BITS)})
        result.update({f"window_t{bit}": self.window_through[bit] for bit in range(BITS)})
        result.update({f"window_x{bit}": self.window_cross[bit] for bit in range(BITS)})
        return result

    @classmethod
    def from_values(cls, values):
        scalars = {key: values[key] for key in SCALAR_KEYS}
        return cls(bit_ohm=tuple(values[f"bit_ohm{bit}"] for bit in range(BITS)),
                   branch_f=tuple(values[f"branch_f{bit}"] for bit in range(BITS)),
                   window_through=tuple(values[f"window_t{bit}"] for bit in range(BITS)),
                   window_cross=tuple(values[f"window_x{bit}"] for bit in range(BITS)), **scalars)

    def line_scale(self, bit, sign):
        """Conductance of a conducting branch over its open one: the line's window over the common window."""
        windows = self.window_cross if sign < 0 else self.window_through
        return windows[bit] / self.window_s


def write_params(path, params, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{key} = {value:.9g}" for key, value in params.values().items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Exactly the model's keys, each once, each a finite number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        key, equals, value = (part.strip() for part in body.partition("="))
        if not equals or not key or len(value.split()) != 1:
            raise ModelError(f"{path}:{number}: expected 'key = number', got '{line.strip()}'")
        if key not in KEYS:
            raise ModelError(f"{path}:{number}: unknown key '{key}'")
        if key in values:
            raise ModelError(f"{path}:{number}: '{key}' given twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(values[key]):
            raise ModelError(f"{path}:{number}: '{value}' is not finite")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for key in LINE_KEYS:
        if not 0 <= values[key] < LINE_WINDOW_MAX_S:
            raise ModelError(f"{path}: {key} = {values[key]:g} must lie from zero to 1 us")
    return Parameters.from_values(values)


# Exact solution of the model's network

class Network:
    """The model's RC network solved exactly for an input held over each interval.

    The bank is node 0; each bit's string follows from its input end, its last
    node the branch node. A conducting branch node is merged into the bank, in
    the tap's polarity.
    """

    def __init__(self, params):
        self.params = params
        self.first = []
        index = 1
        for bit in range(BITS):
            self.first.append(index)
            index += UNITS[bit] if SERIES[bit] else 1
        self.size = index
        self.cache = {}

    def branch_node(self, bit):
        return self.first[bit] + (UNITS[bit] - 1 if SERIES[bit] else 0)

    def unit_siemens(self, bit):
        return UNITS[bit] / self.params.bit_ohm[bit] if SERIES[bit] else 1.0 / self.params.bit_ohm[bit]

    def propagator(self, code, sign, dt):
        """Transition matrix and input vector of an interval of length dt, and the node map."""
        key = (code, sign if code else 1.0, round(dt * 1e16))
        if key in self.cache:
            return self.cache[key]
        params = self.params
        merged = {self.branch_node(bit) for bit in range(BITS) if (code >> bit) & 1}
        order = [0] + [node for node in range(1, self.size) if node not in merged]
        where = {node: index for index, node in enumerate(order)}
        for node in merged:
            where[node] = 0
        count = len(order)
        capacitance = np.zeros(count)
        conductance = np.zeros((count, count))
        to_input = np.zeros(count)

        def link(a, b, g):
            a, b = where[a], where[b]
            if a == b:
                return
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

        capacitance[0] += params.bank_f
        for bit in range(BITS):
            g = self.unit_siemens(bit)
            if (code >> bit) & 1:
                g *= params.line_scale(bit, sign)
            first = self.first[bit]
            to_input[where[first]] += g
            if SERIES[bit]:
                for step in range(UNITS[bit] - 1):
                    link(first + step, first + step + 1, g)
                    capacitance[where[first + step]] += params.string_node_f
            capacitance[where[self.branch_node(bit)]] += params.branch_f[bit]

        # Eliminate the input node, which has no capacitance of its own
        total = 1.0 / params.source_ohm + to_input.sum()
        conductance += np.diag(to_input) - np.outer(to_input, to_input) / total
        drive = to_input / (params.source_ohm * total)

        # The bank floats between taps; the augmented exponential copes with that
        system = np.zeros((count + 1, count + 1))
        system[:count, :count] = -conductance / capacitance[:, None]
        system[:count, count] = drive / capacitance
        step = linalg.expm(system * dt)
        result = (step[:count, :count], step[:count, count], order)
        self.cache[key] = result
        return result

    def settled(self, level):
        state = np.full(self.size, float(level))
        state[0] = 0.0
        return state

    def advance(self, state, code, sign, dt, level):
        """State after dt with the input at level; state[0] is the bank, branch nodes in their own polarity."""
        if dt <= 0:
            return state
        transition, drive, order = self.propagator(code, sign, dt)
        reduced = state[order].copy()
        reduced[0] = sign * state[0]
        reduced = transition @ reduced + drive * level
        result = state.copy()
        result[order] = reduced
        result[0] = sign * reduced[0]
        for bit in range(BITS):
            if (code >> bit) & 1:
                result[self.branch_node(bit)] = reduced[0]
        return result

    def close(self, state, code, sign):
        """Branch nodes share their charge with the bank as their switches close."""
        params = self.params
        charge = params.bank_f * sign * state[0]
        capacitance = params.bank_f
        for bit in range(BITS):
            if (code >> bit) & 1:
                charge += params.branch_f[bit] * state[self.branch_node(bit)]
                capacitance += params.branch_f[bit]
        result = state.copy()
        result[0] = sign * charge / capacitance
        for bit in range(BITS):
            if (code >> bit) & 1:
                result[self.branch_node(bit)] = charge / capacitance
        return result

    def open(self, state, code):
        """Channel charge follows the bank as the switches open."""
        result = state.copy()
        result[0] = state[0] * (1.0 + self.params.turnoff_gain * code) + self.params.turnoff_offset_v * code
        return result


def simulate(params, levels, tap_rises, resets, samples, network=None):
    """Bank voltage at each sample time.

    levels: (time, input) steps; tap_rises: (time, word) as TAP rises; resets:
    (time, value) as RST falls, value None for the reset residual or the bank
    voltage to force; samples: times. The input holds between steps.
    """
    network = Network(params) if network is None else network
    events = []
    for moment, level in levels:
        events.append((moment, 0, ("level", level)))
    for moment, word in tap_rises:
        code, sign = word & 0xFF, (-1.0 if word & 0x100 else 1.0)
        if code == 0:
            continue
        start = moment + params.window_delay_s
        events.append((start, 1, ("close", code, sign)))
        events.append((start + params.window_s, 2, ("open", code, sign)))
    for moment, value in resets:
        events.append((moment, 3, ("reset", value)))
    for index, moment in enumerate(samples):
        events.append((moment, 4, ("sample", index)))
    events.sort(key=lambda event: (event[0], event[1]))
    level = sorted(levels)[0][1] if levels else 0.0
    state = network.settled(level)
    code, sign, now = 0, 1.0, events[0][0] if events else 0.0
    result = [None] * len(samples)
    for moment, _, event in events:
        state = network.advance(state, code, sign, moment - now, level)
        now = moment
        if event[0] == "level":
            level = event[1]
        elif event[0] == "close":
            if code:
                raise ModelError(f"a tap closes at {moment * 1e9:.3f} ns during another")
            code, sign = event[1], event[2]
            state = network.close(state, code, sign)
        elif event[0] == "open":
            state = network.open(state, code)
            code, sign = 0, 1.0
        elif event[0] == "reset":
            state = state.copy()
            state[0] = params.reset_residual * state[0] if event[1] is None else event[1]
        else:
            result[event[1]] = float(state[0])
    return result


# Parameter benches

# Short kernel plan: each frame with its inverted copy, so offsets and drift cancel
PARAMETER_PLAN_CODES = (("single", 255), ("single", 128), ("single", 15), ("step", 15), ("pair", 255), ("pair", 128),
                        ("pair", 15))
PLAN_SETTLE_S = 2e-9
BANK_LEVEL_V = 0.30
INPUT_HALF_V = 0.05
FREQ_HZ = 1e6
# Two switch drains, through and cross, hang on every branch node, one finger each per switch unit
SWITCH_FINGERS = (1, 2, 4, 8, 16, 32, 64, 128)
FIT_NAMES = ("window_ps", "turnoff_gain_ppm", "switch_finger_ff")


def parameter_plan():
    """Frames as in the kernel bench with a shorter settling time, since the model
    carries every node from one frame to the next."""
    held = ((0.0, kernel.STEP_V),)
    plan = []
    for kind, code in PARAMETER_PLAN_CODES:
        if kind == "single":
            frames_here = kernel.both_polarities(f"single_c{code}", (code,), held)
        elif kind == "step":
            frames_here = kernel.both_polarities(f"step_c{code}", (code,), ((0.0, 0.0), (PLAN_SETTLE_S, kernel.STEP_V)))
        else:
            drop = PLAN_SETTLE_S + kernel.SLOT_S + kernel.READ_AFTER_TAP_S + 0.3e-9
            frames_here = kernel.both_polarities(f"pair_c{code}", (255, code), ((0.0, kernel.STEP_V), (drop, 0.0)))
        plan += [dataclasses.replace(frame, settle_s=PLAN_SETTLE_S) for frame in frames_here]
    plan = [frame for frame in plan if frame.name.endswith("_p")] + [frame for frame in plan if frame.name.endswith("_m")]
    return plan + [line_frame()]


# Line frame: each TH bit alone, then each CR bit, with no input. It runs
# last, after a frame that ends with no input, so it disturbs no other frame.
LINE_WORDS = tuple(1 << bit for bit in range(BITS)) + tuple(kernel.cross(1 << bit) for bit in range(BITS))
LINE_NAMES = tuple(f"gt{bit}" for bit in range(BITS)) + tuple(f"gx{bit}" for bit in range(BITS))
LINE_FRAME = "lines"
PROBE_COLUMNS = 2 * (len(LINE_NAMES) + 1)
LINE_NOISE = 0.01
# Lines within 5% of the median on-time take the common window of the kernel
# fit. Their probed on-times spread by about 12 ps at tt, and a trial that
# carried that spread fitted the short kernel frames worse (0.250 against
# 0.237 LSB RMS), so the probes' few picoseconds are not taken as bank charge.
LINE_TOLERANCE = 0.05


def line_frame():
    return kernel.Frame(LINE_FRAME, LINE_WORDS, ((0.0, 0.0),), PLAN_SETTLE_S)


def probe_vector(name):
    return f"@n.xp{name}.xm.nsg13_lv_nmos[gds]"


def read_probes(folder):
    """Channel conductance of every line's probe and of the probe held on, against time."""
    try:
        data = rundata.load_columns(Path(folder) / "probe_wave.txt", PROBE_COLUMNS, min_rows=10)
    except rundata.RunDataError as error:
        raise ModelError(str(error)) from None
    times = data[:, 0]
    if np.any(np.diff(times) < 0) or not np.all(data[:, 0::2] == times[:, None]):
        raise ModelError("probe_wave.txt: the columns do not share one rising time axis")
    return times, data[:, 1:PROBE_COLUMNS - 2:2].T, data[:, PROBE_COLUMNS - 1]


def integral(times, values, start, end):
    """Trapezoidal integral of a sampled signal from start to end."""
    if start < times[0] or end > times[-1]:
        raise ModelError(f"the run does not cover {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    inside = (times > start) & (times < end)
    grid = np.concatenate(([start], times[inside], [end]))
    return float(np.trapezoid(np.interp(grid, times, values), grid))


def line_ontimes(plan, times, probes, held_on, unit_ohm):
    """On-time of every line in every tap of the line frame, in s.

    Each probe is a unit switch driven by a copy of its line, in series with a
    resistor unit. Its branch conductance, less its level while every line is
    low in the frame's settling time, is integrated over the tap's slot pair
    and divided by the branch conductance of the probe held on.
    """
    index = [frame.name for frame in plan].index(LINE_FRAME)
    starts, _ = kernel.frame_starts(plan)
    start, frame = starts[index], plan[index]
    branch = probes / (1.0 + probes * unit_ohm)
    on = held_on / (1.0 + held_on * unit_ohm)
    on_level = float(np.mean(on))
    if not on_level > 0:
        raise ModelError(f"the probe held on conducts {on_level:g} S")
    quiet_start = start + 0.25 * kernel.SLOT_S
    quiet_end = kernel.reset_time(start, frame) - 0.1 * kernel.SLOT_S
    result = np.zeros((len(frame.words), len(LINE_NAMES)))
    for line, values in enumerate(branch):
        idle = integral(times, values, quiet_start, quiet_end) / (quiet_end - quiet_start)
        for tap, moment in enumerate(kernel.tap_times(start, frame)):
            span = (moment - 0.5 * kernel.SLOT_S, moment + 1.5 * kernel.SLOT_S)
            result[tap, line] = (integral(times, values, *span) - idle * 2 * kernel.SLOT_S) / on_level
    return result


def line_scales(ontimes, bit_ohm):
    """Conductance-time of what each TH and CR bit turns on, over a full line on its own branch, through then cross.

    Each line counts in units of its own largest on-time when that lies within
    LINE_TOLERANCE of the lines' median, and of the median otherwise, so a dead
    or a weak line counts by what it conducts. A bit counts every line it turns
    on, weighted by that line's branch conductance over its own, and a line of
    the other path against it.
    """
    largest = np.max(ontimes, axis=0)
    typical = float(np.median(largest))
    if not typical > 0:
        raise ModelError(f"the lines' median on-time is {typical * 1e12:.1f} ps")
    reference = np.where(np.abs(largest / typical - 1.0) <= LINE_TOLERANCE, largest, typical)
    conductance = 1.0 / np.asarray(bit_ohm, dtype=float)
    scales = np.zeros((2, BITS))
    for tap, word in enumerate(LINE_WORDS):
        path, bit = word >> 8, tap % BITS
        for line in range(len(LINE_NAMES)):
            other = line // BITS != path
            weight = conductance[line % BITS] / conductance[bit]
            scales[path, bit] += (-1.0 if other else 1.0) * ontimes[tap, line] / reference[line] * weight

    # Take a dead bit's few parts per thousand as zero; a bit that mainly
    # turns on the other path has no place in a model with one path per tap
    for path, name in enumerate(("TH", "CR")):
        for bit in range(BITS):
            if scales[path, bit] < -LINE_NOISE:
                raise ModelError(f"{name}{bit} turns on lines of the other path (scale {scales[path, bit]:.3f}); "
                                 "the model carries one path per tap")
    return np.maximum(scales, 0.0)


def header_lines(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'sf_top.spice'}",
            f".include {ROOT / 'benches' / 'include' / 'sampler.spice'}", f".include {STDCELLS}", ""]


def write_blocks_deck(path, header, netlist, vdd):
    """Bit resistances of the DAC, rppd body, bank capacitance and the follower's sampled gain."""
    gates = " ".join(f"g{bit}" for bit in range(7, -1, -1))
    lines = header_lines("* screenfilter model parameters: DAC bits, rppd body, bank, follower", header, netlist)
    lines += [
        "* supplies and bias",
        "Vvdda vdda 0 {vdd}",
        "Ibias vdda ibias 20u",
        "XCM ibias vcm pb vdda 0 sf_cmgen",
        "",
        "* DAC bits one at a time, the bank held at its level",
        f"Vdinp dinp 0 dc {BANK_LEVEL_V + INPUT_HALF_V}",
        f"Vdinn dinn 0 dc {BANK_LEVEL_V - INPUT_HALF_V}",
        f"Vdoutp doutp 0 dc {BANK_LEVEL_V}",
        f"Vdoutn doutn 0 dc {BANK_LEVEL_V}",
    ]
    lines += [f"Vg{bit} g{bit} 0 0" for bit in range(BITS)]
    lines += [
        f"XDAC dinp dinn doutp doutn {gates} {' '.join(['0'] * BITS)} 0 sf_dac",
        "",
        "* one rppd unit of the DAC, both ends driven",
        f"Vbody body 0 dc {BANK_LEVEL_V} ac 1",
        "XBODY body body 0 rppd w=1u l=37.07u b=0",
        "",
        "* bank with every switch open, driven differentially, the follower and next stage on it",
        f"Vbankp bankp 0 dc {BANK_LEVEL_V} ac 0.5",
        f"Vbankn bankn 0 dc {BANK_LEVEL_V} ac -0.5",
        f"Vbinp binp 0 dc {BANK_LEVEL_V}",
        f"Vbinn binn 0 dc {BANK_LEVEL_V}",
        "Rbinp binp bdinp 50",
        "Rbinn binn bdinn 50",
        f"XBDAC bdinp bdinn bankp bankn {' '.join(['0'] * 2 * BITS)} 0 sf_dac",
        "XBANK bankp bankn vcm 0 vdda vdda vdda vdda vdda 0 sf_bank",
        "XFOL bankp bankn fop fon pb vdda 0 sf_follower",
        "Cwirep bankp 0 20f",
        "Cwiren bankn 0 20f",
        "XSMP fop fon sop son 0 vdda 0 sampler",
        "",
        ".control",
        "set num_threads=1",
    ]
    for bit in range(BITS):
        lines += [f"alter vg{bit} dc = {vdd:g}", "op",
                  f"let bit{bit}_ohm = {2 * INPUT_HALF_V}/(i(vdoutp) - i(vdoutn))",
                  f"print bit{bit}_ohm", f"alter vg{bit} dc = 0"]
    lines += [
        f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
        f"let body_f = imag(-i(vbody))/(2*pi*{FREQ_HZ:g})",
        "print body_f",
        f"let bank_f = imag(-i(vbankp))/(2*pi*{FREQ_HZ:g})/0.5",
        "print bank_f",
        "let follower_gain = mag(v(sop) - v(son))",
        "print follower_gain",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def write_kernel_deck(path, header, netlist, sources):
    probes = " ".join(probe_vector(name) for name in LINE_NAMES + ("on",))
    lines = header_lines("* screenfilter model parameters: short slot-kernel frames on transistors", header, netlist)
    lines += [
        f".include {sources}",
        "",
        "* supplies and bias",
        "VDDA vdda 0 {vdd}",
        "VSEL bsel 0 {vdd}",
        "IBIAS vdda ibias 20u",
        "",
        "* input source, 50 Ohm per side",
        "RINP inps inp 50",
        "RINN inns inn 50",
        "",
        "* drivers, DAC, bank and common-mode generator",
        "XDRV tap rst th7 th6 th5 th4 th3 th2 th1 th0 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0",
        "+ gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 gr vdda 0 sf_drivers",
        "XDAC inp inn outp outn gt7 gt6 gt5 gt4 gt3 gt2 gt1 gt0 gx7 gx6 gx5 gx4 gx3 gx2 gx1 gx0 0 sf_dac",
        "XBANK outp outn vcm gr bsel bsel bsel bsel bsel 0 sf_bank",
        "XCMGEN ibias vcm pb vdda 0 sf_cmgen",
        "CWOP outp 0 20f",
        "CWON outn 0 20f",
        "CWCM vcm 0 30f",
        "",
        "* followers and the next stage, tracking so that the sampler's capacitors have a DC path",
        "XFOL outp outn fop fon pb vdda 0 sf_follower",
        "VHOLD hold 0 0",
        "XSMP fop fon sop son hold vdda 0 sampler",
        "",
        "* one resistor unit at 0.1 V and one bank unit charged by 1 uA from 1 ns to 11 ns",
        "VUNIT unit 0 0.1",
        "XRUNIT unit 0 0 rppd w=1u l=37.07u b=0",
        "ICAP 0 cu pwl(0 0 0.99n 0 1.01n 1u 10.99n 1u 11.01n 0)",
        "XCU cu 0 cap_cmim w=12.86u l=12.86u",
        "RCU cu 0 1e12",
        "",
        "* line probes: a copy of each gate line drives a DAC unit switch held at the bank level,",
        "* and one more copy of the supply holds a unit switch on",
        f"VPROBE bank 0 {BANK_LEVEL_V}",
        ".subckt model_probe line bank",
        "ECOPY gate 0 line 0 1",
        "XM bank gate bank 0 sg13_lv_nmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u",
        ".ends model_probe",
    ]
    lines += [f"XP{name.upper()} {name} bank model_probe" for name in LINE_NAMES]
    lines += [
        "XPON vdda bank model_probe",
        "",
        "* The bank floats between reset and taps, so rshunt gives it a DC path for the operating point;",
        "* at 1 TOhm it fell back to a transient one at slow_cold with the followers on the bank",
        ".options method=gear reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 rshunt=1e9",
        ".ic v(cu)=0",
        "",
        ".control",
        "set num_threads=1",
        f"save v(outp) v(outn) i(vunit) v(cu) {probes}",
        "run",
        "let bankdiff = v(outp) - v(outn)",
        "wrdata kernel_wave.txt bankdiff i(vunit) v(cu)",
        f"wrdata probe_wave.txt {probes}",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op", re.I | re.M)


def simulation_problem(returncode, log):
    """Why a run cannot be used, or None."""
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    found = SIMULATOR_ERROR.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())].strip()
        return f"ngspice reported '{line}'"
    return None


def run_ngspice(deck, folder, name):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    problem = simulation_problem(result.returncode, log)
    if problem:
        raise ModelError(f"{name}: {problem}, see {Path(folder) / (name + '.log')}")
    return log


def printed_values(log, names):
    """Values of 'name = number' lines that ngspice printed, each exactly once."""
    values = {}
    for line in log.splitlines():
        key, equals, value = line.partition("=")
        key = key.strip()
        if equals and key in names:
            if key in values:
                raise ModelError(f"{key} printed twice")
            try:
                values[key] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ModelError(f"unreadable value in '{line.strip()}'") from None
            if not math.isfinite(values[key]):
                raise ModelError(f"{key} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return values


def block_values(log):
    names = [f"bit{bit}_ohm" for bit in range(BITS)] + ["body_f", "bank_f", "follower_gain"]
    values = printed_values(log, names)
    for name, value in values.items():
        if not value > 0:
            raise ModelError(f"{name} = {value:g} is not positive")
    return values


def reset_residual(plan, measured):
    """Bank left by the reset over the bank before it, from each inverted pair of frames."""
    halves = {frame.name: (index, frame) for index, frame in enumerate(plan)}
    ratios = []
    for name, (index, frame) in halves.items():
        if not name.endswith("_p") or index == 0:
            continue
        twin_index = halves[name[:-2] + "_m"][0]
        if twin_index == 0 or plan[index - 1].name[:-2] != plan[twin_index - 1].name[:-2]:
            continue
        before = measured[index - 1][1][-1] - measured[twin_index - 1][1][-1]
        after = measured[index][0] - measured[twin_index][0]
        ratios.append(after / before)
    if not ratios:
        raise ModelError("no pair of frames shows the reset residual")
    return float(np.median(ratios))


def parameter_events(plan, measured):
    """Input levels, tap rises, resets to the measured bank and sample times of a kernel plan for simulate()."""
    starts, _ = kernel.frame_starts(plan)
    levels = kernel.input_steps(plan)
    rises, resets, moments = [], [], []
    for start, frame, (reset, _) in zip(starts, plan, measured):
        resets.append((kernel.reset_time(start, frame) + kernel.RESET_HIGH_S, reset))
        for word, tap in zip(frame.words, kernel.tap_times(start, frame)):
            rises.append((tap, word))
            moments.append(tap + kernel.READ_AFTER_TAP_S)
    return levels, rises, resets, moments


def params_for(values, blocks, caps, residual, offset_v, scales=np.ones((2, BITS))):
    """Model parameters from the block values, the lines' scales and the fitted terms."""
    window_ps, turnoff_ppm, finger_ff = values
    end_f = 0.5 * blocks["body_f"]
    branch = tuple(caps[bit] + end_f * (UNITS[bit] if not SERIES[bit] else 1) + finger_ff * 1e-15 * SWITCH_FINGERS[bit]
                   for bit in range(BITS))
    window = window_ps * 1e-12
    return Parameters(window_s=window, window_delay_s=WINDOW_DELAY_S, source_ohm=SOURCE_OHM,
                      bank_f=blocks["bank_f"], string_node_f=blocks["body_f"], turnoff_gain=turnoff_ppm * 1e-6,
                      turnoff_offset_v=offset_v, reset_residual=residual, follower_gain=blocks["follower_gain"],
                      bit_ohm=tuple(blocks[f"bit{bit}_ohm"] for bit in range(BITS)), branch_f=branch,
                      window_through=tuple(window * scale for scale in scales[0]),
                      window_cross=tuple(window * scale for scale in scales[1]))


def model_errors_lsb(plan, measured, params):
    """Model minus transistors after every tap, halved differences of inverted pairs, in LSB of code 255."""
    levels, rises, resets, moments = parameter_events(plan, measured)
    predicted = simulate(params, levels, rises, resets, moments)
    values, index = [], 0
    for frame in plan:
        values.append(predicted[index:index + len(frame.words)])
        index += len(frame.words)
    model = kernel.differences(plan, values)
    transistors = kernel.differences(plan, [after for _, after in measured])
    lsb = transistors["single_c255"][0] / taps.CODE_MAX
    errors = []
    for stem, after in transistors.items():
        errors += [(m - a) / lsb for m, a in zip(model[stem], after)]
    return np.array(errors)


def turnoff_offset(plan, measured):
    """Offset per code unit that does not follow the input, from the single-tap frames."""
    named = {frame.name: value for frame, value in zip(plan, measured)}
    offsets = []
    for frame in plan:
        if frame.name.startswith("single") and frame.name.endswith("_p"):
            stem = frame.name[:-2]
            (reset_p, after_p), (reset_m, after_m) = named[stem + "_p"], named[stem + "_m"]
            code = frame.words[0] & 0xFF
            offsets.append((0.5 * (after_p[0] + after_m[0]) - 0.5 * (reset_p + reset_m)) / code)
    return float(np.median(offsets))


def fit_parameters(plan, measured, blocks, caps, scales=np.ones((2, BITS))):
    residual = reset_residual(plan, measured)
    offset_v = turnoff_offset(plan, measured)

    def errors(values):
        return model_errors_lsb(plan, measured, params_for(values, blocks, caps, residual, offset_v, scales))

    start = np.array([1800.0, 80.0, 1.0])
    result = optimize.least_squares(errors, start, x_scale=[50.0, 50.0, 0.5],
                                    bounds=([1000.0, -2000.0, 0.0], [3000.0, 2000.0, 20.0]))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"parameter fit failed: {result.message}")
    params = params_for(result.x, blocks, caps, residual, offset_v, scales)
    fit_errors = errors(result.x)
    return params, dict(zip(FIT_NAMES, result.x)), fit_errors


def measure_parameters(folder, header, netlist, caps_path=DAC_CAPS):
    """Run the parameter benches in folder and return the model parameters with their figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    caps = taps.read_branch_caps(caps_path)

    # Measure the blocks
    blocks_deck = folder / "model_blocks.sp"
    write_blocks_deck(blocks_deck, header, netlist, rundata.corner_value("SIGNOFF_VDD"))
    print("model: block values (DAC bits, rppd body, bank, follower)")
    blocks_log = run_ngspice(blocks_deck, folder, "model_blocks")
    blocks = block_values(blocks_log)
    for name, value in blocks.items():
        print(f"model:   {name} {value:.6g}")

    # Run the short kernel frames
    plan = parameter_plan()
    sources = folder / "model_kernel_sources.spice"
    kernel.write_sources(plan, sources)
    kernel_deck = folder / "model_kernel.sp"
    write_kernel_deck(kernel_deck, header, netlist, sources)
    print(f"model: {len(plan)} short kernel frames on transistors")
    log = run_ngspice(kernel_deck, folder, "model_kernel")
    times, bank, unit_current, cap_volts = kernel.read_wave(folder)
    measured = kernel.samples(plan, times, bank)
    for frame, (reset, after) in zip(plan, measured):
        if frame.name != LINE_FRAME:
            print(f"model:   {frame.name:14s} reset {reset * 1e3:8.4f} mV, after taps "
                  + " ".join(f"{value * 1e3:9.4f}" for value in after) + " mV")

    # Find what each TH and CR bit turns on
    unit_ohm, _ = kernel.unit_values(times, unit_current, cap_volts)
    probe_times, probes, held_on = read_probes(folder)
    ontimes = line_ontimes(plan, probe_times, probes, held_on, unit_ohm)
    scales = line_scales(ontimes, [blocks[f"bit{bit}_ohm"] for bit in range(BITS)])
    for tap, word in enumerate(LINE_WORDS):
        lit = [f"{LINE_NAMES[line]} {ontimes[tap, line] * 1e12:.0f} ps" for line in range(len(LINE_NAMES))
               if abs(ontimes[tap, line]) > 10e-12]
        print(f"model:   {'TH' if word < 0x100 else 'CR'}{tap % BITS} turns on {', '.join(lit) or 'no line'}; "
              f"scale {scales[word >> 8, tap % BITS]:.4f}")

    # Fit the switch terms
    params, fitted, errors = fit_parameters(plan, measured, blocks, caps, scales)
    for name, value in fitted.items():
        print(f"model:   fitted {name} {value:.5g}")
    seconds = rundata.seconds_in(log, "model_kernel") + rundata.seconds_in(blocks_log, "model_blocks")
    largest = np.max(ontimes, axis=0)
    figures = {"param_fit_error_lsb": float(np.max(np.abs(errors))),
               "param_fit_rms_lsb": float(np.sqrt(np.mean(errors ** 2))),
               "line_ontime_spread_ps": 1e12 * float(np.max(largest) - np.min(largest)),
               "line_scale_spread": float(np.max(scales) - np.min(scales)),
               "reset_residual_pct": 100 * params.reset_residual, "follower_gain": params.follower_gain,
               "param_cpu_s": seconds}
    return params, figures, plan, measured


# Model runs in Icarus

def compile_model(folder):
    """Build the frame bench with the sequencer RTL and the model."""
    out = Path(folder) / "sf_model_tb.vvp"
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise ModelError(f"{source} is missing")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(source) for source in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
    return out


def write_plan(path, plan):
    lines = [f"{frame.freq_hz:.9g} {frame.phase_deg:.9g}" for frame in plan]
    Path(path).write_text("\n".join(lines) + "\n")


def read_samples(path, count):
    """Held sample of every frame in order, each with VALID high."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing, the model run did not finish")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            index, value, valid = int(fields[0]), float(fields[1]), int(fields[2])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: unreadable sample line '{line}'") from None
        if len(fields) != 3 or not math.isfinite(value):
            raise ModelError(f"{path}:{number}: unreadable sample line '{line}'")
        if valid != 1:
            raise ModelError(f"{path}:{number}: VALID is low for frame {index}")
        if index in values:
            raise ModelError(f"{path}:{number}: frame {index} sampled twice")
        values[index] = value
    if sorted(values) != list(range(count)):
        raise ModelError(f"{path}: {len(values)} frames sampled, the plan has {count}")
    return [values[index] for index in range(count)]


def run_model(folder, params_path, plan, table=LOWPASS_TABLE, name="frames"):
    """Held samples of the model driven by the sequencer over a frame plan, and the CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)
    plan_path = folder / f"{name}_plan.txt"
    samples_path = folder / f"{name}_samples.txt"
    write_plan(plan_path, plan)
    samples_path.unlink(missing_ok=True)
    before = os.times()
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+table={table}",
                             f"+plan={plan_path}", f"+samples={samples_path}"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run failed, see {folder / (name + '_model.log')}:\n{(result.stdout + result.stderr)[-2000:]}")
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return read_samples(samples_path, len(plan)), seconds


# Figures

def stopband_figures(plan, samples):
    """Worst stop-band of 25, 60 and 110 MHz over 1.5 MHz, with each tone's level."""
    levels = frames.tone_levels(plan, samples)
    reference = levels.get((REF_FREQ_HZ, 0.0))
    if reference is None:
        raise ModelError("the plan has no 1.5 MHz reference")
    stops = {}
    for freq in STOP_FREQS_HZ:
        if (freq, 0.0) not in levels:
            raise ModelError(f"the plan has no {freq / 1e6:g} MHz tone")
        stops[freq] = frames.db(reference / levels[(freq, 0.0)])
    figures = {"atten_db": frames.worst(stops)[1], "gain_db": frames.db(reference)}
    for freq, value in stops.items():
        figures[f"atten_{freq / 1e6:.0f}mhz_db"] = value
    for freq in (5e6, 7e6):
        if (freq, 0.0) in levels:
            figures[f"gain_{freq / 1e6:.0f}mhz_db"] = frames.db(levels[(freq, 0.0)] / reference)
    return figures


def gap(model_db, transistor_db):
    """Agreement of two stop-band figures, as a magnitude."""
    for value in (model_db, transistor_db):
        if not math.isfinite(value):
            raise ModelError(f"stop-band {value} is not finite")
    return abs(model_db - transistor_db)


def tone_plan(freqs_hz):
    """Two frames without a tone for the offset and floor, then each tone at 0 and 90 degrees."""
    return [frames.Frame(), frames.Frame()] + sum((frames.tone_pair(freq) for freq in freqs_hz), [])


# One untoned frame gives the offset; the agreement has no floor row of its own
AGREEMENT_PLAN = tone_plan((REF_FREQ_HZ,) + STOP_FREQS_HZ)[1:]
MODEL_PLAN = frames.PLANS["stopband"]


# DC tap weights against the transistors' record

def tap_weights(params, words, taps_measured=None):
    """Frame weight of each tap at DC: the input on for one tap at a time, bank reset to zero.

    The frame without input is taken off every other, as on transistors, since
    offsets do not follow the input.
    """
    plan = kernel.weights_plan(words, taps_measured)
    measured = [(0.0, [])] * len(plan)
    levels, rises, resets, moments = parameter_events(plan, measured)
    predicted = simulate(params, levels, rises, resets, moments)
    finals, index = [], 0
    for frame in plan:
        index += len(frame.words)
        finals.append(predicted[index - 1])
    return (np.array(finals[1:]) - finals[0]) / kernel.STEP_V


def read_weights(path):
    rows = [line.split(",") for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0][:3] != ["tap", "word", "transistors"]:
        raise ModelError(f"{path}: unexpected header")
    return [int(row[1], 16) for row in rows[1:]], np.array([float(row[2]) for row in rows[1:]])


# Transistor stop-band of the agreement bench

def write_stopband_deck(path, header, netlist, stimulus_path, plan, table=LOWPASS_TABLE):
    end = frames.sample_time(len(plan) - 1) + 5e-9
    cosim = ROOT / "build" / "cosim" / "sequencer.vvp"
    lines = header_lines("* screenfilter stop-band on transistors for the model agreement", header, netlist)
    lines += [
        f".include {ROOT / 'benches' / 'include' / 'harness.spice'}",
        "",
        f'.model sequencer_model d_cosim(simulation="ivlng" delay=10p',
        f'+ sim_args=["{cosim}" "+table{table}"])',
        f'.model stimulus_model filesource(file="{stimulus_path}" amploffset=[0 0] amplscale=[1 1]',
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "",
        "* Tolerances as in the stop-band bench. rshunt gives the floating bank a DC path; at",
        "* 1 TOhm the operating point failed at slow_cold.",
        ".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e9",
        ".save v(sop) v(son) v(valid_a) v(error_a)",
        "",
        ".control",
        "set num_threads=1",
        "* Cap the step at 50 ps. Without the cap the stop-band bench at tt read the 110 MHz tone",
        "* 1.6 dB low at reltol 1e-3, and with it within 0.1 dB of reltol 1e-4.",
        f"tran 500p {end * 1e9:.0f}n 0 50p",
        "let held = v(sop) - v(son)",
        "wrdata held.txt held v(valid_a) v(error_a)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def transistor_samples(folder, plan):
    times, values, valid = frames.read_waveform(Path(folder) / "held.txt")
    samples = []
    for index in range(len(plan)):
        moment = frames.sample_time(index)
        if moment > times[-1]:
            raise ModelError(f"frame {index}: the run ends at {times[-1] * 1e9:.1f} ns, before its sample")
        if float(np.interp(moment, times, valid)) < 0.5:
            raise ModelError(f"frame {index}: VALID is low at its sample ({moment * 1e9:.1f} ns)")
        samples.append(float(np.interp(moment, times, values)))
    return samples


def run_transistors(folder, header, netlist, plan):
    folder = Path(folder)
    stimulus_path = folder / "agreement_stimulus.txt"
    np.savetxt(stimulus_path, frames.stimulus(plan), fmt="%.6e")
    deck = folder / "agreement_stopband.sp"
    write_stopband_deck(deck, header, netlist, stimulus_path, plan)
    print(f"model: transistor stop-band, {len(plan)} frames")
    log = run_ngspice(deck, folder, "agreement_stopband")
    return transistor_samples(folder, plan), rundata.seconds_in(log, "agreement_stopband")


# Commands

def print_samples(what, plan, samples):
    for index, (frame, value) in enumerate(zip(plan, samples)):
        tone = f"{frame.freq_hz / 1e6:g} MHz at {frame.phase_deg:g} deg" if frame.toned else "no tone"
        print(f"model: {what} frame {index:2d}, {tone}: held {value * 1e3:9.4f} mV")


def signoff_inputs():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return Path(folder), header, netlist


def parameters_here(folder, header, netlist):
    params, figures, _, _ = measure_parameters(folder, header, netlist)
    path = Path(folder) / "model_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    write_params(path, params, [f"written by tools/model.py from the block benches at {corner}; do not edit"])
    print(f"model: parameters written to {path}")
    return path, figures


def bench_model():
    folder, header, netlist = signoff_inputs()
    params_path, figures = parameters_here(folder, header, netlist)
    samples, model_seconds = run_model(folder, params_path, MODEL_PLAN)
    print_samples("model", MODEL_PLAN, samples)
    figures.update(stopband_figures(MODEL_PLAN, samples))
    figures["model_cpu_s"] = model_seconds
    figures["cpu_s"] = figures["param_cpu_s"] + model_seconds
    return figures


def bench_agreement():
    folder, header, netlist = signoff_inputs()
    params_path, figures = parameters_here(folder, header, netlist)
    samples, model_seconds = run_model(folder, params_path, AGREEMENT_PLAN)
    print_samples("model", AGREEMENT_PLAN, samples)
    model_figures = stopband_figures(AGREEMENT_PLAN, samples)
    measured, transistor_seconds = run_transistors(folder, header, netlist, AGREEMENT_PLAN)
    print_samples("transistor", AGREEMENT_PLAN, measured)
    transistor_figures = stopband_figures(AGREEMENT_PLAN, measured)
    for name in model_figures:
        print(f"model: {name}: model {model_figures[name]:.2f}, transistors {transistor_figures[name]:.2f}")
    figures.update({
        "gap_db": gap(model_figures["atten_db"], transistor_figures["atten_db"]),
        "model_atten_db": model_figures["atten_db"],
        "transistor_atten_db": transistor_figures["atten_db"],
        "model_cpu_s": model_seconds,
        "transistor_cpu_s": transistor_seconds,
        "cpu_s": figures["param_cpu_s"] + model_seconds + transistor_seconds,
    })
    return figures


def bin_plan(center_hz):
    """One frame for the offset, then a bin's centre and each of its harmonic images."""
    tones = [center_hz] + taps.harmonic_images(center_hz)
    return [frames.Frame()] + sum((frames.tone_pair(freq) for freq in tones), [])


def bin_rejections(plan, samples, center_hz, images):
    """Rejection of each harmonic image of a bin, from the model's held samples."""
    levels = frames.tone_levels(plan, samples)
    for freq in [center_hz] + list(images):
        if (freq, 0.0) not in levels:
            raise ModelError(f"the plan has no {freq / 1e6:g} MHz tone")
    return {image: frames.db(levels[(center_hz, 0.0)] / levels[(image, 0.0)]) for image in images}


def bench_image_model():
    folder, header, netlist = signoff_inputs()
    params_path, figures = parameters_here(folder, header, netlist)
    rejections = {}
    model_seconds = 0.0
    for number in taps.BINS:
        center = number * taps.BIN_SPACING_HZ
        images = taps.harmonic_images(center)
        if not images:
            print(f"model: bin k = {number:2d} at {center / 1e6:.4f} MHz: every harmonic folds onto the bin")
            continue

        # Run the bin's own table with its centre and each image
        plan = bin_plan(center)
        table = BIN_TABLES / f"bin_k{number:02d}.hex"
        samples, seconds = run_model(folder / f"bin_k{number:02d}", params_path, plan, table, f"bin_k{number:02d}")
        model_seconds += seconds
        each = bin_rejections(plan, samples, center, images)
        image, rejection = frames.worst(each)
        rejections[number] = rejection
        figures[f"bin_k{number:02d}_db"] = rejection
        print(f"model: bin k = {number:2d} at {center / 1e6:.4f} MHz: " +
              ", ".join(f"{freq / 1e6:.3f} MHz {value:.1f} dB" for freq, value in each.items()) +
              f"; worst {rejection:.1f} dB at {image / 1e6:.3f} MHz")

    # Name the worst bin
    number, worst = frames.worst(rejections)
    print(f"model: worst bin k = {number} at {number * taps.BIN_SPACING_HZ / 1e6:.4f} MHz, {worst:.1f} dB")
    figures.update(worst_db=worst, worst_bin=number, worst_bin_mhz=number * taps.BIN_SPACING_HZ / 1e6,
                   model_cpu_s=model_seconds, cpu_s=figures["param_cpu_s"] + model_seconds)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model parameters, runs and figures.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="command bench: parameters, then the model's stop-band")
    commands.add_parser("agreement", help="command bench: parameters, the model and transistors on the stop-band")
    commands.add_parser("image_model", help="command bench: parameters, then the image rejection of every bin")
    params = commands.add_parser("params", help="run the parameter benches under signoff and keep the file")
    params.add_argument("--out", required=True)
    scan = commands.add_parser("scan", help="run the model over a table and a tone plan")
    scan.add_argument("--params", required=True)
    scan.add_argument("--table", default=str(LOWPASS_TABLE))
    scan.add_argument("--plan", choices=("stopband", "agreement"), default="stopband")
    scan.add_argument("--tones", help="comma-separated tone frequencies in Hz, in place of --plan")
    scan.add_argument("--out", default=str(ROOT / "build" / "model" / "scan"))
    keep = commands.add_parser("keep", help="copy the parameters of a model run, checked, with a header")
    keep.add_argument("--run", required=True, help="run folder of the model bench")
    keep.add_argument("--out", required=True)
    keep.add_argument("--made-by", required=True, help="the command that made the run")
    weights = commands.add_parser("weights", help="DC tap weights of the model against a recorded weight file")
    weights.add_argument("--params", required=True)
    weights.add_argument("--record", default=str(ROOT / "doc" / "kernel_weights_tt.csv"))
    args = parser.parse_args(argv)

    try:
        if args.command == "model":
            figures = bench_model()
        elif args.command == "agreement":
            figures = bench_agreement()
        elif args.command == "image_model":
            figures = bench_image_model()
        elif args.command == "keep":
            params = read_params(Path(args.run) / "model_params.txt")
            corner = Path(args.run).name
            write_params(args.out, params, [f"generated by `{args.made_by}` (tools/model.py) from the block benches "
                                            f"at {corner}; do not edit"])
            print(f"model: parameters of {args.run} written to {args.out}")
            figures = {}
        elif args.command == "params":
            folder, header, netlist = signoff_inputs()
            path, figures = parameters_here(folder, header, netlist)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(path.read_text())
        elif args.command == "scan":
            if args.tones:
                plan = tone_plan(parse_tones(args.tones))
            else:
                plan = MODEL_PLAN if args.plan == "stopband" else AGREEMENT_PLAN
            read_params(args.params)
            samples, seconds = run_model(args.out, Path(args.params).resolve(), plan, Path(args.table).resolve())
            print_samples("model", plan, samples)
            figures = {f"level_{freq / 1e6:g}mhz_db": frames.db(level)
                       for (freq, _), level in frames.tone_levels(plan, samples).items()}
            if not args.tones:
                figures.update(stopband_figures(plan, samples))
            figures["cpu_s"] = seconds
        else:
            params = read_params(args.params)
            words, transistors = read_weights(args.record)
            weights = tap_weights(params, words)
            lsb = weights_lsb(params)
            errors = (weights - transistors) / lsb
            for index, (word, value, error) in enumerate(zip(words, weights, errors)):
                print(f"model: tap {index:2d} word {word:03x}: model {value:.6f}, transistors {transistors[index]:.6f}, "
                      f"{error:+.2f} LSB")
            figures = {"weight_rms_lsb": float(np.sqrt(np.mean(errors ** 2))), "weight_worst_lsb": float(np.max(np.abs(errors)))}
    except (ModelError, frames.MeasureError, kernel.KernelError, taps.TableError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def parse_tones(text):
    try:
        freqs = [float(field) for field in text.split(",")]
    except ValueError:
        raise ModelError(f"tones '{text}' are not numbers") from None
    if not freqs or not all(math.isfinite(freq) and freq > 0 for freq in freqs):
        raise ModelError(f"tones '{text}' must be positive frequencies")
    return freqs


def weights_lsb(params):
    """Weight of one LSB of code 255 for the model: its single-tap DC gain over 255."""
    network = Network(params)
    value = simulate(params, [(0.0, 1.0)], [(1e-9, 255)], [], [1e-9 + params.window_delay_s + params.window_s + 1e-12],
                     network)[0]
    return value / taps.CODE_MAX


if __name__ == "__main__":
    sys.exit(main())
