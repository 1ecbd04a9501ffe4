"""Writes the datasheet's pin timing table from the runs of make characterise."""

import argparse
import csv
import io
import pathlib
import re
import sys

CONFIG = "timing/characterise.toml"
SEQUENCER = "routed sequencer with extracted net capacitance"
SLICE = "extracted strip in a schematic slice"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# The netlist of each bench, and the figures it prints
BENCHES = {
    "timing_setup": SEQUENCER,
    "timing_first": SLICE,
    "timing_cycle": SLICE,
    "powerup": SLICE,
}
PRINTED = {
    "timing_setup": [f"{check}_{pin}_{edge}_ps" for check in ("setup", "hold") for pin in ("a0", "a9", "ce")
                     for edge in ("rise", "fall")],
    "timing_first": ["setup_ce_first_ps", "access_ordinary_ns", "access_first_ns"],
    "timing_cycle": ["high_min_ns", "low_min_ns", "release_ns", "cycle_min_ns", "cycle_check_errors",
                     "cycle_check_lost", "cycle_check_margin_mv"],
    "powerup": ["powerup_wait_one_ns", "powerup_wait_zero_ns", "powerup_access_ns"],
}
# Datasheet figures that take the largest of several printed ones of the same bench
WORST = {
    "setup_a_ps": ["setup_a0_rise_ps", "setup_a0_fall_ps", "setup_a9_rise_ps", "setup_a9_fall_ps"],
    "hold_a_ps": ["hold_a0_rise_ps", "hold_a0_fall_ps", "hold_a9_rise_ps", "hold_a9_fall_ps"],
    "setup_ce_ps": ["setup_ce_rise_ps", "setup_ce_fall_ps"],
    "hold_ce_ps": ["hold_ce_rise_ps", "hold_ce_fall_ps"],
    "powerup_wait_ns": ["powerup_wait_one_ns", "powerup_wait_zero_ns"],
}


class RunError(Exception):
    pass


def read_figures(log):
    """The 'name = number' lines of a bench's log; a garbled value, a repeated name or a missing log fails."""
    if not log.is_file():
        raise RunError(f"{log}: no log")
    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{log}:{number}: {name} is not a number: {text}") from None
        if name in figures:
            raise RunError(f"{log}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def worst(figures, names):
    """The largest of the named figures, and the name that gave it."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"missing {', '.join(missing)}")
    name = max(names, key=lambda one: figures[one])
    return figures[name], name


def split(name):
    """A printed name as the datasheet's figure and its unit; a count without a suffix is in reads."""
    for suffix, unit in (("_ps", "ps"), ("_ns", "ns"), ("_mv", "mV")):
        if name.endswith(suffix):
            return name.removesuffix(suffix), unit
    return name, "reads"


def bench_rows(out, bench, corner):
    """Rows of one bench at one corner; a search with a bracket error gives none of its figures."""
    figures = read_figures(out / "spec" / bench / corner / "run.log")
    if "bracket_errors" not in figures:
        raise RunError(f"{bench} at {corner}: no bracket_errors line")
    if figures["bracket_errors"] != 0:
        raise RunError(f"{bench} at {corner}: {figures['bracket_errors']:g} search ends answered wrongly")
    missing = [name for name in PRINTED[bench] if name not in figures]
    if missing:
        raise RunError(f"{bench} at {corner}: missing {', '.join(missing)}")
    run = f"{bench}: signoff sim {CONFIG} {bench} --corner {corner}"
    rows = []
    named = [(name, worst(figures, names)[0]) for name, names in WORST.items() if names[0] in PRINTED[bench]]
    named += [(name, figures[name]) for name in PRINTED[bench]]
    for name, value in named:
        figure, unit = split(name)
        text = f"{value:.0f}" if unit == "ps" else f"{value:.4g}"
        rows.append([figure, corner, text, unit, run, BENCHES[bench]])
    return rows


def kept_rows(path, bench, corner):
    """Rows of a bench that was not run again, from the table that it made before."""
    if not path.is_file():
        raise RunError(f"{path}: no table to keep {bench} from")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    records = list(csv.reader(lines))
    if not records or records[0] != ["figure", "corner", "value", "unit", "run", "netlist"]:
        raise RunError(f"{path}: not a pin timing table")
    rows = [record for record in records[1:] if record[1] == corner and record[4].startswith(f"{bench}: ")]
    if not rows:
        raise RunError(f"{path}: no {bench} rows at {corner}")
    return rows


def table(out, corners, keep=(), kept=None):
    rows, problems = [], []
    for corner in corners:
        for bench in BENCHES:
            try:
                rows += kept_rows(kept, bench, corner) if bench in keep else bench_rows(out, bench, corner)
            except RunError as error:
                problems.append(str(error))
    return rows, problems


def write(rows, source):
    stream = io.StringIO()
    stream.write(f"# generated by timing/table.py from {source}; do not edit\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["figure", "corner", "value", "unit", "run", "netlist"])
    writer.writerows(rows)
    return stream.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="the output folder of signoff sim")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--csv", type=pathlib.Path, required=True)
    parser.add_argument("--source", default="make characterise", help="how the runs were made, for the first line")
    parser.add_argument("--keep", nargs="+", default=[], choices=sorted(BENCHES),
                        help="benches not run again, whose rows come from the table that --csv names")
    args = parser.parse_args(argv)
    rows, problems = table(args.out, args.corners, args.keep, args.csv)
    for problem in problems:
        print(f"table: {problem}", file=sys.stderr)
    if problems:
        return 1
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    args.csv.write_text(write(rows, args.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
