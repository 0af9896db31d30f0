"""Ramp bench: the channel writes triangle records, reads them back, and the local
step recovers the 16 intervals, which are held against the effective intervals
of the same session.

Three DC records give each cell's read curve, and eight triangle records from
the table in ringsampler.triangle put every interval on two rising and two
falling slopes. The truth does not come from the triangles: two settled 586 MHz
sines in quadrature are written in the same run but not read, and each cell's
hold capacitor gives its phase, and so its effective instant. After the trim
the records run in four sessions side by side, the sines in the first.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import session, timing, triangle, voltage  # noqa: E402

DELAYS_PS = session.CLOSE_DELAYS_PS
# tracking time constant at tt, from the bandwidth bench's held sines
TAU_PS = 55.0
DC_LEVELS = [0.0, 0.5, 1.0]
HOLD_LEVEL = 0.5

# quadrature sines: half amplitude of the normalised input, passes and frequency.
# The last pass of each sine is cut by the sine's end, which leaves SETTLED
# passes. The sine runs 2 - 1/SETTLED periods a clock period, so the settled
# passes meet it at phases 1/SETTLED of a period apart; their mean then cancels
# any change of a cell's instant with the input's level or slope that repeats
# with the phase, up to harmonic SETTLED - 1.
SINE_AMPLITUDE = 0.45
SINE_PASSES = 9
SETTLED = SINE_PASSES - 1
SINE_HZ = (2 - 1 / SETTLED) / session.PERIOD
# each sine starts this long before its first pass's edge, so cell 0 has settled
SINE_LEAD = 0.8e-9


def quadrature_input(timeline):
    """Write a sine and then a cosine of one phase reference, pass by pass,
    from the running lead-in on.

    Returns the behavioural input, which falls back to the timeline's own
    piecewise-linear one outside the sines, and the two segments' pass edges.
    """
    sine_edges = timeline.clock(SINE_PASSES)
    cosine_edges = timeline.clock(SINE_PASSES)
    timeline.stop.move(timeline.now, 1.0)
    timeline.clock(1)
    timeline.now += session.PERIOD + 1e-9

    omega = 2 * np.pi * SINE_HZ
    terms = []
    for edges, function in ((sine_edges, "sin"), (cosine_edges, "cos")):
        begin = edges[0] - SINE_LEAD
        end = edges[-1] + session.PERIOD - SINE_LEAD
        terms.append(f"(time >= {begin:.6e} && time < {end:.6e}) ? "
                     f"0.5 + {SINE_AMPLITUDE} * {function}({omega:.8e} * (time - {edges[0]:.6e})) : ")
    return "".join(terms) + "v(unitpwl)", sine_edges, cosine_edges


def settled_passes(edges):
    """Passes whose every cell closes inside its sine's segment."""
    end = edges[-1] + session.PERIOD - SINE_LEAD
    return [edge for edge in edges if edge + (DELAYS_PS[-1] + 300) * 1e-12 < end]


# triangle records of each session after the first, which writes the sines
# and the first triangle; the DC records go to the second
TRIANGLES = [[0], [], [1, 2, 3, 4], [5, 6, 7]]


