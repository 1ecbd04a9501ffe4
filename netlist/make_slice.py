"""Writes rom_slice, the critical-column netlist that every whole-circuit bench includes."""

import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
CELLS = HERE.parent / "cells"
sys.path.insert(0, str(HERE.parent / "benches"))
from stimulus import PlanError, read_plan  # noqa: E402

ROWS = 128
COLUMNS = 128
STRIP = (1, 2, 3, 4, 5)
QUIET = (0, 6, 7)
BITS = 16
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# Device widths of the leaf cells that the slice repeats as merged gate loads (um)
CELL_WIDTH = 0.3
SWITCH_WIDTH = 0.6
PRECHARGE_WIDTH = 1.0
MUX_NMOS_WIDTH = 0.6
MUX_PMOS_WIDTH = 0.6
# One cell gate at 0 V, the level of an unselected wordline: 123 gates gave 33.8, 35.0 and 36.0 fF at
# ss 0 C, tt 27 C and ff 105 C in an AC run of the kit model (benches/idle_gate.sp)
IDLE_CELL_GATE_FF = 0.285

# Drawn pitches of the strip (um), a row pair with shared sources, a switch site, a dummy site and the tap row
ROW_PITCH = 0.765
COLUMN_PITCH = 1.00
SWITCH_SITE_HEIGHT = 2.45
DUMMY_SITE_HEIGHT = 1.02
DUMMY_SITES = 8
TAP_HEIGHT = 0.8
SEGMENT_HEIGHT = 16 * ROW_PITCH
ARRAY_WIDTH = COLUMNS * COLUMN_PITCH
DECODER_HEIGHT = 8 * SEGMENT_HEIGHT + 4 * SWITCH_SITE_HEIGHT
ARRAY_HEIGHT = DECODER_HEIGHT + DUMMY_SITES * DUMMY_SITE_HEIGHT + TAP_HEIGHT

# Wire capacitance (fF per um) of each kind of line, from the kit's Magic extraction rules (nominal) on
# three parallel 100 um lines (netlist/wire_rules.tcl); the rules give, in aF, area per um2 and fringe and
# sidewall numerator per um: Metal1 35.0, 39.6, 28.7; Metal2 18.2, 34.8, 41.0; Metal3 12.0, 31.4, 37.7.
# The kit's OpenROAD layer values for routed designs are 0.169 (Metal2) and 0.183 (Metal3) fF per um.
WIRE_FF_PER_UM = {
    "row": 0.254,      # Metal4 0.20 um strap along a row, from the extracted strip (Drawn strip, Wordline straps)
    "bitline": 0.448,  # Metal3 0.20 um bitline between grounded Metal3 shields 0.21 um away
    "route": 0.153,    # Metal2 0.20 um periphery route at twice the minimum pitch
}
# Metal4 strap at 0.088 ohm a square over half a row, 0.20 um wide; the kit has no metal resistor model
HALF_ROW_OHMS = round(ARRAY_WIDTH / 2 / 0.20 * 0.088)
# Timing block to the predecoder's WLP inputs, beside the decoder, and the clock and HOLD into it
WLP_LENGTH = 100
CLOCK_LENGTH = 50
HOLD_LENGTH = 50
# Replica bitline: replica cells, each behind its own switch like a segmented column's 0-read, on a line
# loaded like the heaviest selected column (GBL, mux and sense input), so the line trips after the
# heaviest real 0-read has swung REPLICA_CELLS times less than the trip's own swing of about VDD/2
REPLICA_CELLS = 3
REPLICA_LINE_FF = 46
# The pulse replica ends WLP: the same line with more cells, so the wordline falls near SAE (Faster read)
PULSE_REPLICA_CELLS = 5
# Replica segment behind a replica segment select: the select line carries the farthest real select's
# wire and gates, and the segment the cells and wire of all eight segments of the heaviest column, which
# charge at once from their GBL after standby, behind the two devices of one switch pair where the real
# column has eight. A real segment has charged near its top, and its GBL has recovered, when the
# replica reaches the detector's trip below the NMOS threshold.
REPLICA_SEGMENT_CELLS = 128
REPLICA_SEGMENT_FF = 32


# The periphery's probe column: a line and a segment wire near the extracted strip's (fF)
PROBE_LINE_FF = 36
PROBE_SEGMENT_FF = 4
PROBE_IDLE_CELLS = 15


