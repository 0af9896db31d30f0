"""Control curve of the delay line: mean stage delay against vctrl on the core
alone, run as the delay bench runs it, and the tuning gain at 200 ps.

Generates doc/delay_curve.png. Run through `make curve`; each point is one
ngspice run in its own folder under build/run/curve.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session  # noqa: E402

CORNERS = ["tt", "slow", "slow_cold", "fast", "fast_hot"]
CURVE_CORNERS = ["tt", "slow_cold", "fast_hot"]
SWEEP = np.round(np.arange(0.30, 1.0001, 0.05), 3)
TARGET_PS = 200.0
# the gain is the difference across two runs this far either side of the 200 ps point
GAIN_STEP = 0.01
# first guesses of the 200 ps point, where the search of the corners off the curve starts
GUESS = {"tt": 0.50, "slow": 0.55, "slow_cold": 0.55, "fast": 0.40, "fast_hot": 0.40}
WORKERS = 3
PLOT = session.root() / "doc" / "delay_curve.png"


def bench_settings():
    """reltol and trtol of the delay bench, the curve's defaults."""
    bench = (session.root() / "benches" / "delay.sp").read_text()
    option = re.search(r"^\.option method=gear reltol=(\S+) trtol=(\S+)$", bench, flags=re.M)
    if not option:
        raise SystemExit("curve: the delay bench names no gear, reltol and trtol")
    return option.group(1), float(option.group(2))


def deck_text(env, vctrl, trtol, reltol):
    """The delay bench with its own settings and one run at `vctrl`."""
    bench = (session.root() / "benches" / "delay.sp").read_text()
    body = bench.split("\n", 1)[1].split(".control")[0]
    body, count = re.subn(r"^\.option .*$", f".option method=gear reltol={reltol} trtol={trtol}",
                          body, flags=re.M)
    if count != 1:
        raise SystemExit("curve: the delay bench has no single .option line")
    body, count = re.subn(r"^(Vctrl vctrl 0 pwl\(.*) [0-9.]+\)$", rf"\g<1> {vctrl:.4f})", body, flags=re.M)
    if count != 1:
        raise SystemExit("curve: the delay bench has no single piecewise-linear vctrl")
    control = bench.split(".control")[1]
    stop = re.search(r"^stop when .*$", control, flags=re.M).group(0)
    tran = re.search(r"^tran .*$", control, flags=re.M).group(0)
    return "\n".join([
        f"* delay line control curve at {env.corner}, vctrl {vctrl:.3f} V",
        env.header.read_text(),
        f".include {env.netlist}",
        body,
        ".control",
        f'echo "integration gear, reltol {reltol}, trtol {trtol}"',
        "save v(xcore.t6) v(xcore.t21)",
        stop,
        tran,
        "meas tran a6 when v(xcore.t6)=$&half rise=1 td=59n",
        "meas tran a21 when v(xcore.t21)=$&half rise=1 td=59n",
        "let interval = (a21 - a6) / 15 * 1e12",
        'echo "interval_ps = $&interval"',
        "rusage tranpoints trantime",
        ".endc",
        ".end",
        ""])


def run_point(corner, vctrl, trtol, reltol):
    """Mean stage delay in ps between taps 6 and 21, or None if the run failed."""
    name = f"curve/{corner}_v{vctrl * 1000:.0f}m_trtol{trtol:g}_reltol{reltol}"
    env = session.standalone(name, corner)
    deck = env.folder / "curve.sp"
    deck.write_text(deck_text(env, vctrl, trtol, reltol))
    try:
        log = measure.run_ngspice(deck, env.folder)
        return measure.parse_figures(log)["interval_ps"]
    except (measure.NgspiceError, KeyError, ValueError) as error:
        print(f"{corner} vctrl {vctrl:.3f}: FAILED {str(error).splitlines()[0]}", flush=True)
        return None


class Runner:
    def __init__(self, trtol, reltol):
        self.trtol = trtol
        self.reltol = reltol
        self.points = {corner: {} for corner in CORNERS}
        self.pool = ThreadPoolExecutor(WORKERS)

    def run(self, jobs):
        """Run (corner, vctrl) pairs not run yet, three at a time."""
        jobs = [(corner, round(float(vctrl), 4)) for corner, vctrl in jobs]
        jobs = [job for job in dict.fromkeys(jobs) if job[1] not in self.points[job[0]]]
        results = self.pool.map(lambda job: run_point(*job, self.trtol, self.reltol), jobs)
        for (corner, vctrl), interval in zip(jobs, results):
            self.points[corner][vctrl] = interval
            shown = "failed" if interval is None else f"{interval:.2f} ps"
            print(f"{corner:9s} vctrl {vctrl:.3f} V  {shown}", flush=True)

    def curve(self, corner):
        known = sorted((v, y) for v, y in self.points[corner].items() if y is not None)
        return np.array([v for v, _ in known]), np.array([y for _, y in known])


def crossing(vctrl, interval):
    """vctrl where the interval falls through 200 ps, linear in log(interval)."""
    above = np.nonzero((interval[:-1] >= TARGET_PS) & (interval[1:] < TARGET_PS))[0]
    if len(above) == 0:
        return None
    k = above[0]
    logs = np.log(interval[k:k + 2])
    return vctrl[k] + (np.log(TARGET_PS) - logs[0]) * (vctrl[k + 1] - vctrl[k]) / (logs[1] - logs[0])


