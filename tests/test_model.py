"""Real-number model, its parameters and figures"""

import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from planted import patched_copy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import frames  # noqa: E402
import kernel  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TAPS_BENCH = CASES / "model_taps_tb.sv"
SETTLE_S = 120e-9
TAP_PERIOD_S = 5e-9
LEVEL_V = 0.1

# Circuit values near the scanner's at tt; the tests need no corner
KNOWN = model.Parameters(
    window_s=1.9e-9, window_delay_s=0.1e-9, source_ohm=50.0, bank_f=9.0e-12, string_node_f=5.4e-15,
    turnoff_gain=90e-6, turnoff_offset_v=-2e-6, reset_residual=0.02, follower_gain=0.97,
    bit_ohm=(154e3, 77e3, 38.5e3, 19.25e3, 9.625e3, 4.8125e3, 2.40625e3, 1.203125e3),
    branch_f=(17e-15, 20e-15, 28e-15, 43e-15, 70e-15, 150e-15, 300e-15, 590e-15),
    window_through=(1.9e-9,) * 8, window_cross=(1.9e-9,) * 8)


def lsb_v(params=KNOWN):
    return LEVEL_V * model.weights_lsb(params)


@pytest.fixture(scope="module")
def taps_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("taps_bench")
    binary = folder / "model_taps.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TAPS_BENCH), str(ROOT / "model" / "sf_model.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run_taps(binary, folder, lines, params=KNOWN, params_text=None):
    """Run the SystemVerilog model over 'word level' lines; returns the bank after each tap, after the reset, and held."""
    params_path = folder / "params.txt"
    if params_text is None:
        model.write_params(params_path, params, ["test parameters"])
    else:
        params_path.write_text(params_text)
    taps_path = folder / "taps.txt"
    taps_path.write_text("".join(f"{word:03x} {level}\n" for word, level in lines))
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+taps={taps_path}"],
                            cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        raise model.ModelError(output)
    banks = [float(line.split()[1]) for line in output.splitlines() if line.startswith("bank ")]
    reset = [float(line.split()[1]) for line in output.splitlines() if line.startswith("reset ")]
    held = [float(line.split()[1]) for line in output.splitlines() if line.startswith("held ")]
    return banks, reset[0], held[0]


def twin_taps(lines, params=KNOWN):
    """The same taps through the exact solution of the network."""
    levels = [(0.0, lines[0][1])]
    rises, samples = [], []
    for index, (word, level) in enumerate(lines):
        start = SETTLE_S + index * TAP_PERIOD_S
        levels.append((start, level))
        rises.append((start + 2e-9, word))
        samples.append(start + TAP_PERIOD_S)
    return model.simulate(params, levels, rises, [], samples)


def exact_single_tap(params, word, level):
    """A parallel-bit tap from an empty bank with every node settled to the input: the charge
    share, then the exact RC exponential through the branch and the source, then turn-off.
    Each line conducts over the common window at its bit's conductance times its window
    over the common one; a cross tap inverts the result."""
    code = word & 0xFF
    sign = -1.0 if word & 0x100 else 1.0
    windows = params.window_cross if word & 0x100 else params.window_through
    branch = sum(params.branch_f[bit] for bit in range(4, 8) if (code >> bit) & 1)
    conductance = sum(windows[bit] / params.window_s / params.bit_ohm[bit] for bit in range(4, 8) if (code >> bit) & 1)
    shared = branch * level / (params.bank_f + branch)
    others = 1.0 / params.source_ohm + sum(
        (model.UNITS[bit] / params.bit_ohm[bit] if model.SERIES[bit] else 1.0 / params.bit_ohm[bit])
        for bit in range(8) if not (model.SERIES[bit] is False and (code >> bit) & 1))
    through = 1.0 / (1.0 / conductance + 1.0 / others)
    tau = (params.bank_f + branch) / through
    charged = level + (shared - level) * math.exp(-params.window_s / tau)
    return sign * (charged * (1.0 + params.turnoff_gain * code)) + params.turnoff_offset_v * code


