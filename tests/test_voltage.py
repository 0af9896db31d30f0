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


# three-level curve

THREE = np.repeat([0.15, 0.25, 0.35], 4)


def planted_curve(seed=9):
    pedestal, gain = planted(seed)
    curvature = np.random.default_rng(seed + 1).uniform(-0.4, 0.4, 16)
    return voltage.Curve(pedestal, gain, curvature)


def read_curve(curve, levels):
    levels = np.asarray(levels, dtype=float)[:, None]
    return curve.pedestal + curve.gain * levels + curve.curvature * levels ** 2


def test_three_levels_recover_a_planted_quadratic():
    curve = planted_curve()
    fitted = voltage.fit_curve(THREE, read_curve(curve, THREE))
    np.testing.assert_allclose(fitted.pedestal, curve.pedestal, atol=1e-12)
    np.testing.assert_allclose(fitted.gain, curve.gain, atol=1e-11)
    np.testing.assert_allclose(fitted.curvature, curve.curvature, atol=1e-10)

    # every level between the three is read back to its input
    between = np.linspace(0.15, 0.35, 41)
    np.testing.assert_allclose(voltage.correct(read_curve(curve, between), fitted),
                               np.tile(between[:, None], 16), atol=1e-12)
    assert voltage.worst(between, read_curve(curve, between), fitted).error < 1e-12
    one = voltage.correct(read_curve(curve, [0.2])[0], fitted)
    np.testing.assert_allclose(one, 0.2, atol=1e-12)


def test_curve_removes_what_the_end_level_line_leaves():
    curve = planted_curve()
    between = np.linspace(0.15, 0.35, 41)
    reads = read_curve(curve, between)

    line = voltage.fit(THREE, read_curve(curve, THREE), ends_only=True)
    bow = voltage.worst(between, reads, line)
    # a line through the ends misses mid-range by curvature * 0.1**2 over its own
    # gain, which is the curve's slope at mid-range
    expected = np.max(np.abs(curve.curvature) * 0.01 / (curve.gain + 0.5 * curve.curvature))
    assert bow.level == pytest.approx(0.25)
    assert bow.error == pytest.approx(expected, rel=1e-6)
    assert bow.error > 4e-3

    fitted = voltage.fit_curve(THREE, read_curve(curve, THREE))
    assert voltage.worst(between, reads, fitted).error < 1e-12


def test_curve_with_negative_gain_and_no_curvature():
    curve = voltage.Curve(np.full(16, 0.9), np.full(16, -0.6), np.zeros(16))
    fitted = voltage.fit_curve(THREE, read_curve(curve, THREE))
    np.testing.assert_allclose(fitted.curvature, 0, atol=1e-12)
    np.testing.assert_allclose(voltage.correct(read_curve(curve, [0.31]), fitted), 0.31,
                               atol=1e-12)


def test_least_squares_curve_over_more_levels():
    curve = planted_curve()
    rng = np.random.default_rng(10)
    levels = np.repeat([0.15, 0.2, 0.25, 0.3, 0.35], 200)
    reads = read_curve(curve, levels) + rng.normal(0, 0.5e-3, (len(levels), 16))
    fitted = voltage.fit_curve(levels, reads)
    np.testing.assert_allclose(voltage.correct(read_curve(curve, [0.22]), fitted), 0.22,
                               atol=3e-4)


def test_bad_curves():
    with pytest.raises(ValueError, match="three distinct levels"):
        voltage.fit_curve([0.15, 0.35, 0.15, 0.35], np.zeros((4, 16)))

    # a read curve with its turning point inside the range
    folded = voltage.Curve(np.zeros(16), np.full(16, 0.6), np.zeros(16))
    folded.curvature[5] = -0.6 / (2 * 0.3)
    with pytest.raises(ValueError, match=r"cells \[5\] have a read curve that is flat or "
                                         "turns back"):
        voltage.fit_curve(THREE, read_curve(folded, THREE))

    curve = voltage.fit_curve(THREE, read_curve(planted_curve(), THREE))
    reads = read_curve(planted_curve(), [0.25])
    reads[0, 7] = 10.0 if curve.curvature[7] < 0 else -10.0
    with pytest.raises(ValueError, match="cell 7 reads beyond the turning point"):
        voltage.correct(reads, curve)
