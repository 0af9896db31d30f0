import itertools

import pytest

from ringsampler.decoder import decode


def after_windows(count):
    """Parity word and wrap flag after `count` windows since reset, as the toggles make them."""
    parity = [0] * 16
    wrap = 0
    for window in range(count):
        cell = window % 16
        parity[cell] ^= 1
        if cell == 15:
            wrap = 1
    return parity, wrap


@pytest.mark.parametrize("count", range(16, 16 * 4 + 1))
def test_every_stop_cell_after_a_full_pass(count):
    # counts 16 to 64 pass each cell at least three times, so both polarities appear
    parity, wrap = after_windows(count)
    assert wrap == 1
    result = decode(parity, wrap)
    assert result.stop_cell == (count - 1) % 16
    assert result.valid and result.thermometer_ok and not result.first_pass


def test_both_polarities_of_one_stop_cell():
    second_pass, _ = after_windows(16 + 7)
    third_pass, _ = after_windows(32 + 7)
    assert second_pass[:7] == [0] * 7 and second_pass[7:] == [1] * 9
    assert third_pass[:7] == [1] * 7 and third_pass[7:] == [0] * 9
    assert decode(second_pass, 1).stop_cell == decode(third_pass, 1).stop_cell == 6


@pytest.mark.parametrize("count", range(1, 16))
def test_first_pass_words(count):
    parity, wrap = after_windows(count)
    assert wrap == 0
    assert parity == [1] * count + [0] * (16 - count)
    result = decode(parity, wrap)
    assert result.stop_cell == count - 1
    assert result.thermometer_ok and result.first_pass and not result.valid


def test_stop_before_any_window():
    result = decode([0] * 16, 0)
    assert result.stop_cell == 15 and result.first_pass and not result.valid


@pytest.mark.parametrize("bit", [0, 1])
def test_all_equal_words_give_the_last_cell(bit):
    result = decode([bit] * 16, 1)
    assert result == (15, True, True, False)


def test_every_word_that_is_no_thermometer_code_is_flagged():
    thermometers = set()
    for last in range(16):
        for bit in (0, 1):
            thermometers.add(tuple([bit] * (last + 1) + [1 - bit] * (15 - last)))
    assert len(thermometers) == 32

    flagged = 0
    for word in itertools.product((0, 1), repeat=16):
        result = decode(word, 1)
        assert result.thermometer_ok == (word in thermometers)
        assert result.valid == result.thermometer_ok
        flagged += not result.thermometer_ok
    assert flagged == 2 ** 16 - 32


def test_folded_word_is_flagged():
    # cells 0..6 and 15 equal: two boundaries, so no single stop cell
    word = [1] * 7 + [0] * 8 + [1]
    result = decode(word, 1)
    assert not result.thermometer_ok and not result.valid
    assert result.stop_cell == 7


def test_bad_input():
    with pytest.raises(ValueError):
        decode([0, 1, 2] + [0] * 13, 1)
    with pytest.raises(ValueError):
        decode([0] * 16, 2)
