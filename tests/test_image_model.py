"""Image rejection of the bins on the model"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import frames  # noqa: E402
import model  # noqa: E402

CENTER = 7.8125e6
IMAGES = [23.4375e6, 39.0625e6]


def plan_and_samples(center_level, image_levels, offset=-0.4e-3):
    """Held samples of a bin's plan with known tone amplitudes, as fractions of full scale."""
    plan = [frames.Frame()]
    samples = [offset]
    for freq, level in [(CENTER, center_level)] + list(zip(IMAGES, image_levels)):
        amplitude = level * frames.FULL_SCALE_V
        plan += frames.tone_pair(freq)
        samples += [offset + amplitude * math.cos(0.3), offset + amplitude * math.sin(0.3)]
    return plan, samples


def test_rejection_of_known_tones():
    print("image_model: known tone levels")
    plan, samples = plan_and_samples(0.9, [0.009, 0.0009])
    rejections = model.bin_rejections(plan, samples, CENTER, IMAGES)
    assert rejections[IMAGES[0]] == pytest.approx(40.0, abs=1e-6)
    assert rejections[IMAGES[1]] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("levels", [(0.009, 0.0009), (0.0009, 0.009)])
def test_worst_image_in_either_order(levels):
    plan, samples = plan_and_samples(0.9, levels)
    image, worst = frames.worst(model.bin_rejections(plan, samples, CENTER, IMAGES))
    assert worst == pytest.approx(40.0, abs=1e-6)
    assert image == IMAGES[levels.index(0.009)]


def test_a_missing_image_tone_fails():
    plan, samples = plan_and_samples(0.9, [0.009, 0.0009])
    with pytest.raises(model.ModelError):
        model.bin_rejections(plan, samples, CENTER, IMAGES + [54.6875e6])


def test_a_short_sample_list_fails():
    plan, samples = plan_and_samples(0.9, [0.009, 0.0009])
    with pytest.raises(frames.MeasureError):
        model.bin_rejections(plan, samples[:-1], CENTER, IMAGES)


def test_bin_plan_holds_the_centre_and_each_image():
    plan = model.bin_plan(31.25e6)
    assert [frame.freq_hz for frame in plan] == [0.0, 31.25e6, 31.25e6, 93.75e6, 93.75e6]
    assert [frame.phase_deg for frame in plan[1:]] == [0.0, 90.0, 0.0, 90.0]
    assert len(model.bin_plan(62.5e6)) == 3
