import numpy as np
import pytest

from ringsampler import voltage

LEVELS = np.repeat([0.15, 0.20, 0.25, 0.30, 0.35], 3)


def planted(seed=7):
    rng = np.random.default_rng(seed)
    pedestal = 0.10 + rng.uniform(-0.02, 0.02, 16)
    gain = rng.uniform(0.55, 0.65, 16)
    return pedestal, gain


@pytest.mark.parametrize("ends_only", [False, True])
def test_planted_pedestal_and_gain(ends_only):
    pedestal, gain = planted()
    reads = pedestal + gain * LEVELS[:, None]
    calibration = voltage.fit(LEVELS, reads, ends_only=ends_only)
    np.testing.assert_allclose(calibration.pedestal, pedestal, atol=1e-12)
    np.testing.assert_allclose(calibration.gain, gain, rtol=1e-12)
    np.testing.assert_allclose(voltage.correct(reads, calibration), np.tile(LEVELS[:, None], 16),
                               atol=1e-12)
    assert voltage.worst(LEVELS, reads, calibration).error < 1e-12


def test_least_squares_averages_noise():
    pedestal, gain = planted()
    rng = np.random.default_rng(8)
    levels = np.repeat([0.15, 0.25, 0.35], 200)
    reads = pedestal + gain * levels[:, None] + rng.normal(0, 0.5e-3, (len(levels), 16))
    calibration = voltage.fit(levels, reads)
    np.testing.assert_allclose(calibration.pedestal, pedestal, atol=2e-4)
    np.testing.assert_allclose(calibration.gain, gain, atol=2e-3)


def test_end_level_line_leaves_the_bow_at_mid_range():
    pedestal, gain = planted()
    bow = 0.2
    reads = pedestal + gain * LEVELS[:, None] + bow * (LEVELS[:, None] - 0.25) ** 2
    calibration = voltage.fit(LEVELS, reads, ends_only=True)

    errors = voltage.residual(LEVELS, reads, calibration)
    np.testing.assert_allclose(errors[LEVELS == 0.15], 0, atol=1e-12)
    np.testing.assert_allclose(errors[LEVELS == 0.35], 0, atol=1e-12)

    # at mid range the read sits bow * 0.1**2 below the end-level line
    result = voltage.worst(LEVELS, reads, calibration)
    assert result.level == 0.25
    assert result.cell == int(np.argmin(gain))
    assert result.error == pytest.approx(bow * 0.01 / gain.min(), rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("larger", ["first", "last"])
def test_worst_picks_the_largest_error_in_either_order(flip, larger):
    levels = np.array([0.15, 0.25, 0.35])
    identity = voltage.Calibration(np.zeros(16), np.ones(16))
    reads = np.tile(levels[:, None], 16)
    small, big = 2e-3, -3e-3
    first_error, last_error = (big, small) if larger == "first" else (small, big)
    reads[0, 3] += first_error
    reads[2, 12] += last_error
    if flip:
        levels, reads = levels[::-1], reads[::-1, ::-1]

    result = voltage.worst(levels, reads, identity)
    assert result.error == pytest.approx(3e-3)
    cell, level = (3, 0.15) if larger == "first" else (12, 0.35)
    if flip:
        cell = 15 - cell
    assert (result.cell, result.level) == (cell, level)


def test_bad_input():
    reads = np.zeros((4, 16))
    with pytest.raises(ValueError, match="two distinct levels"):
        voltage.fit([0.2] * 4, reads)
    with pytest.raises(ValueError, match="do not match"):
        voltage.fit([0.15, 0.35], reads)
    with pytest.raises(ValueError, match="finite"):
        voltage.fit([0.15, 0.2, 0.3, np.nan], reads)
    with pytest.raises(ValueError, match="zero gain"):
        voltage.fit([0.15, 0.2, 0.3, 0.35], reads)
