"""Array geometry and the mapping of words onto cells."""

import numpy as np

from .elements import ROWS_PER_SEGMENT, SEGMENTS

WORDS = 1024
WORD_BITS = 16
MUX = 8
ROWS = 128
COLUMNS = 128
SWITCH_SITES = SEGMENTS // 2


def segment_of(row):
    return row // ROWS_PER_SEGMENT


def segment_rows(segment):
    return range(segment * ROWS_PER_SEGMENT, (segment + 1) * ROWS_PER_SEGMENT)


def words_to_cells(words):
    """Cell values, 1 for no via and 0 for a via, indexed [row, column].

    Bit b of the word at address A sits at row A[9:3] and column 8b + A[2:0].
    """
    words = np.asarray(words, dtype=np.uint32)
    if words.shape != (WORDS,):
        raise ValueError(f"expected {WORDS} words, got {words.shape}")
    if (words >> WORD_BITS).any():
        raise ValueError("word wider than 16 bits")

    cells = np.zeros((ROWS, COLUMNS), dtype=np.uint8)
    for address in range(WORDS):
        row, mux = divmod(address, MUX)
        for bit in range(WORD_BITS):
            cells[row, MUX * bit + mux] = (words[address] >> bit) & 1
    return cells


def cells_to_words(cells):
    cells = np.asarray(cells)
    if cells.shape != (ROWS, COLUMNS):
        raise ValueError(f"expected {ROWS} x {COLUMNS} cells, got {cells.shape}")

    words = []
    for address in range(WORDS):
        row, mux = divmod(address, MUX)
        word = 0
        for bit in range(WORD_BITS):
            word |= int(cells[row, MUX * bit + mux] & 1) << bit
        words.append(word)
    return words


def segment_zeros(cells, column):
    """Number of 0 cells in each of the column's eight segments."""
    zeros = (cells[:, column] == 0).reshape(SEGMENTS, ROWS_PER_SEGMENT)
    return tuple(int(count) for count in zeros.sum(axis=1))
