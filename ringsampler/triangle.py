"""Triangle records for the local step: the stimulus, the pairs that count, and the table."""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

CELLS = 16
PERIOD_PS = 3200.0
SETTLE = 6.0            # pairs count from this many tau after a turning point
INSIDE = 0.6            # and inside this middle share of the range


@dataclass(frozen=True)
class Triangle:
    """A triangle wave on a record's time axis, in ps.

    The input sits at the level of the first turning point before it, moves
    in straight lines between turning points, alternating between `low` and
    `high`, and stays at the last level after the last one. With `rising`
    the first turning point is at `low`.
    """

    turns_ps: tuple
    low: float
    high: float
    rising: bool = True

    def __post_init__(self):
        turns = np.asarray(self.turns_ps, dtype=float).reshape(-1)
        object.__setattr__(self, "turns_ps", tuple(turns.tolist()))
        if len(turns) < 2:
            raise ValueError("a triangle needs at least two turning points")
        if not np.all(np.isfinite(turns)) or np.any(np.diff(turns) <= 0):
            raise ValueError("turning points must be finite and rise in time")
        if not (np.isfinite(self.low) and np.isfinite(self.high) and self.low < self.high):
            raise ValueError(f"low level {self.low} is not below high level {self.high}")

    @property
    def levels(self):
        ends = (self.low, self.high) if self.rising else (self.high, self.low)
        return np.resize(np.array(ends, dtype=float), len(self.turns_ps))

    def points(self):
        """(time in ps, level) at each turning point, for a PWL source."""
        return list(zip(self.turns_ps, self.levels.tolist()))

    def value(self, t_ps):
        return np.interp(t_ps, self.turns_ps, self.levels)

    def segment(self, t_ps):
        """Index k of the segment from turn k to turn k+1 that holds t, else -1."""
        turns = np.asarray(self.turns_ps)
        k = np.searchsorted(turns, t_ps, side="right") - 1
        return np.where((k >= 0) & (k < len(turns) - 1), k, -1)

    def slope(self, k):
        """Slope of segment k in level units per ps, signed."""
        turns = np.asarray(self.turns_ps)
        k = np.asarray(k)
        sign = np.where((k % 2 == 0) == self.rising, 1.0, -1.0)
        return sign * (self.high - self.low) / (turns[k + 1] - turns[k])

    def tracked(self, t_ps, tau_ps):
        """The triangle through a one-pole tracking response, settled before the first turn."""
        t = np.asarray(t_ps, dtype=float)
        turns = np.asarray(self.turns_ps)
        slopes = np.append(self.slope(np.arange(len(turns) - 1)), 0.0)
        changes = np.diff(slopes, prepend=0.0)

        # each change of slope adds a ramp, which the pole follows tau late
        out = np.full(t.shape, self.levels[0])
        for turn, change in zip(turns, changes):
            age = np.maximum(t - turn, 0.0)
            out = out + change * (age - tau_ps * (1 - np.exp(-age / tau_ps)))
        return out


class Pairs(NamedTuple):
    """Counted pairs, one entry each: record, interval i (cell i to i+1), +1 rising
    or -1 falling, and the time step in ps (voltage step over the segment's slope)."""
    record: np.ndarray
    interval: np.ndarray
    direction: np.ndarray
    step_ps: np.ndarray


def nominal_instants(stop, delays_ps, period_ps=PERIOD_PS):
    """Nominal instants of a record's cells in index order, on its own time axis.

    The clock edge of the record's last pass is at 0. Cells 0..stop close
    their delay after it, and the cells after the stop cell a period earlier.
    """
    delays = np.asarray(delays_ps, dtype=float).reshape(-1)
    if not 0 <= stop < len(delays):
        raise ValueError(f"stop cell {stop} is outside 0..{len(delays) - 1}")
    return np.where(np.arange(len(delays)) > stop, delays - period_ps, delays)


