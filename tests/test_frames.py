"""Frame stimulus and held-sample measurement"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import frames  # noqa: E402

OFFSET_V = 0.004


def held_values(plan, levels, phase_deg=33.0):
    """Held samples for a plan, each tone at levels[(freq, cm)] of full scale."""
    values = []
    for frame in plan:
        if not frame.toned:
            values.append(OFFSET_V + (1e-6 if len(values) % 2 else -1e-6))
            continue
        amplitude = levels[(frame.freq_hz, frame.cm_offset_v)] * frames.FULL_SCALE_V
        values.append(OFFSET_V + amplitude * math.cos(math.radians(frame.phase_deg + phase_deg)))
    return values


def write_waveform(folder, plan, values, valid=None, end_s=None, error=0.0):
    times, held, flags = [0.0], [0.0], [0.0]
    for index, value in enumerate(values):
        moment = frames.sample_time(index)
        times += [moment - 5e-9, moment + 5e-9]
        held += [value, value]
        level = 1.0 if valid is None else valid[index]
        flags += [level, level]
    if end_s is not None:
        keep = [i for i, t in enumerate(times) if t <= end_s]
        times, held, flags = ([seq[i] for i in keep] for seq in (times, held, flags))
    rows = "".join(f"{t:.9e} {h:.9e} {t:.9e} {f:.3f} {t:.9e} {error:.3f}\n" for t, h, f in zip(times, held, flags))
    (folder / "held.txt").write_text(rows)
    (folder / "run.log").write_text("Total analysis time (seconds) = 321.5\n")
    write_bank(folder, [0.0, times[-1]], [0.3, 0.3], [0.3, 0.3])


def write_bank(folder, times, outp, outn):
    rows = "".join(f"{t:.9e} {p:.6e} {t:.9e} {n:.6e}\n" for t, p, n in zip(times, outp, outn))
    (folder / "bank.txt").write_text(rows)


def test_function_gain_is_the_known_answer(tmp_path):
    plan = frames.PLANS["function"]
    level = 10 ** (-1.0 / 20)
    levels = {(1.5e6, cm): level for cm in function_common_modes()}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    figures = frames.measure("function", tmp_path)
    assert figures["gain_db"] == pytest.approx(-1.0, abs=0.01)
    assert figures["cpu_s"] == pytest.approx(321.5)


def function_common_modes():
    return sorted({frame.cm_offset_v for frame in frames.PLANS["function"] if frame.toned})


@pytest.mark.parametrize("odd_cm", function_common_modes())
@pytest.mark.parametrize("odd_db, expected_db", [(-6.0, -6.0), (1.5, 1.5), (-2.5, -2.5), (0.8, 0.8)])
def test_function_prints_the_gain_nearest_either_limit(tmp_path, odd_cm, odd_db, expected_db):
    plan = frames.PLANS["function"]
    levels = {(1.5e6, cm): 10 ** (-0.5 / 20) for cm in function_common_modes()}
    levels[(1.5e6, odd_cm)] = 10 ** (odd_db / 20)
    write_waveform(tmp_path, plan, held_values(plan, levels))
    figures = frames.measure("function", tmp_path)
    assert figures["gain_db"] == pytest.approx(expected_db, abs=0.01)


def test_gain_nearest_a_limit_in_either_order():
    assert frames.closest_to_limits({"a": 0.0, "b": 0.9}) == ("b", 0.9)
    assert frames.closest_to_limits({"b": 0.9, "a": 0.0}) == ("b", 0.9)
    assert frames.closest_to_limits({"a": -2.9, "b": 0.5}) == ("a", -2.9)
    assert frames.closest_to_limits({"b": 0.5, "a": -2.9}) == ("a", -2.9)
    assert frames.closest_to_limits({"a": 1.5, "b": -0.5, "c": 0.0}) == ("a", 1.5)
    with pytest.raises(frames.MeasureError):
        frames.closest_to_limits({})


CASES = Path(__file__).resolve().parent / "cases"
# The whole-band tone of tests/cases/lowpass_wholeband.txt
WHOLE_BAND_HZ = 88.59e6
# The tap tool's tt stop-band of this table with the nominal kernel
NOMINAL_TT_ATTEN_DB = 47.2045


@pytest.fixture(autouse=True)
def no_extracted_caps(monkeypatch, tmp_path):
    monkeypatch.setattr(frames, "DAC_CAPS", tmp_path / "no_caps.txt")


@pytest.fixture(autouse=True)
def low_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")


@pytest.fixture
def nominal_kernel(monkeypatch):
    monkeypatch.setattr(frames, "LOWPASS_TABLE", CASES / "lowpass_nominal_kernel.hex")
    monkeypatch.setattr(frames, "KERNEL_FILE", CASES / "kernel_nominal.csv")
    monkeypatch.setattr(frames, "WHOLE_BAND_FILE", CASES / "lowpass_wholeband.txt")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


@pytest.mark.parametrize("worst_freq", [25e6, 110e6])
def test_stopband_attenuation_and_band_edges(tmp_path, worst_freq, nominal_kernel):
    plan = frames.plan_for("stopband")
    levels = {(1.5e6, 0.0): 0.9, (5e6, 0.0): 0.9 * 10 ** (-2 / 20), (7e6, 0.0): 0.9 * 10 ** (-4 / 20),
              (25e6, 0.0): 0.9e-2, (60e6, 0.0): 0.9e-2, (110e6, 0.0): 0.9e-2, (WHOLE_BAND_HZ, 0.0): 0.9e-2}
    levels[(worst_freq, 0.0)] = 0.9 * 10 ** (-33 / 20)
    write_waveform(tmp_path, plan, held_values(plan, levels))
    figures = frames.measure("stopband", tmp_path)
    assert figures["atten_db"] == pytest.approx(33.0, abs=0.01)
    assert figures["gain_5mhz_db"] == pytest.approx(-2.0, abs=0.01)
    assert figures["loss_7mhz_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["floor_margin_db"] > 10.0
    assert figures["predicted_atten_db"] == pytest.approx(NOMINAL_TT_ATTEN_DB, abs=0.01)
    assert figures["prediction_gap_db"] == pytest.approx(NOMINAL_TT_ATTEN_DB - 33.0, abs=0.01)


def test_prediction_gap_is_predicted_minus_measured():
    args = (CASES / "lowpass_nominal_kernel.hex", CASES / "kernel_nominal.csv")
    above = frames.stopband_prediction(NOMINAL_TT_ATTEN_DB - 3.0, "tt", *args)
    below = frames.stopband_prediction(NOMINAL_TT_ATTEN_DB + 2.0, "tt", *args)
    assert above["predicted_atten_db"] == pytest.approx(NOMINAL_TT_ATTEN_DB, abs=0.01)
    assert above["prediction_gap_db"] == pytest.approx(3.0, abs=0.01)
    assert below["prediction_gap_db"] == pytest.approx(-2.0, abs=0.01)


def test_prediction_uses_the_corner_kernel(tmp_path):
    # A slow_cold bank 27% larger than nominal loses about 4 dB at 25 MHz.
    rows = (CASES / "kernel_nominal.csv").read_text().replace("slow_cold,1950,0,0,1,0,9600,250", "slow_cold,1950,0,0,1,0,9600,317.5")
    (tmp_path / "kernel.csv").write_text(rows)
    table = CASES / "lowpass_nominal_kernel.hex"
    slow = frames.stopband_prediction(40.0, "slow_cold", table, tmp_path / "kernel.csv")
    typical = frames.stopband_prediction(40.0, "tt", table, tmp_path / "kernel.csv")
    assert typical["predicted_atten_db"] == pytest.approx(NOMINAL_TT_ATTEN_DB, abs=0.01)
    assert slow["predicted_atten_db"] == pytest.approx(43.248, abs=0.01)


@pytest.mark.parametrize("corner", ["", "nokit_corner"])
def test_prediction_needs_a_known_corner(corner):
    with pytest.raises(frames.MeasureError):
        frames.stopband_prediction(40.0, corner, CASES / "lowpass_nominal_kernel.hex", CASES / "kernel_nominal.csv")


def test_prediction_needs_its_kernel_and_table(tmp_path):
    with pytest.raises(frames.MeasureError, match="cannot read kernel"):
        frames.stopband_prediction(40.0, "tt", CASES / "lowpass_nominal_kernel.hex", tmp_path / "absent.csv")
    (tmp_path / "garbled.csv").write_text("corner,window_ps\ntt,fast\n")
    with pytest.raises(frames.MeasureError):
        frames.stopband_prediction(40.0, "tt", CASES / "lowpass_nominal_kernel.hex", tmp_path / "garbled.csv")
    with pytest.raises(frames.MeasureError, match="cannot read table"):
        frames.stopband_prediction(40.0, "tt", tmp_path / "absent.hex", CASES / "kernel_nominal.csv")


def test_stopband_run_without_a_corner_fails(tmp_path, nominal_kernel, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    plan = frames.plan_for("stopband")
    levels = {(1.5e6, 0.0): 0.9, (5e6, 0.0): 0.8, (7e6, 0.0): 0.6, (25e6, 0.0): 0.01, (60e6, 0.0): 0.01, (110e6, 0.0): 0.01,
              (WHOLE_BAND_HZ, 0.0): 0.01}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    with pytest.raises(frames.MeasureError, match="SIGNOFF_CORNER"):
        frames.measure("stopband", tmp_path)


def write_image_run(folder):
    """An image run whose 31.25 MHz tone stands 40 dB over its 93.75 MHz image."""
    plan = frames.PLANS["image"]
    levels = {(31.25e6, 0.0): 0.8, (93.75e6, 0.0): 0.008}
    write_waveform(folder, plan, held_values(plan, levels))


def test_image_rejection_sign(tmp_path):
    write_image_run(tmp_path)
    assert frames.measure("image", tmp_path)["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_quadrature_frames_recover_amplitude_at_any_phase():
    for phase in (0.0, 45.0, 170.0, -100.0):
        radians = math.radians(phase)
        assert frames.tone_amplitude(1 + 0.3 * math.cos(radians), 1 - 0.3 * math.sin(radians), 1.0) == pytest.approx(0.3)


def test_worst_picks_the_smallest_in_either_order():
    assert frames.worst({"a": 31.0, "b": 45.0}) == ("a", 31.0)
    assert frames.worst({"b": 45.0, "a": 31.0}) == ("a", 31.0)


def test_floor_is_the_spread_of_untoned_frames():
    plan = frames.PLANS["image"]
    samples = [0.001, 0.001 + 1e-5] + [0.0] * 4
    assert frames.floor_db(plan, samples) == pytest.approx(-80.0, abs=0.01)


def test_stimulus_starts_each_frame_at_its_phase():
    plan = [frames.Frame(), frames.Frame(10e6, 0.0, 0.02), frames.Frame(10e6, 90.0, 0.0)]
    data = frames.stimulus(plan)
    for index, expected in ((1, (0.02 + 0.05, 0.02 - 0.05)), (2, (0.0, 0.0))):
        start = frames.frame_start(index)
        positive = np.interp(start, data[:, 0], data[:, 1])
        negative = np.interp(start, data[:, 0], data[:, 2])
        assert (positive, negative) == pytest.approx(expected, abs=2e-4)
    quarter = frames.frame_start(1) + 25e-9
    assert np.interp(quarter, data[:, 0], data[:, 1]) == pytest.approx(0.02, abs=2e-4)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(frames.MeasureError, match="missing"):
        frames.measure("function", tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "held.txt").write_text("0 1 0 1 0 0\n1e-9 nan 1e-9 x 1e-9 0\n")
    with pytest.raises(frames.MeasureError):
        frames.measure("function", tmp_path)


def test_invalid_frame_fails(tmp_path):
    plan = frames.PLANS["image"]
    levels = {(31.25e6, 0.0): 0.8, (93.75e6, 0.0): 0.008}
    valid = [1.0] * len(plan)
    valid[3] = 0.0
    write_waveform(tmp_path, plan, held_values(plan, levels), valid)
    with pytest.raises(frames.MeasureError, match="VALID"):
        frames.measure("image", tmp_path)


def test_short_run_fails(tmp_path):
    plan = frames.PLANS["image"]
    levels = {(31.25e6, 0.0): 0.8, (93.75e6, 0.0): 0.008}
    write_waveform(tmp_path, plan, held_values(plan, levels), end_s=frames.sample_time(4))
    with pytest.raises(frames.MeasureError, match="before its sample"):
        frames.measure("image", tmp_path)


def test_table_error_fails(tmp_path):
    plan = frames.PLANS["image"]
    levels = {(31.25e6, 0.0): 0.8, (93.75e6, 0.0): 0.008}
    write_waveform(tmp_path, plan, held_values(plan, levels), error=1.2)
    with pytest.raises(frames.MeasureError, match="table or output error"):
        frames.measure("image", tmp_path)


def test_cpu_seconds_come_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\nTotal analysis time (seconds) = 42.25\n")
    assert frames.analysis_seconds(tmp_path / "run.log") == pytest.approx(42.25)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = soon\n")
    with pytest.raises(frames.MeasureError, match="unreadable"):
        frames.analysis_seconds(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(frames.MeasureError, match="no analysis time"):
        frames.analysis_seconds(tmp_path / "run.log")


def test_post_script_exits_non_zero_on_bad_input(tmp_path):
    assert frames.main(["measure", "function", str(tmp_path)]) == 1


def bank_with_bumps(first_frame_v, positive_v, negative_v):
    """Bank sides at 0.3 V with a bump in frame 0 and one in frame 3 on each side."""
    times = np.linspace(0.0, frames.frame_start(6), 2001)
    outp = np.full_like(times, 0.3)
    outn = np.full_like(times, 0.3)
    outp[np.abs(times - frames.frame_start(0) - 60e-9) < 2e-9] = first_frame_v
    outp[np.abs(times - frames.frame_start(3) - 60e-9) < 2e-9] = positive_v
    outn[np.abs(times - frames.frame_start(3) - 90e-9) < 2e-9] = negative_v
    return times, outp, outn


@pytest.mark.parametrize("positive_v, negative_v, expected_v", [(0.43, 0.41, 0.43), (0.41, 0.43, 0.43)])
def test_bank_peak_is_the_higher_side(positive_v, negative_v, expected_v):
    times, outp, outn = bank_with_bumps(0.3, positive_v, negative_v)
    assert frames.bank_peak(times, outp, outn) == pytest.approx(expected_v)


def test_bank_peak_skips_the_first_frame():
    times, outp, outn = bank_with_bumps(0.6, 0.42, 0.31)
    assert frames.bank_peak(times, outp, outn) == pytest.approx(0.42)


def test_function_prints_the_bank_peak(tmp_path):
    plan = frames.PLANS["function"]
    levels = {(1.5e6, cm): 0.9 for cm in function_common_modes()}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    write_bank(tmp_path, *bank_with_bumps(0.6, 0.31, 0.437))
    assert frames.measure("function", tmp_path)["bank_peak_v"] == pytest.approx(0.437)


@pytest.mark.parametrize("vdd, level_v", [(1.08, 0.44), (1.2, 0.455), (1.32, 0.47)])
def test_check_level_follows_the_supply(vdd, level_v):
    assert frames.check_level(vdd) == pytest.approx(level_v)


@pytest.mark.parametrize("vdd, margin_mv", [("1.08", 3.0), ("1.32", 33.0)])
def test_function_prints_the_peak_margin(tmp_path, monkeypatch, vdd, margin_mv):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    plan = frames.PLANS["function"]
    levels = {(1.5e6, cm): 0.9 for cm in function_common_modes()}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    write_bank(tmp_path, *bank_with_bumps(0.6, 0.31, 0.437))
    assert frames.measure("function", tmp_path)["peak_margin_mv"] == pytest.approx(margin_mv)


def test_peak_above_the_check_level_prints_a_negative_margin(tmp_path):
    plan = frames.PLANS["function"]
    levels = {(1.5e6, cm): 0.9 for cm in function_common_modes()}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    write_bank(tmp_path, *bank_with_bumps(0.6, 0.452, 0.31))
    assert frames.measure("function", tmp_path)["peak_margin_mv"] == pytest.approx(-12.0)


@pytest.mark.parametrize("text", [None, "", "high", "12"])
def test_peak_margin_needs_the_supply(tmp_path, monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    plan = frames.PLANS["function"]
    levels = {(1.5e6, cm): 0.9 for cm in function_common_modes()}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    with pytest.raises(frames.MeasureError, match="SIGNOFF_VDD"):
        frames.measure("function", tmp_path)


def test_bank_peak_needs_its_waveform(tmp_path):
    plan = frames.PLANS["function"]
    levels = {(1.5e6, cm): 0.9 for cm in function_common_modes()}
    write_waveform(tmp_path, plan, held_values(plan, levels))
    (tmp_path / "bank.txt").unlink()
    with pytest.raises(frames.MeasureError, match="missing"):
        frames.measure("function", tmp_path)
    (tmp_path / "bank.txt").write_text("0 0.3 0 0.3\n1e-9 nan 1e-9 0.3\n")
    with pytest.raises(frames.MeasureError, match="not finite"):
        frames.measure("function", tmp_path)
    write_bank(tmp_path, [0.0, 50e-9], [0.3, 0.3], [0.3, 0.3])
    with pytest.raises(frames.MeasureError, match="before frame 1"):
        frames.measure("function", tmp_path)


def test_function_plan_spans_the_source_common_modes():
    assert function_common_modes() == pytest.approx([-frames.FUNCTION_CM_STEP_V, 0.0, frames.FUNCTION_CM_STEP_V])


def test_prediction_takes_the_extracted_caps_when_built(tmp_path, monkeypatch):
    caps = tmp_path / "caps.txt"
    caps.write_text("".join(f"{side}{bit} {20.0 + 10 * bit}\n" for bit in range(8) for side in "PN"))
    monkeypatch.setattr(frames, "DAC_CAPS", caps)
    table = CASES / "lowpass_nominal_kernel.hex"
    with pytest.raises(frames.MeasureError, match="refit"):
        frames.stopband_prediction(40.0, "tt", table, CASES / "kernel_nominal.csv")
    extracted = tmp_path / "kernel.csv"
    extracted.write_text((CASES / "kernel_nominal.csv").read_text().replace("schematic", "extracted"))
    predicted = frames.stopband_prediction(40.0, "tt", table, extracted)["predicted_atten_db"]
    assert abs(predicted - NOMINAL_TT_ATTEN_DB) > 0.05



# Whole-band tone

def stopband_levels(whole_level):
    return {(1.5e6, 0.0): 0.9, (5e6, 0.0): 0.8, (7e6, 0.0): 0.6, (25e6, 0.0): 0.9e-2, (60e6, 0.0): 0.9e-2,
            (110e6, 0.0): 0.9e-2, (WHOLE_BAND_HZ, 0.0): whole_level}


def test_stopband_plan_ends_with_the_whole_band_tone(nominal_kernel):
    plan = frames.plan_for("stopband")
    assert len(plan) == len(frames.PLANS["stopband"]) + 2
    assert [frame.freq_hz for frame in plan[-2:]] == [WHOLE_BAND_HZ, WHOLE_BAND_HZ]
    assert [frame.phase_deg for frame in plan[-2:]] == [0.0, 90.0]


@pytest.mark.parametrize("whole_db", [31.0, 52.0])
def test_whole_band_tone_is_its_own_figure(tmp_path, nominal_kernel, whole_db):
    plan = frames.plan_for("stopband")
    levels = stopband_levels(0.9 * 10 ** (-whole_db / 20))
    write_waveform(tmp_path, plan, held_values(plan, levels))
    figures = frames.measure("stopband", tmp_path)
    assert figures["atten_wholeband_db"] == pytest.approx(whole_db, abs=0.01)
    assert figures["wholeband_tone_mhz"] == pytest.approx(88.59)
    assert figures["atten_db"] == pytest.approx(40.0, abs=0.01)


def test_stopband_stimulus_carries_the_whole_band_tone(tmp_path, nominal_kernel):
    frames.write_stimulus("stopband", tmp_path / "stim.txt")
    data = np.loadtxt(tmp_path / "stim.txt")
    plan = frames.plan_for("stopband")
    start = frames.frame_start(len(plan) - 2)
    inside = (data[:, 0] > start) & (data[:, 0] < start + 100e-9)
    spectrum = np.abs(np.fft.rfft(np.interp(np.arange(start, start + 100e-9, 0.1e-9), data[inside, 0], data[inside, 1])))
    peak_hz = np.argmax(spectrum[1:]) + 1
    assert peak_hz / 100e-9 == pytest.approx(WHOLE_BAND_HZ, abs=10e6)


@pytest.mark.parametrize("text", ["", "88.59 MHz\n", "130000000 20.0\n"])
def test_stopband_fails_on_a_bad_whole_band_file(tmp_path, nominal_kernel, text):
    (tmp_path / "whole.txt").write_text(text)
    with pytest.raises(frames.MeasureError):
        frames.plan_for("stopband", tmp_path / "whole.txt")


def test_stopband_fails_without_a_whole_band_file(tmp_path, nominal_kernel):
    with pytest.raises(frames.MeasureError, match="cannot read"):
        frames.plan_for("stopband", tmp_path / "absent.txt")


# Operating point

def test_transient_operating_point_fails_the_run(tmp_path):
    write_image_run(tmp_path)
    assert frames.measure("image", tmp_path)["rejection_db"] == pytest.approx(40.0, abs=0.01)
    (tmp_path / "run.log").write_text("Note: Transient op started\nTransient op finished successfully\n"
                                      "Total analysis time (seconds) = 321.5\n")
    with pytest.raises(frames.MeasureError, match="transient"):
        frames.measure("image", tmp_path)


def test_missing_log_fails(tmp_path):
    write_image_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(frames.MeasureError, match="log is missing"):
        frames.measure("image", tmp_path)
