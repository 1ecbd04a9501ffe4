"""Input load of each logic pin of the macro, from the kit's Liberty pin capacitances and the leaf netlists."""

import argparse
import csv
import pathlib
import re
import sys

GENERATOR = "doc/datasheet/pin_loads.py"
PINS = ["CLK", "CE", "RST_N"] + [f"A{bit}" for bit in range(10)]
# pins that also drive gates of the timing block straight from the pin
TIMING_PINS = ["CLK", "CE", "RST_N"]
WORD_BITS = 16
# Custom gates are scaled from this kit cell's input capacitance per micron of gate width
REFERENCE_CELL, REFERENCE_PIN = "sg13g2_inv_1", "A"


class LoadError(Exception):
    pass


def kit_ports(spice_text):
    """{cell: [ports]} of the kit's standard-cell SPICE, continuation lines joined."""
    ports = {}
    text = re.sub(r"\n\+", " ", spice_text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def liberty_pin_capacitances(text):
    """{cell: {pin: capacitance in pF}} of a Liberty file whose unit is 1 pF."""
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise LoadError("the Liberty's capacitance unit is not 1 pF")
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        start = match.end()
        following = re.compile(r"\bcell\s*\(").search(text, start)
        body = text[start:following.start() if following else len(text)]
        pins = {}
        starts = list(re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body))
        for index, pin in enumerate(starts):
            block = body[pin.end():starts[index + 1].start() if index + 1 < len(starts) else len(body)]
            value = re.search(r"(?<!\w)capacitance\s*:\s*([0-9.eE+-]+)", block)
            if value:
                pins[pin[1]] = float(value[1])
        cells[match[1]] = pins
    return cells


def kit_loads(netlist_text, ports, capacitances, pin):
    """(total pF, [cell.pin]) of the kit cell inputs on a net of a gate netlist."""
    total, loads = 0.0, []
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x") or words[-1] not in ports:
            continue
        cell, nodes = words[-1], words[1:-1]
        if len(nodes) != len(ports[cell]):
            raise LoadError(f"{words[0]}: {len(nodes)} nodes for the {len(ports[cell])} ports of {cell}")
        for node, port in zip(nodes, ports[cell]):
            if node == pin and port not in ("VDD", "VSS"):
                if port not in capacitances.get(cell, {}):
                    raise LoadError(f"no Liberty capacitance for {cell} pin {port}")
                total += capacitances[cell][port]
                loads.append(f"{cell}.{port}")
    return total, loads


def gate_width(subcircuit_text, net):
    """Total gate width in um of the MOS devices whose gate is on a net (d g s b order)."""
    width = 0.0
    for line in subcircuit_text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower().startswith("x") and re.match(r"sg13_lv_[np]mos$", words[5]):
            if words[2] == net:
                match = re.search(r"\bw=([0-9.]+)u\b", line)
                if not match:
                    raise LoadError(f"no w in um: {line.strip()}")
                width += float(match[1])
    return width


def reference_capacitance_per_um(ports, capacitances, kit_spice):
    body = re.search(rf"\.subckt {REFERENCE_CELL} .*?\.ends", kit_spice, re.DOTALL | re.IGNORECASE)
    if not body:
        raise LoadError(f"no {REFERENCE_CELL} in the kit's SPICE")
    width = 0.0
    for line in body[0].splitlines()[1:]:
        words = line.split()
        if len(words) > 5 and words[2] == REFERENCE_PIN:
            match = re.search(r"\bw=([0-9.]+)(u|n)\b", line)
            width += float(match[1]) * (1e-3 if match[2] == "n" else 1.0)
    if width <= 0:
        raise LoadError(f"no gate on {REFERENCE_CELL}.{REFERENCE_PIN}")
    return capacitances[REFERENCE_CELL][REFERENCE_PIN] / width


def table(sequencer_text, out_latch_text, timing_text, kit_spice, liberty_text):
    ports = kit_ports(kit_spice)
    capacitances = liberty_pin_capacitances(liberty_text)
    per_um = reference_capacitance_per_um(ports, capacitances, kit_spice)
    rows = []
    for pin in PINS:
        total, loads = kit_loads(sequencer_text, ports, capacitances, pin)
        if not loads:
            raise LoadError(f"nothing in the sequencer loads {pin}")
        names = sorted(set(loads))
        basis = ", ".join(f"{loads.count(name)} {name}" for name in names) + " (Liberty)"
        if pin == "RST_N":
            width = gate_width(out_latch_text, "RST_N")
            if width <= 0:
                raise LoadError("the output latch has no gate on RST_N")
            total += WORD_BITS * width * per_um
            basis += (f", and {WORD_BITS} output latches with {width:.2f} um of gate each, "
                      f"at {1000 * per_um:.2f} fF per um as {REFERENCE_CELL}.{REFERENCE_PIN}")
        if pin in TIMING_PINS:
            width = gate_width(timing_text, pin)
            if width <= 0:
                raise LoadError(f"the timing block has no gate on {pin}")
            total += width * per_um
            basis += (f", and the timing block with {width:.2f} um of gate, "
                      f"at {1000 * per_um:.2f} fF per um as {REFERENCE_CELL}.{REFERENCE_PIN}")
        rows.append({"pin": pin, "capacitance_ff": f"{1000 * total:.2f}", "basis": basis})

    # the address bits share one row where their loads are the same
    address = [row for row in rows if row["pin"].startswith("A")]
    if len({(row["capacitance_ff"], row["basis"]) for row in address}) == 1:
        rows = [row for row in rows if not row["pin"].startswith("A")] + [{**address[0], "pin": "A0 to A9, each"}]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequencer", type=pathlib.Path, required=True)
    parser.add_argument("--out-latch", type=pathlib.Path, required=True)
    parser.add_argument("--timing-block", type=pathlib.Path, required=True)
    parser.add_argument("--kit", type=pathlib.Path, required=True, help="the kit's sg13g2_stdcell folder")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    try:
        rows = table(arguments.sequencer.read_text(), arguments.out_latch.read_text(), arguments.timing_block.read_text(),
                     (arguments.kit / "spice" / "sg13g2_stdcell.spice").read_text(),
                     (arguments.kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    except (LoadError, OSError) as error:
        sys.exit(f"error: {error}")
    with arguments.out.open("w", newline="") as handle:
        handle.write(f"# generated by {GENERATOR} from {arguments.sequencer}, {arguments.out_latch}, {arguments.timing_block} and the kit's "
                     "typical Liberty (1.2 V, 25 C), with no wire; an estimate, do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=["pin", "capacitance_ff", "basis"], lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['pin']}: {row['capacitance_ff']} fF")


if __name__ == "__main__":
    main()
