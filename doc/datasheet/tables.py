"""Datasheet figures taken from a whole signoff run of the macro, written as committed CSVs."""

import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*\.meas\S*\s+\w+\s+(\w+)\b.*\bfailed!?\s*$", re.IGNORECASE)
RUN_FOLDER = re.compile(r"^([a-z]+)(?:_vdd_([0-9.]+))?$")
XCASE_FIGURES = ("errors", "sm0_mv", "sm1_mv", "margin_mv", "aggressor_mv", "window_ns")
GENERATOR = "doc/datasheet/tables.py"


class DataError(Exception):
    pass


# Configuration and its limits

def read_config(config, root=pathlib.Path(".")):
    """Every [[spec]] row of a configuration and the files it includes, in order, and each corner's supply.
    Included paths are relative to the project's root, like every path of a configuration."""
    rows, supplies, seen = [], {}, set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DataError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(root / name)
        supplies.update({corner["name"]: corner["vdd"] for corner in data.get("corner", [])})
        rows.extend(data.get("spec", []))

    read(config)
    if not rows or not supplies:
        raise DataError(f"{config}: no [[spec]] rows or no corners")
    return rows, supplies


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    raise DataError(f"spec row {row.get('name')} has no limit")


# The run's own files

def read_values(path):
    """values.csv: {row: [(corner, condition, value, unit, netlist)]}."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(str(error)) from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DataError(f"{path}: unexpected columns {reader.fieldnames}")
    values = {}
    for number, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DataError(f"{path}:{number}: unreadable value {record['value']!r}") from None
        if not math.isfinite(value) or not record["where"]:
            raise DataError(f"{path}:{number}: unreadable record")
        corner = record["where"].split()[0].rstrip(",")
        values.setdefault(record["row"], []).append((corner, record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        if not items:
            raise KeyError("no spec items")
        notes = spec["notes"]
        inputs = report["inputs"]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path}: unreadable report ({error})") from None
    return {"items": items, "notes": notes, "inputs": inputs, "verdict": verdict}


def row_status(name, report, stretch):
    """The run's own word on a row, as report.json gives it."""
    item = report["items"].get(name)
    if item:
        if item.get("pending"):
            return item["pending"].split(":")[0]
        return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
    if stretch:
        for note in report["notes"]:
            match = re.match(rf"stretch row {re.escape(name)}, ([^:]+?)(?: on the \w+)?:", note)
            if match:
                return f"{match[1]}, stretch goal"
    return "not in this run"


def run_figures(folder, names):
    """Figures of one ngspice run from its log, or None where a measure failed, since others may rest on it."""
    log = folder / "run.log"
    try:
        text = log.read_text()
    except OSError:
        raise DataError(f"{folder}: no run.log") from None
    failed = [match[1] for line in text.splitlines() if (match := FAILED_MEASURE.match(line))]
    if failed:
        return None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DataError(f"{log}: unreadable figure {line.strip()!r}") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise DataError(f"{log}: no {', '.join(missing)}")
    return figures


def bench_runs(spec_folder, bench, names, nominal):
    """Each run of a bench: (corner, vdd, figures or None)."""
    place = spec_folder / bench
    folders = sorted(path for path in place.glob("*") if path.is_dir()) if place.is_dir() else []
    if not folders:
        raise DataError(f"{place}: no runs")
    runs = []
    for folder in folders:
        match = RUN_FOLDER.match(folder.name)
        if not match:
            raise DataError(f"{folder}: unexpected run folder")
        corner = match[1]
        if corner not in nominal:
            raise DataError(f"{folder}: unknown corner {corner}")
        vdd = float(match[2]) if match[2] else nominal[corner]
        runs.append((corner, vdd, run_figures(folder, names)))
    return runs


def extracted_cells(run):
    """Cells that the run simulated from an extracted layout."""
    return sorted(path.stem for path in (run / "netlists").glob("*.spice") if ".schematic" not in path.name)


# signoff marks a command bench's figures "configured"; these say what each of the project's commands is
COMMAND_SOURCES = {
    "model": "model against the schematic slice with the extracted strip",
    "logic": "RTL in Icarus around the model",
    "flow": "routed layout of the stock flow",
}


def source_text(netlist, extracted, bench=None):
    if netlist == "configured" and bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if netlist == "schematic" and any(name.startswith("rom_strip") for name in extracted):
        return "schematic, extracted strip"
    return netlist


# Which commit the run was made from

