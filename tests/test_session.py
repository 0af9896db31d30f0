import numpy as np
import pytest

from ringsampler import measure, session


def wave_with_word(stop_cell, valid, end):
    t = np.array([0.0, end - 1e-9, end + 1e-9])
    wave = {"time": t, "out": np.full(3, 0.25), "valid": np.full(3, 1.2 * valid)}
    for k in range(4):
        wave[f"stop{k}"] = np.full(3, 1.2 if stop_cell >> k & 1 else 0.0)
    return wave


@pytest.mark.parametrize("stop_cell", [0, 1, 6, 9, 14, 15])
def test_reads_decodes_the_stop_word(stop_cell):
    record = {"read_start": 1e-6, "read_end": 2e-6}
    _, stop, valid = session.reads(wave_with_word(stop_cell, 1, 2e-6), record, 1.2)
    assert stop == stop_cell
    assert valid


def test_reads_sees_an_invalid_record():
    record = {"read_start": 1e-6, "read_end": 2e-6}
    _, stop, valid = session.reads(wave_with_word(5, 0, 2e-6), record, 1.2)
    assert (stop, valid) == (5, False)


def test_reads_fails_when_the_run_ends_early():
    record = {"read_start": 1e-6, "read_end": 2e-6}
    wave = wave_with_word(3, 1, 1.2e-6)
    with pytest.raises(measure.NgspiceError):
        session.reads(wave, record, 1.2)


def test_sample_times_fall_in_each_cells_second_read_cycle():
    record = {"read_start": 0.0}
    times = session.sample_times(record)
    assert len(times) == session.CELLS
    assert np.allclose(np.diff(times), 4 * session.RCLK)
    # cell 0: start takes one cycle, then bus reset, idle, read, read; falling edge mid-cycle
    assert times[0] == pytest.approx(4.5 * session.RCLK)


def test_source_refuses_an_edge_back_in_time():
    source = session.Source(0.0)
    source.move(2e-9, 1.0)
    with pytest.raises(ValueError):
        source.move(1e-9, 0.0)


def test_record_stop_lies_between_its_clock_edges():
    timeline = session.Timeline(1.2)
    timeline.reset()
    record = timeline.record("dc", level=0.5, hold_level=0.0, stop_cell=6)
    edges = record["edges"]
    assert edges[-2] < record["stop_time"] < edges[-1]
    assert record["read_start"] - record["stop_time"] >= session.HOLD * (1 - 1e-9)
