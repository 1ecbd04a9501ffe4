"""Sense amplifier trips from the trial reads of benches/sense_history.sp, and the mismatch margin with the offset."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
HISTORY_DECK = ROOT / "benches" / "sense_history.sp"
BENCH_INCLUDES = ("reference.inc", "bit_path.inc")
KIT_CELLS = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_INSTANCE = re.compile(r"^x\S+\s.*\s(sg13g2_\w+)\s*$", re.IGNORECASE | re.MULTILINE)
TRIAL = re.compile(r"^trial (\S+) input_mv (\S+) reads (\S+)\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")

# the read conditions of the mismatch bench's 1-read: it follows a 0-read on the 4.5 ns cycle
SAMPLE_CASES = {"cadences": "( 4.5 )", "previous_values": "( 0 )"}


class TripError(Exception):
    pass


def trials(text):
    """{case: [(input_mv, decision)]} from the lines that the deck's search prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trial "):
            continue
        match = TRIAL.match(line)
        if not match:
            raise TripError(f"unreadable trial line: {line!r}")
        try:
            value = float(match[2])
            decision = int(match[3])
        except ValueError:
            raise TripError(f"unreadable trial line: {line!r}") from None
        if not math.isfinite(value) or decision not in (0, 1):
            raise TripError(f"unreadable trial line: {line!r}")
        found.setdefault(match[1], []).append((value, decision))
    return found


def trip(case, reads):
    """Midpoint between the highest input that read 0 and the lowest that read 1."""
    zeros = [value for value, decision in reads if decision == 0]
    ones = [value for value, decision in reads if decision == 1]
    if not zeros or not ones:
        raise TripError(f"{case}: the search did not bracket the trip ({len(zeros)} reads of 0, {len(ones)} of 1)")
    if max(zeros) >= min(ones):
        raise TripError(f"{case}: a 0 at {max(zeros):.3f} mV lies above a 1 at {min(ones):.3f} mV")
    return (max(zeros) + min(ones)) / 2


def figure_name(case):
    """after0-4.5 becomes trip_after0_4p5_mv."""
    return "trip_" + re.sub(r"\W", "_", case.replace(".", "p")) + "_mv"


def history(text):
    """Each case's trip and the largest difference between two of them."""
    found = trials(text)
    if not found:
        raise TripError("the log holds no trial reads")
    trips = {case: trip(case, reads) for case, reads in found.items()}
    return trips, max(trips.values()) - min(trips.values())


def figures(text, names):
    """Named figures that ngspice printed as 'name = number'."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1].lower() in names:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise TripError(f"unreadable figure: {line.strip()!r}") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise TripError(f"the log lacks {', '.join(missing)}")
    return values


def margin(sm0_mv, sm1_mv, offset_mv):
    """The offset is positive when the amplifier needs INP above INN to read 1."""
    return min(sm0_mv + offset_mv, sm1_mv - offset_mv)


def sample_deck(run_deck, vdd):
    """The history deck, cut to the 1-read's case, under the header of the mismatch run that just ended."""
    header = []
    for line in run_deck.splitlines():
        if line.strip().lower().startswith(".include cells.spice"):
            break
        header.append(line)
    else:
        raise TripError("the mismatch run's deck has no '.include cells.spice' after its header")
    if not any(line.lower().startswith(".option seed=") for line in header):
        raise TripError("the mismatch run's header sets no seed")

    body = HISTORY_DECK.read_text().splitlines()[1:]
    kept = []
    for line in body:
        words = line.split()
        if words[:1] == [".include"]:
            # the bench's own includes beside it are kept; cells and kit files come with the header
            if words[1] in BENCH_INCLUDES:
                kept.append(f".include {ROOT / 'benches' / words[1]}")
            continue
        if words[:1] == [".end"]:
            continue
        kept.append(line)
    for name, values in SAMPLE_CASES.items():
        lines = [index for index, line in enumerate(kept) if re.fullmatch(rf"set {name} = \(.*\)", line.strip())]
        if len(lines) != 1:
            raise TripError(f"the history deck has no single 'set {name}' line")
        kept[lines[0]] = f"set {name} = {values}"
    return "\n".join(header + [".include cells.spice"] + kept + [f".param vdd={vdd}", ".end", ""])


def kit_cells(deck, cells):
    """Subcircuits of the kit's standard cells that the trip deck and its includes use and the mismatch
    run's cells lack: the bit path drives PRE_N and SAE through kit buffers that the slice no longer has."""
    texts = [deck] + [(ROOT / "benches" / name).read_text() for name in BENCH_INCLUDES]
    used = {match.lower() for text in texts for match in KIT_INSTANCE.findall(text)}
    defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", cells, re.IGNORECASE | re.MULTILINE)}
    missing = sorted(used - defined)
    if not missing:
        return ""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TripError(f"the trip deck needs {', '.join(missing)}, and PDK_ROOT is not set to find them")
    library = (pathlib.Path(root) / KIT_CELLS).read_text()
    found = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", library, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise TripError(f"the kit's standard cells have no {name}")
        found.append(match[0])
    return "\n* kit cells of the bit path that the slice does not use\n" + "\n".join(found) + "\n"


def run_offset(folder, vdd):
    """Runs the sample's trip search beside the mismatch run and returns its trip in mV."""
    deck = sample_deck((folder / "run.sp").read_text(), vdd)
    place = folder / "offset"
    place.mkdir(exist_ok=True)
    cells = (folder / "cells.spice").read_text()
    (place / "cells.spice").write_text(cells + kit_cells(deck, cells))
    (place / "trip.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "trip.sp"], cwd=place, capture_output=True, text=True)
    (place / "trip.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TripError(f"ngspice stopped with code {done.returncode}, see {place / 'trip.log'}")
    failures = figures(done.stdout, ["bench_failures"])["bench_failures"]
    if failures:
        raise TripError(f"the trip search reported {failures:g} failures, see {place / 'trip.log'}")
    trips, _ = history(done.stdout)
    if len(trips) != 1:
        raise TripError(f"expected one trip case, found {sorted(trips)}")
    return next(iter(trips.values()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["history", "mismatch"])
    parser.add_argument("--folder", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if arguments.folder is None:
        sys.exit("error: no run folder (SIGNOFF_DIR is not set)")
    log = (arguments.folder / "run.log").read_text()
    try:
        if arguments.mode == "history":
            trips, spread = history(log)
            for case, value in trips.items():
                print(f"{figure_name(case)} = {value:.4f}")
            print(f"history_mv = {spread:.4f}")
        else:
            found = figures(log, ["sm0_mv", "sm1_mv"])
            vdd = os.environ.get("SIGNOFF_VDD")
            if not vdd:
                raise TripError("SIGNOFF_VDD is not set")
            offset = run_offset(arguments.folder, vdd)
            print(f"input_margin_mv = {min(found['sm0_mv'], found['sm1_mv']):.4f}")
            print(f"offset_mv = {offset:.4f}")
            print(f"margin_mv = {margin(found['sm0_mv'], found['sm1_mv'], offset):.4f}")
    except TripError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
