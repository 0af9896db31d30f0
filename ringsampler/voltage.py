"""Per-cell pedestal and gain, read = pedestal + gain * level."""

from typing import NamedTuple

import numpy as np


class Calibration(NamedTuple):
    pedestal: np.ndarray
    gain: np.ndarray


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


def correct(reads, calibration):
    """Input-referred levels from reads in index order (one record or many)."""
    reads = np.asarray(reads, dtype=float)
    if reads.shape[-1] != len(calibration.gain):
        raise ValueError(f"reads of {reads.shape[-1]} cells, "
                         f"calibration of {len(calibration.gain)}")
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
