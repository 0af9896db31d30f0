"""The kick of each opening cell left in the next sample, at both ends of the trim tolerance.

Every cell first holds one end of the range. The input then moves to the other
end with the clock idle, and after the buffer has settled two single passes
run, each followed by an idle gap: in the first every opening cell brings the
old level to vtrk, in the second none does. Each cell's held value after the
first pass less that after the second is what the stale charge left in its
sample. Both are read in the idle gap, where vtrk is quiet and the same in both
passes. Cells 0 to 2 open without a close before them and are left out.

Run through `make kick`: slow and fast, each trimmed to 197 and 203 ps, as
separate processes; it prints one line a case and the worst against 0.5 mV.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session  # noqa: E402

CASES = [("slow", 197.0), ("slow", 203.0), ("fast", 197.0), ("fast", 203.0)]
PARALLEL = 2
AIM_MV = 0.5
CELLS = range(3, session.CELLS)
# held range at vtrk, V
RANGE = session.VTRK_HIGH - session.VTRK_LOW
WAIT = 20e-9
# every cell closes within 5 ns of its edge, so a read 6 ns after each close
# falls in the 10 ns of quiet that follow each pass
READ_AFTER = 6e-9
QUIET = 10e-9
# the trim's own tolerance is 3 ps, so the run's session refines it to this
REFINE_PS = 0.3
REFINE_PROBES = 4
# d ln(interval) / d vctrl near the trim point, for a trim that ended on its first probe
GAIN_GUESS = -1.5


def timeline_for(vdd, wait):
    """A write at the low end, then a step up and a step down, each with two passes."""
    timeline = session.Timeline(vdd)
    timeline.reset()
    timeline.now += session.RELEASE_WAIT
    timeline.stop.move(timeline.now, 0.0)
    timeline.now += session.RELEASE_WAIT
    timeline.clock(2)
    timeline.now += QUIET

    steps = []
    old = 0.0
    for new in (1.0, 0.0):
        timeline.unit.move(timeline.now, new, 200e-12)
        edges = []
        for _ in range(2):
            timeline.now += wait
            edges += timeline.clock(1)
            timeline.now += QUIET
        steps.append({"old": old, "new": new, "edges": edges})
        old = new
    return timeline, steps


def close_near(closes, cell, when):
    """The close of `cell` in the pass whose nominal close is `when`; a pass
    in which the cell never closed must not borrow another pass's close."""
    edges = np.asarray(closes[cell])
    if len(edges) == 0:
        raise measure.NgspiceError(f"cell {cell} never closed")
    close = edges[np.argmin(np.abs(edges - when))]
    if abs(close - when) > session.PERIOD / 2:
        raise measure.NgspiceError(f"cell {cell} did not close near {when:.4e} s")
    return close


def kick_left(wave, closes, step, cells=CELLS, after=READ_AFTER):
    """First pass's held value less the second's, cell by cell, in mV for a
    full-range step."""
    first, second = step["edges"]
    scale = 1e3 / abs(step["new"] - step["old"])
    left = []
    for cell in cells:
        delay = session.CLOSE_DELAYS_PS[cell] * 1e-12
        held = []
        for edge in (first, second):
            close_near(closes, cell, edge + delay)
            held.append(session.held_after(wave, closes, edge + delay, cell, after))
        left.append((held[0] - held[1]) * scale)
    return np.array(left)


def run_interval(closes, edge):
    """Mean stage delay of one pass, from the closes of cells 0 and 15, in ps."""
    first = close_near(closes, 0, edge + session.CLOSE_DELAYS_PS[0] * 1e-12)
    last = close_near(closes, 15, edge + session.CLOSE_DELAYS_PS[15] * 1e-12)
    return (last - first) / 15 * 1e12


def trim_probes(env, title):
    """(vctrl, interval) of every probe of the trim session, in order."""
    log = (env.folder / f"{title}_trim.log").read_text(errors="replace")
    probes = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["probe"] and len(words) == 6:
            probes.append((float(words[3]), float(words[5])))
    return probes


def refine_control(vdd, target, probes):
    """Secant probes in the run's own session until the interval is within
    REFINE_PS of the target, starting from the trim's last two probes."""
    x1, y1 = probes[-1]
    if abs(y1 - target) < REFINE_PS:
        return f"alter vctrl dc = {x1:.6f}\necho \"refined vctrl {x1:.6f} interval_ps {y1:.4f}\"\n"
    if len(probes) > 1:
        x0, y0 = probes[-2]
    else:
        x0, y0 = x1 - 0.01, y1 * np.exp(-GAIN_GUESS * 0.01)
    start = measure.secant_next(x0, y0, x1, y1, target, 0.3, 1.0)
    return f"""
setplot const
let rtarget = {target}
let rcount = 0
let rx = {start:.6f}
let ry = 0
let rxa = {x1:.6f}
let rya = {y1:.6f}
let rxb = 0
alter vedge dc = 1
while const.rcount < {REFINE_PROBES}
  alter vctrl dc = $&const.rx
  tran 5p {session.PROBE_END:.4e} 0 200p
  meas tran ta when v({session.TAP_FIRST})={vdd / 2} rise=1 td={session.PROBE_EDGE:.4e}
  meas tran tb when v({session.TAP_LAST})={vdd / 2} rise=1 td={session.PROBE_EDGE:.4e}
  let const.ry = (tb - ta) / 15 * 1e12
  echo "refine $&const.rcount vctrl $&const.rx interval_ps $&const.ry"
  let const.rcount = const.rcount + 1
  if abs(const.ry - const.rtarget) < {REFINE_PS}
    break
  end
  if const.rcount < {REFINE_PROBES}
    let const.rxb = const.rx + (ln(const.rtarget) - ln(const.ry)) * (const.rx - const.rxa) / (ln(const.ry) - ln(const.rya))
    let const.rxa = const.rx
    let const.rya = const.ry
    let const.rx = const.rxb
  end
end
alter vctrl dc = $&const.rx
alter vedge dc = 0
echo "refined vctrl $&const.rx interval_ps $&const.ry"
"""


