"""Two-step time calibration, after "Novel Calibration Method for Switched Capacitor
Arrays Enables Time Measurements with Sub-Picosecond Resolution", section IV.B."""

from typing import NamedTuple

import numpy as np

from . import triangle
from .measure import edge_times
from .records import Records, time_cells, to_index_order


def _records(records, stops, label):
    """Voltages in index order and stop cells, from Records or from arrays."""
    if isinstance(records, Records):
        if stops is not None:
            raise ValueError(f"{label} records carry their own stop cells")
        if not np.all(records.valid):
            raise ValueError(f"{label} record {np.flatnonzero(~records.valid)[0]} is not valid, "
                             "so some of its cells were never written")
        records = to_index_order(records)
        volts, stops = records.volts, records.stop
    else:
        if stops is None:
            raise ValueError(f"{label} records given as an array need their stop cells")
        volts = np.asarray(records, dtype=float)
        if volts.ndim == 1:
            volts = volts[None, :]
        stops = np.asarray(stops, dtype=int).reshape(-1)

    if volts.ndim != 2 or len(volts) != len(stops) or len(volts) == 0:
        raise ValueError(f"{len(stops)} stop cells for {label} records of shape {volts.shape}")
    if not np.all(np.isfinite(volts)):
        raise ValueError(f"{label} records hold NaN or infinite values")
    cells = volts.shape[1]
    if np.any((stops < 0) | (stops >= cells)):
        raise ValueError(f"{label} stop cells must lie in 0..{cells - 1}")
    return volts, stops


def _mean_steps(volts, stops, label, sign):
    """Mean voltage step of every pair (i, i+1) over the records that hold it.

    The pair (stop, stop + 1) spans a whole period less one interval, so it is
    left out of its record.
    """
    count, cells = volts.shape
    steps = np.roll(volts, -1, axis=1) - volts

    # The stop pair jumps a whole ramp back, so it is the largest step. Anywhere
    # else, the stop cell or the cell order is wrong, and the slope test below
    # would blame the slope.
    jump = np.argmax(np.abs(steps), axis=1)
    wrong = np.flatnonzero(jump != stops)
    if len(wrong):
        record = wrong[0]
        raise ValueError(f"{label} record {record} jumps between cells {jump[record]} and "
                         f"{(jump[record] + 1) % cells}, not after its stop cell "
                         f"{stops[record]}, so its stop cell or cell order is wrong")

    held = np.ones_like(steps, dtype=bool)
    held[np.arange(count), stops] = False
    held_steps = np.where(held, steps, 0.0)

    totals = held_steps.sum(axis=1)
    wrong = np.flatnonzero(sign * totals <= 0)
    if len(wrong):
        record = wrong[0]
        raise ValueError(f"{label} record {record} (stop cell {stops[record]}) has summed "
                         f"steps of {totals[record]:+.4g} V, so its slope is not {label}")

    covered = held.sum(axis=0)
    if np.any(covered == 0):
        missing = np.flatnonzero(covered == 0).tolist()
        raise ValueError(f"intervals {missing} are in no {label} record, because every one "
                         "stops there, so records with other stop cells are needed")
    return held_steps.sum(axis=0) / covered


def local_step(rising, falling, period_ps, stop_cells=None):
    """Intervals from voltage steps between neighbouring cells on linear ramps.

    Interval i runs from cell i to cell i+1, and the last one from the last
    cell to cell 0 of the next period. `rising` and `falling` are records
    corrected to input-referred volts, either as Records (any order) or as
    arrays in index order with `stop_cells` = (rising stop cells, falling
    stop cells). The mean steps of the rising records and the sign-flipped
    ones of the falling records are averaged, so each cell's pedestal
    cancels, and the sixteen are scaled to the period (the paper's section
    IV.B.1, eqs. 6 to 9). Every record of one direction must have the same
    slope.

    Cells with different bandwidths lag a ramp by different delays, and the
    local step takes those as part of the intervals. The global step removes
    them (the journal version of the same paper, section IV.B).
    """
    rising_stops, falling_stops = stop_cells if stop_cells is not None else (None, None)
    rising_volts, rising_stops = _records(rising, rising_stops, "rising")
    falling_volts, falling_stops = _records(falling, falling_stops, "falling")
    if rising_volts.shape[1] != falling_volts.shape[1]:
        raise ValueError("rising and falling records have different cell counts")

    rising_steps = _mean_steps(rising_volts, rising_stops, "rising", +1)
    falling_steps = _mean_steps(falling_volts, falling_stops, "falling", -1)
    steps = (rising_steps - falling_steps) / 2

    if np.any(steps <= 0):
        bad = np.flatnonzero(steps <= 0).tolist()
        raise ValueError(f"intervals {bad} come out non-positive, so the ramps are too noisy "
                         "or not linear")
    return steps * period_ps / steps.sum()


