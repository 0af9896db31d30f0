import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from ringsampler import measure, session

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("kick", ROOT / "benches" / "kick.py")
kick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kick)

VDD = 1.2
EDGES = [100e-9, 140e-9]


def two_passes(left_mv, skip=None):
    """Write gates that close each cell at its nominal instant in two passes,
    and hold nodes that take the new level less `left_mv` in the first."""
    t = np.linspace(0, 160e-9, 160001)
    wave = {"time": t}
    for cell in range(session.CELLS):
        closes = [edge + session.CLOSE_DELAYS_PS[cell] * 1e-12 for edge in EDGES]
        gate = np.zeros_like(t)
        hold = np.full_like(t, 0.15)
        for number, close in enumerate(closes):
            if cell == skip and number == 0:
                continue
            gate[(t > close - 600e-12) & (t < close)] = VDD
            level = 0.35 - (left_mv[cell] * 1e-3 if number == 0 else 0.0)
            hold[t >= close] = level
        wave[f"wr{cell}"] = gate
        wave[f"hold{cell}"] = hold
    return wave


def test_kick_left_gives_the_first_pass_less_the_second():
    left = np.linspace(0.1, 0.4, session.CELLS)
    wave = two_passes(left)
    step = {"old": 0.0, "new": 1.0, "edges": EDGES}
    figures = kick.kick_left(wave, session.closes(wave, VDD), step)
    assert figures == pytest.approx(-left[3:], abs=1e-6)


def test_kick_left_refuses_a_pass_in_which_a_cell_never_closed():
    wave = two_passes(np.zeros(session.CELLS), skip=7)
    step = {"old": 1.0, "new": 0.0, "edges": EDGES}
    with pytest.raises(measure.NgspiceError):
        kick.kick_left(wave, session.closes(wave, VDD), step)
