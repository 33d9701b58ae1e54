"""Stored pattern and search keys."""

from .measure import expected_match_vector

BITS = 16
ROWS = 16

# stored words, MSB (bit 15) first
ROW0 = "1X0110X01101X010"
ROW1 = ("0" if ROW0[0] == "1" else "1") + ROW0[1:]
COLUMN0 = "01X"

# the matching and the one-bit-miss row of the two-row benches
# Both are stored in the operating point, and the second row's differing bits are rewritten in one cycle.
TWO_ROWS = [("m", ROW0), ("x", ROW1)]
TWO_ROW_WRITES = 1


def row_words():
    """Words of the macro slice; load rows hold only their column-0 cell, so the rest reads as X."""
    words = [ROW0, ROW1]
    for row in range(2, ROWS):
        words.append("X" * (BITS - 1) + COLUMN0[row % 3])
    return words


def fill(word, value):
    return word.replace("X", value)


def set_bit(word, bit, value):
    index = BITS - 1 - bit
    return word[:index] + value + word[index + 1:]


def macro_keys():
    """Searches of the macro bench; the first one is not measured."""
    return [
        fill(ROW1, "0"),
        fill(ROW0, "1"),
        set_bit(fill(ROW1, "1"), 0, "1"),
        "X" * BITS,
        set_bit(fill(ROW0, "0"), 0, "X"),
        set_bit(fill(ROW0, "1"), 15, "X"),
    ]


def sense_keys():
    """Searches of the one-row benches: opposite outcome, match, far-end one-bit miss."""
    match = fill(ROW0, "1")
    miss = set_bit(match, 15, "0" if match[0] == "1" else "1")
    return [miss, match, miss]


def cell_state(value):
    """(QA, QB) of a stored ternary value."""
    return {"0": (1, 0), "1": (0, 1), "X": (0, 0)}[value.upper()]


def search_lines(key_bit):
    """(SL, SLB) of a key bit; a masked bit drives both low."""
    return {"1": (1, 0), "0": (0, 1), "X": (0, 0)}[key_bit.upper()]


def bit_of(word, bit):
    return word[BITS - 1 - bit]


def storage_ic(instance, word):
    """.ic lines that store a word in a schematic row's cells."""
    lines = []
    for bit in range(BITS):
        qa, qb = cell_state(bit_of(word, bit))
        cell = f"{instance}.xc{bit}"
        lines.append(f".ic v({cell}.qa)={{{qa}*vdd}} v({cell}.qab)={{{1 - qa}*vdd}} "
                     f"v({cell}.qb)={{{qb}*vdd}} v({cell}.qbb)={{{1 - qb}*vdd}}")
    return lines


def expected_vectors(words, keys):
    return [expected_match_vector(words, key) for key in keys]
