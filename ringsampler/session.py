"""ngspice sessions on the unchanged channel netlist: stimulus, trim and runs.

A bench builds a Timeline of records for each session, finds the input levels
(and, where a row depends on the interval, trims vctrl by a secant on single
clock edges), then runs the sessions side by side, each from the channel's
operating point. Every session holds the same devices in the same order, so
under one seed they draw the same mismatch; each prints the intervals of its
first pass, and the bench checks that they agree.
"""

import dataclasses
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure

CELLS = 16
PERIOD = 3.2e-9
RCLK = 12.5e-9
EDGE = 40e-12
LOGIC_EDGE = 100e-12
HOLD = 1e-6
TARGET_PS = 200.0
# cell k closes about 1.6 ns plus k stages after its pass's edge
CLOSE_DELAYS_PS = 1600.0 + TARGET_PS * np.arange(CELLS)
# Transients start from the operating point with rst and stop high and clk low,
# which dynamic gmin stepping finds in about 600 iterations at every corner.
# The timeline starts after the level search and the trim probes, whose runs
# would otherwise take every corner of its sources as a breakpoint.
START = 45e-9
PROBE_EDGE = 1e-9
# a probe at 0.3 V reaches tap 21 after about 23 ns at slow_cold
PROBE_END = 30e-9
# input swept from 0.5 V to 1.3 V in 40 ns: vtrk lags the sweep by under 1 mV
LEVEL_SWEEP = (0.5, 1.3, 40e-9)
RELEASE_WAIT = 10e-9
# stop rises this long after stop_cell stages from its record's edge, half
# way between two arm decisions at tt (Timeline.record)
ARM_AIM = 0.10e-9
# rclk is a free-running sine whose rising mid-supply crossings lie on this
# grid; a sine has no corners, so the read takes far fewer time points than
# with a piecewise-linear clock
RCLK_PHASE = RCLK / 4
# The largest time step. The logic's input bridge sees rclk only at time
# points, and under 6.25 ns no half cycle is skipped.
MAX_STEP = 5e-9
# ngspice sessions of one bench at once, one thread each
MAX_SESSIONS = 4
# A bench that runs at its first guess of vctrl fails beyond this
GUESS_TOLERANCE = 0.05

# held range at vtrk; the input levels that give it are found per session
VTRK_LOW = 0.15
VTRK_HIGH = 0.35


def root():
    return Path(__file__).resolve().parent.parent


