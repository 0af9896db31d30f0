"""Post-processing shared by the benches."""

import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Any of these in ngspice's output fails the run. "Error" is matched with its
# capital so that figures such as error_mv stay legal.
ERROR_PATTERNS = [
    re.compile(r"Error"),
    re.compile(r"error:"),
    re.compile(r"Simulation interrupted"),
    re.compile(r"timestep too small", re.IGNORECASE),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class NoCrossingError(ValueError):
    """A response that never reaches the level asked for."""


class NgspiceError(RuntimeError):
    """An ngspice run that failed or reported an error."""


class WrdataError(ValueError):
    """An ngspice wrdata file that is short or garbled."""


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    rms: float


class Margin(NamedTuple):
    degrees: float
    crossing_hz: float


def _waveform(t, v, ordered=True):
    t = np.asarray(t, dtype=float).reshape(-1)
    v = np.asarray(v, dtype=float).reshape(-1)
    if len(t) != len(v):
        raise ValueError(f"{len(t)} instants and {len(v)} values")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if ordered and np.any(np.diff(t) < 0):
        raise ValueError("instants must not decrease")
    return t, v


def edge_times(t, v, level, rising=True):
    """Every crossing of `level` in one direction, linearly interpolated."""
    t, v = _waveform(t, v)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    if rising:
        before = v < level
    else:
        before = v > level
    index = np.flatnonzero(before[:-1] & ~before[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_interval(tap_times):
    """Mean spacing of successive tap edges, (last - first) / (count - 1)."""
    taps = np.asarray(tap_times, dtype=float).reshape(-1)
    if len(taps) < 2 or not np.all(np.isfinite(taps)):
        raise ValueError("need at least two finite tap times")
    if np.any(np.diff(taps) <= 0):
        raise ValueError("tap times must increase")
    return float((taps[-1] - taps[0]) / (len(taps) - 1))


def secant_next(x0, y0, x1, y1, target, lower, upper):
    """Next control voltage of the delay-line trim, aimed at `target` ps.

    The secant runs on log(interval) against vctrl, and the result is clamped
    to [lower, upper].
    """
    if min(y0, y1, target) <= 0:
        raise ValueError("intervals and target must be positive")
    if y0 == y1:
        raise ValueError(f"both probes gave {y1} ps, so the secant has no slope")
    if x0 == x1:
        raise ValueError(f"both probes at {x1} V gave different intervals")
    if not lower < upper:
        raise ValueError(f"range [{lower}, {upper}] is empty")

    slope = (np.log(y1) - np.log(y0)) / (x1 - x0)
    x = x1 + (np.log(target) - np.log(y1)) / slope
    return float(min(max(x, lower), upper))


def sine_fit(t, v, frequency_hz):
    """Least-squares v = offset + amplitude * sin(2 pi f t + phase) at any instants."""
    t, v = _waveform(t, v, ordered=False)
    if len(t) < 3:
        raise ValueError("a sine fit needs at least three points")
    if not frequency_hz > 0:
        raise ValueError("frequency must be positive")

    angle = 2 * np.pi * frequency_hz * t
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(t)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, v, rcond=None)
    rms = np.sqrt(np.mean((basis @ [sine, cosine, offset] - v) ** 2))
    return SineFit(float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)),
                   float(offset), float(rms))


def _response(freqs, values):
    freqs = np.asarray(freqs, dtype=float).reshape(-1)
    values = np.asarray(values).reshape(-1)
    if len(freqs) != len(values) or len(freqs) < 2:
        raise ValueError(f"{len(freqs)} frequencies and {len(values)} values")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))):
        raise ValueError("response holds NaN or infinite values")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    return freqs, values


def _log_crossing(freqs, decibels, target):
    """First frequency where `decibels` falls through `target`, on log frequency."""
    below = np.flatnonzero((decibels[:-1] >= target) & (decibels[1:] < target))
    if len(below) == 0:
        return None, None
    k = below[0]
    fraction = (decibels[k] - target) / (decibels[k] - decibels[k + 1])
    log_f = np.log(freqs[k]) + fraction * (np.log(freqs[k + 1]) - np.log(freqs[k]))
    return float(np.exp(log_f)), (k, fraction)


def f3db(freqs, amplitudes):
    """Frequency where the amplitude falls to 1/sqrt(2) of the lowest-frequency one."""
    freqs, amplitudes = _response(freqs, amplitudes)
    amplitudes = np.abs(amplitudes).astype(float)
    if np.any(amplitudes <= 0):
        raise ValueError("amplitudes must be positive")

    ratio = amplitudes / amplitudes[0]
    frequency, where = _log_crossing(freqs, 20 * np.log10(ratio), 20 * np.log10(np.sqrt(0.5)))
    if frequency is None:
        raise NoCrossingError(f"amplitude stays above -3 dB up to {freqs[-1]:g} Hz")

    # log(1/ratio**2 - 1) is straight on log frequency for one pole, so it
    # finds the corner exactly between coarse points, unless the response peaks
    k, _ = where
    if ratio[k] < 1:
        excess = np.log(1 / ratio[k:k + 2] ** 2 - 1)
        log_f = np.log(freqs[k:k + 2])
        frequency = float(np.exp(log_f[0] - excess[0] * (log_f[1] - log_f[0])
                                 / (excess[1] - excess[0])))
    return frequency


