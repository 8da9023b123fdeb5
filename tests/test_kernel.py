"""Slot kernel bench and fit"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import kernel  # noqa: E402
import taps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT_OHM = 10.4e3
CAP_UNIT_F = 0.27e-12
KNOWN = (1900.0, 150.0, 1.0, 1.2, 2.0)


OFFSETS_V = {"single_c255": 3e-4, "single_c255x": -2e-4}


def write_wave(folder, values=KNOWN, unit_ohm=UNIT_OHM, cap_unit_f=CAP_UNIT_F, sign=1.0, end_s=None):
    """A run's wave file made by the tool's own slot model with known terms, plus offsets that do not follow the input."""
    plan = kernel.kernel_plan()
    circuit = kernel.circuit_for(unit_ohm, cap_unit_f, values)
    starts, end = kernel.frame_starts(plan)
    # Reset residuals that follow the polarity of the frame's input
    resets = [(0.0 if frame.name.startswith("repeat") else (1e-4 if frame.name.endswith("_p") else -1e-4) * (len(frame.name) % 3), [])
              for frame in plan]
    predicted = kernel.predict(plan, resets, circuit)
    points = [(0.0, 0.0), (1e-9, 0.0), (11e-9, 0.0)]
    for start, frame, (reset, _), after in zip(starts, plan, resets, predicted):
        moment = kernel.reset_time(start, frame) + kernel.READ_AFTER_RESET_S
        points += [(moment - 0.1e-9, reset), (moment + 0.1e-9, reset)]
        offset = OFFSETS_V.get(frame.name[:-2], 0.0)
        for tap, value in zip(kernel.tap_times(start, frame), after):
            moment = tap + kernel.READ_AFTER_TAP_S
            points += [(moment - 0.1e-9, sign * value + offset), (moment + 0.1e-9, sign * value + offset)]
    points.append((end + 1e-9 if end_s is None else end_s, points[-1][1]))
    points.sort()
    times = np.array([moment for moment, _ in points])
    bank = np.array([value for _, value in points])
    keep = times <= times[-1]
    cap = np.clip(times - 1e-9, 0.0, 10e-9) * 1e-6 / cap_unit_f
    rows = np.column_stack([times, bank, times, np.full(len(times), -0.1 / unit_ohm), times, cap])
    np.savetxt(folder / "kernel_wave.txt", rows[keep])
    (folder / "run.log").write_text("Total analysis time (seconds) = 61.5\n")
    return circuit


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    circuit = write_wave(folder)
    return circuit, kernel.analyse(folder)


def test_fit_recovers_known_terms(fitted):
    _, (_, _, unit_ohm, cap_unit_f, values, fit_error) = fitted
    assert unit_ohm == pytest.approx(UNIT_OHM, rel=1e-6)
    assert cap_unit_f == pytest.approx(CAP_UNIT_F, rel=1e-3)
    window_ps, gain_ppm, relax, branch_scale, string_ff = values
    assert window_ps == pytest.approx(KNOWN[0], abs=2.0)
    assert gain_ppm == pytest.approx(KNOWN[1], abs=3.0)
    assert relax == pytest.approx(KNOWN[2], abs=0.05)
    assert branch_scale == pytest.approx(KNOWN[3], abs=0.02)
    assert string_ff == pytest.approx(KNOWN[4], abs=0.1)
    assert fit_error < 0.05


def test_figures_give_the_known_alphas(fitted):
    circuit, result = fitted
    committed = kernel.circuit_for(UNIT_OHM, CAP_UNIT_F, KNOWN)
    figures = kernel.figures_for(*result, committed)
    # Bits 4 to 7 settle between frames; slower nodes keep some of the frame before.
    for code in (16, 128, 255):
        assert figures[f"alpha_c{code}"] == pytest.approx(float(circuit.alpha_of_code(code)), rel=0.01)
    # Branch-node memory adds on the through path and subtracts on the cross path
    mean_keep = 0.5 * (figures["keep_c255"] + figures["keep_c255x"])
    assert mean_keep == pytest.approx(float(circuit.passing_of_code(255)), rel=0.002)
    assert figures["keep_c1"] > figures["keep_c1x"]
    assert figures["alpha_c255x"] == pytest.approx(-figures["alpha_c255"], rel=0.01)
    assert figures["kernel_error_lsb"] < 0.05
    assert figures["floor_lsb"] < 1e-3
    assert figures["offset_lsb"] == pytest.approx(3e-4 / kernel.lsb_v(circuit), rel=0.01)


def test_a_wrong_committed_kernel_shows_its_error(fitted):
    _, result = fitted
    halved = kernel.circuit_for(UNIT_OHM, CAP_UNIT_F, (KNOWN[0], KNOWN[1] / 2, KNOWN[2], KNOWN[3], KNOWN[4]))
    assert kernel.figures_for(*result, halved)["kernel_error_lsb"] > 0.5
    flipped = kernel.circuit_for(UNIT_OHM, CAP_UNIT_F, (KNOWN[0], -KNOWN[1], KNOWN[2], KNOWN[3], KNOWN[4]))
    assert kernel.figures_for(*result, flipped)["kernel_error_lsb"] > 1.0


def test_swapped_bank_sides_fail_the_fit(tmp_path):
    write_wave(tmp_path, sign=-1.0)
    _, _, _, _, _, fit_error = kernel.analyse(tmp_path)
    assert fit_error > 10.0


def test_largest_error_in_either_order():
    assert kernel.largest(np.array([0.2, -1.5, 0.7])) == pytest.approx(1.5)
    assert kernel.largest(np.array([0.7, -1.5, 0.2])) == pytest.approx(1.5)
    assert kernel.largest(np.array([-0.2, 1.5])) == pytest.approx(1.5)
    with pytest.raises(kernel.KernelError):
        kernel.largest(np.array([]))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(kernel.rundata.RunDataError, match="missing"):
        kernel.analyse(tmp_path)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "kernel_wave.txt").write_text("0 1 0 x 0 0\n" * 20)
    with pytest.raises(kernel.rundata.RunDataError):
        kernel.analyse(tmp_path)


def test_short_run_fails(tmp_path):
    write_wave(tmp_path, end_s=200e-9)
    with pytest.raises(kernel.KernelError, match="before the last frame"):
        kernel.analyse(tmp_path)


def test_kernel_file_round_trip(tmp_path):
    rows = {corner: dict(zip(kernel.FIT_NAMES, KNOWN), unit_ohm=UNIT_OHM, cap_unit_ff=270.0, fit_error_lsb=0.1,
                         branch_base="schematic")
            for corner in kernel.CORNERS}
    kernel.write_kernels(tmp_path / "kernel.csv", rows, "make kernel")
    assert (tmp_path / "kernel.csv").read_text().startswith("# generated by `make kernel`")
    circuit = taps.kernel_circuit("slow_cold", tmp_path / "kernel.csv")
    assert circuit.turnoff_gain == pytest.approx(150e-6)
    assert circuit.window_s == pytest.approx(1.9e-9)
    assert circuit.bank_f == pytest.approx(7.75e-12 * 270 / 250)
    assert circuit.label == "slow_cold"


@pytest.mark.parametrize("edit", ["drop_row", "garble", "header"])
def test_bad_kernel_file_fails(tmp_path, edit):
    lines = (CASES / "kernel_nominal.csv").read_text().splitlines()
    if edit == "drop_row":
        lines = [line for line in lines if not line.startswith("fast_hot")]
    elif edit == "garble":
        lines = [line.replace("1950", "19x0") for line in lines]
    else:
        lines = [line.replace("window_ps", "window_ns") for line in lines]
    (tmp_path / "kernel.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(taps.TableError):
        taps.kernel_circuit("tt", tmp_path / "kernel.csv")


def test_unknown_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(kernel.KernelError, match="SIGNOFF_CORNER"):
        kernel.measure(tmp_path, CASES / "kernel_nominal.csv")
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert kernel.main(["measure", str(tmp_path)]) == 1


def test_sources_follow_the_plan(tmp_path):
    plan = kernel.kernel_plan()
    kernel.write_sources(plan, tmp_path / "sources.spice")
    text = (tmp_path / "sources.spice").read_text()
    starts, end = kernel.frame_starts(plan)
    assert f".tran 200p {end + 1e-9:.6e}" in text
    steps = kernel.control_steps(plan)
    # Every tap raises TAP once; TH7 rises for codes 128 and up on the through path only
    rises = sum(1 for (_, a), (_, b) in zip(steps["tap"], steps["tap"][1:]) if b > a)
    assert rises == sum(len(frame.words) for frame in plan)
    high = sum(1 for frame in plan for word in frame.words if word < 0x100 and word & 0x80)
    crossed = sum(1 for frame in plan for word in frame.words if word >= 0x100 and word & 0x80)
    assert sum(1 for _, level in steps["th7"][1:] if level) == high
    assert sum(1 for _, level in steps["cr7"][1:] if level) == crossed


def test_alpha_error_is_the_code_255_step(fitted):
    circuit, result = fitted
    longer = kernel.circuit_for(UNIT_OHM, CAP_UNIT_F, (KNOWN[0] + 20.0,) + KNOWN[1:])
    expected = (longer.alpha_of_code(255) - circuit.alpha_of_code(255)) * kernel.STEP_V / kernel.lsb_v(longer)
    assert expected > 0.5
    assert kernel.figures_for(*result, longer)["alpha_error_lsb"] == pytest.approx(expected, rel=0.03)


def test_weights_table_recovers_the_model_weights(tmp_path):
    # Two taps of a short table, measured by the slot model itself at a known kernel
    words = [0x0FF, 0x120, 0x040]
    rows = {corner: dict(zip(kernel.FIT_NAMES, KNOWN), unit_ohm=UNIT_OHM, cap_unit_ff=CAP_UNIT_F * 1e15,
                         fit_error_lsb=0.0, branch_base="schematic") for corner in kernel.CORNERS}
    kernel.write_kernels(tmp_path / "kernel.csv", rows, "make kernel")
    circuit = taps.kernel_circuit("tt", tmp_path / "kernel.csv")
    plan = kernel.weights_plan(words, 2)
    starts, end = kernel.frame_starts(plan)
    predicted = kernel.predict(plan, [(0.0, [])] * len(plan), circuit)
    times = list(np.linspace(0.0, 1e-9, 5))
    bank = [0.0] * len(times)
    for start, frame, after in zip(starts, plan, predicted):
        reset = kernel.reset_time(start, frame) + kernel.READ_AFTER_RESET_S
        last = kernel.tap_times(start, frame)[-1] + kernel.READ_AFTER_TAP_S
        times += [reset - 0.1e-9, reset + 0.1e-9, last - 0.1e-9, last + 0.1e-9]
        # Every frame ends with the same offset, which the frame without input measures
        bank += [0.0, 0.0, after[-1] + 4e-4, after[-1] + 4e-4]
    times.append(end + 1e-9)
    bank.append(0.0)
    data = np.column_stack([times, bank, times, np.full(len(times), -1e-5), times, np.zeros(len(times))])
    np.savetxt(tmp_path / "kernel_wave.txt", data)
    table = kernel.weights_table(tmp_path, words, "tt", tmp_path / "kernel.csv", 2)
    assert [row["tap"] for row in table] == [0, 1]
    assert table[1]["transistors"] < 0 < table[0]["transistors"]
    for row in table:
        assert abs(row["slot_model_error_lsb"]) < 1e-6
    # The first tap's weight is its gain through both later taps
    product = taps.tap_weights_of_table(words, circuit)
    assert table[0]["kernel_product"] == pytest.approx(product[0])
    kernel.write_weights(tmp_path / "weights.csv", table, "tt", "make kernel-weights CORNER=tt", "extracted")
    text = (tmp_path / "weights.csv").read_text()
    assert text.startswith("# generated by `make kernel-weights CORNER=tt`") and "extracted DAC" in text


def test_weights_table_needs_its_run(tmp_path):
    with pytest.raises(kernel.rundata.RunDataError, match="missing"):
        kernel.weights_table(tmp_path, [0x0FF, 0x040], "tt", CASES / "kernel_nominal.csv", 2)


def test_transient_operating_point_fails_the_measure_and_the_fit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    write_wave(tmp_path)
    committed = CASES / "kernel_nominal.csv"
    assert kernel.measure(tmp_path, committed)["floor_lsb"] >= 0
    (tmp_path / "run.log").write_text("Note: Transient op started\nTransient op finished successfully\n"
                                      "Total analysis time (seconds) = 61.5\n")
    with pytest.raises(kernel.rundata.RunDataError, match="transient"):
        kernel.measure(tmp_path, committed)
    with pytest.raises(kernel.rundata.RunDataError, match="transient"):
        kernel.fit_folders({corner: tmp_path for corner in kernel.CORNERS}, tmp_path / "fit.csv", "test")
    assert not (tmp_path / "fit.csv").exists()


def test_missing_log_fails_the_measure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    write_wave(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(kernel.rundata.RunDataError, match="log is missing"):
        kernel.measure(tmp_path, CASES / "kernel_nominal.csv")
