import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ringsampler import measure
from ringsampler.measure import NgspiceError, NoCrossingError, WrdataError

CASES = Path(__file__).parent / "cases"
RC_S = 1e3 * 1e-12


# edges and intervals

T_PWL = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
V_PWL = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0])


def test_rising_edges_of_a_known_signal():
    np.testing.assert_allclose(measure.edge_times(T_PWL, V_PWL, 0.25), [1.25, 5.25])


def test_falling_edges_of_a_known_signal():
    np.testing.assert_allclose(measure.edge_times(T_PWL, V_PWL, 0.25, rising=False), [3.75])


def test_edge_times_with_no_crossing_is_empty():
    assert measure.edge_times(T_PWL, V_PWL, 2.0).size == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_edge_times_refuse_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.edge_times(t, v, 0.5)


def test_mean_interval():
    assert measure.mean_interval([10.0, 190.0, 420.0, 610.0]) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        measure.mean_interval([10.0])
    with pytest.raises(ValueError):
        measure.mean_interval([10.0, 5.0, 30.0])


# delay-line trim

def trim(law, target, lower=0.3, upper=1.0, steps=6):
    """Secant steps from probes at both ends until the interval is within 3 ps."""
    x = [lower, upper]
    y = [law(lower), law(upper)]
    for step in range(1, steps + 1):
        x.append(measure.secant_next(x[-2], y[-2], x[-1], y[-1], target, lower, upper))
        y.append(law(x[-1]))
        if abs(y[-1] - target) < 3:
            return step, x[-1]
    return None, x[-1]


def test_secant_hits_a_pure_exponential_in_one_step():
    law = lambda vctrl: 900.0 * math.exp(-2.0 * vctrl)
    steps, vctrl = trim(law, 200.0)
    assert steps == 1
    assert vctrl == pytest.approx(math.log(4.5) / 2.0, abs=1e-12)


@pytest.mark.parametrize("target", [150.0, 200.0, 300.0])
def test_secant_converges_on_an_exponential_law_within_four_steps(target):
    # a fixed 80 ps that vctrl does not reach bends log(interval)
    law = lambda vctrl: 80.0 + 900.0 * math.exp(-3.0 * vctrl)
    assert law(1.0) < target < law(0.3)
    steps, _ = trim(law, target)
    assert steps is not None and steps <= 4


def power_law_line(vctrl):
    """Interval against vctrl as a power law above a 0.25 V threshold."""
    return 40.0 + 60.0 / (vctrl - 0.25) ** 1.3


@pytest.mark.parametrize("target", [
    150.0,
    200.0,
    pytest.param(300.0, marks=pytest.mark.xfail(
        strict=True, reason="this law spans 127 to 2990 ps, and the secant on log(interval) "
                            "needs 6 steps to reach 300 ps within 3 ps")),
])
def test_secant_converges_on_a_steep_power_law_within_four_steps(target):
    steps, _ = trim(power_law_line, target)
    assert steps is not None and steps <= 4


def test_secant_clamps_and_refuses_a_flat_pair():
    # a target shorter than the line can reach sends vctrl to the top of the range
    assert measure.secant_next(0.3, 500.0, 1.0, 120.0, 20.0, 0.3, 1.0) == 1.0
    assert measure.secant_next(0.5, 300.0, 1.0, 120.0, 2000.0, 0.3, 1.0) == 0.3
    with pytest.raises(ValueError, match="no slope"):
        measure.secant_next(0.3, 200.0, 1.0, 200.0, 150.0, 0.3, 1.0)


# fits and responses

@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_sine_fit_on_uneven_instants(phase):
    rng = np.random.default_rng(3)
    t = rng.uniform(0, 3.2e-9, 16)
    frequency = 600e6
    v = 0.25 + 0.1 * np.sin(2 * np.pi * frequency * t + phase)
    fit = measure.sine_fit(t, v, frequency)
    assert fit.amplitude == pytest.approx(0.1, rel=1e-9)
    assert fit.phase == pytest.approx(phase, abs=1e-9)
    assert fit.offset == pytest.approx(0.25, abs=1e-12)
    assert fit.rms < 1e-12


def one_pole(freqs, corner):
    return 1 / np.sqrt(1 + (freqs / corner) ** 2)


