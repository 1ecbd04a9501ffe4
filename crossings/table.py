"""Writes doc/crossings.rst from a crossings run: its figures by crossing, its verdict and what it missed."""

import argparse
import csv
import json
import math
import pathlib
import sys
import tomllib

COLUMNS = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ["PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"]

INTRODUCTION = """\
The crossings are the corners that the specified ranges allow beside the five of the sign-off:
slow transistors when hot, fast transistors when cold or at the low supply, and the kit's passive
corners set against the transistors' own. We run the shortest bench of each block once at each of
them, outside CI. The X6 image, whose 1-read has the smallest SM1 of the nine X images at slow,
stands for the slice (sequencer, predecoder, wordline drivers, pulse generator, strip and bit path).
It is read on the 7 ns cycle (``xcase6``) and again with 1.8 ns of clock high (``xshort``), where the
read must end by itself. The bit path's own bench (``sense_history``) finds the sense amplifier's
trip after a 0 and after a 1 at both cadences.
"""


class TableError(Exception):
    pass


def corners(config):
    """[(name, description)] of the configuration's corners, in its order."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    found = []
    for corner in data.get("corner", []):
        try:
            words = [corner["process"], f"{float(corner['vdd']):.2f} V", f"{corner['temp']} C"]
        except (KeyError, ValueError, TypeError):
            raise TableError(f"{config}: corner {corner.get('name', '?')} lacks its process, vdd or temp") from None
        passives = [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner]
        found.append((corner["name"], ", ".join(words + passives)))
    if not found:
        raise TableError(f"{config}: no corner")
    return found, {spec["name"]: spec for spec in data.get("spec", [])}


def values(path, names):
    """{row: {corner: value}} and {row: unit} from a run's spec/values.csv."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or next(csv.reader([lines[0]])) != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
    figures, units = {}, {}
    for number, record in enumerate(csv.reader(lines[1:]), start=2):
        if len(record) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(record)} fields, not {len(COLUMNS)}")
        row, where, value, unit, _ = record
        corner = where.split()[0] if where.split() else ""
        if corner not in names or where.strip() != corner:
            raise TableError(f"{path}:{number}: '{where}' is no corner of the configuration")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: '{value}' is no number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: '{value}' is no number")
        if corner in figures.get(row, {}):
            raise TableError(f"{path}:{number}: a second value for {row} at {corner}")
        if units.setdefault(row, unit) != unit:
            raise TableError(f"{path}:{number}: {row} in {unit}, before in {units[row]}")
        figures.setdefault(row, {})[corner] = number_value
    if not figures:
        raise TableError(f"{path}: no figures")
    return figures, units


def outcome(path):
    """The run's verdict, and [(check, item, status, text)] of every item that did not pass."""
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise TableError(f"{path}: no verdict")
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise TableError(f"{path}: no spec check")
    misses = []
    for check, result in checks.items():
        items = result.get("items", []) if isinstance(result, dict) else None
        if not isinstance(items, list):
            raise TableError(f"{path}: check {check} has no item list")
        for item in items:
            try:
                name, status, text = item["name"], item["status"], item["text"]
            except (TypeError, KeyError):
                raise TableError(f"{path}: an item of {check} lacks its name, status or text") from None
            if status != "pass":
                misses.append((check, name, status, text))
    return f"SIGNOFF {report['verdict']}", misses


def source(path):
    """The run's source and command, the two lines that make crossings writes."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if len(lines) != 2 or not lines[0].startswith("commit ") or not lines[1].startswith("signoff run "):
        raise TableError(f"{path}: not a commit line and a command line")
    return lines[0], lines[1]


def limit(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    return ", ".join(bounds)


def grid(header, rows):
    """An RST grid table."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = lambda mark: "+" + "+".join(mark * (width + 2) for width in widths) + "+"
    line = lambda cells: "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"
    out = [rule("-"), line(header), rule("=")]
    for row in rows:
        out += [line(row), rule("-")]
    return out


def document(folder, config, findings=None):
    corner_list, specs = corners(config)
    names = [name for name, _ in corner_list]
    figures, units = values(folder / "spec" / "values.csv", set(names))
    commit, command = source(folder / "source.txt")
    ending, misses = outcome(folder / "report.json")
    for row in figures:
        if row not in specs:
            raise TableError(f"row {row} is not in {config}")
    missing = [name for name in specs if name not in figures]
    if missing:
        raise TableError(f"no figure for {', '.join(missing)}")

    generator = "crossings/table.py from the run's spec/values.csv and report.json (make crossings)"
    if findings:
        generator += f", with {findings} appended as written"
    out = [
        f".. Generated by {generator}; do not edit.",
        "",
        "Corner crossings",
        "================",
        "",
        INTRODUCTION.rstrip(),
        "",
        f"The figures come from ``{command}`` on {commit}.",
        "The X benches simulate the schematic slice with the extracted strip, and ``sense_history``",
        "simulates the schematic bit path alone.",
        f"The run ended with {ending}.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    out += grid(["Crossing", "Corner"], [[name, description] for name, description in corner_list])
    out += ["", "Figures", "-------", "",
            "A dash marks a crossing at which the row is not held, and so was not simulated for it.", ""]
    table = []
    for name, spec in specs.items():
        cells = [name, units[name], limit(spec)]
        cells += [f"{figures[name][corner]:g}" if corner in figures[name] else "-" for corner in names]
        table.append(cells)
    out += grid(["Row", "Unit", "Limit"] + names, table)

    out += ["", "Misses", "------", ""]
    if misses:
        out += ["These items of the run did not pass, as it printed them:", ""]
        out += [f"* {check} {name} ({status}): {text}" for check, name, status, text in misses]
    else:
        out += ["Every item of the run passed."]
    if findings:
        try:
            text = findings.read_text().strip()
        except OSError as error:
            raise TableError(f"{findings}: {error.strerror}") from None
        out += ["", text]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the run's folder")
    parser.add_argument("--config", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--findings", type=pathlib.Path, help="written notes on the misses, appended")
    arguments = parser.parse_args()
    try:
        text = document(arguments.folder, arguments.config, arguments.findings)
    except TableError as error:
        sys.exit(f"error: {error}")
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