# The model against known answers

def test_single_parallel_tap_is_the_exact_exponential(taps_binary, tmp_path):
    # Open every other branch, so that no node but the bank moves during the tap
    for code in (0x80, 0xf0):
        alone = dataclasses.replace(KNOWN, bit_ohm=tuple(value if (code >> bit) & 1 else 1e15
                                                           for bit, value in enumerate(KNOWN.bit_ohm)))
        banks, _, _ = run_taps(taps_binary, tmp_path, [(code, LEVEL_V)], alone)
        expected = exact_single_tap(alone, code, LEVEL_V)
        print(f"code {code:#x}: model {banks[0]:.9f} V, exact {expected:.9f} V")
        assert banks[0] == pytest.approx(expected, abs=0.01 * lsb_v())


def test_exact_tap_differs_from_a_doubled_window():
    doubled = dataclasses.replace(KNOWN, window_s=2 * KNOWN.window_s,
                                  window_through=tuple(2 * value for value in KNOWN.window_through))
    assert abs(exact_single_tap(doubled, 0x80, LEVEL_V) - exact_single_tap(KNOWN, 0x80, LEVEL_V)) > 20 * lsb_v()


def with_line(params, path, bit, window):
    """Parameters with one line's window changed."""
    name = "window_through" if path == "t" else "window_cross"
    windows = list(getattr(params, name))
    windows[bit] = window
    return dataclasses.replace(params, **{name: tuple(windows)})


def test_line_window_moves_its_tap_by_the_exact_exponential(taps_binary, tmp_path):
    """A longer GT7 window moves the through tap of bit 7 by the exact RC amount and leaves its cross tap."""
    alone = dataclasses.replace(KNOWN, bit_ohm=tuple(value if bit == 7 else 1e15 for bit, value in enumerate(KNOWN.bit_ohm)))
    longer = with_line(alone, "t", 7, 1.5 * KNOWN.window_s)
    banks, _, _ = run_taps(taps_binary, tmp_path, [(0x080, LEVEL_V)], longer)
    expected = exact_single_tap(longer, 0x080, LEVEL_V)
    common = exact_single_tap(alone, 0x080, LEVEL_V)
    print(f"through bit 7, window x1.5: model {banks[0]:.9f} V, exact {expected:.9f} V, common window {common:.9f} V")
    assert banks[0] == pytest.approx(expected, abs=0.01 * lsb_v())
    assert expected - common > 10 * lsb_v()

    crossed, _, _ = run_taps(taps_binary, tmp_path, [(0x180, LEVEL_V)], longer)
    print(f"cross bit 7: model {crossed[0]:.9f} V, exact {exact_single_tap(alone, 0x180, LEVEL_V):.9f} V")
    assert crossed[0] == pytest.approx(exact_single_tap(alone, 0x180, LEVEL_V), abs=0.01 * lsb_v())

    # Check the exact network in both paths
    assert twin_taps([(0x080, LEVEL_V)], longer)[0] == pytest.approx(expected, abs=0.01 * lsb_v())
    assert twin_taps([(0x180, LEVEL_V)], longer)[0] == pytest.approx(exact_single_tap(alone, 0x180, LEVEL_V),
                                                                      abs=0.01 * lsb_v())


# GT7 and GT6 driven from each other's TH bit, as the line probes see it
SWAPPED_67 = with_line(with_line(KNOWN, "t", 6, 2 * KNOWN.window_s), "t", 7, 0.5 * KNOWN.window_s)


@pytest.mark.parametrize("word, moves", [
    (0x040, True), (0x080, True), (0x0A5, True), (0x04F, True),
    (0x0C0, False), (0x03F, False), (0x140, False), (0x180, False),
])
def test_swapped_lines_move_the_taps_that_use_them(taps_binary, tmp_path, word, moves):
    base, _, _ = run_taps(taps_binary, tmp_path, [(word, LEVEL_V)])
    swapped, _, _ = run_taps(taps_binary, tmp_path, [(word, LEVEL_V)], SWAPPED_67)
    shift = (swapped[0] - base[0]) / lsb_v()
    print(f"word {word:03x}: {base[0]:.6f} V, with GT6 and GT7 swapped {swapped[0]:.6f} V, {shift:+.2f} LSB")
    if moves:
        assert abs(shift) > 10
    else:
        assert abs(shift) < 0.05


