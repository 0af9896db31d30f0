import tomllib
from pathlib import Path

import numpy as np
import pytest

from ringsampler import records, timing, voltage
from ringsampler.triangle import Triangle

PERIOD_PS = 3200.0
FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"

RISING_SLOPE = 6e-5     # V/ps, 0.19 V over a period
FALLING_SLOPE = -5e-5


def pedestals(seed=3):
    return np.random.default_rng(seed).uniform(-5e-3, 5e-3, 16)


def ramp_set(make_ramps, intervals, rising_stops, falling_stops, pedestal=0.0):
    rising = make_ramps(intervals, rising_stops, RISING_SLOPE, 0.155, pedestal)
    falling = make_ramps(intervals, falling_stops, FALLING_SLOPE, 0.345, pedestal)
    return rising, falling


def as_records(volts, stops):
    return records.Records(16, PERIOD_PS, "index", stops, np.ones(len(stops)), volts)


# local step

@pytest.mark.parametrize("order", ["index", "time"])
def test_local_step_recovers_planted_intervals_from_files(tmp_path, make_ramps, planted, order):
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, range(16), [1, 6, 11, 14], pedestals())

    loaded = []
    sets = (("rising", rising, rising_stops), ("falling", falling, falling_stops))
    for name, volts, stops in sets:
        path = tmp_path / f"{name}.txt"
        written = as_records(volts, stops)
        if order == "time":
            written = records.to_time_order(written)
        records.write(path, written)
        loaded.append(records.read(path))
    assert loaded[0].order == order

    intervals = timing.local_step(loaded[0], loaded[1], PERIOD_PS)
    np.testing.assert_allclose(intervals, planted, atol=1e-6)


def test_local_step_from_arrays_with_a_few_stop_cells(make_ramps, planted):
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, [2, 9, 15], [0, 5, 13])
    intervals = timing.local_step(rising, falling, PERIOD_PS, (rising_stops, falling_stops))
    np.testing.assert_allclose(intervals, planted, atol=1e-6)
    assert intervals.sum() == pytest.approx(PERIOD_PS)


def test_committed_time_order_file(planted):
    # four rising and four falling ramps at different stop cells, rising first
    loaded = records.read(CASES / "ramps_time_order.txt")
    assert loaded.order == "time" and len(loaded) == 8
    index = records.to_index_order(loaded)
    rising = records.Records(16, loaded.period_ps, "index", index.stop[:4], index.valid[:4],
                             index.volts[:4])
    falling = records.Records(16, loaded.period_ps, "index", index.stop[4:], index.valid[4:],
                              index.volts[4:])
    # the file holds volts to 1 nV, which is 2e-5 ps on these ramps
    np.testing.assert_allclose(timing.local_step(rising, falling, loaded.period_ps), planted,
                               atol=1e-3)


def test_pedestals_cancel_between_rising_and_falling(make_ramps, planted):
    pedestal = pedestals()
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, range(16), range(16), pedestal)
    intervals = timing.local_step(rising, falling, PERIOD_PS, (rising_stops, falling_stops))
    np.testing.assert_allclose(intervals, planted, atol=1e-6)

    # the same pedestals on the rising ramps alone move the intervals by many ps
    steps = np.roll(pedestal, -1) - pedestal
    rising_only = (RISING_SLOPE * planted + steps)
    rising_only *= PERIOD_PS / rising_only.sum()
    assert np.max(np.abs(rising_only - planted)) > 20


def test_doubled_interval_is_recovered_doubled(make_ramps):
    intervals = np.full(16, PERIOD_PS / 17)
    intervals[6] *= 2
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, intervals, range(16), [3, 8, 12], pedestals())
    recovered = timing.local_step(rising, falling, PERIOD_PS, (rising_stops, falling_stops))
    others = np.delete(recovered, 6)
    assert recovered[6] / others.mean() == pytest.approx(2.0, rel=1e-9)
    np.testing.assert_allclose(others, PERIOD_PS / 17, rtol=1e-9)