@dataclass
class Environment:
    """What signoff hands a command bench, or a stand-alone run's own choice."""
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str

    @classmethod
    def from_signoff(cls, name):
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"{name}: {missing} is not set; run it through signoff") from None
        return cls(header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER", "?"))

    @classmethod
    def for_bench(cls, name, arguments=None):
        """signoff's environment, or a stand-alone run's from `--corner C` (make targets)."""
        arguments = sys.argv[1:] if arguments is None else arguments
        if "SIGNOFF_HEADER" in os.environ:
            return cls.from_signoff(name)
        corner = "tt"
        if arguments[:1] == ["--corner"] and len(arguments) == 2:
            corner = arguments[1]
        elif arguments:
            raise SystemExit(f"{name}: usage: {name}.py [--corner C]")
        return standalone(name, corner)


@dataclass
class Source:
    """Piecewise-linear source built edge by edge, times in seconds."""
    start: float
    points: list = field(default_factory=list)

    def __post_init__(self):
        self.points = [(0.0, self.start)]

    def move(self, time, value, edge=EDGE):
        last_time, last = self.points[-1]
        if time < last_time:
            raise ValueError(f"source edge at {time:g} before {last_time:g}")
        if value == last:
            return
        self.points.append((time, last))
        self.points.append((time + edge, value))

    def ramp(self, time, value, duration):
        last_time, last = self.points[-1]
        if time < last_time:
            raise ValueError(f"ramp at {time:g} before {last_time:g}")
        self.points.append((time, last))
        self.points.append((time + duration, value))

    def to(self, time, value):
        """A straight line from the last point to this one."""
        last_time, _ = self.points[-1]
        if time < last_time:
            raise ValueError(f"point at {time:g} before {last_time:g}")
        self.points.append((time, value))

    def pwl(self, scale=1.0):
        return " ".join(f"{t:.6e} {v * scale:.6g}" for t, v in self.points)


class Timeline:
    """Clock, controls and the normalised input (0 is vtrk 0.15 V, 1 is 0.35 V)."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.clk = Source(0.0)
        self.stop = Source(1.0)
        self.rst = Source(1.0)
        self.rst_n = Source(0.0)
        self.start = Source(0.0)
        self.unit = Source(0.0)
        self.now = START
        self.records = []
        self.milestones = []
        self.lead_edge = None

    def clock(self, periods):
        """Run clk for whole periods from now; returns the rising edges."""
        edges = []
        for _ in range(periods):
            edges.append(self.now)
            self.clk.move(self.now, 1.0)
            self.clk.move(self.now + PERIOD / 2, 0.0)
            self.now += PERIOD
        return edges

    def rclock(self, cycles):
        """Let rclk run for whole cycles from the next rising edge on."""
        self.now = next_rclk_edge(self.now)
        self.now += cycles * RCLK

    def run_in(self, periods, level=0.5):
        """Reset, then write a steady input with stop released and the clock running."""
        self.reset()
        self.unit.move(self.now, level)
        self.stop.move(self.now, 0.0)
        self.now += 1e-9
        self.clock(periods)

    def lead_in(self, keep_running=False):
        """The same first pass in every session, at mid-range, whose close
        instants show that the sessions draw the same mismatch.

        The line is then idle for a period, so no session's own stimulus
        reaches the first pass. Unless `keep_running`, stop ends high, as
        after a record.
        """
        self.reset()
        self.unit.move(self.now, 0.5)
        self.stop.move(self.now, 0.0)
        self.now += 1e-9
        self.lead_edge = self.clock(1)[0]
        self.now = self.lead_edge + 2 * PERIOD
        if not keep_running:
            self.stop.move(self.now, 1.0)
            self.now += 1e-9

    def reset(self):
        """Clear parities and wrap with stop high and the clock running."""
        self.stop.move(self.now, 1.0)
        self.rst.move(self.now, 1.0)
        self.clock(2)
        self.rst.move(self.now, 0.0)
        self.now += 1e-9
        self.rst_n.move(self.now, 1.0)

    def record(self, kind, level=0.5, hold_level=None, stop_cell=15, slope=1, shape=None):
        """Write one record and read it back.

        kind is "dc" (input at `level`), "ramp" (rising for slope 1, falling
        for -1) or "shape", whose input runs through the (time, level) points
        of `shape`, times in seconds from the clock edge of the record's last
        pass. The first pass writes a flat level, and a ramp then runs for a
        period before the record and through it. After the record closes the
        input moves to hold_level.
        """
        self.rst.move(self.now, 1.0)
        self.now += 2e-9
        self.rst.move(self.now, 0.0)
        self.now += 1e-9
        if kind == "shape":
            start_level = shape[0][1]
        else:
            start_level = level if kind == "dc" else (0.0 if slope > 0 else 1.0)
        self.unit.move(self.now, start_level, 200e-12)
        settled = self.now + 200e-12
        # the buffer settles at the new level
        self.now += RELEASE_WAIT
        # Stop is released with the clock running, as a user runs it: half way
        # through a period, where the chain into cell 0 is open at every corner.
        lead = self.clock(1)[0]
        self.stop.move(lead + PERIOD / 2, 0.0)
        edges = self.clock(1)
        # A ramp's record pass is the fourth, so the ramp's lead-in period
        # starts after the flat first pass has closed. A shape's record pass is
        # the third: what the first pass holds is overwritten anyway.
        edges += self.clock({"dc": 1, "ramp": 3, "shape": 2}[kind])
        record_edge = edges[-1]
        # Aim between the arm decisions of stop_cell and the next cell, at tt.
        # The stop sweep on the line with its floor current put the decision of
        # cell c 0.01 ns before to 0.03 ns after c stages from the edge at tt,
        # so halfway to the next is 0.1 ns after. At slow_cold the decisions
        # come about 0.16 ns earlier, so a stop there may land a cell later;
        # the decoded word says where it fell.
        stop_time = record_edge + ARM_AIM + stop_cell * TARGET_PS * 1e-12
        if kind == "ramp":
            # cells close about 1.6 ns plus a stage each after their edge
            first = record_edge - PERIOD + 1.6e-9 + (stop_cell + 1) * TARGET_PS * 1e-12
            last = record_edge + 1.6e-9 + stop_cell * TARGET_PS * 1e-12
            ramp_start = first - PERIOD
            ramp_end = last + 0.3e-9
            self.unit.ramp(ramp_start, 1.0 - start_level, ramp_end - ramp_start)
        if kind == "shape":
            if record_edge + shape[0][0] < settled:
                raise ValueError("the shape starts before its record")
            self.unit.to(record_edge + shape[0][0], start_level)
            for when, value in shape[1:]:
                self.unit.to(record_edge + when, value)
        self.stop.move(stop_time, 1.0)
        edges += self.clock(1)
        self.now += PERIOD
        if hold_level is not None:
            self.unit.move(self.now, hold_level, 200e-12)
        record = {"kind": kind, "level": level, "hold_level": hold_level, "slope": slope,
                  "edges": edges, "stop_time": stop_time, "aim": stop_cell,
                  "record_edge": record_edge}
        if kind == "ramp":
            record["ramp"] = (ramp_start, ramp_end, start_level, 1.0 - start_level)
        self.now = next_rclk_edge(stop_time + HOLD)
        record["read_start"] = self.now
        self.start.move(self.now - 3e-9, 1.0, LOGIC_EDGE)
        self.rclock(1)
        self.start.move(self.now, 0.0, LOGIC_EDGE)
        self.rclock(4 * CELLS + 2)
        record["read_end"] = self.now
        number = len(self.records)
        self.milestones += [(stop_time + PERIOD, f"record {number} ({kind}) written"),
                            (record["read_end"], f"record {number} read")]
        self.now += 5e-9
        self.records.append(record)
        return record


def next_rclk_edge(time):
    """First rising rclk edge at or after `time`."""
    return RCLK_PHASE + np.ceil((time - RCLK_PHASE) / RCLK - 1e-9) * RCLK


def sample_times(record):
    """The ADC takes out on the falling rclk edge of each cell's second read cycle.

    The edge at read_start latches start, and cell k's cycles then begin at
    edges 4k (bus reset from the falling edge), 4k + 1 (idle), 4k + 2 and
    4k + 3 (read switch closed until edge 4k + 4).
    """
    first = record["read_start"]
    return np.array([first + (4 * k + 3) * RCLK + RCLK / 2 for k in range(CELLS)])


def channel_instance(with_logic=True):
    rd = " ".join(f"rd{k}" for k in range(CELLS))
    par = " ".join(f"par{k}" for k in range(CELLS))
    lines = [f"Xch vdd 0 in vctrl clk stop rst {rd} bus_rst {par} wrap out channel",
             "* ADC load",
             "Cadc out 0 1p"]
    if with_logic:
        lines += [f"Xlogic vdd 0 rclk rst_n start {par} wrap {rd} bus_rst "
                  "stop0 stop1 stop2 stop3 valid busy readout"]
    else:
        lines += [f"V{name} {name} 0 0" for name in rd.split() + ["bus_rst"]]
    return lines


def sources(timeline, probe=True, vctrl=0.6, low=0.8, high=1.0, unit=None):
    """Bench sources. Every control reaches the chip through 50 ohm.

    `unit` replaces the timeline's piecewise-linear input with a behavioural
    expression of `time` and v(unitpwl), the piecewise-linear one, for
    stimuli that should put no breakpoints in the run.
    """
    vdd = timeline.vdd
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl:.6f}",
        "* input levels for vtrk 0.15 V and 0.35 V, set by the level search",
        f"Vlo lo 0 {low:.6f}",
        f"Vhi hi 0 {high:.6f}",
        f"Vunitpwl unitpwl 0 pwl({timeline.unit.pwl()})",
        f"Bunit unit 0 v={unit if unit is not None else 'v(unitpwl)'}",
        "* a slow ramp for the level search",
        f"Vsweep sweep 0 pwl(0 {LEVEL_SWEEP[0]} {LEVEL_SWEEP[2]:.4e} {LEVEL_SWEEP[1]})",
        "Bin ins 0 v=v(probe)*v(sweep)+(1-v(probe))*(v(lo)+(v(hi)-v(lo))*v(unit))",
        "Rin ins in 50",
        "* clock: the main timeline, or a single edge held high while probing",
        f"Vclkm clkm 0 pwl({timeline.clk.pwl(vdd)})",
        f"Vclkp clkp 0 pwl(0 0 {PROBE_EDGE:.4e} 0 {PROBE_EDGE + EDGE:.4e} {vdd})",
        f"Vprobe probe 0 {1 if probe else 0}",
        f"Vedge edge 0 {1 if probe else 0}",
        "Bclk clks 0 v=v(edge)*v(clkp)+(1-v(edge))*v(clkm)",
        "Rclk clks clk 50",
        f"Vstop stops 0 pwl({timeline.stop.pwl(vdd)})",
        "Rstop stops stop 50",
        f"Vrst rsts 0 pwl({timeline.rst.pwl(vdd)})",
        "Rrst rsts rst 50",
        f"Vrstn rst_n 0 pwl({timeline.rst_n.pwl(vdd)})",
        f"Vstart start 0 pwl({timeline.start.pwl(vdd)})",
        "* rclk reaches only the logic's input bridge, which makes its edges",
        f"Vrclk rclk 0 sin({vdd / 2} {vdd / 2} {1 / RCLK:.6g} 0 0 {-360 * RCLK_PHASE / RCLK:.6g})",
    ]
    return lines


# First guesses of vctrl for 200 ps, by the trtol of the runs that take them:
# 1 for the record benches with the logic, 7 for bandwidth and power, which
# carry no XSPICE device. Each is the end of a trim of the channel at that
# trtol (schematic, the line with its floor current, 2026-12-21), and the
# benches that run at a guess fail if their first pass lands over 5 % off.
TRIM_START = {
    1: {"tt": 0.486, "slow": 0.560, "slow_cold": 0.600, "fast": 0.421, "fast_hot": 0.376},
    7: {"tt": 0.488, "slow": 0.562, "slow_cold": 0.600, "fast": 0.420, "fast_hot": 0.379},
}


TAP_FIRST = "xch.xcore.t6"
TAP_LAST = "xch.xcore.t21"


def level_search(vctrl):
    """A slow input sweep with the clock idle, which finds the input levels
    that put vtrk at the ends of the range (inlo, inhi)."""
    return f"""alter vprobe dc = 1
alter vedge dc = 0
alter vctrl dc = {vctrl}
tran 100p {LEVEL_SWEEP[2]:.4e} 0 1n
meas tran inlo find v(sweep) when v(xch.vtrk)={VTRK_LOW} rise=1
meas tran inhi find v(sweep) when v(xch.vtrk)={VTRK_HIGH} rise=1
"""


def trim_control(vdd, corner="tt", tap_first=TAP_FIRST, tap_last=TAP_LAST, probes=6, trtol=7,
                 target_ps=TARGET_PS):
    """Level search, then a secant on log(interval) over single clock edges.

    The level search sweeps the input slowly with the clock idle, to find
    the levels that put vtrk at 0.15 V and 0.35 V. The interval is the mean stage delay
    between the closing taps of cells 0 and 15; at most `probes` runs. Results
    are left in vctrl, Vlo and Vhi and printed as levels and trim lines.
    Every variable lives in the const plot, since each analysis opens a plot
    of its own. `trtol` is the one the trim runs at, which picks the first
    guess of vctrl.
    """
    start = TRIM_START[trtol].get(corner, 0.6)
    return f"""
setplot const
let target = {target_ps}
let count = 0
let xs = vector({probes})
let ys = vector({probes})
let x = {start}
let y = 0
let xa = 0
let xb = 0
let ya = 0
let yb = 0
{level_search(start)}alter vprobe dc = 0
alter vedge dc = 1
alter vlo dc = $&inlo
alter vhi dc = $&inhi
echo "levels in_low $&inlo in_high $&inhi"
while const.count < {probes}
  if const.count = 1
    let const.x = {start + 0.04}
  end
  if const.count > 1
    let const.xa = const.xs[const.count - 2]
    let const.xb = const.xs[const.count - 1]
    let const.ya = ln(const.ys[const.count - 2])
    let const.yb = ln(const.ys[const.count - 1])
    let const.x = const.xb + (ln(const.target) - const.yb) * (const.xb - const.xa) / (const.yb - const.ya)
    if const.x < 0.3
      let const.x = 0.3
    end
    if const.x > 1.0
      let const.x = 1.0
    end
  end
  alter vctrl dc = $&const.x
  tran 5p {PROBE_END:.4e} 0 200p
  meas tran ta when v({tap_first})={vdd / 2} rise=1 td={PROBE_EDGE:.4e}
  meas tran tb when v({tap_last})={vdd / 2} rise=1 td={PROBE_EDGE:.4e}
  let const.y = (tb - ta) / 15 * 1e12
  let const.xs[const.count] = const.x
  let const.ys[const.count] = const.y
  echo "probe $&const.count vctrl $&const.x interval_ps $&const.y"
  let const.count = const.count + 1
  if abs(const.y - const.target) < 3
    break
  end
end
alter vctrl dc = $&const.x
alter vedge dc = 0
echo "trim vctrl $&const.x interval_ps $&const.y probes $&const.count"
rusage totiter traniter tranpoints trantime
"""


def prepare_logic(folder):
    """Link the logic's vvp into the run folder; ngspice lowers the case of sim_args."""
    vvp = root() / "build" / "readout.vvp"
    if not vvp.exists():
        raise SystemExit(f"{vvp} is missing; run make first")
    target = folder / "readout.vvp"
    if target.exists() or target.is_symlink():
        target.unlink()
    target.symlink_to(vvp)
    text = (root() / "spice" / "readout.sp").read_text()
    (folder / "readout.sp").write_text(text.replace("$ROOT/build/readout.vvp", "readout.vvp"))


def deck(env, title, body, control, with_logic=True):
    folder = env.folder
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* ringsampler {title} at {env.corner}",
             f".include {env.header}",
             f".include {env.netlist}",
             f".include {root() / 'spice' / 'channel.sp'}"]
    if with_logic:
        prepare_logic(folder)
        lines.append(f".include {folder / 'readout.sp'}")
    # KLU gave the same time points as the default solver and ran 12 % faster.
    # Without rshunt the channel's operating point at slow_cold failed at the
    # vctrl that gives 200 ps; 1e12 ohm moved a stage by under 0.3 ps there.
    lines += [".option method=gear reltol=1e-3 klu rshunt=1e12"]
    lines += body
    # ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices (the logic's
    # bridges) unless xtrtol says otherwise. We keep 1 there: at 7 the held
    # values of one DC record moved by up to 1 mV from cell to cell.
    lines += [".control", "set wr_singlescale"]
    if with_logic:
        lines += ["set xtrtol=1"]
    lines += [control, ".endc", ".end"]
    path = folder / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(env, path, milestones=()):
    """Run a deck; each (simulated time, line) of `milestones` is printed as
    the run passes that time, so a long run shows how far it has got."""
    waiting = sorted(milestones)

    def progress(when):
        while waiting and when >= waiting[0][0]:
            print(waiting.pop(0)[1], flush=True)

    log = measure.run_ngspice(path, env.folder, progress=progress if waiting else None)
    progress(float("inf"))
    return log


