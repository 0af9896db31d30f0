"""Write-then-read bench: DC levels, a 1 us hold with the input moved away, and a ramp.

DC levels at both ends and the middle of the range are written at different
stop cells, held for 1 us while the input sits at the far end of the range (so
the write switches see the largest voltage across them), and read through the
logic. Each cell gets one straight
line fitted on the two end levels, and every corrected read is compared with
its input level. A rising ramp record is read too and held to the input at
each cell's sampling instant, taken from that cell's own hold capacitor
through the DC records, so a residue on the bus or swapped read lines show.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import session, voltage  # noqa: E402

LEVELS = [0.0, 0.5, 1.0]
AIMS = [15, 9, 3]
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


def main():
    env = session.Environment.from_signoff("writeread")
    timeline = session.Timeline(env.vdd)
    timeline.reset()
    for level, aim in zip(LEVELS, AIMS):
        hold = 1.0 if level < 0.5 else 0.0
        timeline.record("dc", level=level, hold_level=hold, stop_cell=aim)
    timeline.record("ramp", slope=1, hold_level=0.5, stop_cell=11)
    wave, (vctrl, low, high, interval) = session.record_session(env, timeline, "writeread")

    # reads and hold voltages of every record
    closes = session.closes(wave, env.vdd)
    reads, holds, words = [], [], []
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

    # DC: one line per cell on the end levels, input-referred error in mV
    dc = slice(0, len(LEVELS))
    inputs = np.array([low + (high - low) * level for level in LEVELS])
    line = voltage.fit(inputs, reads[dc], ends_only=True)
    worst = voltage.worst(inputs, reads[dc], line)
    dc_error = abs(worst.error) * 1e3

    # ramp: the input each cell sampled, from its own hold capacitor and the DC records
    held = voltage.fit(inputs, holds[dc], ends_only=True)
    sampled = voltage.correct(holds[-1:], held)[0]
    ramp_error = np.max(np.abs(voltage.correct(reads[-1:], line)[0] - sampled)) * 1e3

    # the second DC record follows the first at another level
    fractions = first_pass(wave, closes, timeline.records[0], timeline.records[1])
    worst_memory = fractions[np.argmax(np.abs(fractions))]

    for number, (stop, valid) in enumerate(words):
        record = timeline.records[number]
        print(f"record {number} {record['kind']} stop_cell {stop} valid {int(valid)}")
    print(f"trim vctrl {vctrl:.4f} V, interval {interval:.1f} ps")
    print(f"input levels {low:.4f} V to {high:.4f} V for vtrk 0.15 V to 0.35 V")
    print("time points " + ", ".join(f"{phase} {count}" for phase, count
                                     in session.phase_points(wave, timeline).items()))
    print("first pass against the second, % of the step between records, cells 0 to "
          f"{len(fractions) - 1}: " + " ".join(f"{100 * f:.2f}" for f in fractions))
    print(f"first_pass_full_range_mv = {abs(worst_memory) * RANGE * 1e3:.3f}")
    print(f"dc worst cell {worst.cell} at {worst.level:.4f} V")
    print(f"dc_error_mv = {dc_error:.3f}")
    print(f"ramp_error_mv = {ramp_error:.3f}")
    print(f"error_mv = {max(dc_error, ramp_error):.3f}")
    if not all(valid for _, valid in words):
        print("a record came back not valid", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