class CellError(Exception):
    pass


def read_cell(path, name):
    """The ports and element lines of one subcircuit in a cell file, comments and continuations removed."""
    lines, body, ports = [], None, None
    for raw in path.read_text().splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, body = words[2:], []
        elif words[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(words)
    raise CellError(f"{path}: no complete subcircuit {name}")


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def merged_cell(path, name, copies):
    """A subcircuit that stands for `copies` instances of one cell whose inputs are all equal.

    Every MOS gets m (the kit's device scales current, charge, junctions and mismatch with it),
    each cparasitic is scaled, and each MIM capacitor is repeated."""
    ports, body = read_cell(path, name)
    merged_name = f"{name}_x{copies}"
    lines = [f".subckt {merged_name} {' '.join(ports)}"]
    for words in body:
        plain = [word for word in words if "=" not in word]
        values = parameters(words)
        model = plain[-1]
        if model in DEVICES:
            values["m"] = str(int(values.get("m", "1")) * copies)
            lines.append(" ".join(plain + [f"{key}={value}" for key, value in values.items()]))
        elif model == "cparasitic":
            farads = re.fullmatch(r"([\d.]+)f", values.get("c", ""))
            if not farads:
                raise CellError(f"{path}: {words[0]} has no capacitance in fF")
            lines.append(" ".join(plain) + f" c={float(farads[1]) * copies:.4g}f")
        elif model == "cap_cmim":
            for copy in range(copies):
                lines.append(" ".join([f"{plain[0]}_{copy}"] + plain[1:] + [word for word in words if "=" in word]))
        else:
            raise CellError(f"{path}: {name} holds {words[0]} ({model}), which the merge does not handle")
    lines.append(f".ends {merged_name}")
    return merged_name, lines


def driver_stand_in(path):
    """The devices of the wordline driver sorted by what each does in an unselected row:
    gates on PA, PB or PCW load those lines, and the output pair holds or leaks the wordline."""
    ports, body = read_cell(path, "wl_driver")
    inputs = {port: [] for port in ("PA", "PB", "PCW")}
    hold, leak = [], []
    for words in body:
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6 or plain[-1] not in DEVICES:
            raise CellError(f"{path}: {words[0]} is not a kit MOS")
        drain, gate, source = plain[1:4]
        device = (plain[-1], parameters(words))
        if gate in inputs:
            inputs[gate].append(device)
        elif "WL" in (drain, source):
            (hold if plain[-1] == "sg13_lv_nmos" else leak).append(device)
        elif gate != "wlb" and "wlb" not in (drain, source):
            raise CellError(f"{path}: {words[0]} fits no part of the stand-in")
    if len(hold) != 1 or len(leak) != 1:
        raise CellError(f"{path}: the wordline inverter is not one NMOS and one PMOS")
    return inputs, hold[0], leak[0]


def device_line(name, drain, gate, source, bulk, device, copies=1, **changes):
    model, values = device
    values = dict(values, **changes)
    if copies > 1:
        values["m"] = str(int(values.get("m", "1")) * copies)
    return f"x{name} {drain} {gate} {source} {bulk} {model} " + " ".join(f"{key}={value}" for key, value in values.items())


def wire(name, node, length_um, kind):
    return f"xw{name} {node} VSS cparasitic c={length_um * WIRE_FF_PER_UM[kind]:.3g}f"


def gate_load(name, node, kind, fingers, width, rail):
    """One kit device with a finger a gate, standing for that many gates that the line drives."""
    device = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return f"xg{name} {rail} {node} {rail} {rail} {device} w={fingers * width:.4g}u l=0.13u ng={fingers}"


def idle_groups(driven):
    """{segment: rows} of the rows that no read plan reads, by the PCW line that their drivers share."""
    groups = {}
    for row in range(ROWS):
        if row not in driven:
            groups.setdefault(row // 16, []).append(row)
    return groups


def far_wordline(row, driven):
    """The node that a row's far-end cells sit on: its own line, or its group's merged idle line."""
    return f"wlf{row}" if row in driven else f"wlfi{row // 16}"


def far_half_um(strip):
    """Wire of a row's far half outside the strip, whose own strap is drawn and extracted."""
    return ARRAY_WIDTH / 2 - strip * COLUMN_PITCH


def row_lines(driven, strip=len(STRIP), first=()):
    """Full drivers on the rows that a bench reads; the other rows of each PCW group are one merged driver.

    A row that no plan reads never leaves 0 V, and every such row of a group sees the same inputs: its
    PCW line, and PA and PB, which only move between reads. So they become one copy of the wordline driver
    with every MOS at m equal to their count, on the group's PCW line as the real drivers are, with PA and
    PB at their idle level (VSS), driving one line that carries all of their wires and gates (the strip's
    cells of those rows sit on it). Their PA and PB input gates are merged onto those lines."""
    lines = ["* wordline drivers and lines"]
    inputs, _, _ = driver_stand_in(CELLS / "wl_driver.sp")
    # Rows that the plans read come first, so a seeded mismatch sample gives their drivers the same
    # values in the full slice as with the stand-ins.
    for row in sorted(driven, key=lambda row: (row not in first, row)):
        segment, within = divmod(row, 16)
        pa, pb = within % 4, within // 4
        lines += [f"xwld{row} pa{pa} pb{pb} pcw{segment} wl{row} VDD_ROW VSS wl_driver",
                  wire(f"wln{row}", f"wl{row}", ARRAY_WIDTH / 2, "row"),
                  gate_load(f"wln{row}", f"wl{row}", "n", COLUMNS // 2, CELL_WIDTH, "VSS"),
                  f"rwl{row} wl{row} wlf{row} {HALF_ROW_OHMS}",
                  wire(f"wlf{row}", f"wlf{row}", far_half_um(strip), "row"),
                  gate_load(f"wlf{row}", f"wlf{row}", "n", COLUMNS // 2 - strip, CELL_WIDTH, "VSS")]
    groups = idle_groups(driven)
    if not groups:
        return lines

    lines.append("* idle rows, one merged driver and line a PCW group; each line's wire, resistance and gates")
    lines.append("* are those of its rows in parallel, its gates at 0 V (the other columns' cell gates)")
    for segment, rows in groups.items():
        count = len(rows)
        near_ff = ARRAY_WIDTH / 2 * WIRE_FF_PER_UM["row"]
        far_ff = (far_half_um(strip)) * WIRE_FF_PER_UM["row"] + (COLUMNS - strip) * IDLE_CELL_GATE_FF
        lines += [f"xwli{segment} VSS VSS pcw{segment} wli{segment} VDD_ROW VSS wl_driver_x{count}",
                  f"xwwlni{segment} wli{segment} VSS cparasitic c={count * near_ff:.4g}f",
                  f"rwli{segment} wli{segment} wlfi{segment} {HALF_ROW_OHMS / count:.4g}",
                  f"xwwlfi{segment} wlfi{segment} VSS cparasitic c={count * far_ff:.4g}f"]

    lines.append("* idle rows: their PA and PB input gates on the predecoded lines")
    idle = [row for rows in groups.values() for row in rows]
    for port in ("PA", "PB"):
        for line in range(4):
            rows = [row for row in idle if line == {"PA": row % 4, "PB": row % 16 // 4}[port]]
            for index, device in enumerate(inputs[port]):
                rail = "VSS" if device[0] == "sg13_lv_nmos" else "VDD_ROW"
                if rows:
                    lines.append(device_line(f"gi{port.lower()}{line}_{index}", rail, f"{port.lower()}{line}", rail, rail,
                                             device, copies=len(rows)))
    return lines


def pcw_length(segment):
    """A PCW line climbs the decoder from the predecoder at row 0 to its segment, then runs past its 16 drivers."""
    return segment * SEGMENT_HEIGHT + (segment + 1) // 2 * SWITCH_SITE_HEIGHT + SEGMENT_HEIGHT


def site_height(segment):
    """Height of the switch site that segment select SS[segment] crosses, above row 0."""
    site = segment // 2
    return (2 * site + 1) * SEGMENT_HEIGHT + site * SWITCH_SITE_HEIGHT


def replica_lines():
    # The replica PCW carries the longest real PCW's wire and gates, so the replica is never the faster row
    inputs, _, _ = driver_stand_in(CELLS / "wl_driver.sp")
    lines = ["* replica row, loaded like the farthest real one",
             wire("rpcw", "rpcw", pcw_length(7), "route")]
    for index, device in enumerate(inputs["PCW"]):
        rail = "VSS" if device[0] == "sg13_lv_nmos" else "VDD_ROW"
        lines.append(device_line(f"grpcw{index}", rail, "rpcw", rail, rail, device, copies=15))
    return lines + [
        "xrwld VDD_ROW VDD_ROW rpcw rwl VDD_ROW VSS wl_driver",
        wire("rwln", "rwl", ARRAY_WIDTH / 2, "row"),
        gate_load("rwln", "rwl", "n", COLUMNS // 2, CELL_WIDTH, "VSS"),
        f"rrwl rwl rwlf {HALF_ROW_OHMS}",
        wire("rwlf", "rwlf", ARRAY_WIDTH / 2, "row"),
        gate_load("rwlf", "rwlf", "n", COLUMNS // 2, CELL_WIDTH, "VSS"),
        "* replica bitline on the replica row's far end, and the timing block",
        f"xwrbl rbl VSS cparasitic c={REPLICA_LINE_FF}f",
        *[line for cell in range(REPLICA_CELLS) for line in (
            f"xrcell{cell} rwlf rlbl{cell} VSS rom_cell0",
            f"xrswitch{cell} rbl rlbl{cell} rlbli{cell} VDD_ROW VSS VSS seg_switch")],
        "* pulse replica line, the same on more cells",
        f"xwrpl rpl VSS cparasitic c={REPLICA_LINE_FF}f",
        *[line for cell in range(PULSE_REPLICA_CELLS) for line in (
            f"xpcell{cell} rwlf plbl{cell} VSS rom_cell0",
            f"xpswitch{cell} rpl plbl{cell} plbli{cell} VDD_ROW VSS VSS seg_switch")],
        "xpulse clk_local ce_local rst_local sel_en hold taken rseg pssf rbl rpl pre_n pch wlp sae VDD_ROW VSS pulse_gen",
        "* clock, CE and RST_N from their pins into the timing block, WLP to the predecoder and SAE to the amplifiers, Metal2",
        f"rclk CLK clk_local {CLOCK_LENGTH / 0.20 * 0.088:.3g}",
        wire("clk", "clk_local", CLOCK_LENGTH, "route"),
        *[line for pin, node in (("CE", "ce_local"), ("RST_N", "rst_local")) for line in (
            f"r{node} {pin} {node} {CLOCK_LENGTH / 0.20 * 0.088:.3g}",
            wire(node, node, CLOCK_LENGTH, "route"))],
        wire("wlp", "wlp", WLP_LENGTH, "route"),
        wire("sae", "sae", ARRAY_WIDTH, "route"),
        wire("pch", "pch", WLP_LENGTH, "route"),
        *replica_segment_lines(),
    ]


def replica_segment_lines():
    """A select line that the enable or the wake-up charge raises, loaded like the farthest real one, and at its far end a
    switch pair, both devices on one segment eight times as heavy as the heaviest, charged from a
    precharged line like a GBL."""
    lines = ["* replica segment select and segment; the timing block holds the release until the segment is charged",
             "xrsel sel_en VDD_ROW pch rss VDD_ROW VSS select_gate",
             wire("rssr", "rss", site_height(7), "route"),
             wire("rssn", "rss", ARRAY_WIDTH / 2, "row"),
             gate_load("rssn", "rss", "n", COLUMNS // 2, SWITCH_WIDTH, "VSS"),
             f"rrss rss rssf {HALF_ROW_OHMS}",
             wire("rssf", "rssf", ARRAY_WIDTH / 2, "row"),
             gate_load("rssf", "rssf", "n", COLUMNS // 2 - 1, SWITCH_WIDTH, "VSS"),
             "xrsswitch rgbl rseg rseg rssf rssf VSS seg_switch",
             "* replica of the wake-up charge's selects: the release also waits for its far end to fall, so that",
             "* no unaddressed segment is still on its GBL when the precharge lets go",
             "xpsel sel_en VSS pch pss VDD_ROW VSS select_gate",
             wire("pssr", "pss", site_height(7), "route"),
             wire("pssn", "pss", ARRAY_WIDTH / 2, "row"),
             gate_load("pssn", "pss", "n", COLUMNS // 2, SWITCH_WIDTH, "VSS"),
             f"rpss pss pssf {HALF_ROW_OHMS}",
             wire("pssf", "pssf", ARRAY_WIDTH / 2, "row"),
             gate_load("pssf", "pssf", "n", COLUMNS // 2, SWITCH_WIDTH, "VSS"),
             "xprgbl rgbl pre_n VDD_ROW precharge",
             f"xwrgbl rgbl VSS cparasitic c={REPLICA_LINE_FF}f",
             f"xwrseg rseg VSS cparasitic c={REPLICA_SEGMENT_FF}f"]
    # the replica's 0 cells, off, as one kit device of their count: a cell's drain and its share of a source
    _, body = read_cell(CELLS / "rom_cell0.sp", "rom_cell0")
    plain = [word for word in body[0] if "=" not in word] if len(body) == 1 else []
    cell = (plain[-1], parameters(body[0])) if plain else None
    if cell is None or cell[0] != "sg13_lv_nmos":
        raise CellError("rom_cell0 is not one kit NMOS, so the replica segment's cells cannot be merged")
    return lines + [device_line("rsegcells", "rseg", "VSS", "VSS", "VSS", cell, copies=REPLICA_SEGMENT_CELLS)]


def predecoder_lines(strip=len(STRIP)):
    outputs = " ".join([f"pa{i}" for i in range(4)] + [f"pb{i}" for i in range(4)] + [f"pcw{i}" for i in range(8)] + [f"ss{i}" for i in range(8)])
    lines = ["* predecoders and their lines, Metal2 up the decoder",
             f"xpre {' '.join(f'ra{i}' for i in range(7))} wlp sel_en pch {outputs} rpcw VDD_ROW VSS row_predecoder"]
    for name in [f"pa{i}" for i in range(4)] + [f"pb{i}" for i in range(4)]:
        lines.append(wire(name, name, DECODER_HEIGHT, "route"))
    for segment in range(8):
        lines.append(wire(f"pcw{segment}", f"pcw{segment}", pcw_length(segment), "route"))

    lines.append("* segment selects, up the decoder to their switch site, then Metal1 across the array")
    for segment in range(8):
        lines.append(wire(f"ssr{segment}", f"ss{segment}", site_height(segment), "route"))
        lines.append(wire(f"ssn{segment}", f"ss{segment}", ARRAY_WIDTH / 2, "row"))
        lines.append(gate_load(f"ssn{segment}", f"ss{segment}", "n", COLUMNS // 2, SWITCH_WIDTH, "VSS"))
        lines.append(f"rss{segment} ss{segment} ssf{segment} {HALF_ROW_OHMS}")
        lines.append(wire(f"ssf{segment}", f"ssf{segment}", far_half_um(strip), "row"))
        lines.append(gate_load(f"ssf{segment}", f"ssf{segment}", "n", COLUMNS // 2 - strip, SWITCH_WIDTH, "VSS"))
    return lines


def control_lines():
    address = " ".join(f"A{i}" for i in range(10))
    ysel = " ".join(f"ysel_d{i}" for i in range(8))
    ysel_n = " ".join(f"yseln_d{i}" for i in range(8))
    lines = ["* sequencer and line drivers",
             f"xseq CLK CE RST_N {address} taken sel_en_d hold {ysel} {ysel_n} {' '.join(f'ra{i}' for i in range(7))} VDD_LOGIC VSS sequencer",
             "xbsel sel_en sel_en_d VDD_LOGIC VSS sg13g2_buf_2",
             wire("hold", "hold", HOLD_LENGTH, "route")]
    for column in range(8):
        lines += [f"xbys{column} ysel{column} ysel_d{column} VDD_LOGIC VSS sg13g2_buf_2",
                  f"xbysn{column} yseln{column} yseln_d{column} VDD_LOGIC VSS sg13g2_buf_2",
                  wire(f"ys{column}", f"ysel{column}", ARRAY_WIDTH, "route"),
                  wire(f"ysn{column}", f"yseln{column}", ARRAY_WIDTH, "route"),
                  gate_load(f"ys{column}", f"ysel{column}", "n", BITS - 1, MUX_NMOS_WIDTH, "VSS"),
                  gate_load(f"ysn{column}", f"yseln{column}", "p", BITS - 1, MUX_PMOS_WIDTH, "VDD_BIT")]

    # PRE_N runs across all 128 columns from the timing block; the strip group sits at the far end
    lines.append("* precharge line on Metal2 along the columns, far end START")
    sections = 4
    per_section = COLUMNS // sections
    node = "pre_n"
    for section in range(sections):
        far = "start" if section == sections - 1 else f"pre_n{section + 1}"
        lines.append(f"rpre{section} {node} {far} {HALF_ROW_OHMS // 2}")
        lines.append(wire(f"pre{section}", far, ARRAY_WIDTH / sections, "route"))
        local = per_section - (8 if section == sections - 1 else 0)
        lines.append(gate_load(f"pre{section}", far, "p", local, PRECHARGE_WIDTH, "VDD_STRIP"))
        node = far
    return lines


def column_lines(driven):
    lines = ["* the strip, at the far end of the wordlines",
             f"xstrip {' '.join(far_wordline(row, driven) for row in range(ROWS))} {' '.join(f'ssf{segment}' for segment in range(8))} "
             f"{' '.join(f'gbl{column}' for column in STRIP)} VSS rom_strip"]
    for column in STRIP:
        lines.append(f"xpc{column} gbl{column} start VDD_STRIP precharge")

    # The quiet mux inputs stand for unread columns of the group. Their precharge has its own supply,
    # so a bench can also park one at a chosen level.
    lines.append("* quiet columns of the group")
    for column in QUIET:
        lines.append(f"xpc{column} gbl{column} start VQUIET precharge")
        lines.append(wire(f"q{column}", f"gbl{column}", ARRAY_HEIGHT, "bitline"))
    return lines


def periphery_column_lines(probe_row):
    """The strip's columns as estimated lines, and a probe column on the far wordline of one row.

    The probe is a 0 cell and its switch on the far end of the row's wordline and segment select, with a
    segment of fifteen more 0 cells whose wordlines stay low, on a precharged line of an estimated load, so
    its swing in a read follows the wordline and the segment's charge sharing as the array's do."""
    segment = probe_row // 16
    lines = ["* the strip's columns as estimated bitlines"]
    for column in STRIP + QUIET:
        supply = "VDD_STRIP" if column in STRIP else "VQUIET"
        lines.append(f"xpc{column} gbl{column} start {supply} precharge")
        lines.append(wire(f"q{column}", f"gbl{column}", ARRAY_HEIGHT, "bitline"))
    lines += ["* probe column on the far wordline and segment select",
              "xpcprobe PROBE start VDD_STRIP precharge",
              f"xwprobe PROBE VSS cparasitic c={PROBE_LINE_FF}f",
              f"xprobecell wlf{probe_row} probe_lbl VSS rom_cell0",
              f"xprobeswitch PROBE probe_lbl VSS ssf{segment} VSS VSS seg_switch",
              f"xwprobelbl probe_lbl VSS cparasitic c={PROBE_SEGMENT_FF}f"]
    lines += [f"xprobeidle{index} VSS probe_lbl VSS rom_cell0" for index in range(PROBE_IDLE_CELLS)]
    return lines


def bit_lines(full):
    gbl = " ".join(f"gbl{i}" for i in range(8))
    ysel = " ".join(f"ysel{i}" for i in range(8))
    ysel_n = " ".join(f"yseln{i}" for i in range(8))
    lines = ["* bit path of bit 15",
             f"xmux {gbl} {ysel} {ysel_n} sa_in VDD_BIT VSS col_mux",
             "xsa sa_in sa_inn sae outp outn vref VDD_BIT VSS sense_amp",
             "* SA_IN route, matched to the INN wire inside the amplifier",
             "xwsa sa_in VSS cparasitic c=1f",
             "xlatch outp outn RST_N DOUT taken_bit VDD_BIT VSS out_latch",
             "* completion: the macro joins the sixteen TAKEN lines in four nand4 and one nor4; the",
             "* other fifteen bits decide sooner, so their inputs of the two gates are tied off here.",
             "* The macro has the gate and its line once, so they are on the logic supply, not the bit path's",
             "xtake1 taken_group taken_bit VDD_LOGIC VDD_LOGIC VDD_LOGIC VDD_LOGIC VSS sg13g2_nand4_1",
             "xtake2 taken_local taken_group VSS VSS VSS VDD_LOGIC VSS sg13g2_nor4_2",
             "* a buffer drives the line back to the sequencer, because the nor4's series PMOS rise slowly",
             "xtake3 taken taken_local VDD_LOGIC VSS sg13g2_buf_4",
             wire("taken", "taken", ARRAY_WIDTH, "route")]
    quiet = BITS - 1
    if full:
        lines.append("* the other fifteen amplifiers on SAE and VREF, each on a precharged quiet line")
        for bit in range(quiet):
            lines += [f"xpq{bit} qin{bit} start VDD_LOAD precharge",
                      f"xwqin{bit} qin{bit} VSS cparasitic c=15f",
                      f"xsaq{bit} qin{bit} qinn{bit} sae qoutp{bit} qoutn{bit} vref VDD_LOAD VSS sense_amp",
                      f"xwqop{bit} qoutp{bit} VSS cparasitic c=2f",
                      f"xwqon{bit} qoutn{bit} VSS cparasitic c=2f"]
    else:
        lines += ["* the other fifteen amplifiers on SAE and VREF, each on a precharged quiet line; all fifteen see the",
                  "* same inputs, so they are one merged copy with every device, wire and capacitor taken fifteen times",
                  f"xpq qin start VDD_LOAD precharge_x{quiet}",
                  f"xwqin qin VSS cparasitic c={15 * quiet}f",
                  f"xsaq qin qinn sae qoutp qoutn vref VDD_LOAD VSS sense_amp_x{quiet}",
                  f"xwqop qoutp VSS cparasitic c={2 * quiet}f",
                  f"xwqon qoutn VSS cparasitic c={2 * quiet}f"]
    lines += ["* VREF decoupling on the macro",
              "xvref vref VSS cap_cmim w=25u l=25u",
              wire("vref", "vref", ARRAY_WIDTH, "route")]
    return lines


def merged_cells(full, driven):
    lines = ["* merged stand-ins, written from the cells"]
    if not full:
        for cell in ("precharge", "sense_amp"):
            lines += merged_cell(CELLS / f"{cell}.sp", cell, BITS - 1)[1] + [""]
    for count in sorted({len(rows) for rows in idle_groups(driven).values()}):
        lines += merged_cell(CELLS / "wl_driver.sp", "wl_driver", count)[1] + [""]
    return lines if len(lines) > 1 else []


def slice_netlist(driven, full, probe_row=None, first=()):
    address = " ".join(f"A{i}" for i in range(10))
    periphery = probe_row is not None
    name, probe = ("rom_periphery", " PROBE") if periphery else ("rom_slice", "")
    body = [f".subckt {name} CLK CE RST_N {address} vref DOUT VDD_STRIP VDD_BIT VDD_ROW VDD_LOGIC VDD_LOAD VQUIET{probe} VSS"]
    columns = (lambda: periphery_column_lines(probe_row)) if periphery else (lambda: column_lines(driven))
    strip = 0 if periphery else len(STRIP)
    # The rows come last, so a seeded mismatch sample draws the same values for the sequencer, predecoder,
    # strip and bit path with or without the stand-ins.
    for part in (control_lines, lambda: predecoder_lines(strip), replica_lines, columns, lambda: bit_lines(full),
                 lambda: row_lines(driven, strip, first)):
        body += [""] + part()
    body.append(f".ends {name}")
    head = [f"* {name}, generated by netlist/make_slice.py; do not edit"]
    return "\n".join(head + merged_cells(full, driven) + body) + "\n"


def read_rows(plans):
    rows = set()
    for plan in plans:
        reads, _ = read_plan(plan)
        rows.update(row for row, _, _ in reads)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--plans", nargs="*", default=[], help="read plans; each row that one reads gets its full driver, and comes first")
    parser.add_argument("--full", action="store_true",
                        help="every row's driver and every amplifier as its own instance, with no stand-in")
    parser.add_argument("--periphery", type=int, metavar="ROW",
                        help="the slice without its strip, the strip's columns as estimated lines and a probe cell on ROW")
    args = parser.parse_args(argv)
    try:
        planned = read_rows(args.plans)
        driven = set(range(ROWS)) if args.full else planned
        if args.periphery is not None and args.periphery not in driven:
            raise PlanError(f"the probe row {args.periphery} is not read by any plan, so its wordline never rises")
        text = slice_netlist(driven, args.full, args.periphery, planned)
    except (PlanError, CellError, OSError) as error:
        print(f"make_slice: {error}", file=sys.stderr)
        return 2
    if not driven:
        print("make_slice: no read plan names a row, so no wordline could rise; give --plans or --full", file=sys.stderr)
        return 2
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
