import pytest

from tavis_meas import memory
from tavis_meas.memory import (BITS, COLUMNS, IDLE, MASK, ROWS, STOP, WORDS, DualPortMemory,
                               read, write)


# ADDRESS MAP

def test_address_map_examples():
    assert (memory.row_of(0), memory.column_of(0, 0)) == (0, 0)
    assert (memory.row_of(1), memory.column_of(1, 0)) == (0, 1)
    assert (memory.row_of(2), memory.column_of(2, 3)) == (1, 6)
    assert (memory.row_of(15), memory.column_of(15, 15)) == (7, 31)


def test_address_map_round_trip():
    seen = set()
    for word in range(WORDS):
        for bit in range(BITS):
            row, column = memory.row_of(word), memory.column_of(word, bit)
            assert 0 <= row < ROWS and 0 <= column < COLUMNS
            assert memory.word_bit_of(row, column) == (word, bit)
            seen.add((row, column))
    assert len(seen) == ROWS * COLUMNS


def test_cells_places_single_bit():
    image = [0] * WORDS
    image[5] = 1 << 9
    grid = memory.cells(image)
    assert [(row, column) for row in range(ROWS) for column in range(COLUMNS)
            if grid[row][column]] == [(2, 19)]


# PATTERNS

def test_checkerboard_cells():
    plain = memory.cells(memory.checkerboard())
    inverse = memory.cells(memory.checkerboard(inverse=True))
    for row in range(ROWS):
        for column in range(COLUMNS):
            assert plain[row][column] == (row + column) & 1
            assert inverse[row][column] == 1 - plain[row][column]


def test_checkerboard_words():
    # Even and odd words share a row and interleave by column, so every word is solid.
    plain = memory.checkerboard()
    assert plain[:4] == [0x0000, MASK, MASK, 0x0000]
    assert [a ^ b for a, b in zip(plain, memory.checkerboard(inverse=True))] == [MASK] * WORDS


# REFERENCE MODEL

def cycle(model, a=IDLE, b=IDLE):
    return model.cycle({"a": a, "b": b})


def test_write_then_read_on_other_port():
    model = DualPortMemory([0x1111 * (word % 15) for word in range(WORDS)])
    assert model.q == {"a": None, "b": None}
    model.reset()

    assert cycle(model, a=write(5, 0xBEEF)) == {"a": (0, "hold"), "b": (0, "hold")}
    assert cycle(model, b=read(5)) == {"a": (0, "hold"), "b": (0xBEEF, "read")}
    assert cycle(model, a=read(4), b=write(6, 0x0F0F)) == \
        {"a": (0x4444, "read"), "b": (0xBEEF, "hold")}
    assert cycle(model, a=STOP, b=STOP) == {"a": (0x4444, "hold"), "b": (0xBEEF, "hold")}
    assert cycle(model, a=read(6), b=read(6)) == {"a": (0x0F0F, "read"), "b": (0x0F0F, "read")}
    assert cycle(model) == {"a": (0x0F0F, "hold"), "b": (0x0F0F, "hold")}


def test_same_word_write_on_both_ports_rejected():
    model = DualPortMemory([0] * WORDS)
    with pytest.raises(ValueError):
        cycle(model, a=write(3, 1), b=write(3, 2))


def test_write_completes_through_collision():
    model = DualPortMemory([0] * WORDS)
    model.reset()
    assert cycle(model, a=write(3, 0x1234), b=read(3))["b"] == (None, "read")
    assert cycle(model, a=read(3))["a"] == (0x1234, "read")