def phase_margin(freq, loop_gain):
    """180 degrees plus the loop gain's phase where its magnitude crosses 1.

    The loop gain must have its phase near 0 at low frequency, so a
    negative-feedback loop is passed as minus the return ratio.
    """
    freq, loop_gain = _response(freq, loop_gain)
    loop_gain = loop_gain.astype(complex)
    if np.any(loop_gain == 0):
        raise ValueError("loop gain must not be zero")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 120:
        raise ValueError(f"loop gain has {phase[0]:.0f} degrees at {freq[0]:g} Hz, "
                         "so it must be passed with its phase near 0 at low frequency")

    decibels = 20 * np.log10(np.abs(loop_gain))
    crossing, where = _log_crossing(freq, decibels, 0.0)
    if crossing is None:
        raise NoCrossingError(f"loop gain never falls through 1 between "
                              f"{freq[0]:g} and {freq[-1]:g} Hz")
    k, fraction = where
    return Margin(float(180 + phase[k] + fraction * (phase[k + 1] - phase[k])), crossing)


def settle_time(t, y, final, tolerance, t_start):
    """Time from t_start until y last enters final * (1 +- tolerance)."""
    t, y = _waveform(t, y)
    band = abs(final) * tolerance
    if not band > 0:
        raise ValueError("final value and tolerance must give a band of nonzero width")
    if t_start > t[-1]:
        raise ValueError(f"start {t_start:g} lies after the record's end {t[-1]:g}")

    outside = np.abs(y - final) > band
    outside[t < t_start] = False
    if not np.any(outside):
        return 0.0
    k = np.flatnonzero(outside)[-1]
    if k == len(t) - 1:
        raise ValueError(f"y is still outside {final:g} +- {band:g} at the record's end")

    # interpolate the entry into the band between the last point outside and the next
    edge = final + band if y[k] > final else final - band
    fraction = (y[k] - edge) / (y[k] - y[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t_start)


def _numbers(path, number, line):
    try:
        return [float(word) for word in line.split()]
    except ValueError:
        raise WrdataError(f"{path}, line {number}: '{line.strip()}' is not a row of "
                          "numbers") from None


def read_wrdata(path, names, scale="time", complex_values=False, single_scale=False):
    """Read an ngspice wrdata file into {scale: array, name: array, ...}.

    ngspice repeats the scale before every vector (scale, value, scale, value)
    unless wr_singlescale is set, which `single_scale` must then say. A
    complex vector takes its real and imaginary parts, and a header line from
    wr_vecnames is skipped.
    """
    names = list(names)
    width = 2 if complex_values else 1
    stride = width if single_scale else 1 + width
    columns = 1 + len(names) * width if single_scale else len(names) * (1 + width)

    with open(path) as file:
        lines = file.read().splitlines()
    numbered = [(n, line) for n, line in enumerate(lines, start=1) if line.strip()]
    if numbered and len(numbered[0][1].split()) == columns:
        try:
            _numbers(path, *numbered[0])
        except WrdataError:
            numbered = numbered[1:]

    rows = []
    for number, line in numbered:
        values = _numbers(path, number, line)
        if len(values) != columns:
            raise WrdataError(f"{path}, line {number}: {len(values)} columns, expected "
                              f"{columns} for {len(names)} vectors")
        if not single_scale and any(s != values[0] for s in values[::stride]):
            raise WrdataError(f"{path}, line {number}: scale columns differ")
        rows.append(values)
    if len(rows) < 2:
        raise WrdataError(f"{path}, line {len(lines) + 1}: a waveform needs two rows or more, "
                          f"found {len(rows)}")

    table = np.array(rows)
    result = {scale: table[:, 0]}
    for position, name in enumerate(names):
        column = 1 + position * stride
        if complex_values:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column]
    return result


def _spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's OSDI models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi '{folder / model}'" for model in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def error_lines(text):
    return [line for line in text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


# a value cut off at the end of what has been written so far has no blank after it
REFERENCE = re.compile(rb"Reference value\s*:\s*(\S+)\s")


def latest_reference(text):
    """The last simulated time that ngspice reported in a stretch of its log, or None."""
    found = REFERENCE.findall(text)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def run_ngspice(deck_path, run_dir, ngspice="ngspice", progress=None, poll=2.0):
    """Run one deck with `ngspice -b` in run_dir and return its log.

    With `progress`, the log is read every `poll` seconds as it grows, and
    progress(time) is called with the latest simulated time it reports.
    """
    deck = Path(deck_path).resolve()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(_spiceinit())

    # the log goes to a file as it grows, so a long run can be watched
    log_path = run_dir / f"{deck.stem}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen([ngspice, "-b", str(deck)], cwd=run_dir,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        if progress is None:
            process.wait()
        else:
            with open(log_path, "rb") as reader:
                while True:
                    try:
                        process.wait(timeout=poll)
                        finished = True
                    except subprocess.TimeoutExpired:
                        finished = False
                    when = latest_reference(reader.read())
                    if when is not None:
                        progress(when)
                    if finished:
                        break
    result = process
    log = log_path.read_text(errors="replace")
    errors = error_lines(log)
    if result.returncode != 0 or errors:
        shown = "\n".join(errors[:10]) or "\n".join(log.splitlines()[-10:])
        raise NgspiceError(f"ngspice on {deck.name} exited with {result.returncode}:\n{shown}")
    return log


def parse_figures(text):
    """Lines of the form `name = number` into a dict. A repeated name is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if name in figures:
            raise ValueError(f"line {number}: figure '{name}' printed twice")
        figures[name] = value
    return figures
