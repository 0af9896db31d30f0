import numpy as np
import pytest
from scipy.integrate import solve_ivp

from ringsampler import triangle
from ringsampler.triangle import Triangle

PERIOD_PS = 3200.0
BENCH_DELAYS = 1600.0 + 200.0 * np.arange(16)
TAU_TT = 55.0
TAU_SLOW = 72.0


def test_levels_slopes_and_segments():
    wave = Triangle([0.0, 1600.0, 2800.0, 4400.0], 0.15, 0.35, rising=True)
    np.testing.assert_allclose(wave.levels, [0.15, 0.35, 0.15, 0.35])
    np.testing.assert_allclose(wave.value([-100.0, 800.0, 2200.0, 5000.0]),
                               [0.15, 0.25, 0.25, 0.35])
    np.testing.assert_allclose(wave.slope(np.arange(3)), [0.2 / 1600, -0.2 / 1200, 0.2 / 1600])
    np.testing.assert_array_equal(wave.segment([-1.0, 0.0, 1600.0, 4399.0, 4400.0]),
                                  [-1, 0, 1, 2, -1])

    falling = Triangle([0.0, 1600.0], 0.15, 0.35, rising=False)
    assert falling.slope(0) == pytest.approx(-0.2 / 1600)
    assert falling.points() == [(0.0, 0.35), (1600.0, 0.15)]


@pytest.mark.parametrize("turns, low, high", [
    ([0.0], 0.15, 0.35),
    ([0.0, 1600.0, 1600.0], 0.15, 0.35),
    ([0.0, np.nan], 0.15, 0.35),
    ([0.0, 1600.0], 0.35, 0.15),
])
def test_bad_triangles(turns, low, high):
    with pytest.raises(ValueError):
        Triangle(turns, low, high)


def test_tracked_triangle_against_an_integrated_pole(make_triangles):
    tau = 55.0
    wave = Triangle([-3000.0, -1400.0, 200.0, 1400.0, 3000.0], 0.15, 0.35, rising=False)
    t = np.linspace(-3500.0, 4000.0, 301)
    solution = solve_ivp(lambda time, y: (wave.value(time) - y) / tau, (-3500.0, 4000.0),
                         [0.35], t_eval=t, max_step=5.0, rtol=1e-10, atol=1e-12)
    np.testing.assert_allclose(wave.tracked(t, tau), solution.y[0], atol=1e-8)

    # settled on a slope, the pole follows tau late
    assert wave.tracked(1300.0, tau) == pytest.approx(wave.value(1300.0 - tau), abs=1e-9)


def test_nominal_instants_follow_the_stop_cell():
    delays = 200.0 * np.arange(16)
    instants = triangle.nominal_instants(5, delays, PERIOD_PS)
    np.testing.assert_allclose(instants[:6], delays[:6])
    np.testing.assert_allclose(instants[6:], delays[6:] - PERIOD_PS)
    np.testing.assert_allclose(triangle.nominal_instants(15, delays, PERIOD_PS), delays)
    with pytest.raises(ValueError, match="stop cell 16"):
        triangle.nominal_instants(16, delays, PERIOD_PS)


# pair selection

def test_stop_pair_and_pairs_outside_the_middle_are_left_out():
    # one long rising slope under the whole record, settled from its start
    stop = 9
    instants = triangle.nominal_instants(stop, 200.0 * np.arange(16), PERIOD_PS)
    wave = Triangle([instants.min() - 1000.0, instants.max() + 1000.0], 0.0, 1.0)
    values = wave.tracked(instants, TAU_TT)
    pairs = triangle.counted_pairs(values, instants, wave, TAU_TT, PERIOD_PS)

    inside = (values > 0.2) & (values < 0.8)
    expected = [i for i in range(16) if i != stop and inside[i] and inside[(i + 1) % 16]]
    assert pairs.interval.tolist() == expected
    assert stop not in expected and len(expected) >= 4
    np.testing.assert_allclose(pairs.step_ps, 200.0, atol=1e-6)
    assert set(pairs.direction) == {1}


def test_stop_pair_is_left_out_where_both_cells_are_inside():
    # a slope so long that the whole record lies in the middle of the range
    stop = 6
    instants = triangle.nominal_instants(stop, 200.0 * np.arange(16), PERIOD_PS)
    wave = Triangle([-20000.0, 20000.0], 0.0, 1.0)
    values = wave.tracked(instants, TAU_TT)
    assert np.all((values > 0.4) & (values < 0.6))
    pairs = triangle.counted_pairs(values, instants, wave, TAU_TT, PERIOD_PS)
    assert pairs.interval.tolist() == [i for i in range(16) if i != stop]