def main():
    env = session.Environment.for_bench("ramp")
    timelines = [session.Timeline(env.vdd) for _ in TRIANGLES]
    for number, timeline in enumerate(timelines):
        timeline.lead_in(keep_running=number == 0)
    expression, sine_edges, cosine_edges = quadrature_input(timelines[0])
    for level, aim in zip(DC_LEVELS, (9, 3, 12)):
        timelines[1].record("dc", level=level, hold_level=HOLD_LEVEL, stop_cell=aim)
    table = triangle.record_table(DELAYS_PS, low=0.0, high=1.0, period_ps=session.PERIOD * 1e12)
    for timeline, entries in zip(timelines, TRIANGLES):
        for entry in (table[n] for n in entries):
            shape = [(when * 1e-12, level) for when, level in entry.triangle.points()]
            timeline.record("shape", shape=shape, stop_cell=entry.stop, hold_level=HOLD_LEVEL)

    setting = session.prepare(env, "ramp", trim=True)
    waves = session.run_sessions(env, "ramp", timelines, setting, session.channel_nodes(),
                                 units=[expression] + [None] * (len(timelines) - 1))
    firsts = [session.first_pass_intervals(wave, timeline.lead_edge, env.vdd)
              for wave, timeline in zip(waves, timelines)]
    same = session.check_sessions(firsts)

    # read back: the DC records first, then the triangles in table order
    order = [(1, n) for n in range(len(DC_LEVELS))]
    order += [(number, n) for number, entries in enumerate(TRIANGLES)
              for n in range(len(timelines[number].records) - len(entries),
                             len(timelines[number].records))]
    reads, stops, valid, aims = [], [], [], []
    for number, n in order:
        record = timelines[number].records[n]
        values, stop, ok = session.reads(waves[number], record, env.vdd)
        reads.append(values)
        stops.append(stop)
        valid.append(ok)
        aims.append(record["aim"])
    reads = np.array(reads)
    dc = slice(0, len(DC_LEVELS))
    print(f"trim vctrl {setting.vctrl:.4f} V, interval {setting.interval:.1f} ps")
    print(f"stop cells {stops}, aimed at {aims}")
    for number, (wave, timeline) in enumerate(zip(waves, timelines)):
        print(f"session {number} time points " + ", ".join(
            f"{phase} {count}" for phase, count in session.phase_points(wave, timeline).items()))
    if not all(valid):
        print(f"records not valid: {valid}", file=sys.stderr)
        return 1
    if not same:
        return 1

    # local step on the triangle records, each read through its own cell's curve
    read_curve = voltage.fit_curve(DC_LEVELS, reads[dc])
    values = voltage.correct(reads[len(DC_LEVELS):], read_curve)
    instants = [triangle.nominal_instants(stop, DELAYS_PS, session.PERIOD * 1e12)
                for stop in stops[len(DC_LEVELS):]]
    triangles = [entry.triangle for entry in table]
    recovered = timing.triangle_local_step(values, instants, triangles, TAU_PS,
                                           session.PERIOD * 1e12)

    # effective instants from the quadrature sines on the hold capacitors
    closes = session.closes(waves[1], env.vdd)
    holds = np.array([[session.held_after(waves[1], closes, record["stop_time"] - session.PERIOD,
                                          k)
                       for k in range(session.CELLS)] for record in timelines[1].records[dc]])
    hold_curve = voltage.fit_curve(DC_LEVELS, holds)
    sampled = {}
    settled = {"sine": settled_passes(sine_edges), "cosine": settled_passes(cosine_edges)}
    if [len(edges) for edges in settled.values()] != [SETTLED, SETTLED]:
        raise SystemExit(f"settled passes {settled}, expected {SETTLED} of each sine")
    closes = session.closes(waves[0], env.vdd)
    for name, edges in settled.items():
        raw = [[session.held_after(waves[0], closes, edge + DELAYS_PS[k] * 1e-12, k)
                for k in range(session.CELLS)] for edge in edges]
        sampled[name] = voltage.correct(np.array(raw), hold_curve)
    # both sines are referred to their first edge, so pass n of either lies n periods on
    references = [(sine_edges[0] - edge) * 1e12 for edge in settled["sine"]]
    quadrature = timing.quadrature_instants(sampled["sine"], sampled["cosine"], 0.5, SINE_HZ,
                                            references, DELAYS_PS, amplitude=SINE_AMPLITUDE)
    true = timing.intervals_from_instants(quadrature.instants_ps, session.PERIOD * 1e12)
    error = timing.rms_error(recovered, true)
    raw_error = timing.rms_error(np.full(session.CELLS, session.TARGET_PS), true)

    lines = ["cell  recovered_ps  effective_ps  instant_ps  spread_ps"]
    lines += [f"{k:4d}  {recovered[k]:12.2f}  {true[k]:12.2f}  {quadrature.instants_ps[k]:10.1f}"
              f"  {quadrature.spread_ps[k]:9.2f}" for k in range(session.CELLS)]
    summary = "\n".join(lines)
    (env.folder / "intervals.txt").write_text(summary + "\n")
    print(summary)
    print(f"raw_err_ps = {raw_error:.3f}")
    print(f"interval_err_ps = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
