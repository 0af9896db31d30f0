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
    # cell 0: bus reset from the first falling edge, idle, read, read; falling
    # edge of the second read cycle, 18.75 ns after the read switch closed
    assert times[0] == pytest.approx(3.5 * session.RCLK)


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


@pytest.mark.parametrize("time", [0.0, 1e-9, 3.125e-9, 3.2e-9, 1.0001e-6])
def test_next_rclk_edge_is_the_first_rising_edge_at_or_after(time):
    edge = session.next_rclk_edge(time)
    assert edge >= time - 1e-15
    assert edge - time < session.RCLK
    # rising edges of the sine clock lie a quarter cycle into each cycle
    cycles = (edge - session.RCLK_PHASE) / session.RCLK
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_read_starts_on_a_rising_rclk_edge():
    timeline = session.Timeline(1.2)
    timeline.reset()
    record = timeline.record("dc", level=0.5, hold_level=0.0, stop_cell=6)
    assert session.next_rclk_edge(record["read_start"]) == pytest.approx(record["read_start"])


def test_shape_record_follows_its_points_from_the_record_edge():
    timeline = session.Timeline(1.2)
    timeline.reset()
    shape = [(-4e-9, 0.0), (-2.4e-9, 1.0), (-0.8e-9, 0.0), (0.8e-9, 1.0)]
    record = timeline.record("shape", shape=shape, stop_cell=5, hold_level=0.5)
    times, levels = zip(*timeline.unit.points)
    edge = record["record_edge"]
    for when, level in shape:
        assert np.interp(edge + when, times, levels) == pytest.approx(level)
    # halfway along the second slope
    assert np.interp(edge - 1.6e-9, times, levels) == pytest.approx(0.5)


def test_shape_record_refuses_a_shape_that_starts_before_the_record():
    timeline = session.Timeline(1.2)
    timeline.reset()
    with pytest.raises(ValueError):
        timeline.record("shape", shape=[(-40e-9, 0.0), (-38.4e-9, 1.0)], stop_cell=5)


def test_phase_points_split_each_record():
    timeline = session.Timeline(1.2)
    timeline.reset()
    record = timeline.record("dc", level=0.5, hold_level=0.0, stop_cell=6)
    held = record["stop_time"] + 2 * session.PERIOD
    t = np.array([0.0, held - 1e-9, held + 1e-9, held + 2e-9,
                  record["read_start"] + 1e-9, record["read_end"] - 1e-9])
    counts = session.phase_points({"time": t}, timeline)
    assert counts == {"write": 2, "hold": 2, "read": 2}


def test_milestones_name_each_record_in_time_order():
    timeline = session.Timeline(1.2)
    timeline.reset()
    for aim in (3, 9):
        timeline.record("dc", level=0.5, hold_level=0.0, stop_cell=aim)
    times = [when for when, _ in timeline.milestones]
    assert times == sorted(times)
    assert [line for _, line in timeline.milestones] == [
        "record 0 (dc) written", "record 0 read", "record 1 (dc) written", "record 1 read"]


def test_environment_refuses_unknown_arguments(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        session.Environment.for_bench("ramp", ["--corners", "tt"])


def test_first_edge_interval_uses_the_first_edge_after_the_start():
    t = np.linspace(0, session.START + 20e-9, 20001)
    def tap(delay):
        # an early glitch before the start, then the probe edge after it
        early = (t > 1e-9) & (t < 2e-9)
        late = t > session.START + delay
        return np.where(early | late, 1.2, 0.0)
    wave = {"time": t, "tap_first": tap(2e-9), "tap_last": tap(2e-9 + 15 * 180e-12)}
    assert session.first_edge_interval(wave, 1.2) == pytest.approx(180.0, abs=0.2)
