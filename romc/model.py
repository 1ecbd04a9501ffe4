"""The real-number model's equations, as model/*.sv has them, for the compiler and the model's fit."""

import math
import pathlib

from .array import segment_zeros

# The model's values fitted at the slow corner, written by make element-table
FITTED = pathlib.Path(__file__).resolve().parent / "fitted_slow.txt"
POINTS = 21
# A floor for the current, where the table reaches 0 A at 0 V
MIN_CURRENT_UA = 1e-3
SEGMENTS = 8
ROWS_PER_SEGMENT = 16


class Fit:
    """Fitted values of one corner, from the "name value" file of the model's fit."""

    SCALARS = ("vdd", "window_ns", "base_mv", "selected_ff", "unselected_ff", "dummy_ff", "segment_wire_ff",
               "zero_cell_ff", "couple_ff", "kick_fc", "charged_ns", "read_ns",
               "refill_fc", "refill_ref_ff", "refill_power", "precharge_v", "offset_mv")
    TABLES = {"current_ua": POINTS, "transfer_v": POINTS}

    def __init__(self, values):
        missing = [name for name in self.SCALARS if name not in values]
        missing += [f"{table}_{index}" for table, size in self.TABLES.items() for index in range(size)
                    if f"{table}_{index}" not in values]
        if missing:
            raise ValueError(f"fitted values missing: {', '.join(missing)}")
        for name in self.SCALARS:
            setattr(self, name, float(values[name]))
        for table, size in self.TABLES.items():
            setattr(self, table, [float(values[f"{table}_{index}"]) for index in range(size)])

    @classmethod
    def read(cls, path):
        values = {}
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if line.startswith("#"):
                    continue
                words = line.split()
                if len(words) != 2:
                    raise ValueError(f"{path}:{number}: expected 'name value'")
                values[words[0]] = float(words[1])
        return cls(values)


def table_at(fit, table, level):
    """Linear interpolation in a table taken at VDD * k / 20."""
    position = level / fit.vdd * (POINTS - 1)
    if position <= 0:
        return table[0]
    if position >= POINTS - 1:
        return table[-1]
    index = int(math.floor(position))
    return table[index] + (position - index) * (table[index + 1] - table[index])


def fall_time_ns(fit, load_ff, start, end):
    """Time for a line of load_ff to fall from VDD - start to VDD - end (V) on the cell current: dt = C dV / I."""
    steps = 24
    width = (end - start) / steps
    return sum(load_ff * width / max(table_at(fit, fit.current_ua, fit.vdd - start - width * (step + 0.5)),
                                     MIN_CURRENT_UA) for step in range(steps))


def start_v(fit, gbl_ff, segment_ff):
    """How far a GBL sits below VDD when the wordline rises (V): the precharge leaves it a little above VDD,
    and on a segmented column the part of the segment's drop that does not grow with its load pulls it down."""
    kick = fit.kick_fc / gbl_ff if segment_ff > 0 else 0.0
    return kick - (fit.precharge_v - fit.vdd)


def swing_mv(fit, gbl_ff, segment_ff, window_ns=None):
    """Equation (1) in its integral form, C dV = I dt over the window, on the GBL and its accessed segment,
    from the GBL's level at the wordline's rise; the swing is counted from VDD."""
    window = fit.window_ns if window_ns is None else window_ns
    load = gbl_ff + segment_ff
    start = start_v(fit, gbl_ff, segment_ff)
    if fall_time_ns(fit, load, start, fit.vdd) <= window:
        return 1000.0 * fit.vdd
    low, high = start, fit.vdd
    for _ in range(40):
        middle = (low + high) / 2
        if fall_time_ns(fit, load, start, middle) < window:
            low = middle
        else:
            high = middle
    return 1000.0 * (low + high) / 2


def refill_fc(fit, segment_ff, charged_ns):
    """Charge that a segment draws from its GBL between the release and the strobe, scaled from the column
    block's segments by a power of its load, and for a segment whose select rose earlier by a source
    follower's 1/t tail."""
    if segment_ff <= 0:
        return 0.0
    fresh = fit.refill_fc * (segment_ff / fit.refill_ref_ff) ** fit.refill_power
    charged, read = fit.charged_ns, fit.read_ns
    return fresh * (1 / charged_ns - 1 / (charged_ns + read)) / (1 / charged - 1 / (charged + read))


