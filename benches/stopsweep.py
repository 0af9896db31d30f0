"""Stop swept across one stage delay, with the clock running between records.

Each record writes a DC level, alternating between the ends of the range, and
stops at a point that moves by a fifth of a stage from record to record. A
record is whole when its parity word decodes with wrap set, and every cell
holds the level of its own record: a runt window would keep most of the other
level. The clock never stops, so every record also starts from a reset with
the line running. Run through `make stop-sweep CORNER=slow_cold` (tt by
default); it prints one line a record.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import decoder, measure, session  # noqa: E402

AIM = 9
STEPS = 5


def main(corner):
    env = session.standalone(f"stopsweep_{corner}", corner)
    timeline = session.Timeline(env.vdd)
    timeline.reset()
    records = []
    for step in range(STEPS):
        level = 1.0 if step % 2 == 0 else 0.0
        timeline.rst.move(timeline.now, 1.0)
        timeline.unit.move(timeline.now, level, 200e-12)
        edges = timeline.clock(1)
        # The chain into cell 0 is held while tap 12 is high, from about 0.6 ns
        # before an edge to 1 ns after it, so rst and stop fall before that and
        # the pass of the next edge arms from cell 0.
        timeline.rst.move(timeline.now - 2.0e-9, 0.0)
        timeline.stop.move(timeline.now - 1.4e-9, 0.0)
        edges += timeline.clock(2)
        offset = step / STEPS * session.TARGET_PS * 1e-12
        stop_time = edges[-1] + 0.15e-9 + AIM * session.TARGET_PS * 1e-12 + offset
        timeline.stop.move(stop_time, 1.0)
        edges += timeline.clock(2)
        records.append({"level": level, "stop_time": stop_time, "end": timeline.now})

    vctrl, low, high, interval = session.trimmed(env, timeline, "stopsweep")
    nodes = {"vtrk": "xch.vtrk", "wrap": "wrap"}
    nodes.update({f"par{k}": f"par{k}" for k in range(session.CELLS)})
    nodes.update({f"hold{k}": node for k, node in enumerate(session.hold_nodes())})
    body = (session.sources(timeline, probe=False, vctrl=vctrl, low=low, high=high)
            + session.channel_instance(with_logic=False))
    deck = session.deck(env, "stopsweep", body, session.main_control(timeline, nodes.values()),
                        with_logic=False)
    session.run(env, deck)
    wave = session.load(env, nodes.keys())
    t = wave["time"]

    whole = 0
    print(f"{corner}: trim vctrl {vctrl:.4f} V, interval {interval:.1f} ps")
    for number, record in enumerate(records):
        when = record["end"] - 0.1e-9
        par = [int(np.interp(when, t, wave[f"par{k}"]) > env.vdd / 2) for k in range(16)]
        wrap = int(np.interp(when, t, wave["wrap"]) > env.vdd / 2)
        word = decoder.decode(par, wrap)
        level = np.interp(when, t, wave["vtrk"])
        holds = np.array([np.interp(when, t, wave[f"hold{k}"]) for k in range(16)])
        # every cell sits a pedestal (about 40 mV) below vtrk; a runt window
        # would keep most of the other record's level, 0.2 V away
        pedestal = holds - level
        worst = np.max(np.abs(pedestal - np.median(pedestal))) * 1e3
        ok = word.valid and worst < 15
        whole += ok
        print(f"record {number}: stop at +{(record['stop_time'] % session.PERIOD) * 1e12:.0f} ps "
              f"in the period, stop cell {word.stop_cell}, valid {int(word.valid)}, "
              f"worst cell {worst:.1f} mV off the median pedestal, "
              f"{'whole' if ok else 'NOT WHOLE'}")
    print(f"{whole} of {len(records)} records whole")
    return 0 if whole == len(records) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "tt"))
