"""Column decisions, dummy placement and the per-column swing and victim report."""

from dataclasses import dataclass

import numpy as np

from . import elements as el
from .array import COLUMNS, ROWS, segment_of, segment_zeros


@dataclass
class Column:
    index: int
    segment_zeros: tuple
    dummies: int = 0
    victim_load_ff: float = 0.0
    coupled_drop_mv: float = 0.0
    refill_mv: float = 0.0
    worst_row: int | None = None

    @property
    def zeros(self):
        return sum(self.segment_zeros)

    @property
    def continuous(self):
        return self.zeros == 0

    @property
    def decision(self):
        return "continuous" if self.continuous else "segmented"

    @property
    def heaviest_zeros(self):
        return max(self.segment_zeros)

    @property
    def lightest_zeros(self):
        """Fewest zeros on a segment that can 0-read at all."""
        return min(count for count in self.segment_zeros if count > 0)

    @property
    def c_heavy_selected_ff(self):
        if self.continuous:
            return None
        return el.read_load_ff(self.dummies, self.heaviest_zeros, selected=True)

    @property
    def c_light_unselected_ff(self):
        if self.continuous:
            return None
        return el.read_load_ff(self.dummies, self.lightest_zeros, selected=False)

    @property
    def swing_min_mv(self):
        if self.continuous:
            return None
        return el.swing_mv(self.c_heavy_selected_ff)

    @property
    def swing_max_mv(self):
        if self.continuous:
            return None
        return el.swing_mv(self.c_light_unselected_ff)

    @property
    def band_ratio(self):
        if self.continuous:
            return None
        return self.swing_max_mv / el.V_MIN_MV

    @property
    def in_band(self):
        if self.continuous:
            return True
        return self.c_light_unselected_ff >= el.C_BAND_FF - el.EPSILON_FF

    def unselected_swing_mv(self, segment):
        """Swing of this column as an aggressor when a 0 cell in the segment is read."""
        zeros = self.segment_zeros[segment]
        if zeros == 0:
            return 0.0
        return el.swing_mv(el.read_load_ff(self.dummies, zeros, selected=False))


def place_dummies(heaviest_zeros, lightest_zeros):
    """Fewest dummies that bring the lightest unselected read into the band.

    The count stops where the column's own heaviest selected read would pass
    C_heaviest, because that would lower V_min for the whole array. When no
    allowed count reaches the band we keep the largest allowed one, so the
    column comes as close as it can.
    """
    allowed = 0
    for count in range(el.DUMMY_SITES + 1):
        if el.read_load_ff(count, heaviest_zeros, selected=True) <= el.C_HEAVIEST_FF + el.EPSILON_FF:
            allowed = count

    for count in range(allowed + 1):
        if el.read_load_ff(count, lightest_zeros, selected=False) >= el.C_BAND_FF - el.EPSILON_FF:
            return count
    return allowed


class Array:
    """The analysed array: its cells, its columns and every cell's aggressor swing."""

    def __init__(self, cells):
        cells = np.asarray(cells)
        if cells.shape != (ROWS, COLUMNS):
            raise ValueError(f"expected {ROWS} x {COLUMNS} cells, got {cells.shape}")
        self.cells = cells

        # Decisions and dummies
        self.columns = [Column(index, segment_zeros(cells, index)) for index in range(COLUMNS)]
        for column in self.columns:
            if not column.continuous:
                column.dummies = place_dummies(column.heaviest_zeros, column.lightest_zeros)

        # Aggressor swings
        self.swings = np.zeros((ROWS, COLUMNS))
        for column in self.columns:
            for row in range(ROWS):
                if cells[row, column.index] == 0:
                    self.swings[row, column.index] = column.unselected_swing_mv(segment_of(row))

        # Victim figures
        for column in self.columns:
            column.victim_load_ff = el.victim_load_ff(column.continuous, column.dummies)
            for row in range(ROWS):
                if cells[row, column.index] == 0:
                    continue
                drop, refill = self.victim_drop_mv(column.index, row)
                if drop > column.coupled_drop_mv:
                    column.coupled_drop_mv = drop
                    column.refill_mv = refill
                    column.worst_row = row

    def victim_drop_mv(self, index, row):
        """Total coupled drop and its refill part when this column reads a 1 at the row.

        A continuous victim couples to each aggressor through its GBL and its
        strapped segment. A segmented victim couples through its GBL, and its
        selected segment's coupling comes back as charge that the switch
        refills from the GBL.
        """
        column = self.columns[index]
        neighbours = [self.swings[row, side] for side in (index - 1, index + 1) if 0 <= side < COLUMNS]
        load = column.victim_load_ff

        if column.continuous:
            couple = el.GBL_COUPLE_FF + el.LBL_COUPLE_FF
            return el.coupled_drop_mv(load, [(couple, swing) for swing in neighbours]), 0.0

        direct = el.coupled_drop_mv(load, [(el.GBL_COUPLE_FF, swing) for swing in neighbours])
        refill = el.coupled_drop_mv(load, [(el.LBL_COUPLE_FF, swing) for swing in neighbours])
        return direct + refill, refill