def test_rising_ramp_with_negative_slope_is_an_error(make_ramps, planted):
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, range(16), [1, 6, 11])

    # labels swapped
    with pytest.raises(ValueError, match="rising record 0 .* slope is not rising"):
        timing.local_step(falling, rising, PERIOD_PS, (falling_stops, rising_stops))

    # one falling ramp among the rising ones
    mixed, mixed_stops = rising.copy(), rising_stops.copy()
    mixed[5], mixed_stops[5] = falling[1], falling_stops[1]
    with pytest.raises(ValueError, match="rising record 5 .* slope is not rising"):
        timing.local_step(mixed, falling, PERIOD_PS, (mixed_stops, falling_stops))

    # one rising ramp among the falling ones
    with pytest.raises(ValueError, match="falling record 2 .* slope is not falling"):
        timing.local_step(rising, np.vstack([falling[:2], rising[:1]]), PERIOD_PS,
                          (rising_stops, [1, 6, 0]))


def test_wrong_stop_cell_or_order_is_an_error(make_ramps, planted):
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, [2, 9, 15], [0, 5, 13])
    wrong = rising_stops.copy()
    wrong[1] = 10
    message = "rising record 1 jumps between cells 9 and 10, not after its stop cell 10"
    with pytest.raises(ValueError, match=message):
        timing.local_step(rising, falling, PERIOD_PS, (wrong, falling_stops))

    # time-order values taken for index order
    timed = records.to_time_order(as_records(falling, falling_stops))
    with pytest.raises(ValueError, match="falling record 0 jumps between cells 15 and 0"):
        timing.local_step(rising, timed.volts, PERIOD_PS, (rising_stops, falling_stops))


def test_invalid_record_is_refused(make_ramps, planted):
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, [2, 9, 15], [0, 5, 13])
    first_pass = as_records(rising, rising_stops)
    first_pass.valid[2] = False
    with pytest.raises(ValueError, match="rising record 2 is not valid"):
        timing.local_step(first_pass, as_records(falling, falling_stops), PERIOD_PS)


def test_interval_in_no_record_is_an_error(make_ramps, planted):
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, planted, [4, 4, 4], [1, 6])
    with pytest.raises(ValueError, match=r"intervals \[4\] are in no rising record"):
        timing.local_step(rising, falling, PERIOD_PS, (rising_stops, falling_stops))


def drs4_intervals():
    figures = tomllib.loads((FIXTURES / "drs4_intervals.toml").read_text())
    assert 1e3 / figures["sampling_gsps"] == PERIOD_PS / 16
    return np.array([figures["short_ps"], figures["long_ps"]] * 8, dtype=float)


def test_drs4_intervals_recovered_by_the_local_step(make_ramps):
    intervals = drs4_intervals()
    (rising, rising_stops), (falling, falling_stops) = ramp_set(
        make_ramps, intervals, range(16), range(16), pedestals())
    local = timing.local_step(rising, falling, PERIOD_PS, (rising_stops, falling_stops))
    np.testing.assert_allclose(local, intervals, atol=1e-6)


def test_drs4_intervals_recovered_by_the_global_step(make_sines):
    intervals = drs4_intervals()
    volts, stops, _ = make_sines(intervals, 583e6, 400, np.random.default_rng(5))
    refined = timing.global_step(volts, 583e6, np.full(16, 200.0), PERIOD_PS,
                                 stop_cells=stops, interpolation="sine")
    assert timing.rms_error(refined, intervals) < 0.1


@pytest.mark.xfail(strict=True, reason="300 records at 583 and 450 MHz leave 0.7 ps after "
                                       "the default 20 passes and need about 60, because "
                                       "the 450 MHz half adds few crossing pairs")
def test_drs4_intervals_from_300_records_at_two_frequencies(make_sines):
    intervals = drs4_intervals()
    volts, stops, frequencies = make_sines(intervals, [583e6, 450e6], 300,
                                           np.random.default_rng(5))
    refined = timing.global_step(volts, frequencies, np.full(16, 200.0), PERIOD_PS,
                                 stop_cells=stops, interpolation="sine")
    assert timing.rms_error(refined, intervals) < 0.1


