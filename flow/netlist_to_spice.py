#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ConversionError(Exception):
    pass


def read_kit_cells(path):
    """Pin order of every subcircuit, and the names of those that hold no device."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read the kit cell netlist {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    empty = set()
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
            empty.add(current)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            empty.discard(current)
    if not pins:
        raise ConversionError(f"no subcircuits found in {path}")
    return pins, empty


def read_kit_pins(path):
    return read_kit_cells(path)[0]


def spice_name(name):
    # A node must not start with a digit, so that a name such as _00_ can't read as ground
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    return f"n{name}" if name[0].isdigit() else name


def unique_name(base, taken):
    name = base
    suffix = 1
    while name.lower() in taken:
        name = f"{base}_{suffix}"
        suffix += 1
    taken.add(name.lower())
    return name


def port_bits(module):
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        upto = entry.get("upto", 0)
        for i, bit in enumerate(bits):
            if len(bits) == 1:
                name = port
            elif upto:
                name = f"{port}{offset + len(bits) - 1 - i}"
            else:
                name = f"{port}{offset + i}"
            names[name] = (entry["direction"], bit)
    return names


def name_nets(module, ports):
    net_of_bit = {}
    taken = set()

    # Port nets
    for name, (direction, bit) in ports.items():
        if isinstance(bit, str):
            raise ConversionError(f"port {name} is the constant {bit!r}, not a cell output")
        if bit in net_of_bit:
            raise ConversionError(
                f"ports {net_of_bit[bit]} and {name} are the same net, "
                "so one of them is not driven by its own cell")
        net_of_bit[bit] = name
        taken.add(name.lower())

    # Internal nets, RTL names first
    for wire, entry in sorted(module.get("netnames", {}).items()):
        if entry.get("hide_name", 1):
            continue
        bits = entry["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in net_of_bit:
                continue
            base = spice_name(wire if len(bits) == 1 else f"{wire}{entry.get('offset', 0) + i}")
            net_of_bit[bit] = unique_name(base, taken)
    return net_of_bit


def cell_instances(netlist, top, port_order, kit_pins, drop=(), open_outputs=False, by_name=False):
    """Instance lines of the top module's cells, and the SPICE node of every bit.

    Cells of a type in drop are left out. With open_outputs, an output pin left unconnected, as
    on a clock tree's dummy load, gets a node of its own. With by_name, the cells come in the
    order of their names and each instance keeps its cell's name, else they are numbered.
    """
    modules = netlist.get("modules", {})
    if top not in modules:
        raise ConversionError(f"module {top} is not in the netlist")
    module = modules[top]

    ports = port_bits(module)
    missing = [name for name in ports if name not in port_order]
    extra = [name for name in port_order if name not in ports]
    if missing or extra or len(set(port_order)) != len(port_order):
        raise ConversionError(
            f"port list does not match module {top}: "
            f"missing {missing or 'none'}, unknown {extra or 'none'}")

    net_of_bit = name_nets(module, ports)
    taken = {name.lower() for name in net_of_bit.values()}
    drivers = {}
    instances = []

    cells = sorted(module["cells"].items()) if by_name else module["cells"].items()
    labels = set()
    for cell_name, cell in cells:
        kind = cell["type"]
        if kind not in kit_pins:
            raise ConversionError(f"cell {cell_name}: type {kind} is not a kit standard cell")
        if kind in drop:
            continue
        label = f"x{spice_name(cell_name)}" if by_name else f"x{len(instances) + 1}"
        if label.lower() in labels:
            raise ConversionError(f"cell {cell_name}: instance name {label} is taken")
        labels.add(label.lower())
        connections = cell["connections"]
        directions = cell.get("port_directions")
        if directions is None:
            raise ConversionError(f"cell {cell_name}: no pin directions in the netlist")

        unknown = [pin for pin in connections if pin not in kit_pins[kind]]
        if unknown:
            raise ConversionError(f"cell {cell_name}: {kind} has no pin {', '.join(unknown)}")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES and pin not in connections:
                nodes.append(pin)
                continue
            if pin not in connections or connections[pin] == []:
                library_pins = modules.get(kind, {}).get("ports", {})
                if open_outputs and library_pins.get(pin, {}).get("direction") == "output":
                    nodes.append(unique_name(spice_name(f"{cell_name}_{pin}_open"), taken))
                    continue
                raise ConversionError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise ConversionError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise ConversionError(
                    f"cell {cell_name}: pin {pin} is tied to {bit!r}; map constants to tie cells")
            if bit not in net_of_bit:
                net_of_bit[bit] = unique_name(f"net{bit}", taken)
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise ConversionError(
                        f"net {net_of_bit[bit]} is driven by {drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            nodes.append(net_of_bit[bit])
        instances.append(f"{label} {' '.join(nodes)} {kind}")

    # Every output port needs its own cell output
    for name, (direction, bit) in ports.items():
        if direction == "output" and bit not in drivers:
            raise ConversionError(f"output {name} is not driven by a cell output")
        if direction == "input" and bit in drivers:
            raise ConversionError(f"input {name} is driven by cell {drivers[bit]}")
    return instances, net_of_bit


def subcircuit(top, port_order, comment, body):
    header = wrap(f".subckt {top}", list(port_order) + list(SUPPLIES))
    lines = [comment, *header, *body, f".ends {top}"]
    return "\n".join(lines) + "\n"


def convert(netlist, top, port_order, kit_pins, source):
    instances, _ = cell_instances(netlist, top, port_order, kit_pins)
    comment = f"* Generated by flow/netlist_to_spice.py from {source}, do not edit"
    return subcircuit(top, port_order, comment, instances)


def wrap(start, words, width=78):
    lines = [start]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", nargs="+", required=True,
                        help="signal ports in subcircuit order, buses as A0 A1 ..")
    parser.add_argument("--source", required=True, help="RTL file named in the header line")
    parser.add_argument("--kit", help="kit standard-cell SPICE, from PDK_ROOT by default")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        kit = args.kit
        if kit is None:
            if "PDK_ROOT" not in os.environ:
                raise ConversionError("PDK_ROOT is not set and no --kit was given")
            kit = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        try:
            netlist = json.loads(Path(args.netlist).read_text())
        except (OSError, ValueError) as error:
            raise ConversionError(f"cannot read netlist {args.netlist}: {error}")
        text = convert(netlist, args.top, args.ports, read_kit_pins(kit), args.source)
    except (KeyError, TypeError, AttributeError) as error:
        print(f"netlist_to_spice: error: malformed netlist, {type(error).__name__} {error}",
              file=sys.stderr)
        return 1
    except ConversionError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so a failed run leaves no stale netlist
    output = Path(args.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