def find(log, key):
    """Numbers of the last log line that starts with key."""
    for line in reversed(log.splitlines()):
        if line.startswith(key + " "):
            words = line.split()
            return {words[k]: float(words[k + 1]) for k in range(1, len(words) - 1, 2)}
    raise measure.NgspiceError(f"no '{key}' line in the log")


def hold_nodes():
    return [f"xch.xcore.hold{k}" for k in range(CELLS)]


def gate_nodes():
    return [f"xch.xcore.wr{k}" for k in range(CELLS)]


def main_control(timeline, vectors, name="main"):
    """The main transient, saving only what the figures need."""
    saved = " ".join(f"v({v})" for v in vectors)
    return f"""
save {saved}
tran 100p {timeline.now:.6e} 0 {MAX_STEP:.1e}
wrdata {name}.txt {saved}
rusage totiter traniter tranpoints trantime
"""


def load(env, vectors, name="main"):
    return measure.read_wrdata(env.folder / f"{name}.txt", vectors, single_scale=True)


def value_at(t, v, when):
    return np.interp(when, t, v)


def reads(wave, record, vdd):
    """Read values at the ADC's sampling instants, with the decoded word."""
    t = wave["time"]
    times = sample_times(record)
    if times[-1] > t[-1]:
        raise measure.NgspiceError("the run ended before the last read")
    volts = np.interp(times, t, wave["out"])
    end = record["read_end"]
    bits = [value_at(t, wave[f"stop{k}"], end) > vdd / 2 for k in range(4)]
    stop = sum(1 << k for k, bit in enumerate(bits) if bit)
    valid = bool(value_at(t, wave["valid"], end) > vdd / 2)
    return volts, stop, valid