@pytest.mark.parametrize("corner", [400e6, 1.3e9])
def test_f3db_of_a_one_pole_response(corner):
    freqs = np.geomspace(50e6, 3e9, 25)
    # 3 dB below the 50 MHz amplitude, not below DC: f**2 = corner**2 + 2 * (50 MHz)**2
    expected = math.sqrt(corner ** 2 + 2 * 50e6 ** 2)
    assert measure.f3db(freqs, 0.08 * one_pole(freqs, corner)) == pytest.approx(expected, rel=1e-3)


def test_f3db_never_crossed_is_an_error():
    freqs = np.geomspace(50e6, 3e9, 25)
    with pytest.raises(NoCrossingError, match="3e\\+09"):
        measure.f3db(freqs, one_pole(freqs, 10e9))


def two_pole(freqs, dc_gain, first, second):
    s = 1j * freqs
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    dc_gain, first, second = 2000.0, 40e3, 120e6
    # |L| = 1 where (1 + x / first**2) (1 + x / second**2) = dc_gain**2, with x = f**2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    x = (-b + math.sqrt(b * b + 4 * a * (dc_gain ** 2 - 1))) / (2 * a)
    crossing = math.sqrt(x)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert 40 < expected < 70

    freqs = np.geomspace(1e3, 1e10, 351)
    margin = measure.phase_margin(freqs, two_pole(freqs, dc_gain, first, second))
    assert margin.degrees == pytest.approx(expected, abs=0.2)
    assert margin.crossing_hz == pytest.approx(crossing, rel=0.01)


def test_phase_margin_refuses_an_inverted_loop_and_no_crossing():
    freqs = np.geomspace(1e3, 1e10, 351)
    loop = two_pole(freqs, 2000.0, 40e3, 120e6)
    with pytest.raises(ValueError, match="phase near 0"):
        measure.phase_margin(freqs, -loop)
    with pytest.raises(NoCrossingError):
        measure.phase_margin(freqs, loop / 5000)


def test_settle_time_of_a_first_order_step():
    tau = 20e-9
    t = np.linspace(0, 400e-9, 40001)
    start = 50e-9
    y = np.where(t < start, 0.0, 0.6 * (1 - np.exp(-(t - start) / tau)))
    settled = measure.settle_time(t, y, 0.6, 0.01, start)
    assert settled == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_of_a_ringing_step():
    t = np.linspace(0, 10.0, 100001)
    y = 1 - np.exp(-t) * np.cos(2 * np.pi * t)
    # the last peak outside 1 +- 0.06 is the one at t = 2.5, since exp(-3) < 0.06
    last_exit = brentq(lambda t: math.exp(-t) * abs(math.cos(2 * math.pi * t)) - 0.06, 2.5, 2.75)
    settled = measure.settle_time(t, y, 1.0, 0.06, 0.0)
    assert settled == pytest.approx(last_exit, abs=1e-4)
    assert np.all(np.abs(y[t > settled + 1e-3] - 1) <= 0.06)
    assert abs(np.interp(settled, t, y) - 1) == pytest.approx(0.06, abs=1e-4)


def test_settle_time_errors():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="still outside"):
        measure.settle_time(t, t, 5.0, 0.01, 0.0)
    with pytest.raises(ValueError, match="nonzero width"):
        measure.settle_time(t, t, 0.0, 0.01, 0.0)
    assert measure.settle_time(t, np.ones(11), 1.0, 0.01, 0.0) == 0.0


# ngspice output

def test_parse_figures():
    text = "\n".join([
        "Circuit: bench",
        "delay               =  6.936628e-10",
        "pm_deg = 61.5",
        "v(b)[0] = 9.999605e-01,-6.28294e-03",
        "tdiff = 1.0e-10 targ= 2.0e-10 trig= 1.0e-10",
        "error_mv = 2.25",
        "note = pending",
    ])
    assert measure.parse_figures(text) == {"delay": 6.936628e-10, "pm_deg": 61.5, "error_mv": 2.25}
    with pytest.raises(ValueError, match="printed twice"):
        measure.parse_figures("a = 1\na = 2\n")


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("rc")
    deck = run_dir / "rc_wrdata.sp"
    shutil.copy(CASES / "rc_wrdata.sp", deck)
    log = measure.run_ngspice(deck, run_dir)
    return run_dir, log