def _stop_cell(instants, period_ps, label):
    """The stop cell that a record's nominal instants imply."""
    cells = len(instants)
    order = np.argsort(instants, kind="stable")
    stop = int(order[-1])
    if np.any(order != (stop + 1 + np.arange(cells)) % cells):
        raise ValueError(f"{label}: nominal instants are not in the cell order of a record "
                         "(cells after the stop cell, then cells 0 to the stop cell)")
    span = instants[order[-1]] - instants[order[0]]
    if np.any(np.diff(instants[order]) <= 0) or span >= period_ps:
        raise ValueError(f"{label}: nominal instants span {span:.1f} ps, "
                         f"not under one period of {period_ps:g} ps")
    return stop


def counted_pairs(values, instants_ps, triangles, tau_ps, period_ps=PERIOD_PS,
                  settle=SETTLE, inside=INSIDE, tolerance=None):
    """The pairs of triangle records that the local step may use.

    `values` holds the input-referred values of one record a row in index
    order, `instants_ps` the cells' nominal instants on each record's own time
    axis, and `triangles` one Triangle a record on that axis, in the units of
    the values. A pair (i, i+1) counts where cell i+1 is the next sample after
    cell i, both nominal instants lie on one segment at least `settle` tau
    after its turning point, and both values lie inside the middle `inside`
    share of the triangle's range.

    With `tolerance`, every counted value must lie within that share of the
    range of the settled tracked triangle (the triangle tau late), and every
    segment's steps must go the way of its slope, so that a swapped slope,
    wrong instants or values in the wrong cell order are errors.
    """
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants_ps, dtype=float)
    if values.ndim == 1:
        values = values[None, :]
    if instants.ndim == 1:
        instants = np.broadcast_to(instants, values.shape)
    if isinstance(triangles, Triangle):
        triangles = [triangles] * len(values)
    triangles = list(triangles)
    if values.ndim != 2 or instants.shape != values.shape or len(triangles) != len(values):
        raise ValueError(f"values {values.shape}, instants {instants.shape} and "
                         f"{len(triangles)} triangles do not make the same records")
    if len(values) == 0 or values.shape[1] < 2:
        raise ValueError("no records")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(instants))):
        raise ValueError("values and instants must be finite")
    if not tau_ps > 0 or not period_ps > 0:
        raise ValueError("tau and the period must be positive")

    cells = values.shape[1]
    found = []
    for record, (volts, times, triangle) in enumerate(zip(values, instants, triangles)):
        label = f"record {record}"
        if not isinstance(triangle, Triangle):
            raise ValueError(f"{label}: its triangle is a {type(triangle).__name__}, "
                             "not a Triangle")
        stop = _stop_cell(times, period_ps, label)
        span = triangle.high - triangle.low
        margin = (1 - inside) / 2 * span
        turns = np.asarray(triangle.turns_ps)

        first = np.arange(cells)
        second = (first + 1) % cells
        segment = triangle.segment(times)
        settled = segment >= 0
        settled[settled] &= times[settled] - turns[segment[settled]] >= settle * tau_ps
        middle = (volts > triangle.low + margin) & (volts < triangle.high - margin)
        keep = ((first != stop) & (segment[first] == segment[second])
                & settled[first] & settled[second] & middle[first] & middle[second])
        if not np.any(keep):
            continue

        pairs = first[keep]
        slopes = triangle.slope(segment[pairs])
        steps = volts[second[pairs]] - volts[pairs]
        if tolerance is not None:
            for k in np.unique(segment[pairs]):
                on = segment[pairs] == k
                if np.sum(steps[on]) * slopes[on][0] <= 0:
                    kind = "rising" if slopes[on][0] > 0 else "falling"
                    raise ValueError(
                        f"{label}: its values go against the {kind} slope from "
                        f"{turns[k]:.0f} to {turns[k + 1]:.0f} ps, so the slope signs of "
                        "the triangle or the records are swapped")
            cells_used = np.unique(np.concatenate([pairs, second[pairs]]))
            expected = triangle.value(times[cells_used] - tau_ps)
            off = np.abs(volts[cells_used] - expected)
            if np.any(off > tolerance * span):
                cell = cells_used[np.argmax(off)]
                raise ValueError(
                    f"{label}: cell {cell} holds {volts[cell]:.4g} where the triangle is at "
                    f"{triangle.value(times[cell] - tau_ps):.4g}, so its nominal instants, "
                    "stop cell or cell order are wrong")

        found.append(np.column_stack([np.full(len(pairs), record), pairs,
                                      np.sign(slopes), steps / slopes]))

    if not found:
        return Pairs(*(np.zeros(0, dtype=kind) for kind in (int, int, int, float)))
    table = np.vstack(found)
    return Pairs(table[:, 0].astype(int), table[:, 1].astype(int),
                 table[:, 2].astype(int), table[:, 3])