def closes(wave, vdd):
    """Falling edges of every write gate, a list of arrays of instants."""
    return [measure.edge_times(wave["time"], wave[f"wr{k}"], vdd / 2, rising=False)
            for k in range(CELLS)]


def held_after(wave, closes, when, cell, after=150e-12):
    """Hold voltage of `cell` just after its close nearest to `when`."""
    edges = closes[cell]
    close = edges[np.argmin(np.abs(edges - when))]
    return np.interp(close + after, wave["time"], wave[f"hold{cell}"])


def last_close(edges, before):
    earlier = edges[edges < before]
    if len(earlier) == 0:
        raise measure.NgspiceError(f"no close before {before:g}")
    return earlier[-1]


def levels_control(vdd, vctrl):
    """The level search alone, for a bench that runs at its first guess."""
    return f"""
setplot const
{level_search(vctrl)}echo "levels in_low $&inlo in_high $&inhi"
rusage totiter traniter tranpoints trantime
"""


@dataclass
class Setting:
    """Where a bench's sessions run: vctrl, the input levels for the ends of
    the range, and the trimmed interval (None at a first guess)."""
    vctrl: float
    low: float
    high: float
    interval: float = None


def prepare(env, title, trim, trtol=1, target_ps=TARGET_PS):
    """Level search, and with `trim` the vctrl trim, in a session of their own
    without the logic.

    Icarus runs once an ngspice session, so the logic cannot sit through the
    probes. The channel's devices stand in the same order in every deck, so a
    seed draws the same mismatch in all of them. The record runs carry the
    logic, where ngspice keeps trtol at 1, and the time step moves the stage
    delay (188.8 ps against 198.0 ps at slow for one vctrl), so the trim runs
    at the trtol of the runs that follow it.
    """
    guess = TRIM_START[trtol].get(env.corner, 0.6)
    control = (trim_control(env.vdd, env.corner, trtol=trtol, target_ps=target_ps) if trim
               else levels_control(env.vdd, guess))
    body = (sources(Timeline(env.vdd)) + channel_instance(with_logic=False)
            + [f".option trtol={trtol}"])
    path = deck(env, f"{title}_{'trim' if trim else 'levels'}", body, control, with_logic=False)
    log = run(env, path)
    levels = find(log, "levels")
    if not trim:
        return Setting(guess, levels["in_low"], levels["in_high"])
    result = find(log, "trim")
    print(f"trim done: vctrl {result['vctrl']:.4f} V for {result['interval_ps']:.1f} ps",
          flush=True)
    return Setting(result["vctrl"], levels["in_low"], levels["in_high"], result["interval_ps"])


