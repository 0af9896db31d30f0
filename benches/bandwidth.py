"""Bandwidth bench: held amplitude of sines written through the real sampling.

The line runs at the corner's first guess of vctrl while the 50 ohm source steps through
sines of several frequencies. Each cell's hold capacitor is read just after
every close, and a sine of the known frequency is fitted to all of a
segment's samples at their close instants. The amplitudes, relative to the
lowest frequency's, give the -3 dB frequency from the source to the held
sample. The same run gives every cell's opening after the close of the cell
three places back, which must stay positive at every corner.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session  # noqa: E402

# frequency and clock periods of each segment
SEGMENTS = [(100e6, 2), (500e6, 1), (1e9, 1), (2e9, 1), (3e9, 1)]
AMPLITUDE = 0.4
# the tracking settles from a segment's start well within this
SETTLE = 1.2e-9


def sine_input(timeline):
    """A behavioural input made of sine segments around mid-range while the
    clock runs, and the window of settled closes of each segment."""
    windows, terms = [], []
    end = timeline.now
    for frequency, periods in SEGMENTS:
        start = end
        end = start + SETTLE + periods * session.PERIOD
        terms.append(f"(time >= {start:.6e} && time < {end:.6e}) ? "
                     f"sin({2 * np.pi * frequency:.8e} * (time - {start:.6e})) : ")
        windows.append((start + SETTLE, end))
    timeline.clock(int(np.ceil((end - timeline.now) / session.PERIOD)) + 1)
    expression = f"0.5 + {AMPLITUDE / 2} * ({''.join(terms)}0)"
    return expression, windows


def open_after_close(wave, closes, vdd, begin, end):
    """Smallest time from each cell's close to the opening of the cell three places on."""
    opens = [measure.edge_times(wave["time"], wave[f"wr{k}"], vdd / 2, rising=True)
             for k in range(session.CELLS)]
    margins = []
    for k, edges in enumerate(closes):
        later = opens[(k + 3) % session.CELLS]
        gaps = []
        for close in edges[(edges > begin) & (edges < end)]:
            nearest = later[np.argmin(np.abs(later - close))]
            gaps.append(nearest - close)
        margins.append(min(gaps) * 1e12)
    return np.array(margins)


def main():
    env = session.Environment.from_signoff("bandwidth")
    timeline = session.Timeline(env.vdd)
    timeline.lead_in(keep_running=True)
    expression, windows = sine_input(timeline)

    nodes = {f"hold{k}": node for k, node in enumerate(session.hold_nodes())}
    nodes.update({f"wr{k}": node for k, node in enumerate(session.gate_nodes())})
    # no logic in this deck, so ngspice keeps trtol at 7
    setting = session.prepare(env, "bandwidth", trim=False, trtol=7)
    wave, = session.run_sessions(env, "bandwidth", [timeline], setting, nodes,
                                 units=[expression], with_logic=False)
    first = session.first_pass_intervals(wave, timeline.lead_edge, env.vdd)
    session.check_sessions([first])
    near = session.check_guess(first, env.corner)
    source_amplitude = (setting.high - setting.low) * AMPLITUDE / 2
    closes = session.closes(wave, env.vdd)

    amplitudes = []
    for (frequency, _), (begin, end) in zip(SEGMENTS, windows):
        instants, values = [], []
        for k, edges in enumerate(closes):
            for when in edges[(edges > begin) & (edges < end)]:
                instants.append(when)
                values.append(np.interp(when + 60e-12, wave["time"], wave[f"hold{k}"]))
        fit = measure.sine_fit(np.array(instants), np.array(values), frequency)
        amplitudes.append(fit.amplitude)
        print(f"{frequency / 1e6:7.0f} MHz: held amplitude {fit.amplitude * 1e3:.2f} mV "
              f"of {source_amplitude * 1e3:.2f} mV at the source, {len(values)} samples, "
              f"fit residual {fit.rms * 1e3:.2f} mV rms")

    margins = open_after_close(wave, closes, env.vdd, windows[0][0], windows[-1][1])
    print("open after close (ps), cells 0 to 15: " + " ".join(f"{m:.0f}" for m in margins))
    print(f"open_after_close_ps = {margins.min():.1f}")

    frequencies = np.array([f for f, _ in SEGMENTS])
    print(f"vctrl {setting.vctrl:.4f} V (first guess)")
    try:
        f3db = measure.f3db(frequencies, np.array(amplitudes))
    except measure.NoCrossingError:
        # never crossed: the highest frequency is a lower bound, and the log says so
        f3db = frequencies[-1]
        print(f"held amplitude stays above -3 dB up to {f3db / 1e6:.0f} MHz; "
              "the figure is that lower bound")
    print(f"f3db_mhz = {f3db / 1e6:.1f}")
    if margins.min() <= 0:
        print("a window opened before the close of the cell three places back", file=sys.stderr)
        return 1
    return 0 if near else 1


if __name__ == "__main__":
    sys.exit(main())
