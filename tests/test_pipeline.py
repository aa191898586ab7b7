import numpy as np
import pytest

from radix import pipeline


def test_digits():
    assert list(pipeline.stage_digit([1, 0, 0, 1], [1, 1, 0, 0])) == [1, 0, -1, 0]
    with pytest.raises(ValueError):
        pipeline.stage_digit([2], [1])


def test_flash():
    assert list(pipeline.flash_value([0, 0, 0, 1], [0, 0, 1, 1], [0, 1, 1, 1])) == [-0.75, -0.25, 0.25, 0.75]


def ideal_stages(x, gains):
    """Digits of a 1.5-bit pipeline with exact gains, thresholds at +/-1/4."""
    digits = []
    for gain in gains:
        digit = 1 if x > 0.25 else (-1 if x < -0.25 else 0)
        digits.append(digit)
        x = gain * (x - digit / 2)
    flash = -0.75 if x < -0.5 else (-0.25 if x < 0 else (0.25 if x < 0.5 else 0.75))
    return digits, flash


@pytest.mark.parametrize("gains", [[2.0] * 6, [1.9, 1.95, 1.97, 2.0, 2.0, 2.0]])
def test_reconstruct_inverts_the_pipeline(gains):
    inputs = np.linspace(-0.99, 0.99, 301)
    rows = [ideal_stages(x, gains) for x in inputs]
    digits = np.array([row[0] for row in rows])
    flash = np.array([row[1] for row in rows])
    estimate = pipeline.reconstruct(digits, flash, gains)
    # what is left is the flash step referred to the input, below one 8-bit step
    assert np.max(np.abs(estimate - inputs)) < 2 / 256
    wrong = pipeline.reconstruct(digits, flash, [2.0] * 6)
    if gains != [2.0] * 6:
        assert np.max(np.abs(wrong - inputs)) > 2 / 256


def test_reconstruct_rejects_bad_gains():
    with pytest.raises(ValueError):
        pipeline.reconstruct(np.zeros((3, 6)), np.zeros(3), [2.0] * 5)
    with pytest.raises(ValueError):
        pipeline.reconstruct(np.zeros((3, 6)), np.zeros(3), [0.5] * 6)


def test_words_and_ideal_quantizer():
    assert list(pipeline.output_word([-1.0, 0.0, 0.999])) == [0, 512, 1023]
    assert list(pipeline.eight_bit([0, 512, 1023])) == [0, 128, 255]
    # 0.4 V full scale, 3.125 mV steps; one step above mid-scale is code 129
    assert list(pipeline.ideal_code([-0.5, -0.4, 0.0, 0.0032, 0.4])) == [0, 0, 128, 129, 255]
    assert list(pipeline.ideal_code([0.0032], vref=0.8)) == [128]


def test_rms_difference():
    assert pipeline.rms_difference([1, 2, 3, 4], [1, 2, 3, 6]) == pytest.approx(1.0)
    assert pipeline.rms_difference([1, 2, 3, 6], [1, 2, 3, 4]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        pipeline.rms_difference([], [])
    with pytest.raises(ValueError):
        pipeline.rms_difference([1, 2], [1])