# global step

def test_global_step_from_equal_intervals_sine_interpolation(make_sines, planted):
    volts, stops, frequencies = make_sines(planted, [583e6, 450e6], 400, np.random.default_rng(2))
    start = np.full(16, 200.0)
    assert timing.rms_error(start, planted) > 50

    refined = timing.global_step(volts, frequencies, start, PERIOD_PS, stop_cells=stops,
                                 interpolation="sine")
    assert timing.rms_error(refined, planted) < 0.1
    assert refined.sum() == pytest.approx(PERIOD_PS)


def test_global_step_linear_interpolation_random_intervals(make_sines):
    rng = np.random.default_rng(1)
    intervals = 200 + rng.normal(0, 30, 16)
    intervals *= PERIOD_PS / intervals.sum()
    volts, stops, _ = make_sines(intervals, 583e6, 400, np.random.default_rng(2))
    refined = timing.global_step(volts, 583e6, np.full(16, 200.0), PERIOD_PS, stop_cells=stops)
    assert timing.rms_error(refined, intervals) < 1.0


@pytest.mark.xfail(strict=True, reason="linear interpolation of a 583 MHz sine across "
                                       "alternating 150 and 250 ps intervals leaves 3.6 ps rms")
def test_global_step_linear_interpolation_planted_intervals(make_sines, planted):
    volts, stops, _ = make_sines(planted, 583e6, 400, np.random.default_rng(2))
    refined = timing.global_step(volts, 583e6, np.full(16, 200.0), PERIOD_PS, stop_cells=stops)
    assert timing.rms_error(refined, planted) < 1.5


def test_global_step_with_noise(make_sines, planted):
    volts, stops, frequencies = make_sines(planted, [583e6, 450e6], 2000, np.random.default_rng(4),
                                           noise=0.8e-3)
    refined = timing.global_step(volts, frequencies, np.full(16, 200.0), PERIOD_PS,
                                 stop_cells=stops, interpolation="sine")
    assert timing.rms_error(refined, planted) < 0.6


@pytest.mark.parametrize("level", [
    0.25,
    pytest.param(None, marks=pytest.mark.xfail(
        strict=True, reason="the mean of 100 records misses the sine's offset by 0.6 mV, "
                            "which moves the intervals by up to 0.1 ps")),
])
def test_global_step_keeps_true_intervals(make_sines, planted, level):
    volts, stops, _ = make_sines(planted, 583e6, 100, np.random.default_rng(6))
    refined = timing.global_step(volts, 583e6, planted, PERIOD_PS, stop_cells=stops,
                                 level=level, interpolation="sine")
    np.testing.assert_allclose(refined, planted, atol=1e-6)


def test_global_step_takes_time_order_records(make_sines, planted):
    volts, stops, _ = make_sines(planted, 583e6, 400, np.random.default_rng(2))
    timed = records.to_time_order(as_records(volts, stops))
    from_records = timing.global_step(timed, 583e6, np.full(16, 200.0), PERIOD_PS,
                                      interpolation="sine")
    from_arrays = timing.global_step(volts, 583e6, np.full(16, 200.0), PERIOD_PS,
                                     stop_cells=stops, interpolation="sine")
    np.testing.assert_allclose(from_records, from_arrays, atol=1e-9)


def test_global_step_without_crossing_pairs_is_an_error(make_sines, planted):
    volts, stops, _ = make_sines(planted, 100e6, 20, np.random.default_rng(1))
    with pytest.raises(ValueError, match="no record holds two crossings"):
        timing.global_step(volts, 100e6, np.full(16, 200.0), PERIOD_PS, stop_cells=stops)


# effective instants