def bracket_jobs(runner, corners):
    """The next runs on the 50 mV grid towards 200 ps, for corners not yet bracketed."""
    jobs = []
    for corner in corners:
        vctrl, interval = runner.curve(corner)
        if len(vctrl) and crossing(vctrl, interval) is not None:
            continue
        if not len(vctrl):
            start = round(GUESS[corner] / 0.05) * 0.05
            jobs += [(corner, start - 0.05), (corner, start), (corner, start + 0.05)]
        elif interval[-1] > TARGET_PS:
            jobs.append((corner, min(vctrl[-1] + 0.05, 1.0)))
        else:
            jobs.append((corner, max(vctrl[0] - 0.05, 0.3)))
    return jobs


def trim_points(runner, corners):
    """Bracket 200 ps on the 50 mV grid, then refine with a run either side."""
    for _ in range(6):
        jobs = bracket_jobs(runner, corners)
        if not jobs:
            break
        runner.run(jobs)
    trims = {}
    for corner in corners:
        vctrl, interval = runner.curve(corner)
        rough = crossing(vctrl, interval)
        if rough is None:
            raise SystemExit(f"curve: no 200 ps point found at {corner}")
        trims[corner] = round(rough, 3)
    runner.run([(corner, v + side) for corner, v in trims.items() for side in (-GAIN_STEP, GAIN_STEP)])
    results = {}
    for corner, rough in trims.items():
        low = runner.points[corner][round(rough - GAIN_STEP, 4)]
        high = runner.points[corner][round(rough + GAIN_STEP, 4)]
        if low is None or high is None:
            raise SystemExit(f"curve: a gain run failed at {corner}")
        # refined 200 ps point, linear in log(interval) between the two gain runs
        fine = rough - GAIN_STEP + (np.log(TARGET_PS) - np.log(low)) * 2 * GAIN_STEP / (np.log(high) - np.log(low))
        gain = (low - high) / (2 * GAIN_STEP) * 0.01
        results[corner] = (fine, gain, low, high)
    return results


def plot(runner, results, path, trtol, reltol):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in CURVE_CORNERS:
        vctrl, interval = runner.curve(corner)
        axes.semilogy(vctrl, interval, "o-", markersize=3, label=corner)
    trims = [fine for fine, _, _, _ in results.values()]
    axes.plot(trims, [TARGET_PS] * len(trims), "k+", markersize=7, label="200 ps, every corner")
    axes.axhline(TARGET_PS, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("mean stage delay (ps)")
    axes.set_title(f"Delay line, core alone (gear, reltol {reltol}, trtol {trtol:g})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    reltol, trtol = bench_settings()
    parser.add_argument("--trtol", type=float, default=trtol, help="default: the delay bench's")
    parser.add_argument("--reltol", default=reltol, help="default: the delay bench's")
    parser.add_argument("--trim-only", action="store_true",
                        help="only the 200 ps point and its gain at every corner, no sweep or plot")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--at", help="only these runs, with commas between them: a vctrl for "
                        "every corner, or CORNER:VCTRL for one")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    runner = Runner(arguments.trtol, arguments.reltol)
    print(f"integration gear, reltol {arguments.reltol}, trtol {arguments.trtol:g}", flush=True)

    if arguments.at:
        jobs = []
        for item in arguments.at.split(","):
            corner, _, vctrl = item.rpartition(":")
            jobs += [(corner, float(vctrl))] if corner else [(c, float(vctrl)) for c in corners]
        runner.run(jobs)
        failed = [(c, v) for c in CORNERS for v, y in runner.points[c].items() if y is None]
        return 1 if failed else 0

    sweep = [] if arguments.trim_only else [c for c in CURVE_CORNERS if c in corners]
    # the corners off the curve start their search alongside the sweep
    off_curve = [corner for corner in corners if corner not in sweep]
    runner.run([(corner, vctrl) for corner in sweep for vctrl in SWEEP] + bracket_jobs(runner, off_curve))
    results = trim_points(runner, corners)

    if sweep:
        print("\nmean stage delay (ps)")
        print("vctrl (V) " + "".join(f"{corner:>11s}" for corner in sweep))
        for vctrl in SWEEP:
            values = [runner.points[corner].get(round(float(vctrl), 4)) for corner in sweep]
            print(f"{vctrl:9.2f} " + "".join("     failed" if y is None else f"{y:11.1f}" for y in values))
    print("\n200 ps point and tuning gain")
    print(f"{'corner':9s} {'vctrl (V)':>10s} {'ps/10 mV':>9s}")
    for corner in corners:
        fine, gain, _, _ = results[corner]
        print(f"{corner:9s} {fine:10.3f} {gain:9.2f}")
    failed = [(c, v) for c in corners for v, y in runner.points[c].items() if y is None]
    if sweep and not failed:
        plot(runner, results, PLOT, arguments.trtol, arguments.reltol)
        print(f"\nwrote {PLOT.relative_to(session.root())}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