def trimmed(env, title, target_ps=TARGET_PS):
    """Level search and trim at trtol 1 for a script that runs the channel
    without the logic. Returns (vctrl, low, high, interval)."""
    setting = prepare(env, title, trim=True, target_ps=target_ps)
    return setting.vctrl, setting.low, setting.high, setting.interval


def channel_nodes():
    """What the record benches keep of a run: the output, the logic's word, vtrk,
    and every cell's hold node and write gate."""
    nodes = {"out": "out", "valid": "valid", "vtrk": "xch.vtrk"}
    nodes.update({f"stop{k}": f"stop{k}" for k in range(4)})
    nodes.update({f"hold{k}": node for k, node in enumerate(hold_nodes())})
    nodes.update({f"wr{k}": node for k, node in enumerate(gate_nodes())})
    return nodes


def first_pass_intervals(wave, edge, vdd):
    """Intervals between the closes of cells 0 to 15 on the pass of `edge`, in ps."""
    closes = []
    for k in range(CELLS):
        edges = measure.edge_times(wave["time"], wave[f"wr{k}"], vdd / 2, rising=False)
        later = edges[edges > edge]
        if len(later) == 0:
            raise measure.NgspiceError(f"cell {k} never closed after the edge at {edge:g}")
        closes.append(later[0])
    return np.diff(np.array(closes)) * 1e12