def test_run_ngspice_writes_spiceinit_and_returns_the_log(rc_run):
    run_dir, log = rc_run
    init = (run_dir / ".spiceinit").read_text().splitlines()
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    assert init[0] == "set num_threads=1"
    assert init[1:] == [f"osdi '{folder}/{model}'" for model in measure.OSDI_MODELS]
    assert "$PDK_ROOT" not in "".join(init)
    figures = measure.parse_figures(log)
    assert figures["delay_ps"] == pytest.approx(1e12 * RC_S * math.log(2), abs=1.0)


def test_run_ngspice_raises_on_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nV1 a 0 1\nX1 a 0 no_such_cell\n.end\n")
    with pytest.raises(NgspiceError, match="no_such_cell|Error"):
        measure.run_ngspice(deck, tmp_path)


def test_run_ngspice_raises_on_an_error_line_with_exit_0(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet\nR1 a 0 1k\n.control\nop\necho \"error: reported\"\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="exited with 0:\nerror: reported"):
        measure.run_ngspice(deck, tmp_path)


def test_error_patterns():
    assert measure.error_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert measure.error_lines("Error: unknown subckt\n")
    assert not measure.error_lines("error_mv = 2.5\n")


def test_read_wrdata_pairs_and_single_scale(rc_run):
    run_dir, _ = rc_run
    pairs = measure.read_wrdata(run_dir / "tran_pairs.txt", ["v(in)", "v(out)"])
    single = measure.read_wrdata(run_dir / "tran_single.txt", ["v(in)", "v(out)"],
                                 single_scale=True)
    for data in (pairs, single):
        assert set(data) == {"time", "v(in)", "v(out)"}
        assert len(data["time"]) == 601
        delay = measure.edge_times(data["time"], data["v(out)"], 0.5)
        assert delay[0] == pytest.approx(RC_S * math.log(2), abs=1e-12)
        assert measure.settle_time(data["time"], data["v(out)"], 1.0, 0.01, 0.0) == \
            pytest.approx(RC_S * math.log(100), abs=2e-12)
    np.testing.assert_array_equal(pairs["v(out)"], single["v(out)"])


def test_read_wrdata_complex(rc_run):
    run_dir, _ = rc_run
    data = measure.read_wrdata(run_dir / "ac.txt", ["v(out)"], scale="frequency",
                               complex_values=True)
    assert np.iscomplexobj(data["v(out)"])
    assert np.angle(data["v(out)"][-1]) < -1.5
    corner = 1 / (2 * math.pi * RC_S)
    corner_found = measure.f3db(data["frequency"], np.abs(data["v(out)"]))
    assert corner_found == pytest.approx(corner, rel=0.01)


def test_read_wrdata_refuses_a_garbled_file(rc_run, tmp_path):
    run_dir, _ = rc_run
    lines = (run_dir / "tran_pairs.txt").read_text().splitlines()

    garbled = list(lines)
    garbled[2] = garbled[2].replace("e-11", "e-1l", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(WrdataError, match="line 3"):
        measure.read_wrdata(path, ["v(in)", "v(out)"])

    cut = lines[:300] + [lines[300][:30]]
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(WrdataError, match="line 301"):
        measure.read_wrdata(path, ["v(in)", "v(out)"])

    path = tmp_path / "short.txt"
    path.write_text(lines[0] + "\n")
    with pytest.raises(WrdataError, match="found 1"):
        measure.read_wrdata(path, ["v(in)", "v(out)"])

    with pytest.raises(WrdataError, match="4 columns, expected 6 for 3 vectors"):
        measure.read_wrdata(run_dir / "tran_pairs.txt", ["v(in)", "v(out)", "v(x)"])


def test_latest_reference_takes_the_last_whole_value():
    text = b"Reference value :  1.00000e-09\rReference value :  2.50000e-09\rReference value :  3.7"
    assert measure.latest_reference(text) == pytest.approx(2.5e-9)


def test_latest_reference_without_a_value():
    assert measure.latest_reference(b"Circuit: deck\nDoing analysis at TEMP = 27\n") is None