def counts(pairs, cells=CELLS):
    """Records that hold each interval on a rising slope (column 0) and on a falling one."""
    out = np.zeros((cells, 2), dtype=int)
    for column, direction in enumerate((1, -1)):
        on = pairs.direction == direction
        seen = np.unique(np.column_stack([pairs.record[on], pairs.interval[on]]), axis=0)
        np.add.at(out[:, column], seen[:, 1], 1)
    return out


# record table

class TableRecord(NamedTuple):
    stop: int
    slope_ps: float
    instants_ps: np.ndarray
    triangle: Triangle


# Only 1.6 ns slopes hold five cells (four pairs) inside the settled middle of the
# range, 960 ps wide at tau 55 ps, so eight records of eight pairs fill the 64
# places exactly. Each row is (first interval on the rising slope, place of the
# first counted cell in time order), and the falling slope holds the four
# intervals eight places on. The second half is two intervals off the first, so
# the two records of a place hold its pair at different levels. LEAD_PS centres
# the five cells in that span at tau 55 ps, which keeps two records a place while
# the instants sit within about 75 ps of their nominal values.
SLOPE_PS = 1600.0
LEAD_PS = 455.0         # rising turn to the first counted cell
ROWS = ((0, 1), (4, 1), (8, 1), (12, 1), (2, 0), (6, 0), (10, 0), (14, 0))


def record_table(delays_ps, low, high, period_ps=PERIOD_PS):
    """The triangle records of the ramp bench, for cells that close `delays_ps`
    after the clock edge of their own pass.

    Each record's triangle starts at `low` two slopes before the rising slope
    that it uses, more than a period before its first sample, and ends at the
    first turning point that falls 200 ps or more after its last sample.
    """
    delays = np.asarray(delays_ps, dtype=float).reshape(-1)
    cells = len(delays)
    spacing = period_ps / cells
    table = []
    for interval, place in ROWS:
        stop = (interval - 1 - place) % cells
        instants = nominal_instants(stop, delays, period_ps)
        rise = instants[(stop + 1 + place) % cells] - LEAD_PS
        last = instants[stop]
        slopes = int(np.ceil((last + spacing - rise) / SLOPE_PS))
        turns = rise + SLOPE_PS * np.arange(-2, slopes + 1)
        table.append(TableRecord(stop, SLOPE_PS, instants, Triangle(turns, low, high, True)))
    return table


def coverage(table, tau_ps, period_ps=PERIOD_PS, settle=SETTLE, inside=INSIDE,
             delays_ps=None):
    """Counts of records that hold each interval on a rising and a falling slope,
    one row an interval (see counts()).

    The values are the table's triangles through a one-pole response of
    `tau_ps`, sampled at the records' nominal instants, or with `delays_ps` at
    those delays after each pass's edge (to try the table on other instants
    than those it was made for).
    """
    if delays_ps is None:
        instants = np.array([record.instants_ps for record in table])
    else:
        instants = np.array([nominal_instants(record.stop, delays_ps, period_ps)
                             for record in table])
    triangles = [record.triangle for record in table]
    values = np.array([t.tracked(i, tau_ps) for t, i in zip(triangles, instants)])
    pairs = counted_pairs(values, instants, triangles, tau_ps, period_ps, settle, inside)
    return counts(pairs, instants.shape[1])
