"""Writes rom_slice, the critical-column netlist that every whole-circuit bench includes."""

import argparse
import pathlib

ROWS = 128
COLUMNS = 128
STRIP = (1, 2, 3, 4, 5)
QUIET = (0, 6, 7)
BITS = 16

# Device widths of the leaf cells that the slice repeats as merged gate loads (um)
CELL_WIDTH = 0.3
SWITCH_WIDTH = 0.6
PRECHARGE_WIDTH = 0.5
MUX_NMOS_WIDTH = 0.15
MUX_PMOS_WIDTH = 0.4
NAND3_GATE = (1.0, 0.6)

# Estimated wire loads (fF per um) and lengths (um)
WIRE_FF_PER_UM = 0.1
ROW_PITCH = 0.72
COLUMN_PITCH = 0.8
ARRAY_WIDTH = COLUMNS * COLUMN_PITCH
ARRAY_HEIGHT = ROWS * ROW_PITCH
# Metal1 over a half array, 0.16 um wide at about 0.11 ohm a square; the kit has no metal resistor model
HALF_ROW_OHMS = 35


def wire(name, node, length_um):
    return f"xw{name} {node} VSS cparasitic c={length_um * WIRE_FF_PER_UM:.3g}f"


def gate_load(name, node, kind, fingers, width, rail):
    """One kit device with a finger a gate, standing for that many gates that the line drives."""
    device = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return f"xg{name} {rail} {node} {rail} {rail} {device} w={fingers * width:.4g}u l=0.13u ng={fingers}"


