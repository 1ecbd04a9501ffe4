"""Area estimate of the whole macro from the drawn strip, the leaf netlists and the kit's standard cells."""

import argparse
import csv
import pathlib
import re
import sys

GENERATOR = "doc/datasheet/area.py"

# Drawn pitches of the strip
COLUMN_PITCH_UM = 1.00
ROW_PITCH_UM = 0.765
STRIP_COLUMNS = 5
ROWS = 128
COLUMNS = 128
WORD_BITS = 16
# The wordline straps are tapped into the poly in a column like the strip's edge every 16 columns
STRAP_EVERY = 16

# Leaf blocks of the macro and how many of each it holds; the replica row's driver is the 129th
LEAF_COUNTS = {
    "wl_driver": ROWS + 1,
    "row_predecoder": 1,
    "pulse_gen": 1,
    "precharge": COLUMNS,
    "col_mux": WORD_BITS,
    "sense_amp": WORD_BITS,
    "out_latch": WORD_BITS,
}

# Space between the blocks for wells, ties and routing, an allowance and not a floorplan
ROUTING_ALLOWANCE = 0.25

DEVICE = re.compile(r"^\s*x\S+\s.*\bsg13_lv_[np]mos\b(.*)$", re.IGNORECASE)
CAPACITOR = re.compile(r"^\s*x\S+\s.*\bcap_cmim\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"\b(w|l|m)\s*=\s*([0-9.]+)\s*([unp]?)", re.IGNORECASE)
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}


class AreaError(Exception):
    pass


def parameters(text):
    found = {}
    for name, value, unit in PARAMETER.findall(text):
        name = name.lower()
        found[name] = float(value) if name == "m" else float(value) * SCALE[unit.lower()]
    return found


