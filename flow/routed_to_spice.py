#!/usr/bin/env python3
"""Write the routed netlist of a flow run as a SPICE subcircuit of kit standard cells, with each
routed net's extracted capacitance as one capacitor to VSS."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import netlist_to_spice
from netlist_to_spice import ConversionError

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


def read_verilog(verilog, top, liberty):
    """The routed Verilog as Yosys JSON, with pin directions from the Liberty."""
    for path, what in ((verilog, "routed netlist"), (liberty, "Liberty")):
        if not Path(path).is_file():
            raise ConversionError(f"cannot read the {what} {path}")
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "routed.json"
        script = (f"read_liberty -lib {liberty}; read_verilog {verilog}; "
                  f"hierarchy -check -top {top}; write_json {output}")
        try:
            result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                    timeout=300)
        except FileNotFoundError:
            raise ConversionError("yosys is not installed")
        if result.returncode != 0 or not output.is_file():
            log = (result.stdout + result.stderr).strip().splitlines()[-10:]
            raise ConversionError(f"yosys could not read {verilog}\n" + "\n".join(log))
        return json.loads(output.read_text())


def spef_name(name, name_map):
    if name.startswith("*"):
        if name not in name_map:
            raise ConversionError(f"SPEF name {name} is not in its name map")
        name = name_map[name]
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path, top):
    """Total capacitance of every net in a SPEF file, in farads, in the file's order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConversionError(f"cannot read the SPEF file {path}: {error.strerror}")

    design = None
    unit = None
    name_map = {}
    capacitance = {}
    section = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        where = f"{path} line {number}"
        if keyword == "*DESIGN":
            design = " ".join(words[1:]).strip('"')
        elif keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAPACITANCE_UNITS:
                raise ConversionError(f"{where}: capacitance unit '{line.strip()}' is not understood")
            unit = float(words[1]) * CAPACITANCE_UNITS[words[2].upper()]
        elif keyword in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES", "*END"):
            section = keyword
        elif keyword == "*D_NET":
            if unit is None:
                raise ConversionError(f"{where}: net before the capacitance unit")
            if len(words) != 3:
                raise ConversionError(f"{where}: '{line.strip()}' is not a net header")
            name = spef_name(words[1], name_map)
            try:
                total = float(words[2])
            except ValueError:
                raise ConversionError(f"{where}: capacitance '{words[2]}' of net {name} is not a number")
            if not total >= 0:
                raise ConversionError(f"{where}: net {name} has capacitance {words[2]}")
            if name in capacitance:
                raise ConversionError(f"{where}: net {name} appears twice")
            capacitance[name] = total * unit
            section = "*D_NET"
        elif section == "*NAME_MAP" and keyword.startswith("*") and keyword[1:].isdigit():
            if len(words) != 2:
                raise ConversionError(f"{where}: '{line.strip()}' is not a name map entry")
            name_map[keyword] = words[1]
    if design != top:
        raise ConversionError(f"{path} is the SPEF of {design or 'no design'}, not of {top}")
    if not capacitance:
        raise ConversionError(f"{path} holds no net")
    return capacitance


def bits_by_name(module):
    """Yosys bit of every net name as the flow writes it, buses as NAME[INDEX]."""
    bits = {}
    for name, entry in module.get("netnames", {}).items():
        wire = entry["bits"]
        if len(wire) == 1:
            bits[name] = wire[0]
            continue
        offset = entry.get("offset", 0)
        for i, bit in enumerate(wire):
            index = offset + len(wire) - 1 - i if entry.get("upto", 0) else offset + i
            bits[f"{name}[{index}]"] = bit
    return bits


def pin_counts(module, drop):
    counts = {}
    for entry in module["ports"].values():
        for bit in entry["bits"]:
            counts[bit] = counts.get(bit, 0) + 1
    for cell in module["cells"].values():
        if cell["type"] in drop:
            continue
        for bits in cell["connections"].values():
            for bit in bits:
                counts[bit] = counts.get(bit, 0) + 1
    return counts


def convert(netlist, top, port_order, kit_cells, capacitance, source):
    kit_pins, empty = kit_cells
    instances, net_of_bit = netlist_to_spice.cell_instances(netlist, top, port_order, kit_pins,
                                                             drop=empty, open_outputs=True,
                                                             by_name=True)
    module = netlist["modules"][top]
    bits = bits_by_name(module)

    # Every net with two pins or more must have been extracted, and every extracted net must exist
    unknown = [name for name in capacitance if name not in bits or isinstance(bits[name], str)]
    if unknown:
        raise ConversionError(f"nets of the SPEF not in the netlist: {', '.join(unknown[:10])}")
    extracted = {bits[name] for name in capacitance}
    missing = sorted(net_of_bit[bit] for bit, count in pin_counts(module, empty).items()
                     if count > 1 and not isinstance(bit, str) and bit not in extracted)
    if missing:
        raise ConversionError(f"nets of the netlist not in the SPEF: {', '.join(missing[:10])}")

    labels = {line.split()[0].lower() for line in instances}
    wires = []
    for name, farads in capacitance.items():
        bit = bits[name]
        if bit not in net_of_bit:
            raise ConversionError(f"net {name} of the SPEF reaches no cell of the netlist")
        node = net_of_bit[bit]
        label = f"xwire_{node}"
        if label.lower() in labels:
            raise ConversionError(f"capacitor name {label} is taken by a cell")
        labels.add(label.lower())
        wires.append(f"{label} {node} VSS cparasitic c={farads * 1e15:.5g}f")

    comment = f"* Generated by flow/routed_to_spice.py from {source}, do not edit"
    body = ["* cells", *instances, "* routed net capacitance", *wires]
    return netlist_to_spice.subcircuit(top, port_order, comment, body)


def kit_path(argument, relative):
    if argument:
        return argument
    if "PDK_ROOT" not in os.environ:
        raise ConversionError("PDK_ROOT is not set and no kit file was given")
    return os.path.join(os.environ["PDK_ROOT"], relative)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="routed netlist of the flow, every placed cell")
    parser.add_argument("--spef", required=True, help="the flow's extracted parasitics")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", nargs="+", required=True,
                        help="signal ports in subcircuit order, buses as A0 A1 ..")
    parser.add_argument("--kit", help="kit standard-cell SPICE, from PDK_ROOT by default")
    parser.add_argument("--liberty", help="kit Liberty for the cells' pin directions, from PDK_ROOT by default")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        kit = kit_path(args.kit, netlist_to_spice.KIT_CELLS)
        liberty = kit_path(args.liberty, KIT_LIBERTY)
        kit_cells = netlist_to_spice.read_kit_cells(kit)
        capacitance = read_spef(args.spef, args.top)
        netlist = read_verilog(args.verilog, args.top, liberty)
        source = f"{args.verilog} and {args.spef}"
        text = convert(netlist, args.top, args.ports, kit_cells, capacitance, source)
    except (KeyError, TypeError, AttributeError) as error:
        print(f"routed_to_spice: error: malformed netlist, {type(error).__name__} {error}",
              file=sys.stderr)
        return 1
    except ConversionError as error:
        print(f"routed_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so a failed run leaves no stale netlist
    output = Path(args.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
