"""Stop cell from the parity word and the wrap flag."""

from typing import NamedTuple


class Decoded(NamedTuple):
    stop_cell: int
    valid: bool
    thermometer_ok: bool
    first_pass: bool


def decode(par, wrap):
    """Decode the parity word that the toggles leave after a stop.

    The last cell written is j = (count of parities equal to par[0]) - 1, so an
    all-equal word gives the last cell. Any word whose cells equal to par[0] are
    not exactly 0..j is flagged. A record is valid only once `wrap` shows that
    every cell has been written.
    """
    bits = [int(bit) for bit in par]
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"parity word {list(par)} is not a word of 0 and 1 bits")
    if int(wrap) not in (0, 1):
        raise ValueError(f"wrap flag {wrap} is neither 0 nor 1")

    stop_cell = bits.count(bits[0]) - 1
    thermometer_ok = all((bit == bits[0]) == (cell <= stop_cell)
                         for cell, bit in enumerate(bits))
    wrapped = bool(int(wrap))
    return Decoded(stop_cell, wrapped and thermometer_ok, thermometer_ok, not wrapped)