def test_swapped_lines_exchange_the_bits_conductance(taps_binary, tmp_path):
    """TH7 on the bit 6 branch charges like TH6 alone, to within the two branches' charge share."""
    swapped, _, _ = run_taps(taps_binary, tmp_path, [(0x080, LEVEL_V)], SWAPPED_67)
    base, _, _ = run_taps(taps_binary, tmp_path, [(0x040, LEVEL_V)])
    share = (KNOWN.branch_f[7] - KNOWN.branch_f[6]) / KNOWN.bank_f * LEVEL_V
    print(f"TH7 swapped {swapped[0]:.6f} V, TH6 {base[0]:.6f} V, charge share step {share:.6f} V")
    assert abs(swapped[0] - base[0]) < 2 * share


def test_series_taps_follow_the_exact_network(taps_binary, tmp_path):
    lines = [(0x0FF, LEVEL_V), (0x001, LEVEL_V), (0x10F, LEVEL_V), (0x010, 0.0), (0x00F, 0.0), (0x003, 0.0), (0x0F0, 0.0)]
    banks, _, _ = run_taps(taps_binary, tmp_path, lines)
    exact = twin_taps(lines)
    errors = [(value - reference) / lsb_v() for value, reference in zip(banks, exact)]
    print("model minus exact network, LSB: " + " ".join(f"{error:+.3f}" for error in errors))
    assert max(abs(error) for error in errors) < 0.1


def test_series_memory_shows(taps_binary, tmp_path):
    """Code 15 after the input returns to zero keeps more than it would from settled strings."""
    banks, _, _ = run_taps(taps_binary, tmp_path, [(0x0FF, LEVEL_V), (0x00F, 0.0)])
    settled = twin_taps([(0x0FF, LEVEL_V), (0x00F, 0.0)], dataclasses.replace(KNOWN, string_node_f=1e-21))
    print(f"code 15 after 255: model {banks[1]:.6f} V, without string charge {settled[1]:.6f} V")
    assert banks[1] - settled[1] > 0.2 * lsb_v()


def test_cross_tap_swaps_the_sign(taps_binary, tmp_path):
    through, _, _ = run_taps(taps_binary, tmp_path, [(0x0A5, LEVEL_V)])
    crossed, _, _ = run_taps(taps_binary, tmp_path, [(0x1A5, LEVEL_V)])
    offset = 2 * KNOWN.turnoff_offset_v * 0xA5
    print(f"through {through[0]:.6f} V, cross {crossed[0]:.6f} V")
    assert through[0] > 10 * lsb_v()
    assert crossed[0] == pytest.approx(-through[0] + offset, abs=0.01 * lsb_v())


