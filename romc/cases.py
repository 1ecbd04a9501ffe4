"""Generated images: the nine X cases, the mismatch case, all-zero, the default image and its worst column."""

import os

import numpy as np

from .array import COLUMNS, MUX, ROWS, WORD_BITS, WORDS, cells_to_words, segment_rows, words_to_cells
from .image import image_text
from .model import FITTED, Fit, column_worst_margins
from .plans import OUTER_LEFT, VICTIM, X_ROW_P, X_ROW_R
from .segmentation import Array
from .strip import STRIP_BIT, STRIP_COLUMNS

# Zero counts (aggressors, victim) of the crosstalk paper's Table I, rescaled to 128 rows
X_CASES = {
    1: (128, 0), 2: (128, 64), 3: (128, 127),
    4: (64, 0), 5: (64, 64), 6: (64, 127),
    7: (1, 0), 8: (1, 64), 9: (1, 127),
}
MISMATCH_COUNTS = (1, 64)

# Segment 2 holds R, so it fills last and the accessed segments stay as light as the counts allow
PACKING_ORDER = (7, 6, 5, 4, 3, 1, 0, 2)

LFSR_SEED = 0xACE1
LFSR_TAPS = 0xB400


def packed_zeros(count):
    """Rows of `count` zeros packed into whole segments, never on row R."""
    rows = [row for segment in PACKING_ORDER for row in segment_rows(segment) if row != X_ROW_R]
    if not 0 <= count <= len(rows):
        raise ValueError(f"cannot pack {count} zeros beside row {X_ROW_R}")
    return rows[:count]


def aggressor_column(zeros):
    column = np.ones(ROWS, dtype=np.uint8)
    if zeros > 0:
        column[X_ROW_R] = 0
        column[packed_zeros(zeros - 1)] = 0
    return column


def victim_column(zeros):
    column = np.ones(ROWS, dtype=np.uint8)
    column[packed_zeros(zeros)] = 0
    return column


def crosstalk_cells(aggressor_zeros, victim_zeros):
    """Victim pattern in column 8b+3 of every group, aggressor pattern elsewhere, P zero in 8b+1."""
    aggressor = aggressor_column(aggressor_zeros)
    victim = victim_column(victim_zeros)
    outer_left = aggressor.copy()
    outer_left[X_ROW_P] = 0

    cells = np.empty((ROWS, COLUMNS), dtype=np.uint8)
    for column in range(COLUMNS):
        position = column % MUX
        if position == VICTIM:
            cells[:, column] = victim
        elif position == OUTER_LEFT:
            cells[:, column] = outer_left
        else:
            cells[:, column] = aggressor
    return cells


def lfsr_words(count, seed=LFSR_SEED):
    """16-bit Galois LFSR, stepped a whole word between outputs."""
    state = seed
    words = []
    for _ in range(count):
        for _ in range(WORD_BITS):
            carry = state & 1
            state >>= 1
            if carry:
                state ^= LFSR_TAPS
        words.append(state)
    return words


def default_words():
    """LFSR pattern with every column 8b+1 forced to ones, so the image has continuous columns."""
    words = lfsr_words(WORDS)
    for address in range(WORDS):
        if address % MUX == OUTER_LEFT:
            words[address] = (1 << WORD_BITS) - 1
    return words


def worst_column_words(words, fitted):
    """The default image with its worst column by the model's prediction at slow, and the two columns on each
    side of it, moved into the strip's five columns, so the victim position holds the worst column.

    Columns beyond the array's edge are taken as all ones, which adds no neighbour swing."""
    cells = words_to_cells(words)
    array = Array(cells)
    predicted = column_worst_margins(Fit.read(fitted), array.cells, [column.continuous for column in array.columns],
                                     [column.dummies for column in array.columns])
    worst = min(range(COLUMNS), key=lambda column: predicted[column])
    moved = cells.copy()
    first = MUX * STRIP_BIT
    for k in STRIP_COLUMNS:
        source = worst + k - VICTIM
        moved[:, first + k] = cells[:, source] if 0 <= source < COLUMNS else 1
    return cells_to_words(moved), worst


def case_images(fitted=FITTED):
    images = {}
    for number, counts in X_CASES.items():
        images[f"xcase{number}.hex"] = cells_to_words(crosstalk_cells(*counts))
    images["mismatch.hex"] = cells_to_words(crosstalk_cells(*MISMATCH_COUNTS))
    images["allzero.hex"] = [0] * WORDS
    images["default.hex"] = default_words()
    images["worst_column.hex"], _ = worst_column_words(images["default.hex"], fitted)
    return images


def write_cases(folder, fitted=FITTED):
    images = case_images(fitted)
    os.makedirs(folder, exist_ok=True)
    for name, words in images.items():
        with open(os.path.join(folder, name), "w", encoding="ascii", newline="\n") as handle:
            handle.write(image_text(words))
    return sorted(images)
