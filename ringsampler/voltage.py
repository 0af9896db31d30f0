"""Per-cell read curves from DC records: a line (read = pedestal + gain * level)
or a quadratic (read = pedestal + gain * level + curvature * level**2)."""

from typing import NamedTuple

import numpy as np


class Calibration(NamedTuple):
    pedestal: np.ndarray
    gain: np.ndarray


class Curve(NamedTuple):
    pedestal: np.ndarray
    gain: np.ndarray
    curvature: np.ndarray


class Worst(NamedTuple):
    error: float
    cell: int
    level: float


def _levels_and_reads(levels, reads):
    levels = np.asarray(levels, dtype=float).reshape(-1)
    reads = np.asarray(reads, dtype=float)
    if reads.ndim != 2 or reads.shape[0] != len(levels):
        raise ValueError(f"{len(levels)} levels do not match reads of shape {reads.shape}")
    if len(levels) == 0:
        raise ValueError("no records")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(reads))):
        raise ValueError("levels and reads must be finite")
    return levels, reads


def fit(levels, reads, ends_only=False):
    """Fit each cell's line through its reads at the known input levels.

    `reads` holds one record a row in index order. With `ends_only` the line
    goes through the mean reads at the lowest and the highest level, as the
    write-read figure is defined, and the levels between only test it.
    """
    levels, reads = _levels_and_reads(levels, reads)
    if np.unique(levels).size < 2:
        raise ValueError("a line needs at least two distinct levels")

    if ends_only:
        low = levels == levels.min()
        high = levels == levels.max()
        read_low = reads[low].mean(axis=0)
        read_high = reads[high].mean(axis=0)
        gain = (read_high - read_low) / (levels.max() - levels.min())
        pedestal = read_low - gain * levels.min()
    else:
        level_mean = levels.mean()
        read_mean = reads.mean(axis=0)
        spread = levels - level_mean
        gain = spread @ (reads - read_mean) / (spread @ spread)
        pedestal = read_mean - gain * level_mean

    if np.any(gain == 0):
        raise ValueError(f"cells {np.flatnonzero(gain == 0).tolist()} have zero gain")
    return Calibration(pedestal, gain)


def fit_curve(levels, reads):
    """Fit each cell's quadratic read curve through its reads at the known levels.

    With three distinct levels (the ends and the middle of the range) the
    curve passes through each level's mean read, and with more it is a least
    squares fit. The curve must be monotonic from zero input through the
    highest level, so that every read in that span has exactly one input.
    """
    levels, reads = _levels_and_reads(levels, reads)
    if np.unique(levels).size < 3:
        raise ValueError("a quadratic needs at least three distinct levels")

    # centred for conditioning, then expanded about zero input
    center = 0.5 * (levels.min() + levels.max())
    scale = 0.5 * (levels.max() - levels.min())
    x = (levels - center) / scale
    basis = np.column_stack([np.ones_like(x), x, x ** 2])
    (c0, c1, c2), *_ = np.linalg.lstsq(basis, reads, rcond=None)
    curvature = c2 / scale ** 2
    gain = c1 / scale - 2 * curvature * center
    pedestal = c0 - c1 * center / scale + c2 * (center / scale) ** 2

    # The inverse takes the branch on which the slope has the sign of the gain,
    # so the slope must keep that sign out to the fitted span.
    ends = [gain + 2 * curvature * level for level in (levels.min(), levels.max())]
    folded = np.zeros(len(gain), dtype=bool)
    for slope in ends:
        folded |= (slope == 0) | (np.sign(slope) != np.sign(gain))
    if np.any(folded):
        raise ValueError(f"cells {np.flatnonzero(folded).tolist()} have a read curve that is "
                         "flat or turns back between zero input and the fitted levels")
    return Curve(pedestal, gain, curvature)


def _invert(reads, curve):
    """The input on each cell's curve, on the branch of the fitted span."""
    offset = curve.pedestal - reads
    discriminant = curve.gain ** 2 - 4 * curve.curvature * offset
    if np.any(discriminant < 0):
        cell = np.flatnonzero(np.any(discriminant < 0, axis=tuple(range(reads.ndim - 1))))[0]
        raise ValueError(f"cell {cell} reads beyond the turning point of its curve")

    # Written as -2c / (b + s) rather than (-b + s) / 2a, so that a cell with
    # no curvature gets its straight-line input instead of 0 / 0.
    branch = np.sign(curve.gain)
    return -2 * offset / (curve.gain + branch * np.sqrt(discriminant))


def correct(reads, calibration):
    """Input-referred levels from reads in index order (one record or many).

    `calibration` is a line from fit() or a curve from fit_curve().
    """
    reads = np.asarray(reads, dtype=float)
    if reads.shape[-1] != len(calibration.gain):
        raise ValueError(f"reads of {reads.shape[-1]} cells, "
                         f"calibration of {len(calibration.gain)}")
    if isinstance(calibration, Curve):
        return _invert(reads, calibration)
    return (reads - calibration.pedestal) / calibration.gain


def residual(levels, reads, calibration):
    """Each cell's input-referred error against its known level, records by cells."""
    levels, reads = _levels_and_reads(levels, reads)
    return correct(reads, calibration) - levels[:, None]


def worst(levels, reads, calibration):
    """The largest absolute input-referred error, with its cell and level."""
    levels, reads = _levels_and_reads(levels, reads)
    error = np.abs(residual(levels, reads, calibration))
    row, cell = np.unravel_index(np.argmax(error), error.shape)
    return Worst(float(error[row, cell]), int(cell), float(levels[row]))