def interval_name(interval, cells=16):
    """How an error names an interval, the wrap interval by both its cells."""
    if interval == cells - 1:
        return f"interval {interval} (cell {interval} to cell 0 of the next pass)"
    return f"interval {interval} (cell {interval} to cell {interval + 1})"


def triangle_local_step(values, instants_ps, triangles, tau_ps, period_ps,
                        settle=triangle.SETTLE, inside=triangle.INSIDE, tolerance=0.15):
    """Intervals from the settled straight parts of triangle records.

    `values` holds one record a row, the cells' input-referred values in index
    order (each read through its own curve from fit_curve). `instants_ps`
    holds each cell's nominal instant on the record's own time axis (one row
    a record, or one row for all), and `triangles` one triangle.Triangle a
    record on the same axis and in the units of the values. The pairs that
    count are those of triangle.counted_pairs, and each gives a time step,
    its voltage step over the slope of its segment, so records of different
    slopes mix. Each interval's rising steps and sign-flipped falling steps
    are averaged over every record that holds them, the two directions are
    averaged so that pedestals cancel, and the sixteen are scaled to the
    period (the paper's section IV.B.1, eqs. 6 to 9).

    `values` may also be Records in either order, whose stop cells must then
    be those of the instants.

    An interval without a counted pair on both slopes is an error that names
    it. So is a record whose values go against its slope, or that lies off
    its tracked triangle by more than `tolerance` of the range (None leaves
    out both checks of the records).
    """
    if isinstance(values, Records):
        values = _indexed(values, instants_ps, period_ps)
    pairs = triangle_pairs(values, instants_ps, triangles, tau_ps, period_ps, settle, inside,
                           tolerance)
    return _mean_intervals(pairs, np.asarray(values).shape[-1], period_ps)


def triangle_pairs(values, instants_ps, triangles, tau_ps, period_ps,
                   settle=triangle.SETTLE, inside=triangle.INSIDE, tolerance=0.15):
    """The pairs that triangle_local_step counts, with the same arguments, one entry
    a pair (triangle.Pairs); triangle.counts() gives their coverage."""
    if isinstance(values, Records):
        values = _indexed(values, instants_ps, period_ps)
    return triangle.counted_pairs(values, instants_ps, triangles, tau_ps, period_ps,
                                    settle, inside, tolerance)


def _indexed(records, instants_ps, period_ps):
    """Values in index order from Records, checked against the instants' stop cells."""
    volts, stops = _records(records, None, "triangle")
    instants = np.broadcast_to(np.asarray(instants_ps, dtype=float), volts.shape)
    order = np.argsort(instants, axis=1, kind="stable")
    implied = order[:, -1]
    wrong = np.flatnonzero(implied != stops)
    if len(wrong):
        record = wrong[0]
        raise ValueError(f"triangle record {record} stops at cell {stops[record]}, "
                         f"but its nominal instants end at cell {implied[record]}")
    return volts


