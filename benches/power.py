"""Power bench: mean supply power of the channel over ten clock periods of writing.

The line runs at the corner's first guess of vctrl with a mid-range input,
after two passes that bring every window into step. The read side is idle, as it is while
writing, and the logic's own supply is not part of the channel.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringsampler import measure, session  # noqa: E402

PERIODS = 10


def main():
    env = session.Environment.from_signoff("power")
    timeline = session.Timeline(env.vdd)
    timeline.lead_in(keep_running=True)
    timeline.clock(2)
    start = timeline.now
    timeline.clock(PERIODS)
    end = timeline.now

    # no logic in this deck, so ngspice keeps trtol at 7
    setting = session.prepare(env, "power", trim=False, trtol=7)
    body = (session.sources(timeline, probe=False, vctrl=setting.vctrl, low=setting.low,
                            high=setting.high)
            + session.channel_instance(with_logic=False))
    gates = " ".join(f"v({node})" for node in session.gate_nodes())
    control = f"""
save i(vdd) {gates}
tran 100p {end:.6e} 0 {session.MAX_STEP:.1e}
meas tran supply avg i(vdd) from={start:.6e} to={end:.6e}
let write_mw = -supply * {env.vdd} * 1e3
echo "write_mw = $&write_mw"
wrdata gates.txt {gates}
rusage totiter traniter tranpoints trantime
"""
    deck = session.deck(env, "power", body, control, with_logic=False)
    log = session.run(env, deck)
    wave = measure.read_wrdata(env.folder / "gates.txt", [f"wr{k}" for k in range(session.CELLS)],
                               single_scale=True)
    first = session.first_pass_intervals(wave, timeline.lead_edge, env.vdd)
    session.check_sessions([first])
    near = session.check_guess(first, env.corner)
    print(f"vctrl {setting.vctrl:.4f} V (first guess)")
    figures = [line for line in log.splitlines() if line.startswith("write_mw = ")]
    if len(figures) != 1:
        print("no write_mw line in the log", file=sys.stderr)
        return 1
    value = float(figures[0].split("=")[1])
    if not np.isfinite(value) or value <= 0:
        print(f"write power {value} is not a positive number", file=sys.stderr)
        return 1
    print(f"write_mw = {value:.3f}")
    return 0 if near else 1


if __name__ == "__main__":
    sys.exit(main())