def test_reset_leaves_the_residual(taps_binary, tmp_path):
    banks, reset, held = run_taps(taps_binary, tmp_path, [(0x0FF, LEVEL_V)])
    print(f"bank {banks[0]:.6f} V, after reset {reset:.6f} V, held {held:.6f} V")
    assert reset == pytest.approx(KNOWN.reset_residual * banks[0], rel=1e-9)
    assert held == pytest.approx(KNOWN.follower_gain * reset, rel=1e-9)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, KNOWN, ["test"])
    assert model.read_params(path) == KNOWN


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("bank_f = ", "bank_capacitance = "), "unknown key"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("window_s")), "missing"),
    (lambda text: text.replace("window_s = 1.9e-09", "window_s = 1.9 ns"), "key = number"),
    (lambda text: text.replace("window_s = 1.9e-09", "window_s = fast"), "not a number"),
    (lambda text: text + "window_s = 2e-9\n", "twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("window_t3")), "missing window_t3"),
    (lambda text: text.replace("window_x5 = 1.9e-09", "window_x5 = slow"), "not a number"),
    (lambda text: text.replace("window_x5 = 1.9e-09", "window_x5 = -1.9e-09"), "from zero"),
    (lambda text: text.replace("window_t0 = 1.9e-09", "window_t0 = 1.9e-09 1.8e-09"), "key = number"),
])
def test_bad_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "params.txt"
    model.write_params(path, KNOWN, ["test"])
    path.write_text(change(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_params(tmp_path / "nothing.txt")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("bank_f = ", "bank_capacitance = "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("window_s")),
    lambda text: text.replace("window_s = 1.9e-09", "window_s = 1.9e-09 ns"),
    lambda text: text + "window_s = 2e-9\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("window_t3")),
    lambda text: text.replace("window_x5 = 1.9e-09", "window_x5 = slow"),
    lambda text: text.replace("window_x5 = 1.9e-09", "window_x5 = -1.9e-09"),
])
def test_model_stops_on_a_bad_parameter_file(taps_binary, tmp_path, change):
    path = tmp_path / "good.txt"
    model.write_params(path, KNOWN, ["test"])
    with pytest.raises(model.ModelError, match="FATAL"):
        run_taps(taps_binary, tmp_path, [(0x0FF, LEVEL_V)], params_text=change(path.read_text()))


def test_model_stops_without_a_parameter_file(taps_binary, tmp_path):
    result = subprocess.run(["vvp", "-n", str(taps_binary), f"+model_params={tmp_path / 'nothing.txt'}",
                             f"+taps={tmp_path / 'nothing.txt'}"], capture_output=True, text=True)
    assert "FATAL" in result.stdout + result.stderr


# Parameter benches

def measured_frames(params, plan):
    """Bank after each reset and tap of a kernel plan, from the exact network, with small reset values."""
    resets = [(1e-5 * (1 if frame.name.endswith("_p") else -1), []) for frame in plan]
    levels, rises, reset_events, moments = model.parameter_events(plan, resets)
    predicted = model.simulate(params, levels, rises, reset_events, moments)
    measured, index = [], 0
    for (reset, _), frame in zip(resets, plan):
        measured.append((reset, predicted[index:index + len(frame.words)]))
        index += len(frame.words)
    return measured


def test_fit_recovers_known_switch_terms():
    blocks = {f"bit{bit}_ohm": KNOWN.bit_ohm[bit] for bit in range(8)}
    blocks.update(body_f=KNOWN.string_node_f, bank_f=KNOWN.bank_f, follower_gain=KNOWN.follower_gain)
    caps = (11e-15, 12e-15, 14e-15, 18e-15, 25e-15, 60e-15, 120e-15, 220e-15)
    scales = np.ones((2, 8))
    scales[0, 7], scales[1, 2] = 1.004, 0.996
    truth = model.params_for((1900.0, 120.0, 2.0), blocks, caps, 0.0, 0.0, scales)
    plan = model.parameter_plan()
    params, fitted, errors = model.fit_parameters(plan, measured_frames(truth, plan), blocks, caps, scales)
    print(f"fitted {fitted}, largest error {np.max(np.abs(errors)):.4f} LSB")
    assert fitted["window_ps"] == pytest.approx(1900.0, abs=1.0)
    assert fitted["turnoff_gain_ppm"] == pytest.approx(120.0, abs=2.0)
    assert fitted["switch_finger_ff"] == pytest.approx(2.0, abs=0.05)
    assert params.window_through[7] == pytest.approx(1.004 * params.window_s, rel=1e-12)
    assert params.window_cross[2] == pytest.approx(0.996 * params.window_s, rel=1e-12)


# Line probes

ONTIME_S = 2.0e-9
UNIT_OHM = 9.6e3
ON_SIEMENS = 0.1  # probe channel held on: branch conductance just under 1/UNIT_OHM