def case_name(corner, target, wait):
    name = f"kick_{corner}_{target:.0f}"
    return name if wait == WAIT else f"{name}_wait{wait * 1e9:.0f}"


def run_case(corner, target, wait):
    """One case: trim, refine and run; writes result.json into its run folder."""
    env = session.standalone(case_name(corner, target, wait), corner)
    timeline, steps = timeline_for(env.vdd, wait)
    _, low, high, _ = session.trimmed(env, "kick", target_ps=target)
    probes = trim_probes(env, "kick")

    nodes = {"vtrk": "xch.vtrk"}
    nodes.update({f"hold{k}": node for k, node in enumerate(session.hold_nodes())})
    nodes.update({f"wr{k}": node for k, node in enumerate(session.gate_nodes())})
    # the run keeps the trim's trtol, since the time step moves the stage delay
    body = (session.sources(timeline, probe=False, vctrl=probes[-1][0], low=low, high=high)
            + session.channel_instance(with_logic=False) + [".option trtol=1"])
    control = (refine_control(env.vdd, target, probes)
               + session.main_control(timeline, nodes.values(), "kick"))
    deck = session.deck(env, "kick", body, control, with_logic=False)
    log = session.run(env, deck)
    refined = session.find(log, "refined")
    wave = session.load(env, nodes.keys(), "kick")

    closes = session.closes(wave, env.vdd)
    result = {"corner": corner, "target_ps": target, "wait_ns": wait * 1e9,
              "vctrl": refined["vctrl"], "probe_ps": refined["interval_ps"],
              "run_ps": [run_interval(closes, edge) for step in steps for edge in step["edges"]],
              "cells": list(CELLS)}
    for step in steps:
        direction = "up" if step["new"] > step["old"] else "down"
        result[direction] = kick_left(wave, closes, step).tolist()
    (env.folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def worst(result):
    """(|mV|, signed mV, cell, direction) of the largest figure of one case."""
    figures = [(abs(value), value, cell, direction)
               for direction in ("up", "down")
               for cell, value in zip(result["cells"], result[direction])]
    return max(figures)


def case_line(result):
    size, value, cell, direction = worst(result)
    runs = result["run_ps"]
    cells = f"cells {result['cells'][0]} to {result['cells'][-1]}"
    return (f"{result['corner']} {result['target_ps']:.0f} ps: vctrl {result['vctrl']:.4f} V, "
            f"probe {result['probe_ps']:.2f} ps, passes {min(runs):.2f} to {max(runs):.2f} ps, "
            f"wait {result['wait_ns']:.0f} ns; kick left, mV for a full-range step, {cells}, "
            f"up " + " ".join(f"{v:+.3f}" for v in result["up"])
            + "; down " + " ".join(f"{v:+.3f}" for v in result["down"])
            + f"; worst {value:+.3f} mV (cell {cell} {direction})")


def main(wait):
    """Every case in its own process, PARALLEL at once; one line a case."""
    pending = list(CASES)
    running = []
    results = {}
    script = Path(__file__).resolve()
    while pending or running:
        while pending and len(running) < PARALLEL:
            corner, target = pending.pop(0)
            folder = session.root() / "build" / "run" / case_name(corner, target, wait)
            folder.mkdir(parents=True, exist_ok=True)
            output = open(folder / "case.out", "w")
            process = subprocess.Popen(
                [sys.executable, str(script), "--case", corner, f"{target:.0f}",
                 "--wait", f"{wait * 1e9:g}"], stdout=output, stderr=subprocess.STDOUT)
            running.append((corner, target, folder, process, output))
        corner, target, folder, process, output = running.pop(0)
        process.wait()
        output.close()
        result_file = folder / "result.json"
        if process.returncode == 0 and result_file.exists():
            results[(corner, target)] = json.loads(result_file.read_text())
            print(case_line(results[(corner, target)]), flush=True)
        else:
            tail = (folder / "case.out").read_text(errors="replace").strip().splitlines()[-3:]
            print(f"{corner} {target:.0f} ps: FAILED ({' / '.join(tail)})", flush=True)

    if len(results) < len(CASES):
        print(f"{len(CASES) - len(results)} of {len(CASES)} cases failed, so no worst is given")
        return 1
    size, value, cell, direction, corner, target = max(
        worst(result) + (result["corner"], result["target_ps"]) for result in results.values())
    verdict = "met" if size < AIM_MV else "NOT MET"
    print(f"worst of all cases {value:+.3f} mV ({corner} {target:.0f} ps, cell {cell} {direction}) "
          f"against {AIM_MV} mV aimed at: {verdict}")
    return 0 if size < AIM_MV else 1


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="kick left in the next sample")
    parser.add_argument("--case", nargs=2, metavar=("CORNER", "PS"),
                        help="run one case in this process")
    parser.add_argument("--wait", type=float, default=WAIT * 1e9,
                        help="ns from the input's step to the first pass (default 20)")
    arguments = parser.parse_args()
    if arguments.case:
        corner, target = arguments.case[0], float(arguments.case[1])
        result = run_case(corner, target, arguments.wait * 1e-9)
        print(case_line(result))
        sys.exit(0)
    sys.exit(main(arguments.wait * 1e-9))