def test_effective_instants_on_a_ramp(planted):
    close = 1000.0 + np.concatenate([[0.0], np.cumsum(planted)[:-1]])
    truth = close - 50.0 + np.linspace(-3, 3, 16)
    pedestal = np.linspace(-4e-3, 4e-3, 16)

    t = np.linspace(0, 6000, 1201)
    line = 0.15 + 0.2 * t / 6000
    held = np.interp(truth, t, line) + pedestal

    instants = timing.effective_instants(t, line, close, held, pedestal)
    np.testing.assert_allclose(instants, truth, atol=1e-9)
    np.testing.assert_allclose(timing.intervals_from_instants(instants - 1000, PERIOD_PS),
                               planted + np.append(np.diff(np.linspace(-3, 3, 16)), -6.0),
                               atol=1e-9)


def test_effective_instants_pick_the_crossing_nearest_the_close_time():
    t = np.linspace(0, 4000, 4001)
    line = 0.25 + 0.1 * np.sin(2 * np.pi * t / 2000)
    close = np.array([400.0, 1600.0])
    held = np.full(2, 0.25 + 0.1 * np.sin(2 * np.pi * 350 / 2000))
    instants = timing.effective_instants(t, line, close, held, 0.0)
    np.testing.assert_allclose(instants, [350.0, 2350.0], atol=0.01)

    with pytest.raises(ValueError, match="cell 1"):
        timing.effective_instants(t, line, close, held, 0.0, window=100)
    with pytest.raises(ValueError, match="never reaches"):
        timing.effective_instants(t, line, close, held + 1.0, 0.0)


def test_intervals_from_instants_wrap_and_order():
    instants = np.arange(16) * 190.0 + 7.0
    intervals = timing.intervals_from_instants(instants, PERIOD_PS)
    np.testing.assert_allclose(intervals[:15], 190.0)
    assert intervals[15] == pytest.approx(PERIOD_PS - 15 * 190.0)

    with pytest.raises(ValueError, match=r"\[4\]"):
        timing.intervals_from_instants(np.r_[instants[:5], instants[3], instants[6:]], PERIOD_PS)


def test_rms_error():
    assert timing.rms_error([201.0, 199.0, 203.0, 197.0], [200.0] * 4) == pytest.approx(np.sqrt(5))
    with pytest.raises(ValueError):
        timing.rms_error([1.0, 2.0], [1.0])


# local step on triangle records

TAU = 55.0


@pytest.mark.parametrize("order", ["index", "time"])
def test_triangle_local_step_recovers_planted_intervals(make_table, planted, order):
    values, instants, triangles, stops = make_table(planted, pedestal=pedestals())
    written = as_records(values, stops)
    if order == "time":
        written = records.to_time_order(written)
    intervals = timing.triangle_local_step(written, instants, triangles, TAU, PERIOD_PS)
    # what is left is the tail of the turning point, 2 tau exp(-8.3) at the first cell
    np.testing.assert_allclose(intervals, planted, atol=0.02)
    assert intervals.sum() == pytest.approx(PERIOD_PS)

    from_arrays = timing.triangle_local_step(values, instants, triangles, TAU, PERIOD_PS)
    np.testing.assert_allclose(from_arrays, intervals, atol=1e-9)


def test_triangle_records_of_different_slopes_mix(planted, make_triangles):
    rng = np.random.default_rng(11)
    parts = [make_triangles(planted, rng.integers(0, 16, 20), rng.uniform(-3000, 0, 20),
                            slope, TAU) for slope in (1200.0, 1600.0)]
    values = np.vstack([part[0] for part in parts])
    instants = np.vstack([part[1] for part in parts])
    triangles = parts[0][2] + parts[1][2]
    intervals = timing.triangle_local_step(values, instants, triangles, TAU, PERIOD_PS)
    np.testing.assert_allclose(intervals, planted, atol=0.1)