def check_guess(intervals, corner):
    """A bench at its first guess of vctrl must land near the interval aimed at.
    Prints the mean interval and returns whether it lies within tolerance."""
    mean = float(np.mean(intervals))
    off = abs(mean / TARGET_PS - 1)
    print(f"first guess at {corner}: mean interval of the first pass {mean:.2f} ps, "
          f"{100 * off:.1f} % from {TARGET_PS:.0f} ps")
    if off > GUESS_TOLERANCE:
        print(f"the first guess is more than {100 * GUESS_TOLERANCE:.0f} % from "
              f"{TARGET_PS:.0f} ps", file=sys.stderr)
        return False
    return True


# Largest difference of one cell's first-pass interval between two sessions
# of one bench. Two mismatch seeds gave the same intervals 15.0 ps apart (rms
# over cells; the bandwidth bench at tt, samples 1 and 2, doc/results.md), and
# sessions that draw the same mismatch must agree to well under that.
SEED_SPREAD_PS = 15.0
SESSION_SPREAD_PS = SEED_SPREAD_PS / 5


def check_sessions(interval_sets):
    """Print each session's first-pass intervals; returns whether every session
    agrees with the first within SESSION_SPREAD_PS on every cell."""
    for number, intervals in enumerate(interval_sets):
        print(f"session {number} first pass intervals (ps): "
              + " ".join(f"{value:.2f}" for value in intervals))
    reference = interval_sets[0]
    spread = max(float(np.max(np.abs(intervals - reference))) for intervals in interval_sets)
    print(f"largest difference between sessions {spread:.3f} ps "
          f"(at most {SESSION_SPREAD_PS:.2f} ps)")
    if spread > SESSION_SPREAD_PS:
        print("the sessions do not draw the same mismatch", file=sys.stderr)
        return False
    return True


