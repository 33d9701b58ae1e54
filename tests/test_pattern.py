"""Stored pattern and key tests."""

import itertools

import pytest

from violetmatchline import pattern
from violetmatchline.measure import expected_match_vector, priority_address, ternary_match

# bit 0 of load rows 2 to 15, stored value row % 3 from "01X"
LOAD_BIT0 = "X01X01X01X01X0"


def differing_bits(first, second):
    return [bit for bit in range(pattern.BITS) if pattern.bit_of(first, bit) != pattern.bit_of(second, bit)]


# Cell and search-line encoding

def test_cell_state():
    assert pattern.cell_state("0") == (1, 0)
    assert pattern.cell_state("1") == (0, 1)
    assert pattern.cell_state("X") == (0, 0)
    assert pattern.cell_state("x") == (0, 0)


def test_search_lines():
    assert pattern.search_lines("1") == (1, 0)
    assert pattern.search_lines("0") == (0, 1)
    assert pattern.search_lines("X") == (0, 0)
    assert pattern.search_lines("x") == (0, 0)


@pytest.mark.parametrize("value", ["2", "", "01"])
def test_encoding_refuses_other_values(value):
    with pytest.raises(KeyError):
        pattern.cell_state(value)
    with pytest.raises(KeyError):
        pattern.search_lines(value)


@pytest.mark.parametrize("stored, key", list(itertools.product("01X", repeat=2)))
def test_encodings_miss_exactly_on_ternary_mismatch(stored, key):
    # a cell pulls its line when QA meets SL or QB meets SLB
    qa, qb = pattern.cell_state(stored)
    sl, slb = pattern.search_lines(key)
    assert bool(qa and sl or qb and slb) == (not ternary_match(stored, key))


# Bit order

def test_bit_order_is_msb_first():
    word = "1" + "0" * 14 + "X"
    assert pattern.bit_of(word, 15) == "1"
    assert pattern.bit_of(word, 0) == "X"
    assert pattern.bit_of(word, 1) == "0"


def test_set_bit():
    word = "0" * 16
    assert pattern.set_bit(word, 0, "1") == "0" * 15 + "1"
    assert pattern.set_bit(word, 15, "X") == "X" + "0" * 15
    assert pattern.set_bit(word, 4, "1") == "0" * 11 + "1" + "0" * 4


def test_fill():
    assert pattern.fill("1X0X", "1") == "1101"
    assert pattern.fill("1X0X", "0") == "1000"


# Stored words

def test_row_words_shape():
    words = pattern.row_words()
    assert len(words) == pattern.ROWS == 16
    assert all(len(word) == pattern.BITS == 16 for word in words)
    assert all(set(word) <= set("01X") for word in words)


def test_first_rows():
    words = pattern.row_words()
    assert words[0] == pattern.ROW0 == "1X0110X01101X010"
    assert words[1] == "0X0110X01101X010"
    assert differing_bits(words[0], words[1]) == [15]


def test_rows_hold_every_stored_value():
    assert set(pattern.ROW0) == set("01X")


def test_load_rows_hold_only_column_zero():
    words = pattern.row_words()
    for row in range(2, pattern.ROWS):
        assert words[row][:15] == "X" * 15
        assert pattern.bit_of(words[row], 0) == LOAD_BIT0[row - 2]


# Keys

def test_macro_keys_shape():
    keys = pattern.macro_keys()
    assert len(keys) == 6
    assert all(len(key) == pattern.BITS for key in keys)
    assert keys[3] == "X" * 16


def loads(matching):
    """Match flags of the load rows for stored values that match."""
    return [int(value in matching) for value in LOAD_BIT0]


def test_macro_key_outcomes():
    words = pattern.row_words()
    keys = pattern.macro_keys()
    expected = [
        [0, 1] + loads("0X"),
        [1, 0] + loads("0X"),
        [0, 0] + loads("1X"),
        [1] * 16,
        [1, 0] + [1] * 14,
        [1, 1] + loads("0X"),
    ]
    for key, vector in zip(keys, expected):
        assert expected_match_vector(words, key) == vector, key
    assert pattern.expected_vectors(words, keys) == expected


def test_macro_key_addresses():
    vectors = pattern.expected_vectors(pattern.row_words(), pattern.macro_keys())
    addresses = [priority_address(vector) for vector in vectors]
    assert addresses == [(1, 1), (0, 1), (2, 1), (0, 1), (0, 1), (0, 1)]


def test_measured_macro_searches_differ_from_neighbours():
    # an output read one search late must not agree by chance
    vectors = pattern.expected_vectors(pattern.row_words(), pattern.macro_keys())
    for earlier, later in zip(vectors, vectors[1:]):
        assert earlier != later


def test_sense_keys():
    miss, match, repeat = pattern.sense_keys()
    assert repeat == miss
    assert "X" not in match and "X" not in miss
    assert match == pattern.fill(pattern.ROW0, "1")
    assert differing_bits(match, miss) == [15]
    assert ternary_match(pattern.ROW0, match)
    assert not ternary_match(pattern.ROW0, miss)


def test_sense_keys_give_opposite_outcome_on_second_row():
    miss, match, _ = pattern.sense_keys()
    assert ternary_match(pattern.ROW1, miss)
    assert not ternary_match(pattern.ROW1, match)