def test_pair_across_a_turn_is_left_out():
    # with a fast pole and the whole range allowed, only the turn itself splits the pair
    instants = triangle.nominal_instants(15, 200.0 * np.arange(16), PERIOD_PS)
    wave = Triangle([-2000.0, instants[7] + 100.0, instants[7] + 1700.0], 0.0, 1.0)
    values = wave.tracked(instants, 10.0)
    pairs = triangle.counted_pairs(values, instants, wave, 10.0, PERIOD_PS, inside=1.0)
    assert 7 not in pairs.interval
    assert {6, 8} <= set(pairs.interval.tolist())


def test_pair_within_six_tau_of_a_turn_is_left_out():
    instants = triangle.nominal_instants(15, 200.0 * np.arange(16), PERIOD_PS)
    # falling turn 100 ps before cell 4, so cells 4 and 5 lie 100 and 300 ps after it
    wave = Triangle([instants[4] - 1700.0, instants[4] - 100.0, instants[4] + 1500.0],
                    0.0, 1.0, rising=True)
    values = wave.tracked(instants, 80.0)

    # a triangle that turns beyond the range keeps those cells inside the middle
    values = 0.5 + 0.1 * (values - 0.5)
    counted = triangle.counted_pairs(values, instants, wave, 80.0, PERIOD_PS)
    early = triangle.counted_pairs(values, instants, wave, 80.0, PERIOD_PS, settle=1.0)
    assert 4 not in counted.interval and 5 not in counted.interval
    assert 4 in early.interval


# the bench's table

def test_table_records_and_triangles():
    table = triangle.record_table(BENCH_DELAYS, 0.15, 0.35, PERIOD_PS)
    assert len(table) == 8
    assert len({record.stop for record in table}) == 8
    for record in table:
        assert record.slope_ps == 1600.0
        turns = np.asarray(record.triangle.turns_ps)
        np.testing.assert_allclose(np.diff(turns), 1600.0)
        assert record.triangle.rising and record.triangle.levels[0] == 0.15
        np.testing.assert_allclose(record.instants_ps,
                                   triangle.nominal_instants(record.stop, BENCH_DELAYS))
        assert turns[0] < record.instants_ps.min() - PERIOD_PS
        assert turns[-1] >= record.instants_ps.max() + 200.0

        # slope within 0.12 to 0.17 mV/ps
        assert 0.12e-3 <= 0.2 / record.slope_ps <= 0.17e-3


@pytest.mark.parametrize("delays", [BENCH_DELAYS, 200.0 * np.arange(16)])
@pytest.mark.parametrize("tau", [TAU_TT, TAU_SLOW])
def test_table_covers_every_interval_twice_on_both_slopes(delays, tau):
    table = triangle.record_table(delays, 0.15, 0.35, PERIOD_PS)
    counts = triangle.coverage(table, tau, PERIOD_PS)
    np.testing.assert_array_equal(counts, np.full((16, 2), 2))

    # the two records of each place hold its pair at different levels
    instants = np.array([record.instants_ps for record in table])
    triangles = [record.triangle for record in table]
    values = np.array([t.tracked(i, tau) for t, i in zip(triangles, instants)])
    pairs = triangle.counted_pairs(values, instants, triangles, tau, PERIOD_PS)
    for interval in range(16):
        for direction in (1, -1):
            on = (pairs.interval == interval) & (pairs.direction == direction)
            first_cell = values[pairs.record[on], interval]
            assert abs(first_cell[0] - first_cell[1]) > 0.02


def test_table_coverage_with_the_wrap_interval():
    table = triangle.record_table(BENCH_DELAYS, 0.15, 0.35, PERIOD_PS)
    assert 15 not in [record.stop for record in table]

    # records that stop at cell 15 never show the wrap interval
    stopped = [record._replace(instants_ps=triangle.nominal_instants(15, BENCH_DELAYS))
               for record in table]
    counts = triangle.coverage(stopped, TAU_TT, PERIOD_PS)
    assert counts[15].tolist() == [0, 0]


def test_table_margin_for_instants_off_their_nominal_values():
    table = triangle.record_table(BENCH_DELAYS, 0.15, 0.35, PERIOD_PS)
    for shift in (-75.0, 75.0):
        counts = triangle.coverage(table, TAU_TT, PERIOD_PS, delays_ps=BENCH_DELAYS + shift)
        assert counts.min() == 2
    # beyond that a place may fall to one record, but never to none
    for tau in (TAU_TT, TAU_SLOW):
        for shift in np.arange(-300.0, 301.0, 10.0):
            counts = triangle.coverage(table, tau, PERIOD_PS, delays_ps=BENCH_DELAYS + shift)
            assert counts.min() >= 1
    assert triangle.coverage(table, TAU_TT, PERIOD_PS, delays_ps=BENCH_DELAYS + 100.0).min() == 1


def test_table_loses_coverage_on_slow_tracking():
    table = triangle.record_table(BENCH_DELAYS, 0.15, 0.35, PERIOD_PS)
    # at 80 ps, 6 tau is 480 ps, past the first counted cell of every slope
    counts = triangle.coverage(table, 80.0, PERIOD_PS)
    assert counts.min() == 1 and counts.max() == 2