def identify_run(inputs, repository, before=None):
    """Commits made before a time whose committed files match every hash that the run recorded of them."""
    try:
        tracked = set(subprocess.run(["git", "-C", repository, "ls-files"], check=True, capture_output=True,
                                     text=True).stdout.split())
        history = subprocess.run(["git", "-C", repository, "log", "--first-parent", "--format=%H %ct", "HEAD"],
                                 check=True, capture_output=True, text=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return [], 0
    commits = [commit for commit, time in (line.split() for line in history if line.strip())
               if before is None or int(time) <= before]
    files = {path: digest for path, digest in inputs.items() if path in tracked}
    if not files:
        return [], 0
    matching = []
    for commit in commits:
        if all(file_digest(repository, commit, path) == digest for path, digest in files.items()):
            matching.append(commit)
    return matching, len(files)


def file_digest(repository, commit, path):
    result = subprocess.run(["git", "-C", repository, "show", f"{commit}:{path}"], capture_output=True)
    return hashlib.sha256(result.stdout).hexdigest() if result.returncode == 0 else None


def run_description(run, report, repository):
    """The run, and the commits it can have been made from: those with its inputs, made before its report."""
    written = int((run / "report.json").stat().st_mtime)
    matching, count = identify_run(report["inputs"], repository, before=written)
    if not count:
        origin = "whose inputs name no committed file, so its commit can't be told"
    elif not matching:
        origin = f"whose {count} committed inputs match no commit made before its report, so its commit can't be told"
    elif len(matching) == 1:
        origin = f"whose {count} committed inputs match commit {matching[0][:7]}, alone of the commits made before its report"
    else:
        origin = (f"whose {count} committed inputs match each of the {len(matching)} commits "
                  f"{matching[-1][:7]} to {matching[0][:7]} made before its report")
    return f"signoff run signoff/arisegrom.toml in {run} (SIGNOFF {report['verdict']}), {origin}"


# Tables

def number(value):
    return "0" if value == 0 else f"{value:.4g}"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def spec_table(rows, corners, values, report, extracted):
    table = []
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        numbers = [value for _, _, value, _, _ in found]
        cells = {corner: span([value for where, _, value, _, _ in found if where == corner]) for corner in corners}
        typical = cells.get("tt", "")
        table.append({
            "row": name,
            "figure": row.get("about", name),
            "bench": row["figure"].split(".")[0],
            "limit": limit_text(row),
            "unit": row.get("unit", ""),
            **cells,
            "min": number(min(numbers)) if numbers else "",
            "typical": typical if typical or not numbers else "not run at tt",
            "max": number(max(numbers)) if numbers else "",
            "status": row_status(name, report, row.get("stretch", False)),
            "source": source_text(found[0][4], extracted, row["figure"].split(".")[0]) if found else "",
        })
    return table


def xcase_table(spec_folder, nominal, extracted, cases=range(1, 10)):
    table = []
    for case in cases:
        for corner, vdd, figures in bench_runs(spec_folder, f"xcase{case}", XCASE_FIGURES, nominal):
            record = {"case": f"X{case}", "corner": corner, "vdd": f"{vdd:.2f}"}
            if figures is None:
                record.update({name: "" for name in XCASE_FIGURES})
                record["note"] = "not measured: a measure failed in run.log"
            else:
                record.update({name: number(figures[name]) for name in XCASE_FIGURES})
                record["note"] = ""
            record["source"] = source_text("schematic", extracted)
            table.append(record)
    return table


def access_table(spec_folder, nominal, extracted):
    table = []
    for corner, vdd, figures in bench_runs(spec_folder, "readback", ("errors", "access_ns"), nominal):
        if figures is None:
            raise DataError(f"readback at {corner}: a measure failed")
        table.append({"corner": corner, "vdd": f"{vdd:.2f}", "errors": number(figures["errors"]),
                      "access_ns": number(figures["access_ns"]), "source": source_text("schematic", extracted)})
    return table


def characteristics(xcases, access, corners):
    """Min, typical (the tt corner) and max of the read figures over every corner that the run covered."""
    table = []

    def add(figure, unit, records, key):
        measured = [record for record in records if record[key] != ""]
        if not measured:
            raise DataError(f"no run measured {key}")
        values = [(float(record[key]), f"{record['corner']} {record['vdd']} V") for record in measured]
        low, high = min(values), max(values)
        typical = [value for value, where in values if where.startswith("tt ")]
        table.append({"figure": figure, "min": number(low[0]), "typical": span(typical) if typical else "not run at tt",
                      "max": number(high[0]), "unit": unit, "min_at": low[1], "max_at": high[1],
                      "runs": len(measured), "source": measured[0]["source"]})

    add("Clock to DOUT access, readback", "ns", access, "access_ns")
    add("SM0, X1 to X9", "mV", xcases, "sm0_mv")
    add("SM1, X1 to X9", "mV", xcases, "sm1_mv")
    add("min(SM0, SM1), X1 to X9", "mV", xcases, "margin_mv")
    add("Lighter aggressor swing, X1 to X9", "mV", xcases, "aggressor_mv")
    add("Far wordline on before SAE, X1 to X9", "ns", xcases, "window_ns")
    return table


def write_csv(path, header_line, records):
    if not records:
        raise DataError(f"{path}: nothing to write")
    with path.open("w", newline="") as handle:
        handle.write(f"# {header_line}\n")
        writer = csv.DictWriter(handle, fieldnames=list(records[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="the whole run's folder, such as build/signoff/arisegrom")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/arisegrom.toml"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/datasheet"))
    parser.add_argument("--repository", default=".", help="git repository that the run's inputs are matched against")
    arguments = parser.parse_args()
    try:
        rows, nominal = read_config(arguments.config)
        corners = list(nominal)
        report = read_report(arguments.run / "report.json")
        values = read_values(arguments.run / "spec" / "values.csv")
        extracted = extracted_cells(arguments.run)
        spec_folder = arguments.run / "spec"
        xcases = xcase_table(spec_folder, nominal, extracted)
        access = access_table(spec_folder, nominal, extracted)
        header = f"generated by {GENERATOR} from {run_description(arguments.run, report, arguments.repository)}; do not edit"
        arguments.out.mkdir(parents=True, exist_ok=True)
        write_csv(arguments.out / "spec_rows.csv", header, spec_table(rows, corners, values, report, extracted))
        write_csv(arguments.out / "xcase_runs.csv", header, xcases)
        write_csv(arguments.out / "access_runs.csv", header, access)
        write_csv(arguments.out / "characteristics.csv", header, characteristics(xcases, access, corners))
    except DataError as error:
        sys.exit(f"error: {error}")
    print(header)


if __name__ == "__main__":
    main()