def segment_drop_mv(fit, segment_ff, charged_ns, victim_ff):
    """A segmented 1-read's own drop: the common part (kick) and its segment's refill over its load."""
    if segment_ff <= 0:
        return 0.0
    return 1000.0 * (fit.kick_fc + refill_fc(fit, segment_ff, charged_ns)) / victim_ff


def coupled_drop_mv(fit, left_mv, right_mv, victim_ff):
    """Equation (2), summed over both neighbours."""
    return fit.couple_ff * (left_mv + right_mv) / victim_ff


def sense_input(fit, level):
    """SA_IN at the strobe for a GBL at this level, through the selected multiplexer input."""
    return table_at(fit, fit.transfer_v, level)


def sm0_mv(fit, swing, drop):
    """A 0-read's margin: INN, the undisturbed input less the base, less the read's input."""
    low = sense_input(fit, fit.vdd - (swing + drop) / 1000.0)
    return 1000.0 * (fit.precharge_v - low) - fit.base_mv


def sm1_mv(fit, drop):
    return fit.base_mv - drop


class ArrayModel:
    """An image's cells with the compiler's decisions, read through the fitted equations."""

    def __init__(self, fit, cells, continuous, dummies):
        self.fit, self.cells, self.continuous, self.dummies = fit, cells, continuous, dummies
        self.columns = len(continuous)
        self.zeros = [segment_zeros(cells, column) for column in range(self.columns)]
        # Columns of one image share few loads, so each swing is worked out once
        self.swings = {}

    def gbl_ff(self, column, selected):
        load = (self.fit.selected_ff if selected else self.fit.unselected_ff) + self.dummies[column] * self.fit.dummy_ff
        if self.continuous[column]:
            load += SEGMENTS * self.fit.segment_wire_ff
        return load

    def segment_ff(self, column, segment):
        if self.continuous[column]:
            return 0.0
        return self.fit.segment_wire_ff + self.zeros[column][segment] * self.fit.zero_cell_ff

    def column_swing_mv(self, row, column, selected):
        if column < 0 or column >= self.columns or self.cells[row, column]:
            return 0.0
        key = (self.gbl_ff(column, selected), self.segment_ff(column, row // ROWS_PER_SEGMENT))
        if key not in self.swings:
            self.swings[key] = swing_mv(self.fit, *key)
        return self.swings[key]

    def read_margin_mv(self, row, column, charged_ns):
        """SM0 of a 0 cell or SM1 of a 1 cell, read from the selected column at this row."""
        left = self.column_swing_mv(row, column - 1, False)
        right = self.column_swing_mv(row, column + 1, False)
        victim = self.gbl_ff(column, True)
        segment = self.segment_ff(column, row // ROWS_PER_SEGMENT)
        if not self.cells[row, column]:
            swing = self.column_swing_mv(row, column, True)
            return sm0_mv(self.fit, swing, coupled_drop_mv(self.fit, left, right, victim + segment))
        drop = coupled_drop_mv(self.fit, left, right, victim) + segment_drop_mv(self.fit, segment, charged_ns, victim)
        return sm1_mv(self.fit, drop)

    def plan_margins(self, reads, column_base):
        """SM0 and SM1 of a read plan's reads. A segment floats between reads at the level that the wake-up
        charge left, and its select follows the address while CLK is low, so each read finds its segment
        charged for the lead of its select ahead of the release."""
        sm0 = sm1 = math.inf
        for row, mux, _ in reads:
            margin = self.read_margin_mv(row, column_base + mux, self.fit.charged_ns)
            if self.cells[row, column_base + mux]:
                sm1 = min(sm1, margin)
            else:
                sm0 = min(sm0, margin)
        return sm0, sm1


# A compiled image must leave the specification's 60 mV sensing margin, plus the model's agreement bound
SENSING_MARGIN_MV = 60.0
AGREEMENT_MV = 15.0
def column_worst_margins(fit, cells, continuous, dummies):
    """Each column's worst predicted margin over its rows, each read with its segment charged for the fit's lead: a 1 with
    its neighbours' 0 cells on the same row, and a 0."""
    model = ArrayModel(fit, cells, continuous, dummies)
    worst = []
    for column in range(model.columns):
        margins = [model.read_margin_mv(row, column, fit.charged_ns) for row in range(cells.shape[0])]
        worst.append(min(margins))
    return worst