def subcircuits(text):
    """{name: body lines} of every .subckt in a SPICE text."""
    circuits, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            circuits[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            circuits[name].append(line)
    return circuits


def device_width(circuits, name, depth=0):
    """Total MOS width in um of a subcircuit, through the subcircuits of the same file it instantiates,
    and its MIM capacitor area in um2."""
    if depth > 10:
        raise AreaError(f"{name}: subcircuits nested too deep")
    width, mim = 0.0, 0.0
    for line in circuits[name]:
        line = line.split("$")[0]
        words = line.split()
        if match := DEVICE.match(line):
            values = parameters(match[1])
            if "w" not in values:
                raise AreaError(f"{name}: a device without w: {line.strip()}")
            width += values["w"] * values.get("m", 1.0)
        elif match := CAPACITOR.match(line):
            values = parameters(match[1])
            if "w" not in values or "l" not in values:
                raise AreaError(f"{name}: a capacitor without w and l: {line.strip()}")
            mim += values["w"] * values["l"] * values.get("m", 1.0)
        elif "cparasitic" in words:
            continue
        elif words and words[0].lower().startswith("x") and words[-1] in circuits:
            inner_width, inner_mim = device_width(circuits, words[-1], depth + 1)
            width, mim = width + inner_width, mim + inner_mim
        elif words and words[0].lower().startswith("x"):
            raise AreaError(f"{name}: an instance of an unknown subcircuit: {line.strip()}")
    return width, mim


def liberty_areas(text):
    return {name: float(area) for name, area in
            re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{.*?\barea\s*:\s*([0-9.]+)", text, re.DOTALL)}


def kit_cells_used(netlist_text):
    """Instance count of each kit standard cell named in a netlist, outside the kit's own subcircuits."""
    counts = {}
    for line in netlist_text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("sg13g2_"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def slice_capacitors(slice_text):
    """MIM area in um2 placed in rom_slice itself, outside its leaves (the VREF decoupling)."""
    circuits = subcircuits(slice_text)
    if "rom_slice" not in circuits:
        raise AreaError("no .subckt rom_slice")
    mim = 0.0
    for line in circuits["rom_slice"]:
        if match := CAPACITOR.match(line.split("$")[0]):
            values = parameters(match[1])
            mim += values["w"] * values["l"] * values.get("m", 1.0)
    return mim


def estimate(strip, leaves, kit_spice, kit_areas, standard_cells, decoupling):
    """Rows of (part, count, basis, area_um2) and the total."""
    rows = []

    # array from the drawn pitches; the measured strip gives the height and the edge, which is a strap column
    edge_um = strip["width_um"] - STRIP_COLUMNS * COLUMN_PITCH_UM
    strap_columns = COLUMNS // STRAP_EVERY
    array_width = COLUMNS * COLUMN_PITCH_UM + strap_columns * edge_um
    array_height = strip["height_um"] + ROW_PITCH_UM
    rows.append(("array", 1, f"{COLUMNS} columns at {COLUMN_PITCH_UM:.2f} um and {strap_columns} strap columns like the strip's "
                 f"{edge_um:.2f} um edge, by the strip's {strip['height_um']:.2f} um and one replica row at {ROW_PITCH_UM} um",
                 array_width * array_height))

    # density of the kit's standard cells, area over device width
    kit_width = {name: device_width(kit_spice, name)[0] for name in standard_cells if name in kit_spice}
    used = [name for name in standard_cells if name in kit_areas and kit_width.get(name)]
    if len(used) != len(standard_cells):
        raise AreaError(f"no area or devices for {sorted(set(standard_cells) - set(used))}")
    cell_area = sum(kit_areas[name] * count for name, count in standard_cells.items())
    cell_width = sum(kit_width[name] * count for name, count in standard_cells.items())
    density = cell_area / cell_width
    rows.append(("kit standard cells", sum(standard_cells.values()),
                 "the sequencer and the slice's line buffers and completion gates, Liberty area", cell_area))

    # custom leaves at the standard cells' density
    for name, count in LEAF_COUNTS.items():
        if name not in leaves:
            raise AreaError(f"no leaf netlist for {name}")
        width, mim = leaves[name]
        rows.append((name, count, f"{width:.2f} um of device width at {density:.3f} um2 per um"
                     + (f", {mim:.2f} um2 of MIM capacitor" if mim else ""), count * (width * density + mim)))

    rows.append(("VREF decoupling", 1, "kit MIM capacitor of rom_slice", decoupling))

    periphery = sum(area for part, _, _, area in rows if part != "array")
    rows.append(("space between blocks", 1, f"{ROUTING_ALLOWANCE:.0%} of the periphery, an allowance",
                 ROUTING_ALLOWANCE * periphery))
    return rows, sum(area for _, _, _, area in rows), density


def read_strip(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise AreaError(f"{path}: no '# generated by' line first")
    records = list(csv.DictReader(lines[1:]))
    if len(records) != 1:
        raise AreaError(f"{path}: {len(records)} strips")
    try:
        return {"cell": records[0]["cell"], "width_um": float(records[0]["width_um"]),
                "height_um": float(records[0]["height_um"])}
    except (KeyError, TypeError, ValueError):
        raise AreaError(f"{path}: unreadable size") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--strip", type=pathlib.Path, required=True, help="the strip's measured size")
    parser.add_argument("--cells", type=pathlib.Path, default=pathlib.Path("cells"))
    parser.add_argument("--slice", type=pathlib.Path, required=True, help="rom_slice, for its kit buffers")
    parser.add_argument("--sequencer", type=pathlib.Path, required=True)
    parser.add_argument("--kit", type=pathlib.Path, required=True, help="the kit's sg13g2_stdcell folder")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    try:
        strip = read_strip(arguments.strip)
        leaves = {}
        for name in LEAF_COUNTS:
            path = arguments.cells / f"{name}.sp"
            circuits = subcircuits(path.read_text())
            if name not in circuits:
                raise AreaError(f"{path}: no .subckt {name}")
            leaves[name] = device_width(circuits, name)
        kit_spice = subcircuits((arguments.kit / "spice" / "sg13g2_stdcell.spice").read_text())
        kit_areas = liberty_areas((arguments.kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
        slice_text = arguments.slice.read_text()
        standard_cells = kit_cells_used(arguments.sequencer.read_text())
        for name, count in kit_cells_used(slice_text).items():
            standard_cells[name] = standard_cells.get(name, 0) + count
        rows, total, density = estimate(strip, leaves, kit_spice, kit_areas, standard_cells, slice_capacitors(slice_text))
    except (AreaError, OSError) as error:
        sys.exit(f"error: {error}")

    with arguments.out.open("w", newline="") as handle:
        handle.write(f"# generated by {GENERATOR} from {arguments.strip}, the leaf netlists in {arguments.cells}, "
                     f"the kit buffers of {arguments.slice}, {arguments.sequencer} and the kit's standard cells; "
                     "an estimate, do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["part", "count", "basis", "area_um2"])
        for part, count, basis, area in rows:
            writer.writerow([part, count, basis, f"{area:.0f}"])
        writer.writerow(["macro, estimate", "", "sum of the rows above", f"{total:.0f}"])
    print(f"macro estimate {total:.0f} um2, array {rows[0][3]:.0f} um2, {density:.3f} um2 per um of device width")


if __name__ == "__main__":
    main()
