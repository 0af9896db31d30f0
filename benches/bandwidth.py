"""Bandwidth bench: held amplitude of sines written through the real sampling.

The line runs at the trimmed vctrl while the 50 ohm source steps through
sines of several frequencies. Each cell's hold capacitor is read just after
every close, and a sine of the known frequency is fitted to all of a
segment's samples at their close instants. The amplitudes, relative to the
lowest frequency's, give the -3 dB frequency from the source to the held
sample.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session  # noqa: E402

# frequency and clock periods of each segment
SEGMENTS = [(50e6, 7), (500e6, 3), (1e9, 3), (2e9, 3), (3e9, 3)]
AMPLITUDE = 0.4
SETTLE = 1


def sine_segment(timeline, frequency, periods):
    """Append a sine of the normalised input around 0.5 while the clock runs."""
    start = timeline.now
    duration = (periods + SETTLE) * session.PERIOD
    step = 1 / frequency / 40
    for t in np.arange(0, duration + step / 2, step):
        timeline.unit.points.append(
            (start + t, 0.5 + AMPLITUDE / 2 * np.sin(2 * np.pi * frequency * t)))
    timeline.clock(periods + SETTLE)
    return start + SETTLE * session.PERIOD, timeline.now


def main():
    env = session.Environment.from_signoff("bandwidth")
    timeline = session.Timeline(env.vdd)
    timeline.reset()
    timeline.unit.move(timeline.now, 0.5)
    timeline.stop.move(timeline.now, 0.0)
    timeline.now += 1e-9
    timeline.clock(1)
    windows = [sine_segment(timeline, f, n) for f, n in SEGMENTS]

    nodes = {f"hold{k}": node for k, node in enumerate(session.hold_nodes())}
    nodes.update({f"wr{k}": node for k, node in enumerate(session.gate_nodes())})
    body = session.sources(timeline) + session.channel_instance(with_logic=False)
    control = (session.trim_control(env.vdd, env.corner)
               + session.main_control(timeline, nodes.values()))
    deck = session.deck(env, "bandwidth", body, control, with_logic=False)
    log = session.run(env, deck)
    trim = session.find(log, "trim")
    levels = session.find(log, "levels")
    source_amplitude = (levels["in_high"] - levels["in_low"]) * AMPLITUDE / 2
    wave = session.load(env, nodes.keys())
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

    frequencies = np.array([f for f, _ in SEGMENTS])
    print(f"trim vctrl {trim['vctrl']:.4f} V, interval {trim['interval_ps']:.1f} ps")
    try:
        f3db = measure.f3db(frequencies, np.array(amplitudes))
    except measure.NoCrossingError:
        # never crossed: the highest frequency is a lower bound, and the log says so
        f3db = frequencies[-1]
        print(f"held amplitude stays above -3 dB up to {f3db / 1e6:.0f} MHz; "
              "the figure is that lower bound")
    print(f"f3db_mhz = {f3db / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
