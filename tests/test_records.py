import numpy as np
import pytest

from ringsampler import records
from ringsampler.records import RecordError


def sample(order="index"):
    rng = np.random.default_rng(1)
    stops = np.array([0, 5, 15, 9])
    volts = 0.15 + 0.2 * rng.random((4, 16))
    written = records.Records(16, 3200.0, "index", stops, [1, 1, 0, 1], volts)
    return written if order == "index" else records.to_time_order(written)


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def good_lines(tmp_path):
    path = tmp_path / "good.txt"
    records.write(path, sample())
    return path.read_text().splitlines()


# round trip and orders

@pytest.mark.parametrize("order", ["index", "time"])
def test_round_trip(tmp_path, order):
    written = sample(order)
    path = tmp_path / "records.txt"
    records.write(path, written)
    loaded = records.read(path)

    assert (loaded.cells, loaded.period_ps, loaded.order) == (16, 3200.0, order)
    assert loaded.stop.dtype.kind == "i" and loaded.valid.dtype == bool
    np.testing.assert_array_equal(loaded.stop, written.stop)
    np.testing.assert_array_equal(loaded.valid, [True, True, False, True])
    np.testing.assert_array_equal(loaded.volts, written.volts)


def test_file_without_records(tmp_path):
    path = tmp_path / "none.txt"
    records.write(path, records.Records(16, 3200.0, "time", [], [], np.zeros((0, 16))))
    loaded = records.read(path)
    assert len(loaded) == 0 and loaded.volts.shape == (0, 16) and loaded.order == "time"


def test_time_order_puts_the_stop_cell_last():
    cells = np.arange(16, dtype=float)
    indexed = records.Records(16, 3200.0, "index", [5, 15, 0], [1, 1, 1], np.tile(cells, (3, 1)))
    timed = records.to_time_order(indexed)
    np.testing.assert_array_equal(timed.volts[0], list(range(6, 16)) + list(range(0, 6)))
    np.testing.assert_array_equal(timed.volts[1], cells)
    np.testing.assert_array_equal(timed.volts[2], list(range(1, 16)) + [0])
    assert timed.order == "time"

    back = records.to_index_order(timed)
    assert back.order == "index"
    np.testing.assert_array_equal(back.volts, indexed.volts)


def test_converting_to_the_same_order_copies():
    indexed = sample()
    same = records.to_index_order(indexed)
    same.volts[0, 0] = -1.0
    assert indexed.volts[0, 0] != -1.0


# broken files, each naming its line

def test_empty_file(tmp_path):
    path = write_lines(tmp_path / "empty.txt", [])
    with pytest.raises(RecordError, match=r"line 1: file ends before header item 'cells'"):
        records.read(path)


def test_missing_header_item(tmp_path):
    lines = good_lines(tmp_path)
    path = write_lines(tmp_path / "short.txt", lines[:2])
    with pytest.raises(RecordError, match=r"line 3: file ends before header item 'order'"):
        records.read(path)


def test_header_item_out_of_place(tmp_path):
    lines = good_lines(tmp_path)
    path = write_lines(tmp_path / "swapped.txt", [lines[0], lines[2], lines[1]] + lines[3:])
    with pytest.raises(RecordError, match=r"line 2: expected 'period_ps VALUE'"):
        records.read(path)


def test_unknown_order(tmp_path):
    lines = good_lines(tmp_path)
    lines[2] = "order reversed"
    with pytest.raises(RecordError, match=r"line 3: order 'reversed'"):
        records.read(write_lines(tmp_path / "order.txt", lines))


def test_truncated_records(tmp_path):
    lines = good_lines(tmp_path)
    path = write_lines(tmp_path / "truncated.txt", lines[:6])
    with pytest.raises(RecordError, match=r"line 7: file ends after 2 of 4 records"):
        records.read(path)


def test_line_cut_short(tmp_path):
    lines = good_lines(tmp_path)
    lines[-1] = lines[-1][:40]
    with pytest.raises(RecordError, match=r"line 8: expected 18 values"):
        records.read(write_lines(tmp_path / "cut.txt", lines))


def test_garbled_number(tmp_path):
    lines = good_lines(tmp_path)
    words = lines[5].split()
    words[7] = "0.2x1"
    lines[5] = " ".join(words)
    with pytest.raises(RecordError, match=r"line 6: voltage 5 '0.2x1' is not a number"):
        records.read(write_lines(tmp_path / "garbled.txt", lines))


def test_wrong_value_count(tmp_path):
    lines = good_lines(tmp_path)
    lines[4] += " 0.25"
    with pytest.raises(RecordError, match=r"line 5: expected 18 values .* found 19"):
        records.read(write_lines(tmp_path / "count.txt", lines))


@pytest.mark.parametrize("stop", ["16", "-1"])
def test_stop_cell_out_of_range(tmp_path, stop):
    lines = good_lines(tmp_path)
    lines[6] = stop + lines[6][lines[6].index(" "):]
    with pytest.raises(RecordError, match=rf"line 7: stop cell {stop} is outside 0..15"):
        records.read(write_lines(tmp_path / "stop.txt", lines))


def test_stop_cell_not_an_integer(tmp_path):
    lines = good_lines(tmp_path)
    lines[4] = "3.5" + lines[4][lines[4].index(" "):]
    with pytest.raises(RecordError, match=r"line 5: stop cell '3.5' is not an integer"):
        records.read(write_lines(tmp_path / "stop.txt", lines))


def test_bad_valid_flag(tmp_path):
    lines = good_lines(tmp_path)
    words = lines[7].split()
    words[1] = "2"
    lines[7] = " ".join(words)
    with pytest.raises(RecordError, match=r"line 8: valid flag '2'"):
        records.read(write_lines(tmp_path / "flag.txt", lines))


def test_more_records_than_the_header_gives(tmp_path):
    lines = good_lines(tmp_path)
    path = write_lines(tmp_path / "extra.txt", lines + [lines[-1]])
    with pytest.raises(RecordError, match=r"line 9: more records than the 4"):
        records.read(path)


def test_records_refuse_bad_arrays():
    with pytest.raises(ValueError, match="stop cells"):
        records.Records(16, 3200.0, "index", [16], [1], np.zeros((1, 16)))
    with pytest.raises(ValueError, match="do not make records"):
        records.Records(16, 3200.0, "index", [1, 2], [1, 1], np.zeros((2, 15)))