def probe_waves(mapping, widths=None, idle=1e-8):
    """Probe channel conductances over the parameter plan: line mapping[tap] at ON_SIEMENS for
    widths[tap] centred in the tap's high slot, every line at idle otherwise."""
    plan = model.parameter_plan()
    starts, end = kernel.frame_starts(plan)
    index = [frame.name for frame in plan].index(model.LINE_FRAME)
    times = np.arange(0.0, end + 1e-9, 1e-12)
    probes = np.full((16, len(times)), idle)
    for tap, moment in enumerate(kernel.tap_times(starts[index], plan[index])):
        width = ONTIME_S if widths is None else widths[tap]
        middle = moment + 0.5 * kernel.SLOT_S
        lit = (times >= middle - 0.5 * width) & (times < middle + 0.5 * width)
        probes[mapping[tap], lit] = ON_SIEMENS
    return plan, times, probes, np.full(len(times), ON_SIEMENS)


def test_line_ontimes_known_pulses():
    widths = [ONTIME_S + 5e-12 * tap for tap in range(16)]
    plan, times, probes, held_on = probe_waves(list(range(16)), widths)
    ontimes = model.line_ontimes(plan, times, probes, held_on, UNIT_OHM)
    print(f"diagonal {np.diag(ontimes) * 1e12} ps")
    assert np.diag(ontimes) == pytest.approx(widths, abs=2e-12)
    assert np.max(np.abs(ontimes - np.diag(np.diag(ontimes)))) < 1e-15