def _mean_intervals(pairs, cells, period_ps):
    """Mean rising and sign-flipped falling step of every interval, averaged and scaled."""
    means, missing = [], {}
    for direction, kind in ((1, "rising"), (-1, "falling")):
        on = pairs.direction == direction
        total = np.bincount(pairs.interval[on], pairs.step_ps[on], minlength=cells)
        count = np.bincount(pairs.interval[on], minlength=cells)
        means.append(np.divide(total, count, out=np.zeros(cells), where=count > 0))
        for interval in np.flatnonzero(count == 0):
            missing.setdefault(interval, []).append(kind)
    if missing:
        names = [f"{interval_name(interval, cells)} on no {' and no '.join(kinds)} slope"
                 for interval, kinds in sorted(missing.items())]
        raise ValueError("no counted pair holds " + ", ".join(names)
                         + ", so the records need other phases or stop cells")

    steps = (means[0] + means[1]) / 2
    if np.any(steps <= 0):
        bad = np.flatnonzero(steps <= 0).tolist()
        raise ValueError(f"intervals {bad} come out non-positive, so the records are too "
                         "noisy or not on their triangles")
    return steps * period_ps / steps.sum()


class Quadrature(NamedTuple):
    instants_ps: np.ndarray
    spread_ps: np.ndarray


def quadrature_instants(sine, cosine, offset, frequency_hz, reference_ps, nominal_ps,
                        amplitude=None, cosine_reference_ps=None):
    """Each cell's effective sampling instant from two sines in quadrature.

    Pass n of the sine record writes offset + A sin(w (t - edge_n - reference))
    and the same pass of the cosine record offset + A cos(w (t - edge_n -
    reference)), where edge_n is the clock edge of the pass that the cell
    samples in and w = 2 pi `frequency_hz`. `sine` and `cosine` hold the
    cells' held values, input-referred through their DC curves, one pass a
    row in index order, and `reference_ps` is one time or one a pass. The
    tracking response scales both sines of a cell alike, so atan2 gives the
    phase whatever the cell's gain, and the instant (relative to its own
    pass's edge, in ps) is taken within half a sine period of `nominal_ps`,
    then averaged over the passes. `spread_ps` is the rms over the passes.

    Where the cosine passes have references of their own, they go in
    `cosine_reference_ps`, and the cosine is first turned back to the sine's
    reference. They must lie within a sixth of a sine period of the sine's
    reference (modulo half a period), so that the two stay far from in phase.

    With `amplitude`, a cell whose held sine has under half that amplitude
    or over 1.2 times it is an error, because its values are then not a
    quadrature pair. The check is made after the cosine is turned.
    """
    sine = np.atleast_2d(np.asarray(sine, dtype=float))
    cosine = np.atleast_2d(np.asarray(cosine, dtype=float))
    nominal = np.asarray(nominal_ps, dtype=float).reshape(-1)
    if sine.shape != cosine.shape or sine.shape[1] != len(nominal) or sine.size == 0:
        raise ValueError(f"sine {sine.shape}, cosine {cosine.shape} and {len(nominal)} "
                         "nominal instants do not make the same passes and cells")
    if not (np.all(np.isfinite(sine)) and np.all(np.isfinite(cosine))):
        raise ValueError("held values must be finite")
    if not frequency_hz > 0:
        raise ValueError("the sine frequency must be positive")
    reference = np.broadcast_to(np.asarray(reference_ps, dtype=float).reshape(-1, 1),
                                (len(sine), 1))

    sine_period_ps = 1e12 / frequency_hz
    in_phase = sine - offset
    quadrature = cosine - offset
    if cosine_reference_ps is not None:
        # cos(u + d) = cos(u) cos(d) - sin(u) sin(d), with u on the sine's reference
        shift = np.broadcast_to(np.asarray(cosine_reference_ps, dtype=float).reshape(-1, 1),
                                (len(sine), 1))
        turn = 2 * np.pi * (reference - shift) / sine_period_ps
        if np.any(np.abs(np.cos(turn)) < 0.5):
            raise ValueError("the cosine's references lie too near a quarter period from "
                             "the sine's, so the two are nearly in phase")
        quadrature = (quadrature + in_phase * np.sin(turn)) / np.cos(turn)
    if amplitude is not None:
        radius = np.hypot(in_phase, quadrature)
        bad = (radius < 0.5 * amplitude) | (radius > 1.2 * amplitude)
        if np.any(bad):
            row, cell = np.argwhere(bad)[0]
            raise ValueError(f"pass {row}, cell {cell}: held sine of amplitude "
                             f"{radius[row, cell]:.4g} against {amplitude:.4g} at the input, "
                             "so the sine and cosine values do not belong together")

    instants = reference + np.arctan2(in_phase, quadrature) / (2 * np.pi) * sine_period_ps

    # each pass within half a sine period of the nominal instant
    instants -= sine_period_ps * np.round((instants - nominal) / sine_period_ps)
    # then of the passes' circular mean, so that passes astride a boundary agree
    angle = 2 * np.pi * (instants - nominal) / sine_period_ps
    centre = nominal + np.angle(np.exp(1j * angle).mean(axis=0)) / (2 * np.pi) * sine_period_ps
    instants -= sine_period_ps * np.round((instants - centre) / sine_period_ps)
    return Quadrature(instants.mean(axis=0), instants.std(axis=0))


