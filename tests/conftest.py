import numpy as np
import pytest

PERIOD_PS = 3200.0
CELLS = 16


def planted_intervals():
    """Alternating 150/250 ps with four odd ones, the wrap interval among them."""
    intervals = np.array([150.0, 250.0] * 8)
    intervals[3] = 280.0
    intervals[8] = 120.0
    intervals[10] = 170.0
    intervals[15] = 230.0
    assert intervals.sum() == PERIOD_PS
    return intervals


def sample_times(intervals, stop, offset=0.0):
    """Instant of every cell of a record that stops at `stop`, in index order.

    The cells after the stop cell hold the previous pass, one period earlier.
    """
    instants = np.concatenate([[0.0], np.cumsum(intervals)[:-1]])
    period = np.sum(intervals)
    return offset + np.where(np.arange(len(intervals)) > stop, instants - period, instants)


def ramp_records(intervals, stops, slope, start, pedestal=0.0, rng=None):
    """Linear ramps sampled at the planted instants, one record a stop cell.

    slope is in V/ps, and each ramp passes `start` up to 10 ps before the
    record's oldest sample.
    """
    rng = rng or np.random.default_rng(0)
    records = []
    for stop in stops:
        times = sample_times(intervals, stop)
        times = times - times.min() + rng.uniform(0, 10.0)
        records.append(start + slope * times + pedestal)
    return np.array(records), np.array(stops)


def sine_records(intervals, frequencies_hz, count, rng, amplitude=0.1, level=0.25, noise=0.0):
    """Sines of random phase at the planted instants, random stop cells."""
    frequencies = np.resize(np.asarray(frequencies_hz, dtype=float), count)
    stops = rng.integers(0, len(intervals), count)
    volts = np.empty((count, len(intervals)))
    for record in range(count):
        times_s = sample_times(intervals, stops[record]) * 1e-12
        phase = rng.uniform(0, 2 * np.pi)
        angle = 2 * np.pi * frequencies[record] * times_s + phase
        volts[record] = level + amplitude * np.sin(angle)
    volts += noise * rng.standard_normal(volts.shape)
    return volts, stops, frequencies


@pytest.fixture
def planted():
    return planted_intervals()


@pytest.fixture
def make_ramps():
    return ramp_records


@pytest.fixture
def make_sines():
    return sine_records


@pytest.fixture
def times():
    return sample_times


def one_pole(turns, levels, tau, t):
    """A piecewise-linear input through a one-pole response, settled at levels[0]
    before turns[0], stepped exactly from turn to turn."""
    turns = np.asarray(turns, dtype=float)
    levels = np.asarray(levels, dtype=float)
    t = np.asarray(t, dtype=float)

    # output at each turn
    held = [levels[0]]
    for k in range(len(turns) - 1):
        span = turns[k + 1] - turns[k]
        slope = (levels[k + 1] - levels[k]) / span
        lag = slope * tau
        held.append(levels[k + 1] - lag + (held[k] - levels[k] + lag) * np.exp(-span / tau))

    out = np.full(t.shape, levels[0])
    for index, when in np.ndenumerate(t):
        k = np.searchsorted(turns, when, side="right") - 1
        if k < 0:
            continue
        age = when - turns[k]
        if k == len(turns) - 1:
            out[index] = levels[k] + (held[k] - levels[k]) * np.exp(-age / tau)
            continue
        slope = (levels[k + 1] - levels[k]) / (turns[k + 1] - turns[k])
        lag = slope * tau
        out[index] = (levels[k] + slope * age - lag
                      + (held[k] - levels[k] + lag) * np.exp(-age / tau))
    return out


def triangle_records(intervals, stops, rises, slope_ps, tau, delay=1600.0, low=0.15,
                     high=0.35, pedestal=0.0, rising=True):
    """Triangle records sampled at the planted instants through a one-pole response.

    Each record's triangle turns at `low` at its rise time, given in ps after the
    nominal instant of its oldest cell, and runs two slopes before that and two
    periods after. Nominal instants are `delay` plus 200 ps a cell after the
    edge of each pass. Returns the values, nominal instants and triangles.
    """
    from ringsampler.triangle import Triangle, nominal_instants

    cells = len(intervals)
    period = float(np.sum(intervals))
    delays = delay + np.arange(cells) * period / cells
    values, instants, triangles = [], [], []
    for stop, rise in zip(stops, rises):
        nominal = nominal_instants(stop, delays, period)
        turn = nominal.min() + rise
        turns = turn + slope_ps * np.arange(-2, 2 * period / slope_ps + 2)
        ends = (low, high) if rising else (high, low)
        levels = np.resize(ends, len(turns))
        true = sample_times(intervals, stop) + delay
        values.append(one_pole(turns, levels, tau, true) + pedestal)
        instants.append(nominal)
        triangles.append(Triangle(turns, low, high, rising))
    return np.array(values), np.array(instants), triangles


def table_records(intervals, tau=55.0, pedestal=0.0, delay=1600.0):
    """The bench's record table sampled at the planted instants through a one-pole
    response. Returns the values, nominal instants, triangles and stop cells."""
    from ringsampler.triangle import record_table

    delays = delay + np.arange(len(intervals)) * np.sum(intervals) / len(intervals)
    table = record_table(delays, 0.15, 0.35, np.sum(intervals))
    values = [one_pole(record.triangle.turns_ps, record.triangle.levels, tau,
                       sample_times(intervals, record.stop) + delay) for record in table]
    return (np.array(values) + pedestal, np.array([record.instants_ps for record in table]),
            [record.triangle for record in table], [record.stop for record in table])


@pytest.fixture
def make_triangles():
    return triangle_records


@pytest.fixture
def make_table():
    return table_records