def test_pair_near_a_turning_point_is_left_out_and_would_bias(make_table, make_triangles,
                                                               planted):
    # at slow, where 6 tau is 430 ps
    tau = 72.0
    values, instants, triangles, _ = make_table(planted, tau=tau)

    # Stop cell 10 puts cell 5 ten places into the record. The rising turn of
    # the first extra record and the falling turn of the second lie 360 ps
    # before cell 5, inside 6 tau but with cells 5 and 6 inside the middle.
    rise = 10 * 200.0 - 360.0
    extra = [make_triangles(planted, [10], [start], 1200.0, tau)
             for start in (rise, rise - 1200.0)]
    values = np.vstack([values] + [e[0] for e in extra])
    instants = np.vstack([instants] + [e[1] for e in extra])
    triangles = triangles + extra[0][2] + extra[1][2]

    kept = timing.triangle_pairs(values, instants, triangles, tau, PERIOD_PS)
    early = timing.triangle_pairs(values, instants, triangles, tau, PERIOD_PS, settle=4.0)
    near = (early.record >= 8) & (early.interval == 5)
    assert not np.any((kept.record >= 8) & (kept.interval == 5))
    assert sorted(early.direction[near]) == [-1, 1]
    assert np.all(early.step_ps[near] < planted[5] - 1.0)

    good = timing.triangle_local_step(values, instants, triangles, tau, PERIOD_PS)
    biased = timing.triangle_local_step(values, instants, triangles, tau, PERIOD_PS,
                                        settle=4.0)
    np.testing.assert_allclose(good, planted, atol=0.1)
    assert biased[5] - planted[5] < -0.25


def test_interval_on_one_slope_only_is_named(make_table, planted):
    values, instants, triangles, stops = make_table(planted)
    # the records whose falling slopes hold intervals 14 and 15
    keep = [k for k, stop in enumerate(stops) if stop not in (2, 5)]
    message = r"interval 15 \(cell 15 to cell 0 of the next pass\) on no falling slope"
    with pytest.raises(ValueError, match=message) as error:
        timing.triangle_local_step(values[keep], instants[keep],
                                   [triangles[k] for k in keep], TAU, PERIOD_PS)
    assert "interval 14 (cell 14 to cell 15) on no falling slope" in str(error.value)
    assert "interval 15 (cell 15 to cell 0 of the next pass) on no rising" not in str(error.value)


def test_records_that_stop_at_cell_15_never_show_the_wrap(planted, make_triangles):
    rng = np.random.default_rng(12)
    values, instants, triangles = make_triangles(planted, [15] * 40, rng.uniform(-3000, 0, 40),
                                                 1600.0, TAU)
    message = (r"interval 15 \(cell 15 to cell 0 of the next pass\) "
               "on no rising and no falling slope")
    with pytest.raises(ValueError, match=message):
        timing.triangle_local_step(values, instants, triangles, TAU, PERIOD_PS)


def test_swapped_slope_sign_is_an_error(make_table, planted):
    values, instants, triangles, _ = make_table(planted)

    # inputs written upside down against the triangle that the bench describes
    with pytest.raises(ValueError, match="record 0: its values go against the rising slope"):
        timing.triangle_local_step(0.5 - values, instants, triangles, TAU, PERIOD_PS)

    # one triangle described as falling first
    flipped = list(triangles)
    flipped[3] = Triangle(flipped[3].turns_ps, 0.15, 0.35, rising=False)
    with pytest.raises(ValueError, match="record 3: its values go against the falling slope"):
        timing.triangle_local_step(values, instants, flipped, TAU, PERIOD_PS)


def test_doubled_interval_on_triangles(make_table):
    intervals = np.full(16, PERIOD_PS / 17)
    intervals[6] *= 2
    values, instants, triangles, _ = make_table(intervals, pedestal=pedestals())
    recovered = timing.triangle_local_step(values, instants, triangles, TAU, PERIOD_PS)
    others = np.delete(recovered, 6)
    # the tail of the turning point leaves a few hundredths of a ps
    assert recovered[6] / others.mean() == pytest.approx(2.0, abs=1e-3)
    np.testing.assert_allclose(others, PERIOD_PS / 17, atol=0.05)


