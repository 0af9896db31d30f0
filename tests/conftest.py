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