def cost(log):
    """What ngspice's rusage says a run cost: time points, iterations and seconds."""
    figures = {}
    for line in log.splitlines():
        for key, name in (("Transient timepoints", "points"), ("Total iterations", "iterations"),
                          ("Transient analysis time", "seconds")):
            if line.startswith(key + " = "):
                figures[name] = float(line.split("=")[1])
    missing = {"points", "iterations", "seconds"} - figures.keys()
    if missing:
        raise measure.NgspiceError(f"no rusage lines for {', '.join(sorted(missing))} in the log")
    return (f"{figures['points']:.0f} time points, {figures['iterations']:.0f} iterations, "
            f"{figures['seconds']:.0f} s")


def session_deck(env, title, timeline, setting, nodes, unit=None, with_logic=True):
    body = (sources(timeline, probe=False, vctrl=setting.vctrl, low=setting.low,
                    high=setting.high, unit=unit)
            + channel_instance(with_logic=with_logic))
    control = main_control(timeline, nodes.values(), name=title)
    return deck(env, title, body, control, with_logic=with_logic)


def run_sessions(env, title, timelines, setting, nodes, units=None, with_logic=True):
    """Run one transient for each timeline, at most MAX_SESSIONS at once, each
    in its own folder. Returns the waves, in order."""
    units = units or [None] * len(timelines)
    envs = [dataclasses.replace(env, folder=env.folder / f"{title}{number}")
            for number in range(len(timelines))]
    decks = [session_deck(sub, f"{title}{number}", timeline, setting, nodes, unit, with_logic)
             for number, (sub, timeline, unit) in enumerate(zip(envs, timelines, units))]

    def one(number):
        lines = [(when, f"session {number}: {line}")
                 for when, line in timelines[number].milestones]
        log = run(envs[number], decks[number], lines)
        print(f"session {number} done: " + cost(log), flush=True)
        return measure.read_wrdata(envs[number].folder / f"{title}{number}.txt",
                                   list(nodes.keys()), single_scale=True)

    with ThreadPoolExecutor(max_workers=min(MAX_SESSIONS, len(timelines))) as pool:
        return list(pool.map(one, range(len(timelines))))