def _crossing_fraction(before, after, interval_ps, omega, interpolation):
    """Where in its interval the sine crosses zero, as a fraction 0..1."""
    if interpolation == "linear":
        return before / (before - after)

    # before = A sin(phi) and after = A sin(phi + theta) fix phi whatever A is
    theta = omega * interval_ps
    phi = np.arctan(before * np.sin(theta) / (after - before * np.cos(theta)))
    return -phi / theta


def global_step(records, frequency_hz, intervals_ps, period_ps, stop_cells=None,
                level=None, passes=20, relaxation=1.0, min_span=None,
                interpolation="linear"):
    """Refine intervals from zero crossings of sine records.

    For every pair of crossings of the same slope that lie at least `min_span`
    samples apart in a record (half the record by default), the intervals
    between them are scaled so that the crossings lie a whole number of sine
    periods apart (the paper's section IV.B.2, eqs. 10 to 12). The records
    are gone through `passes` times, with the weight of each correction
    falling linearly from `relaxation` to average out noise, and the
    intervals are scaled back to the period after every pass.

    `frequency_hz` is one frequency or one a record. The crossings are about
    `level`, which should be the sine's offset where that is known, since
    the mean of all samples (the default) was 0.6 mV off over 100 records
    of random phase. They are interpolated linearly as in the paper, or
    with interpolation="sine", which is exact for a pure sine of the known
    frequency. Near 600 MHz, linear interpolation on 200 ps intervals
    leaves about 1 ps rms, and about 4 ps on alternating 150 and 250 ps
    intervals, so the calibration should use the sine.

    A sine period Ts between half and the whole record works, but where
    Ts / T lies near n / h for a whole n and h up to cells / 2, the pattern
    of period cells / h is barely seen and converges slowly (Ts = T / 2, or
    625 MHz, and Ts = 2 T / 3, or 470 MHz, with T = 3.2 ns). Records at two
    frequencies avoid that.
    """
    volts, stops = _records(records, stop_cells, "sine")
    intervals = np.asarray(intervals_ps, dtype=float).reshape(-1).copy()
    count, cells = volts.shape
    if len(intervals) != cells or np.any(intervals <= 0):
        raise ValueError(f"need {cells} positive starting intervals")
    frequency_hz = np.broadcast_to(np.asarray(frequency_hz, dtype=float), (count,))
    if np.any(frequency_hz <= 0):
        raise ValueError("sine frequencies must be positive")
    if interpolation not in ("linear", "sine"):
        raise ValueError(f"interpolation '{interpolation}' is neither 'linear' nor 'sine'")
    if not 0 < relaxation <= 1:
        raise ValueError("relaxation must lie in (0, 1]")
    if int(passes) < 1:
        raise ValueError("at least one pass is needed")
    if min_span is None:
        min_span = cells // 2
    if level is None:
        level = float(volts.mean())

    # crossing pairs of each record, found once because they depend on the voltages only
    order = time_cells(stops, cells)
    samples = np.take_along_axis(volts, order, axis=1) - level
    pairs = []
    for record in range(count):
        u = samples[record]
        rising = np.flatnonzero((u[:-1] < 0) & (u[1:] >= 0))
        falling = np.flatnonzero((u[:-1] > 0) & (u[1:] <= 0))
        for crossings in (rising, falling):
            for a in range(len(crossings)):
                for b in range(a + 1, len(crossings)):
                    if crossings[b] - crossings[a] >= min_span:
                        pairs.append((record, crossings[a], crossings[b]))
    if not pairs:
        raise ValueError("no record holds two crossings of the same slope "
                         f"{min_span} or more samples apart")

    passes = int(passes)
    for step in range(passes):
        weight = relaxation * (passes - step) / passes
        for record, a, b in pairs:
            u = samples[record]
            cell = order[record]
            sine_period_ps = 1e12 / frequency_hz[record]
            omega = 2 * np.pi / sine_period_ps
            first = _crossing_fraction(u[a], u[a + 1], intervals[cell[a]], omega, interpolation)
            last = _crossing_fraction(u[b], u[b + 1], intervals[cell[b]], omega, interpolation)

            # share of each interval that lies between the two crossings
            share = np.zeros(cells)
            share[cell[a + 1:b]] = 1.0
            share[cell[a]] += 1 - first
            share[cell[b]] += last
            span = share @ intervals
            periods = max(1, round(span / sine_period_ps))

            # The paper scales only the intervals wholly between the crossings.
            # With 16 cells the two cut intervals are a large part of the span,
            # and that update diverged on synthetic records, so every interval
            # is scaled by its share instead, which still lands the span exactly.
            miss = periods * sine_period_ps - span
            intervals *= 1 + weight * miss * share / (share ** 2 @ intervals)
            if np.any(intervals <= 0):
                raise ValueError(f"sine record {record} drove an interval to zero, so the "
                                 "starting intervals are too far off")
        intervals *= period_ps / intervals.sum()
    return intervals


