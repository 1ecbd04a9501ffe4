"""Element table and the swing and coupled-drop equations."""

# Element table
# Refitted once from the extracted strip and block runs at slow, 1.08 V, 0 C. The wires come
# from rom_strip_xcase8 (signoff extract, capacitance only), the currents and loads from the
# element_fit bench and the window from xcase4 (signoff sim, extracted strip in the slice).
# Junctions are estimates from the drawn diffusion, since extraction leaves them in the devices.
GBL_WIRE_FF = 36.8         # victim GBL3 total less its two neighbour couplings, no dummy
GBL_COUPLE_FF = 0.17       # to each neighbour GBL across the grounded shield
GBL_DEVICES_FF = 2.1       # precharge drain, unselected mux junction, four switch-site contacts
SELECTED_FF = 7.4          # element_fit: mux on and sense input, selected column only
LBL_WIRE_FF = 4.1          # one Metal2 segment between VSS tracks, with its GBL overlap
LBL_COUPLE_FF = 0.06       # to each neighbour's segment of the same index
SWITCH_JUNCTION_FF = 0.1   # switch source on the segment
ZERO_CELL_FF = 0.15        # drain of each 0 cell on the segment
DUMMY_FF = 0.76            # dummy riser and vias (0.46 extracted) and the drain junction
CELL_CURRENT_UA = 40.3     # element_fit: cell and switch, averaged over a 0.6 V droop
T_WL_NS = 0.74             # xcase4 read 1: 582 mV on 51.1 fF at 40.3 uA, the window the cells see
DUMMY_SITES = 8
BAND = 1.2                 # lightest unselected swing over V_min

SEGMENTS = 8
ROWS_PER_SEGMENT = 16

# Comparisons of capacitance use this slack, so a value that lands exactly on
# the band edge is not lost to float rounding.
EPSILON_FF = 1e-9


def swing_mv(load_ff):
    """Equation (1) of the crosstalk paper, with the coupling already in the load."""
    return 1000.0 * CELL_CURRENT_UA * T_WL_NS / load_ff


def coupled_drop_mv(victim_load_ff, sides):
    """Equation (2), where sides holds (Cc in fF, aggressor swing in mV) and the load holds every Cc."""
    return sum(couple_ff * aggressor_mv for couple_ff, aggressor_mv in sides) / victim_load_ff


def gbl_part_ff(dummies):
    return GBL_WIRE_FF + GBL_DEVICES_FF + dummies * DUMMY_FF + 2 * GBL_COUPLE_FF


def switched_segment_ff(zeros):
    return LBL_WIRE_FF + 2 * LBL_COUPLE_FF + SWITCH_JUNCTION_FF + zeros * ZERO_CELL_FF


def strapped_segment_ff():
    return LBL_WIRE_FF + 2 * LBL_COUPLE_FF


def read_load_ff(dummies, zeros, selected):
    """Load of a 0-read on a segmented column whose accessed segment holds this many zeros."""
    load = gbl_part_ff(dummies) + switched_segment_ff(zeros)
    if selected:
        load += SELECTED_FF
    return load


def victim_load_ff(continuous, dummies):
    """Load of a selected 1-read.

    A segmented victim's selected segment sits at VDD - Vtn behind a switch at
    cut-off, so only the GBL counts. A continuous victim carries all eight
    strapped segments.
    """
    load = gbl_part_ff(dummies) + SELECTED_FF
    if continuous:
        load += SEGMENTS * strapped_segment_ff()
    return load


C_HEAVIEST_FF = read_load_ff(0, ROWS_PER_SEGMENT, selected=True)
V_MIN_MV = swing_mv(C_HEAVIEST_FF)
C_BAND_FF = C_HEAVIEST_FF / BAND
