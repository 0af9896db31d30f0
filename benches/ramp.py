"""Ramp bench: the channel writes rising and falling ramps, reads them back, and
the local step recovers the 16 intervals, which are held against the effective
intervals of the same session.

Each ramp runs for a period before its record. The first pass of every record
writes a flat level, which gives each cell's held value at both ends of the
range on its own hold capacitor. The effective sampling instant of a cell is
where the source's ramp equals the input that its held value stands for.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import records, session, timing  # noqa: E402

RISING = [2, 6, 10, 14]
FALLING = [4, 8, 12, 0]


def held_lines(wave, closes, timeline):
    """Each cell's held value against the normalised input, from the flat first
    pass of every record: rising records start at 0, falling ones at 1."""
    low, high = [], []
    for record in timeline.records:
        first = record["edges"][0]
        values = []
        for k, edges in enumerate(closes):
            when = edges[(edges > first) & (edges < first + 2 * session.PERIOD)][0]
            values.append(np.interp(when + 100e-12, wave["time"], wave[f"hold{k}"]))
        (low if record["slope"] > 0 else high).append(values)
    offset = np.mean(low, axis=0)
    return offset, np.mean(high, axis=0) - offset


def instants(wave, closes, timeline, offset, gain):
    """Effective instants of every cell, relative to the clock edge of its own pass.

    A cell's held value, less its pedestal line, gives the input it sampled, and
    the instant is where the source's ramp had that value. The source is a clean
    straight line, while vtrk carries the small kicks of every switching cell.
    """
    t = wave["time"]
    per_record = []
    for record in timeline.records:
        start, end, first_level, last_level = record["ramp"]
        theta = []
        for k, edges in enumerate(closes):
            when = session.last_close(edges, record["stop_time"] + 2 * session.PERIOD)
            held = np.interp(when + 100e-12, t, wave[f"hold{k}"])
            level = (held - offset[k]) / gain[k]
            effective = start + (level - first_level) / (last_level - first_level) * (end - start)
            # cell k closes about 1.6 ns plus k stages after the edge of its own pass
            expected = 1.6e-9 + k * session.TARGET_PS * 1e-12
            edge = min(record["edges"], key=lambda e: abs(when - e - expected))
            theta.append(effective - edge)
        per_record.append(theta)
    return np.mean(per_record, axis=0) * 1e12


def main():
    env = session.Environment.from_signoff("ramp")
    timeline = session.Timeline(env.vdd)
    timeline.reset()
    for aim in RISING:
        timeline.record("ramp", slope=1, hold_level=0.5, stop_cell=aim)
    for aim in FALLING:
        timeline.record("ramp", slope=-1, hold_level=0.5, stop_cell=aim)

    nodes = {"out": "out", "valid": "valid", "vtrk": "xch.vtrk"}
    nodes.update({f"stop{k}": f"stop{k}" for k in range(4)})
    nodes.update({f"hold{k}": node for k, node in enumerate(session.hold_nodes())})
    nodes.update({f"wr{k}": node for k, node in enumerate(session.gate_nodes())})
    vctrl, low, high, interval = session.trimmed(env, timeline, "ramp")
    body = (session.sources(timeline, probe=False, vctrl=vctrl, low=low, high=high)
            + session.channel_instance())
    deck = session.deck(env, "ramp", body, session.main_control(timeline, nodes.values()))
    session.run(env, deck)
    wave = session.load(env, nodes.keys())

    # read back, and keep the records as a sample file
    volts, stops, valid = [], [], []
    for record in timeline.records:
        values, stop, ok = session.reads(wave, record, env.vdd)
        volts.append(values)
        stops.append(stop)
        valid.append(ok)
    samples = records.Records(cells=session.CELLS, period_ps=session.PERIOD * 1e12,
                              order="index", stop=np.array(stops), valid=np.array(valid),
                              volts=np.array(volts))
    records.write(env.folder / "ramp_records.txt", samples)
    if not all(valid):
        print(f"records not valid: stop cells {stops}, valid {valid}", file=sys.stderr)
        return 1

    # local step from the read values
    rising = len(RISING)
    recovered = timing.local_step(
        samples.volts[:rising],
        samples.volts[rising:],
        session.PERIOD * 1e12, stop_cells=(stops[:rising], stops[rising:]))

    # effective intervals of the same session from the hold capacitors
    closes = session.closes(wave, env.vdd)
    offset, gain = held_lines(wave, closes, timeline)
    theta = instants(wave, closes, timeline, offset, gain)
    true = timing.intervals_from_instants(theta, session.PERIOD * 1e12)
    error = timing.rms_error(recovered, true)

    lines = [f"trim vctrl {vctrl:.4f} V, mean interval {interval:.1f} ps",
             f"stop cells {stops}",
             "cell  recovered_ps  effective_ps"]
    lines += [f"{k:4d}  {recovered[k]:12.2f}  {true[k]:12.2f}" for k in range(session.CELLS)]
    summary = "\n".join(lines)
    (env.folder / "intervals.txt").write_text(summary + "\n")
    print(summary)
    print(f"interval_err_ps = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