def row_lines():
    lines = ["* wordline drivers and lines"]
    for row in range(ROWS):
        segment, within = divmod(row, 16)
        pa, pb = within % 4, within // 4
        lines.append(f"xwld{row} pa{pa} pb{pb} pcw{segment} wl{row} VDD_ROW VSS wl_driver")
        lines.append(wire(f"wln{row}", f"wl{row}", ARRAY_WIDTH / 2))
        lines.append(gate_load(f"wln{row}", f"wl{row}", "n", COLUMNS // 2, CELL_WIDTH, "VSS"))
        lines.append(f"rwl{row} wl{row} wlf{row} {HALF_ROW_OHMS}")
        lines.append(wire(f"wlf{row}", f"wlf{row}", ARRAY_WIDTH / 2))
        lines.append(gate_load(f"wlf{row}", f"wlf{row}", "n", COLUMNS // 2 - len(STRIP), CELL_WIDTH, "VSS"))
    return lines


def replica_lines():
    return [
        "* replica row, loaded like a real one",
        wire("rpcw", "rpcw", ARRAY_HEIGHT / 8),
        gate_load("rpcwn", "rpcw", "n", 15, NAND3_GATE[0], "VSS"),
        gate_load("rpcwp", "rpcw", "p", 15, NAND3_GATE[1], "VDD_ROW"),
        "xrwld VDD_ROW VDD_ROW rpcw rwl VDD_ROW VSS wl_driver",
        wire("rwln", "rwl", ARRAY_WIDTH / 2),
        gate_load("rwln", "rwl", "n", COLUMNS // 2, CELL_WIDTH, "VSS"),
        f"rrwl rwl rwlf {HALF_ROW_OHMS}",
        wire("rwlf", "rwlf", ARRAY_WIDTH / 2),
        gate_load("rwlf", "rwlf", "n", COLUMNS // 2, CELL_WIDTH, "VSS"),
        "xpulse start rwlf wlp done VDD_ROW VSS pulse_gen",
    ]


def predecoder_lines():
    outputs = " ".join([f"pa{i}" for i in range(4)] + [f"pb{i}" for i in range(4)] + [f"pcw{i}" for i in range(8)] + [f"ss{i}" for i in range(8)])
    lines = ["* predecoders and their lines",
             f"xpre {' '.join(f'ra{i}' for i in range(7))} wlp sel_en {outputs} rpcw VDD_ROW VSS row_predecoder"]
    for name in [f"pa{i}" for i in range(4)] + [f"pb{i}" for i in range(4)] + [f"pcw{i}" for i in range(8)]:
        lines.append(wire(name, name, ARRAY_HEIGHT if name[1] != "c" else ARRAY_HEIGHT / 8))
    for segment in range(8):
        lines.append(wire(f"ssn{segment}", f"ss{segment}", ARRAY_WIDTH / 2))
        lines.append(gate_load(f"ssn{segment}", f"ss{segment}", "n", COLUMNS // 2, SWITCH_WIDTH, "VSS"))
        lines.append(f"rss{segment} ss{segment} ssf{segment} {HALF_ROW_OHMS}")
        lines.append(wire(f"ssf{segment}", f"ssf{segment}", ARRAY_WIDTH / 2))
        lines.append(gate_load(f"ssf{segment}", f"ssf{segment}", "n", COLUMNS // 2 - len(STRIP), SWITCH_WIDTH, "VSS"))
    return lines


def control_lines():
    address = " ".join(f"A{i}" for i in range(10))
    ysel = " ".join(f"ysel_d{i}" for i in range(8))
    ysel_n = " ".join(f"yseln_d{i}" for i in range(8))
    lines = ["* sequencer and line drivers",
             f"xseq CLK CE RST_N {address} done taken clkg pre_n_d sel_en_d sae_d {ysel} {ysel_n} {' '.join(f'ra{i}' for i in range(7))} VDD_LOGIC VSS sequencer",
             "xbsel sel_en sel_en_d VDD_LOGIC VSS sg13g2_buf_2",
             "xbsae sae sae_d VDD_LOGIC VSS sg13g2_buf_8",
             wire("sae", "sae", ARRAY_WIDTH),
             "xbpre pre_n pre_n_d VDD_LOGIC VSS sg13g2_buf_16"]
    for column in range(8):
        lines += [f"xbys{column} ysel{column} ysel_d{column} VDD_LOGIC VSS sg13g2_buf_2",
                  f"xbysn{column} yseln{column} yseln_d{column} VDD_LOGIC VSS sg13g2_buf_2",
                  wire(f"ys{column}", f"ysel{column}", ARRAY_WIDTH),
                  wire(f"ysn{column}", f"yseln{column}", ARRAY_WIDTH),
                  gate_load(f"ys{column}", f"ysel{column}", "n", BITS - 1, MUX_NMOS_WIDTH, "VSS"),
                  gate_load(f"ysn{column}", f"yseln{column}", "p", BITS - 1, MUX_PMOS_WIDTH, "VDD_BIT")]

    # PRE_N runs across all 128 columns; the strip group sits at the far end, so START is taken there
    lines.append("* precharge line, far end returns as START")
    sections = 4
    per_section = COLUMNS // sections
    node = "pre_n"
    for section in range(sections):
        far = "start" if section == sections - 1 else f"pre_n{section + 1}"
        lines.append(f"rpre{section} {node} {far} {HALF_ROW_OHMS // 2}")
        lines.append(wire(f"pre{section}", far, ARRAY_WIDTH / sections))
        local = per_section - (8 if section == sections - 1 else 0)
        lines.append(gate_load(f"pre{section}", far, "p", local, PRECHARGE_WIDTH, "VDD_STRIP"))
        node = far
    return lines


def column_lines():
    lines = ["* the strip, at the far end of the wordlines",
             f"xstrip {' '.join(f'wlf{row}' for row in range(ROWS))} {' '.join(f'ssf{segment}' for segment in range(8))} "
             f"{' '.join(f'gbl{column}' for column in STRIP)} VSS rom_strip"]
    for column in STRIP:
        lines.append(f"xpc{column} gbl{column} start VDD_STRIP precharge")

    # The quiet mux inputs stand for unread columns of the group. Their precharge has its own supply,
    # so a bench can also park one at a chosen level.
    lines.append("* quiet columns of the group")
    for column in QUIET:
        lines.append(f"xpc{column} gbl{column} start VQUIET precharge")
        lines.append(f"xwq{column} gbl{column} VSS cparasitic c=12f")
    return lines


def bit_lines():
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
             "* other fifteen bits decide sooner, so their inputs of the two gates are tied off here",
             "xtake1 taken_group taken_bit VDD_BIT VDD_BIT VDD_BIT VDD_BIT VSS sg13g2_nand4_1",
             "xtake2 taken_local taken_group VSS VSS VSS VDD_BIT VSS sg13g2_nor4_2",
             "* a buffer drives the line back to the sequencer, because the nor4's series PMOS rise slowly",
             "xtake3 taken taken_local VDD_BIT VSS sg13g2_buf_4",
             wire("taken", "taken", ARRAY_WIDTH),
             "* the other fifteen amplifiers on SAE and VREF, each on a precharged quiet line"]
    for bit in range(BITS - 1):
        lines += [f"xpq{bit} qin{bit} start VDD_LOAD precharge",
                  f"xwqin{bit} qin{bit} VSS cparasitic c=15f",
                  f"xsaq{bit} qin{bit} qinn{bit} sae qoutp{bit} qoutn{bit} vref VDD_LOAD VSS sense_amp",
                  f"xwqop{bit} qoutp{bit} VSS cparasitic c=2f",
                  f"xwqon{bit} qoutn{bit} VSS cparasitic c=2f"]
    lines += ["* VREF decoupling on the macro",
              "xvref vref VSS cap_cmim w=25u l=25u",
              wire("vref", "vref", ARRAY_WIDTH)]
    return lines


def slice_netlist():
    address = " ".join(f"A{i}" for i in range(10))
    body = [f".subckt rom_slice CLK CE RST_N {address} vref DOUT VDD_STRIP VDD_BIT VDD_ROW VDD_LOGIC VDD_LOAD VQUIET VSS"]
    for part in (control_lines, predecoder_lines, row_lines, replica_lines, column_lines, bit_lines):
        body += [""] + part()
    body.append(".ends rom_slice")
    head = ["* rom_slice, generated by netlist/make_slice.py; do not edit"]
    return "\n".join(head + body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    output = parser.parse_args().output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(slice_netlist())


if __name__ == "__main__":
    main()
