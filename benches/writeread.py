"""Write-then-read bench: DC levels across the range, each held 1 us, and a ramp.

Each cell's correction is a straight line through two records held at their
own level, the ends of the range, as a user's calibration records are. Three
levels inside the range (a quarter, the middle and three quarters) are then
written, held for 1 us while the input sits at the far end of the range (so the
write switches see the largest voltage across them), read through the logic
and compared with their input after the correction. A rising ramp record is
read too and held to the input at each cell's sampling instant, taken from that
cell's own hold capacitor through the end records, so a residue on the bus or
swapped read lines show. The line runs at the corner's first guess of vctrl,
and the records run in three sessions side by side. The bench also counts the
capacitors on vtrk at every close of its records, and fails on any count but
three, which a dummy opening at the wrong moment would change.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session, voltage  # noqa: E402

# (kind, level, hold level, stop cell) of each session's records; the second
# record of the first session follows the first at another level
SESSIONS = [
    [("dc", 0.0, 0.0, 15), ("dc", 0.5, 0.0, 9)],
    [("dc", 1.0, 1.0, 3), ("dc", 0.25, 1.0, 12)],
    [("dc", 0.75, 0.0, 6), ("ramp", 0.0, 0.5, 11)],
]
ENDS = (0.0, 1.0)
INSIDE = (0.25, 0.5, 0.75)
# held range at vtrk, V
RANGE = session.VTRK_HIGH - session.VTRK_LOW


def first_pass(wave, closes, before, record, after=150e-12):
    """How much of the record before's level a record's first pass still
    holds, as a fraction of the step between the two, cell by cell.

    In the first pass every cell opens holding the level of the record before
    and the buffer has only just moved between the two levels; in the second
    both are the record's own. The difference takes in the kick of each
    opening cell's stale charge and the buffer's own memory. Cells from two
    before the stop cell on are left out: the dummies that open beside them
    hold levels of their own.
    """
    first, second = record["edges"][:2]
    step = (record["level"] - before["level"]) * RANGE
    fractions = []
    for k in range(record["aim"] - 2):
        held = [session.held_after(wave, closes, edge + session.CLOSE_DELAYS_PS[k] * 1e-12, k,
                                   after)
                for edge in (first, second)]
        fractions.append((held[0] - held[1]) / step)
    return np.array(fractions)


def gate_names():
    return [f"wr{k}" for k in range(session.CELLS)] + [f"dmy{k}" for k in range(4)]


def all_closes(wave, vdd):
    t = wave["time"]
    return np.sort(np.concatenate([measure.edge_times(t, wave[name], vdd / 2, rising=False)
                                   for name in gate_names()]))


def dummy_openings(wave, vdd):
    """Each dummy opening minus the last close of a write gate or a dummy before
    it, in ps, a list for each dummy. At slow a dummy opens more than half a
    stage after its close, so the nearest close can be the next one. Openings
    with no close within a stage before them (a dummy that opens on an idle
    line) are left out."""
    t = wave["time"]
    closes = all_closes(wave, vdd)
    gaps = []
    for k in range(4):
        opens = np.asarray(measure.edge_times(t, wave[f"dmy{k}"], vdd / 2, rising=True))
        # closes is sorted, so the close before each opening is one index back
        last = np.searchsorted(closes, opens)
        after = (opens[last > 0] - closes[last[last > 0] - 1]) * 1e12
        gaps.append(after[after < session.TARGET_PS])
    return gaps


def capacitors_at_closes(wave, vdd, begin, end):
    """How many hold and dummy capacitors are on vtrk as each cell closes
    between `begin` and `end`, the closing one included."""
    t = wave["time"]
    counts = []
    for k in range(session.CELLS):
        for when in measure.edge_times(t, wave[f"wr{k}"], vdd / 2, rising=False):
            if begin <= when <= end:
                others = [np.interp(when, t, wave[name]) > vdd / 2
                          for name in gate_names() if name != f"wr{k}"]
                counts.append(1 + int(np.sum(others)))
    return np.array(counts)


def main():
    env = session.Environment.from_signoff("writeread")
    timelines, records = [], []
    for entries in SESSIONS:
        timeline = session.Timeline(env.vdd)
        timeline.lead_in()
        for kind, level, hold, aim in entries:
            if kind == "dc":
                timeline.record("dc", level=level, hold_level=hold, stop_cell=aim)
            else:
                timeline.record("ramp", slope=1, hold_level=hold, stop_cell=aim)
        timelines.append(timeline)
        records += timeline.records

    setting = session.prepare(env, "writeread", trim=False)
    nodes = session.channel_nodes()
    nodes.update({f"dmy{k}": f"xch.xcore.dmy{k}" for k in range(4)})
    waves = session.run_sessions(env, "writeread", timelines, setting, nodes)
    firsts = [session.first_pass_intervals(wave, timeline.lead_edge, env.vdd)
              for wave, timeline in zip(waves, timelines)]
    same = session.check_sessions(firsts)
    near = session.check_guess(firsts[0], env.corner)

    # reads and hold voltages of every record
    reads, holds, words, waves_of = [], [], [], []
    for wave, timeline in zip(waves, timelines):
        closes = session.closes(wave, env.vdd)
        for record in timeline.records:
            volts, stop, valid = session.reads(wave, record, env.vdd)
            reads.append(volts)
            words.append((stop, valid))
            after = [session.last_close(edges, record["stop_time"] + 2 * session.PERIOD) + 50e-12
                     for edges in closes]
            holds.append([np.interp(when, wave["time"], wave[f"hold{k}"])
                          for k, when in enumerate(after)])
    reads = np.array(reads)
    holds = np.array(holds)
    levels = np.array([record["level"] for record in records])
    kinds = [record["kind"] for record in records]

    def rows(wanted):
        return [next(n for n, (kind, level) in enumerate(zip(kinds, levels))
                     if kind == "dc" and level == value) for value in wanted]

    # each cell's line through the end records, held at their own level
    inputs = setting.low + (setting.high - setting.low) * levels
    ends, inside = rows(ENDS), rows(INSIDE)
    line = voltage.fit(inputs[ends], reads[ends], ends_only=True)
    worst = voltage.worst(inputs[inside], reads[inside], line)
    dc_error = abs(worst.error) * 1e3
    errors = np.abs(voltage.residual(inputs[inside], reads[inside], line)) * 1e3

    # ramp: the input each cell sampled, from its own hold capacitor and the end records
    ramp = kinds.index("ramp")
    held = voltage.fit(inputs[ends], holds[ends], ends_only=True)
    sampled = voltage.correct(holds[ramp:ramp + 1], held)[0]
    ramp_error = np.max(np.abs(voltage.correct(reads[ramp:ramp + 1], line)[0] - sampled)) * 1e3

    # the second record of the first session follows the first at another level
    closes = session.closes(waves[0], env.vdd)
    fractions = first_pass(waves[0], closes, *timelines[0].records[:2])
    worst_memory = fractions[np.argmax(np.abs(fractions))]

    gaps = [np.concatenate(per_dummy) for per_dummy in zip(*(dummy_openings(wave, env.vdd)
                                                              for wave in waves))]
    loads = np.concatenate([capacitors_at_closes(wave, env.vdd, record["edges"][0],
                                                 record["stop_time"] + 2 * session.PERIOD)
                            for wave, timeline in zip(waves, timelines)
                            for record in timeline.records])

    for number, (stop, valid) in enumerate(words):
        record = records[number]
        print(f"record {number} {record['kind']} level {record['level']:.2f} held at "
              f"{record['hold_level']:.2f} stop_cell {stop} valid {int(valid)}")
    print(f"vctrl {setting.vctrl:.4f} V (first guess)")
    print(f"input levels {setting.low:.4f} V to {setting.high:.4f} V for vtrk 0.15 V to 0.35 V")
    for number, (wave, timeline) in enumerate(zip(waves, timelines)):
        print(f"session {number} time points " + ", ".join(
            f"{phase} {count}" for phase, count in session.phase_points(wave, timeline).items()))
    print("first pass against the second, % of the step between records, cells 0 to "
          f"{len(fractions) - 1}: " + " ".join(f"{100 * f:.2f}" for f in fractions))
    print(f"first_pass_full_range_mv = {abs(worst_memory) * RANGE * 1e3:.3f}")
    for k, gap in enumerate(gaps):
        shown = " ".join(f"{value:.0f}" for value in gap) or "none"
        print(f"dummy {k} openings after the last close before them (ps): {shown}")
    opened = np.concatenate(gaps)
    if len(opened):
        print(f"dummy_open_after_close_ps = {opened.min():.1f}")
    counts = {n: int(np.sum(loads == n)) for n in sorted(set(loads))}
    print("capacitors on vtrk at each close of the records: " + ", ".join(
        f"{n} at {count} closes" for n, count in counts.items()))
    for row, level in enumerate(INSIDE):
        print(f"level {level:.2f} held against the far end: worst cell "
              f"{int(np.argmax(errors[row]))} at {errors[row].max():.3f} mV")
    print(f"dc worst cell {worst.cell} at {worst.level:.4f} V")
    print(f"dc_error_mv = {dc_error:.3f}")
    print(f"ramp_error_mv = {ramp_error:.3f}")
    print(f"error_mv = {max(dc_error, ramp_error):.3f}")
    if not all(valid for _, valid in words):
        print("a record came back not valid", file=sys.stderr)
        return 1
    if not (same and near):
        return 1
    # Every sample closes with three capacitors on vtrk, its own and the two
    # after it, cells or dummies. A dummy that opened before the close of the
    # cell three places back, or after the next close, changes that count.
    if np.any(loads != 3):
        print("a sample closed with other than three capacitors on vtrk", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