def test_line_scales_known_answers():
    identity = np.diag([ONTIME_S] * 16)
    assert model.line_scales(identity, KNOWN.bit_ohm) == pytest.approx(np.ones((2, 8)), abs=1e-12)

    # A line 8 ps long takes the common window; one 30% short counts by its on-time, in either path
    for tap in (5, 13):
        longer = identity.copy()
        longer[tap, tap] += 8e-12
        assert model.line_scales(longer, KNOWN.bit_ohm) == pytest.approx(np.ones((2, 8)), abs=1e-12)
        weak = identity.copy()
        weak[tap, tap] *= 0.7
        scales = model.line_scales(weak, KNOWN.bit_ohm)
        assert scales[tap // 8, tap % 8] == pytest.approx(0.7)
        assert np.sum(np.abs(scales - 1) > 1e-9) == 1

    # TH7 turns on GT6 and TH6 turns on GT7
    swapped = identity.copy()
    swapped[[6, 7]] = swapped[[7, 6]]
    scales = model.line_scales(swapped, KNOWN.bit_ohm)
    assert scales[0, 6] == pytest.approx(2.0)
    assert scales[0, 7] == pytest.approx(0.5)
    assert scales[1] == pytest.approx(np.ones(8))

    # TH3 turns on GT3 and GT1, and TH1 nothing
    doubled = identity.copy()
    doubled[1, 1] = 0.0
    doubled[3, 1] = ONTIME_S
    scales = model.line_scales(doubled, KNOWN.bit_ohm)
    assert scales[0, 3] == pytest.approx(1.25)
    assert scales[0, 1] == 0.0


def test_line_scales_refuse_a_line_of_the_other_path():
    crossed = np.diag([ONTIME_S] * 16)
    crossed[[2, 10]] = crossed[[10, 2]]
    with pytest.raises(model.ModelError, match="TH2 turns on lines of the other path"):
        model.line_scales(crossed, KNOWN.bit_ohm)
    with pytest.raises(model.ModelError, match="median on-time"):
        model.line_scales(np.zeros((16, 16)), KNOWN.bit_ohm)


def test_probes_follow_the_wiring():
    mapping = list(range(16))
    mapping[6], mapping[7] = 7, 6
    plan, times, probes, held_on = probe_waves(mapping)
    scales = model.line_scales(model.line_ontimes(plan, times, probes, held_on, UNIT_OHM), KNOWN.bit_ohm)
    assert scales[0, 6] == pytest.approx(2.0, rel=1e-3)
    assert scales[0, 7] == pytest.approx(0.5, rel=1e-3)
    assert scales[0, 5] == pytest.approx(1.0, rel=1e-3)


def test_probe_wave_must_be_whole(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_probes(tmp_path)
    rows = np.zeros((20, model.PROBE_COLUMNS))
    rows[:, 0::2] = np.arange(20)[:, None] * 1e-10
    rows[:, 1::2] = 1e-3
    np.savetxt(tmp_path / "probe_wave.txt", rows)
    times, probes, held_on = model.read_probes(tmp_path)
    assert probes.shape == (16, 20) and len(held_on) == 20
    np.savetxt(tmp_path / "probe_wave.txt", rows[:, :-2])
    with pytest.raises(model.ModelError, match="columns"):
        model.read_probes(tmp_path)
    (tmp_path / "probe_wave.txt").write_text("0 1e-3 garbled\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_probes(tmp_path)
    rows[5, 4] = 7e-10
    np.savetxt(tmp_path / "probe_wave.txt", rows)
    with pytest.raises(model.ModelError, match="time axis"):
        model.read_probes(tmp_path)


def test_probe_run_must_cover_the_line_frame():
    plan, times, probes, held_on = probe_waves(list(range(16)))
    cut = times < times[-1] - 10e-9
    with pytest.raises(model.ModelError, match="does not cover"):
        model.line_ontimes(plan, times[cut], probes[:, cut], held_on[cut], UNIT_OHM)


def test_reset_residual_from_frame_pairs():
    plan = model.parameter_plan()
    measured = []
    for frame in plan:
        polarity = 1 if frame.name.endswith("_p") else -1
        measured.append((0.0, [polarity * 0.03] * len(frame.words)))
    for index, frame in enumerate(plan):
        if index and plan[index - 1].name[-2:] == frame.name[-2:]:
            previous = measured[index - 1][1][-1]
            measured[index] = (0.015 * previous + 1e-4, measured[index][1])
    assert model.reset_residual(plan, measured) == pytest.approx(0.015, rel=1e-9)


def test_block_values_need_every_figure():
    lines = [f"bit{bit}_ohm = {1e3 * 2 ** bit}" for bit in range(8)] + ["body_f = 5e-15", "bank_f = 9e-12"]
    with pytest.raises(model.ModelError, match="follower_gain"):
        model.block_values("\n".join(lines))
    with pytest.raises(model.ModelError, match="unreadable"):
        model.block_values("\n".join(lines + ["follower_gain = nan-ish"]))
    with pytest.raises(model.ModelError, match="not positive"):
        model.block_values("\n".join(lines + ["follower_gain = -0.9"]))
    assert model.block_values("\n".join(lines + ["follower_gain = 0.97"]))["follower_gain"] == 0.97


# Figures

def levels_to_samples(plan, amplitudes, offset=2e-4):
    """Held samples with an offset and tones of the given amplitudes, phases spread."""
    samples = []
    for index, frame in enumerate(plan):
        if not frame.toned:
            samples.append(offset)
            continue
        amplitude = amplitudes[frame.freq_hz]
        samples.append(offset + amplitude * (math.cos(0.3) if frame.phase_deg == 0 else math.sin(0.3)))
    return samples


@pytest.mark.parametrize("worst_hz", model.STOP_FREQS_HZ)
def test_stopband_takes_the_worst_tone(worst_hz):
    plan = model.AGREEMENT_PLAN
    reference = 0.08
    amplitudes = {model.REF_FREQ_HZ: reference}
    for freq in model.STOP_FREQS_HZ:
        amplitudes[freq] = reference * 10 ** (-(35.0 if freq == worst_hz else 50.0) / 20)
    figures = model.stopband_figures(plan, levels_to_samples(plan, amplitudes))
    assert figures["atten_db"] == pytest.approx(35.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(reference / frames.FULL_SCALE_V), abs=1e-6)


def test_stopband_needs_every_tone():
    plan = [frame for frame in model.AGREEMENT_PLAN if frame.freq_hz != 60e6]
    amplitudes = {model.REF_FREQ_HZ: 0.08, 25e6: 1e-4, 110e6: 1e-4}
    with pytest.raises(model.ModelError, match="60 MHz"):
        model.stopband_figures(plan, levels_to_samples(plan, amplitudes))


def test_gap_is_a_magnitude_in_both_orders():
    assert model.gap(45.0, 47.5) == pytest.approx(2.5)
    assert model.gap(47.5, 45.0) == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.gap(float("nan"), 45.0)


# Model runs

def test_samples_must_be_complete_and_valid(tmp_path):
    path = tmp_path / "samples.txt"
    with pytest.raises(model.ModelError, match="missing"):
        model.read_samples(path, 2)
    path.write_text("0 1.0e-3 1\n1 2.0e-3 1\n")
    assert model.read_samples(path, 2) == [1.0e-3, 2.0e-3]
    path.write_text("0 1.0e-3 1\n")
    with pytest.raises(model.ModelError, match="1 frames sampled"):
        model.read_samples(path, 2)
    path.write_text("0 1.0e-3 1\n1 2.0e-3 0\n")
    with pytest.raises(model.ModelError, match="VALID"):
        model.read_samples(path, 2)
    path.write_text("0 1.0e-3 1\n1 two 1\n")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_samples(path, 2)


@pytest.mark.skipif(shutil.which("vvp") is None, reason="Icarus is not installed")
def test_model_scan_with_the_sequencer(tmp_path):
    """A low-pass table held against its own sign: a 1.5 MHz tone passes and 60 MHz is stopped."""
    params = tmp_path / "params.txt"
    model.write_params(params, KNOWN, ["test"])
    plan = [frames.Frame(), frames.Frame()] + frames.tone_pair(1.5e6) + frames.tone_pair(60e6)
    table = CASES / "lowpass_nominal_kernel.hex"
    samples, _ = model.run_model(tmp_path, params, plan, table)
    levels = frames.tone_levels(plan, samples)
    print(f"levels {levels}")
    assert levels[(1.5e6, 0.0)] > 0.5
    assert levels[(60e6, 0.0)] < 0.03 * levels[(1.5e6, 0.0)]


def test_simulator_problems_are_caught():
    assert model.simulation_problem(0, "error_a                  0\nTotal analysis time (seconds) = 3\n") is None
    assert "exited" in model.simulation_problem(1, "")
    assert "Transient op" in model.simulation_problem(0, "Note: Transient op started\n")
    assert "no such vector" in model.simulation_problem(0, "Error: no such vector\n")
    assert "Timestep" in model.simulation_problem(0, "doAnalyses: Timestep too small\n")
    with pytest.raises(model.rundata.RunDataError, match="analysis time"):
        model.rundata.seconds_in("Note: done\n", "deck")


def test_tone_list_must_be_frequencies():
    assert model.parse_tones("1.5e6,25e6") == [1.5e6, 25e6]
    for text in ("", "fast", "1e6,-2e6"):
        with pytest.raises(model.ModelError):
            model.parse_tones(text)


# Planted circuit fault

def test_drivers_swap_patch_crosses_the_two_th_inputs(tmp_path):
    """The patch applies to the drivers and gives GT7's NAND TH6 and GT6's NAND TH7, nothing else."""
    tree = patched_copy(tmp_path, ["cells/sf_drivers.spice"], "fault_circuit_drivers_swap.patch")
    clean = (ROOT / "cells" / "sf_drivers.spice").read_text().splitlines()
    patched = (tree / "cells" / "sf_drivers.spice").read_text().splitlines()
    changed = {before.split()[0]: (before.split()[2], after.split()[2])
               for before, after in zip(clean, patched) if before != after}
    print(f"changed devices: {changed}")
    assert len(clean) == len(patched)
    assert changed == {"XMGT7B": ("TH7", "TH6"), "XMGT7D": ("TH7", "TH6"),
                       "XMGT6B": ("TH6", "TH7"), "XMGT6D": ("TH6", "TH7")}