def test_garbled_triangle_records_are_errors(make_table, planted):
    values, instants, triangles, stops = make_table(planted)

    timed = records.to_time_order(as_records(values, stops))
    with pytest.raises(ValueError, match="record 0: cell .* so its nominal instants, "
                                         "stop cell or cell order are wrong"):
        timing.triangle_local_step(timed.volts, instants, triangles, TAU, PERIOD_PS)

    # instants of another stop cell than the records carry
    wrong = as_records(values, np.roll(stops, 1))
    with pytest.raises(ValueError, match="stops at cell .* but its nominal instants end"):
        timing.triangle_local_step(wrong, instants, triangles, TAU, PERIOD_PS)

    shuffled = instants.copy()
    shuffled[2, [4, 5]] = shuffled[2, [5, 4]]
    with pytest.raises(ValueError, match="record 2: nominal instants are not in the cell order"):
        timing.triangle_local_step(values, shuffled, triangles, TAU, PERIOD_PS)

    with pytest.raises(ValueError, match="do not make the same records"):
        timing.triangle_local_step(values, instants, triangles[:-1], TAU, PERIOD_PS)
    with pytest.raises(ValueError, match="finite"):
        timing.triangle_local_step(np.where(values > 0.3, np.nan, values), instants, triangles,
                                   TAU, PERIOD_PS)
    with pytest.raises(ValueError, match="not a Triangle"):
        timing.triangle_local_step(values, instants, [(0.0, 1.0)] * 8, TAU, PERIOD_PS)


# truth from quadrature sines

def quadrature_passes(instants, frequency, passes, rng, offset=0.25, amplitude=0.1,
                      gains=None, reference=None):
    """Held values of every cell over several passes, a random phase reference a pass."""
    gains = np.ones(len(instants)) if gains is None else gains
    if reference is None:
        reference = rng.uniform(0, 1e12 / frequency, passes)
    angle = 2 * np.pi * frequency * 1e-12 * (instants[None, :] - reference[:, None])
    sine = offset + amplitude * gains * np.sin(angle)
    cosine = offset + amplitude * gains * np.cos(angle)
    return sine, cosine, reference


def test_quadrature_instants_of_planted_cells(planted):
    rng = np.random.default_rng(21)
    truth = 1600.0 + np.concatenate([[0.0], np.cumsum(planted)[:-1]])
    truth += rng.normal(0, 5, 16)
    nominal = 1600.0 + 200.0 * np.arange(16)
    gains = rng.uniform(0.9, 0.99, 16)
    sine, cosine, reference = quadrature_passes(truth, 600e6, 6, rng, gains=gains)

    result = timing.quadrature_instants(sine, cosine, 0.25, 600e6, reference, nominal,
                                        amplitude=0.1)
    np.testing.assert_allclose(result.instants_ps, truth, atol=1e-6)
    np.testing.assert_allclose(result.spread_ps, 0, atol=1e-6)
    np.testing.assert_allclose(timing.intervals_from_instants(result.instants_ps, PERIOD_PS),
                               timing.intervals_from_instants(truth, PERIOD_PS), atol=1e-6)


def test_quadrature_instants_average_noisy_passes_across_the_boundary():
    rng = np.random.default_rng(22)
    sine_period = 1e12 / 600e6
    nominal = 200.0 * np.arange(16)
    # cell 3 sits half a sine period from its nominal instant, less 2 ps
    truth = nominal + rng.normal(0, 20, 16)
    truth[3] = nominal[3] + sine_period / 2 - 2.0
    sine, cosine, reference = quadrature_passes(truth, 600e6, 400, rng)
    sine += rng.normal(0, 0.5e-3, sine.shape)
    cosine += rng.normal(0, 0.5e-3, cosine.shape)

    result = timing.quadrature_instants(sine, cosine, 0.25, 600e6, reference, nominal)
    np.testing.assert_allclose(result.instants_ps, truth, atol=0.2)
    # 0.5 mV on a 0.1 V sine of 1667 ps is about 1.3 ps a pass
    assert np.all((result.spread_ps > 0.9) & (result.spread_ps < 1.8))


