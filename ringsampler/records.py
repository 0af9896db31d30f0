"""Sample files: one record of the channel a line."""

from dataclasses import dataclass

import numpy as np

ORDERS = ("index", "time")
HEADER = ("cells", "period_ps", "order", "records")


class RecordError(ValueError):
    """A sample file that is truncated or garbled."""


@dataclass
class Records:
    """Records of one channel.

    In `index` order value k of a record is cell k. In `time` order value k is
    the k-th sample in time, oldest first, so the stop cell is last.
    """

    cells: int
    period_ps: float
    order: str
    stop: np.ndarray
    valid: np.ndarray
    volts: np.ndarray

    def __post_init__(self):
        self.cells = int(self.cells)
        self.period_ps = float(self.period_ps)
        self.stop = np.asarray(self.stop, dtype=int).reshape(-1)
        self.valid = np.asarray(self.valid, dtype=bool).reshape(-1)
        self.volts = np.asarray(self.volts, dtype=float)
        if self.volts.ndim == 1:
            self.volts = self.volts[None, :]

        if self.cells < 2:
            raise ValueError(f"cell count {self.cells} is below 2")
        if not self.period_ps > 0:
            raise ValueError(f"period {self.period_ps} ps is not positive")
        if self.order not in ORDERS:
            raise ValueError(f"order '{self.order}' is neither 'index' nor 'time'")
        shape = (len(self.stop), self.cells)
        if self.volts.shape != shape or len(self.valid) != len(self.stop):
            raise ValueError(
                f"{len(self.stop)} stop cells, {len(self.valid)} flags and "
                f"{self.volts.shape} voltages do not make records of {self.cells} cells")
        if np.any((self.stop < 0) | (self.stop >= self.cells)):
            raise ValueError(f"stop cells must lie in 0..{self.cells - 1}")
        if not np.all(np.isfinite(self.volts)):
            raise ValueError("voltages must be finite")

    def __len__(self):
        return len(self.stop)


def time_cells(stop, cells):
    """Cell numbers in time order, one row a record: j+1, ..., cells-1, 0, ..., j."""
    stop = np.asarray(stop, dtype=int).reshape(-1, 1)
    return (stop + 1 + np.arange(cells)) % cells


def to_time_order(records):
    if records.order == "time":
        return Records(records.cells, records.period_ps, "time",
                       records.stop.copy(), records.valid.copy(), records.volts.copy())
    cells = time_cells(records.stop, records.cells)
    volts = np.take_along_axis(records.volts, cells, axis=1)
    return Records(records.cells, records.period_ps, "time",
                   records.stop.copy(), records.valid.copy(), volts)


def to_index_order(records):
    if records.order == "index":
        return Records(records.cells, records.period_ps, "index",
                       records.stop.copy(), records.valid.copy(), records.volts.copy())
    cells = time_cells(records.stop, records.cells)
    volts = np.empty_like(records.volts)
    np.put_along_axis(volts, cells, records.volts, axis=1)
    return Records(records.cells, records.period_ps, "index",
                   records.stop.copy(), records.valid.copy(), volts)


def write(path, records):
    """Write records as a sample file.

    The header holds one item a line (`cells 16`, `period_ps 3200.0`,
    `order index` or `order time`, `records N`). Each record line then holds
    its stop cell, its valid flag (0 or 1) and its voltages in volts.
    """
    with open(path, "w") as file:
        file.write(f"cells {records.cells}\n")
        file.write(f"period_ps {records.period_ps!r}\n")
        file.write(f"order {records.order}\n")
        file.write(f"records {len(records)}\n")
        for stop, valid, volts in zip(records.stop, records.valid, records.volts):
            values = " ".join(repr(float(v)) for v in volts)
            file.write(f"{stop} {int(valid)} {values}\n")


def _header_item(path, lines, number, key):
    if number > len(lines):
        raise RecordError(f"{path}, line {number}: file ends before header item '{key}'")
    words = lines[number - 1].split()
    if len(words) != 2 or words[0] != key:
        raise RecordError(f"{path}, line {number}: expected '{key} VALUE', "
                          f"found '{lines[number - 1].strip()}'")
    return words[1]


def _integer(path, number, word, what):
    try:
        return int(word)
    except ValueError:
        raise RecordError(f"{path}, line {number}: {what} '{word}' is not an integer") from None


def read(path):
    with open(path) as file:
        lines = file.read().splitlines()

    # header
    words = {key: _header_item(path, lines, number, key)
             for number, key in enumerate(HEADER, start=1)}
    cells = _integer(path, 1, words["cells"], "cell count")
    if cells < 2:
        raise RecordError(f"{path}, line 1: cell count {cells} is below 2")
    try:
        period_ps = float(words["period_ps"])
    except ValueError:
        raise RecordError(f"{path}, line 2: period '{words['period_ps']}' "
                          "is not a number") from None
    if not (np.isfinite(period_ps) and period_ps > 0):
        raise RecordError(f"{path}, line 2: period {period_ps} ps is not positive")
    order = words["order"]
    if order not in ORDERS:
        raise RecordError(f"{path}, line 3: order '{order}' is neither 'index' nor 'time'")
    count = _integer(path, 4, words["records"], "record count")
    if count < 0:
        raise RecordError(f"{path}, line 4: record count {count} is negative")

    # records
    body = lines[len(HEADER):]
    first = len(HEADER) + 1
    if len(body) < count:
        raise RecordError(f"{path}, line {first + len(body)}: file ends after "
                          f"{len(body)} of {count} records")
    if len(body) > count:
        raise RecordError(f"{path}, line {first + count}: more records than the "
                          f"{count} that the header gives")

    stop = np.zeros(count, dtype=int)
    valid = np.zeros(count, dtype=bool)
    volts = np.zeros((count, cells))
    for row, line in enumerate(body):
        number = first + row
        words = line.split()
        if len(words) != cells + 2:
            raise RecordError(f"{path}, line {number}: expected {cells + 2} values "
                              f"(stop cell, valid flag, {cells} voltages), found {len(words)}")
        stop[row] = _integer(path, number, words[0], "stop cell")
        if not 0 <= stop[row] < cells:
            raise RecordError(f"{path}, line {number}: stop cell {stop[row]} "
                              f"is outside 0..{cells - 1}")
        if words[1] not in ("0", "1"):
            raise RecordError(f"{path}, line {number}: valid flag '{words[1]}' is neither 0 nor 1")
        valid[row] = words[1] == "1"
        for column, word in enumerate(words[2:]):
            try:
                volts[row, column] = float(word)
            except ValueError:
                raise RecordError(f"{path}, line {number}: voltage {column} '{word}' "
                                  "is not a number") from None
            if not np.isfinite(volts[row, column]):
                raise RecordError(f"{path}, line {number}: voltage {column} '{word}' "
                                  "is not finite")

    return Records(cells, period_ps, order, stop, valid, volts)