def phase_points(wave, timeline):
    """Time points the run spent writing, holding and reading, over all records."""
    t = wave["time"]
    counts = {"write": 0, "hold": 0, "read": 0}
    begin = t[0]
    for record in timeline.records:
        held = record["stop_time"] + 2 * PERIOD
        counts["write"] += int(np.sum((t >= begin) & (t < held)))
        counts["hold"] += int(np.sum((t >= held) & (t < record["read_start"])))
        counts["read"] += int(np.sum((t >= record["read_start"]) & (t < record["read_end"])))
        begin = record["read_end"]
    return counts


def standalone(name, corner="tt"):
    """An environment for a run outside signoff (make targets): the kit's
    corner libraries and the leaf cells, written into build/run/NAME."""
    corners = {
        "tt": ("tt", "typ", "typ", "tt", 1.2, 27),
        "slow": ("ss", "wcs", "wcs", "ss", 1.08, 85),
        "fast": ("ff", "bcs", "bcs", "ff", 1.32, 0),
        "slow_cold": ("ss", "wcs", "wcs", "ss", 1.08, 0),
        "fast_hot": ("ff", "bcs", "bcs", "ff", 1.32, 85),
    }
    process, res, cap, dio, vdd, temp = corners[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder = root() / "build" / "run" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".lib {models / 'cornerDIO.lib'} dio_{dio}",
        f".temp {temp}",
        f".param vdd={vdd}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {root() / 'spice' / cell}.sp\n"
                               for cell in ("bias", "buffer", "core", "ota")))
    return Environment(header, netlist, folder, vdd, corner)