def test_quadrature_conventions():
    nominal = np.array([1000.0, 1200.0])
    truth = np.array([1010.0, 1190.0])
    rng = np.random.default_rng(23)
    sine, cosine, reference = quadrature_passes(truth, 600e6, 3, rng)

    # Swapped sine and cosine, or a reference of the wrong sign, mirror the phase,
    # so passes of different reference disagree by tens of ps.
    right = timing.quadrature_instants(sine, cosine, 0.25, 600e6, reference, nominal)
    np.testing.assert_allclose(right.instants_ps, truth, atol=1e-6)
    for wrong in (timing.quadrature_instants(cosine, sine, 0.25, 600e6, reference, nominal),
                  timing.quadrature_instants(sine, cosine, 0.25, 600e6, -reference, nominal)):
        assert np.all(wrong.spread_ps > 20)
        assert not np.allclose(wrong.instants_ps, truth, atol=5.0)

    # raw reads, or an offset left out, fail the amplitude check
    with pytest.raises(ValueError, match="pass 0, cell 0: held sine of amplitude 0.3"):
        timing.quadrature_instants(sine, cosine, 0.0, 600e6, reference, nominal,
                                   amplitude=0.1)
    with pytest.raises(ValueError, match="do not make the same passes"):
        timing.quadrature_instants(sine, cosine[:2], 0.25, 600e6, reference, nominal)


def test_quadrature_with_cosine_passes_of_their_own_reference(planted):
    rng = np.random.default_rng(24)
    truth = 1600.0 + np.concatenate([[0.0], np.cumsum(planted)[:-1]])
    nominal = 1600.0 + 200.0 * np.arange(16)
    sine, _, reference = quadrature_passes(truth, 600e6, 5, rng)

    # within a sixth of a period of the sine's, modulo half a period
    sine_period = 1e12 / 600e6
    cosine_reference = (reference + rng.integers(-3, 4, 5) * sine_period / 2
                        + rng.uniform(-0.15, 0.15, 5) * sine_period)
    _, cosine, _ = quadrature_passes(truth, 600e6, 5, rng, reference=cosine_reference)

    result = timing.quadrature_instants(sine, cosine, 0.25, 600e6, reference, nominal,
                                        amplitude=0.1, cosine_reference_ps=cosine_reference)
    np.testing.assert_allclose(result.instants_ps, truth, atol=1e-6)

    # as if on the sine's references, they are wrong
    unturned = timing.quadrature_instants(sine, cosine, 0.25, 600e6, reference, nominal)
    assert np.all(unturned.spread_ps > 5)

    with pytest.raises(ValueError, match="nearly in phase"):
        timing.quadrature_instants(sine, cosine, 0.25, 600e6, reference, nominal,
                                   cosine_reference_ps=reference + sine_period / 4)


def test_read_curves_from_three_levels_before_the_local_step(make_table, planted):
    rng = np.random.default_rng(9)
    curve = voltage.Curve(0.10 + rng.uniform(-0.02, 0.02, 16), rng.uniform(0.55, 0.65, 16),
                          rng.uniform(-0.4, 0.4, 16))

    def read(levels):
        return curve.pedestal + curve.gain * levels + curve.curvature * levels ** 2

    levels = np.repeat([0.15, 0.25, 0.35], 2)
    dc = read(levels[:, None])

    # The table holds each interval's rising and falling pairs at mirrored levels,
    # so a read error even about mid-range cancels. A triangle 20 mV below the
    # middle of the DC levels breaks that symmetry.
    values, instants, triangles, _ = make_table(planted)
    values = values - 0.02
    triangles = [Triangle(t.turns_ps, t.low - 0.02, t.high - 0.02) for t in triangles]
    errors = []
    for calibration in (voltage.fit_curve(levels, dc), voltage.fit(levels, dc, ends_only=True)):
        recovered = timing.triangle_local_step(voltage.correct(read(values), calibration),
                                               instants, triangles, TAU, PERIOD_PS)
        errors.append(timing.rms_error(recovered, planted))
    assert errors[0] < 0.02
    assert errors[1] > 1.0
