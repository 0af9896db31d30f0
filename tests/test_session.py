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


def gates_closing_at(t, closes, vdd=1.2):
    """Write gates that are high until their close, then low."""
    return {f"wr{k}": np.where(t < when, vdd, 0.0) for k, when in enumerate(closes)}


def test_first_pass_intervals_take_the_closes_after_the_edge():
    t = np.linspace(0, 20e-9, 200001)
    closes = 5e-9 + 1.6e-9 + np.cumsum(np.r_[0, np.full(15, 190e-12)])
    closes[7:] += 30e-12
    wave = {"time": t, **gates_closing_at(t, closes)}
    # an earlier close of cell 3, before the pass's edge, is not taken
    wave["wr3"] = np.where((t > 1e-9) & (t < 2e-9), 0.0, wave["wr3"])
    intervals = session.first_pass_intervals(wave, 5e-9, 1.2)
    expected = np.full(15, 190.0)
    expected[6] = 220.0
    assert intervals == pytest.approx(expected, abs=0.2)


def test_first_pass_intervals_fail_when_a_cell_never_closes():
    t = np.linspace(0, 20e-9, 2001)
    closes = 6.6e-9 + 200e-12 * np.arange(16)
    wave = {"time": t, **gates_closing_at(t, closes)}
    wave["wr9"] = np.full_like(t, 1.2)
    with pytest.raises(measure.NgspiceError):
        session.first_pass_intervals(wave, 5e-9, 1.2)


@pytest.mark.parametrize("mean, near", [(200.0, True), (209.9, True), (190.1, True),
                                        (210.1, False), (189.9, False), (400.0, False)])
def test_check_guess_holds_the_first_pass_within_five_percent(mean, near):
    intervals = np.full(15, mean)
    intervals[3] += 4.0
    intervals[11] -= 4.0
    assert session.check_guess(intervals, "tt") is near


@pytest.mark.parametrize("cell", [0, 14])
def test_check_sessions_finds_one_cell_off_in_any_session(cell):
    base = 200.0 + np.linspace(-2, 2, 15)
    off = base.copy()
    off[cell] += 2 * session.SESSION_SPREAD_PS
    assert session.check_sessions([base, base.copy(), base + 0.1 * session.SESSION_SPREAD_PS])
    assert not session.check_sessions([base, off, base])
    assert not session.check_sessions([off, base, base])


def test_lead_in_is_the_same_in_every_session():
    first, second = session.Timeline(1.2), session.Timeline(1.2)
    first.lead_in()
    second.lead_in(keep_running=True)
    assert first.lead_edge == second.lead_edge
    # nothing moves until the pass has closed
    quiet = first.lead_edge + 2 * session.PERIOD
    for name in ("clk", "stop", "rst", "unit"):
        a = [point for point in getattr(first, name).points if point[0] < quiet]
        b = [point for point in getattr(second, name).points if point[0] < quiet]
        assert a == b
    assert first.stop.points[-1][1] == 1.0
    assert second.stop.points[-1][1] == 0.0


def test_record_releases_stop_half_way_through_a_running_clock_period():
    timeline = session.Timeline(1.2)
    timeline.lead_in()
    record = timeline.record("dc", level=0.5, hold_level=0.0, stop_cell=6)
    rising = [t for (t, v), (_, before) in zip(timeline.clk.points[1:], timeline.clk.points)
              if v == 1.0 and before == 0.0]
    release = [t for (t, v), (_, before) in zip(timeline.stop.points[1:], timeline.stop.points)
               if v == 0.0 and before == 1.0][-1]
    edge_before = max(t for t in rising if t < release)
    assert release - edge_before == pytest.approx(session.PERIOD / 2, abs=session.EDGE)
    assert record["edges"][0] + session.EDGE - edge_before == pytest.approx(session.PERIOD)


def test_cost_reads_the_last_rusage_of_a_log():
    log = "\n".join(["Total iterations = 100", "Transient timepoints = 20",
                     "Transient analysis time = 3.5", "Total iterations = 13704",
                     "Transient iterations = 13232", "Transient timepoints = 2714",
                     "Transient analysis time = 279.712"])
    assert session.cost(log) == "2714 time points, 13704 iterations, 280 s"


def test_cost_fails_without_rusage():
    with pytest.raises(measure.NgspiceError):
        session.cost("Total iterations = 100\nTransient timepoints = 20")