def effective_instants(t, v_line, t_close, v_hold, pedestal, window=None):
    """Each cell's effective sampling instant on a ramp.

    It is the crossing nearest to the cell's nominal close time where the line
    voltage equals the held value less its pedestal. With `window`, a crossing
    further than that from the close time is an error.
    """
    t_close = np.asarray(t_close, dtype=float).reshape(-1)
    targets = np.asarray(v_hold, dtype=float).reshape(-1) - np.asarray(pedestal, dtype=float)
    targets = np.broadcast_to(targets, t_close.shape)

    instants = np.empty_like(t_close)
    for cell, (close, target) in enumerate(zip(t_close, targets)):
        crossings = np.concatenate([edge_times(t, v_line, target, rising=True),
                                    edge_times(t, v_line, target, rising=False)])
        if len(crossings) == 0:
            raise ValueError(f"cell {cell}: the line never reaches {target:.6g} V")
        nearest = crossings[np.argmin(np.abs(crossings - close))]
        if window is not None and abs(nearest - close) > window:
            raise ValueError(f"cell {cell}: the line reaches {target:.6g} V only "
                             f"{nearest - close:+.4g} from its close time")
        instants[cell] = nearest
    return instants


def intervals_from_instants(instants_ps, period_ps):
    """Intervals between the cells' instants of one period, the last one wrapping to cell 0."""
    instants = np.asarray(instants_ps, dtype=float).reshape(-1)
    intervals = np.append(np.diff(instants), period_ps - (instants[-1] - instants[0]))
    if np.any(intervals <= 0):
        bad = np.flatnonzero(intervals <= 0).tolist()
        raise ValueError(f"intervals {bad} are not positive, so the instants do not rise "
                         "within one period")
    return intervals


def rms_error(recovered, true):
    recovered = np.asarray(recovered, dtype=float)
    true = np.asarray(true, dtype=float)
    if recovered.shape != true.shape:
        raise ValueError(f"shapes {recovered.shape} and {true.shape} differ")
    return float(np.sqrt(np.mean((recovered - true) ** 2)))
