"""Writes the first_read bench's sources: an ordinary read, standby, then the victim's 1-read at the datasheet's setups."""

import argparse
import csv
import pathlib
import sys
import tomllib

from stimulus import EDGE, POWER_RAMP, PlanError, pwl, read_plan, source_impedance

FIRST_EDGE = 5e-9
HIGH = 2.9e-9
RESET_END = 0.6e-9
# CE falls this long after the ordinary read's edge, once its read and precharge are over at every corner
STANDBY_FROM = 6e-9
STANDBY = 3e-6
TAIL = 5e-9
# A supply that no characterised corner has moves CE and A this long after the edge, past the run's end,
# so the run has no first read and its figures fail.
NO_CORNER = -1.0
SUPPLY_TOLERANCE = 1e-6


class TimingError(Exception):
    pass


# unit of each figure that a bench reads from the pin timing table
UNITS = {"setup_ce": "ps", "setup_a": "ps", "setup_ce_first": "ps", "powerup_wait": "ns", "cycle_min": "ns"}
SECONDS = {"ps": 1e-12, "ns": 1e-9}


def read_timing(path, figures):
    """{corner: {figure: seconds}} of the named figures, from the datasheet's pin timing table."""
    values = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for record in csv.DictReader(lines):
        figure = record.get("figure")
        if figure not in figures:
            continue
        if record["unit"] != UNITS[figure]:
            raise TimingError(f"{path}: {figure} at {record['corner']} is in {record['unit']}, not {UNITS[figure]}")
        key = (record["corner"], figure)
        if key in values:
            raise TimingError(f"{path}: {figure} at {record['corner']} appears twice")
        try:
            values[key] = float(record["value"]) * SECONDS[UNITS[figure]]
        except ValueError:
            raise TimingError(f"{path}: {figure} at {record['corner']} is not a number") from None
    corners = sorted({corner for corner, _ in values})
    table = {}
    for corner in corners:
        missing = [figure for figure in figures if (corner, figure) not in values]
        if missing:
            raise TimingError(f"{path}: {corner} lacks {', '.join(missing)}")
        table[corner] = {figure: values[(corner, figure)] for figure in figures}
    if not table:
        raise TimingError(f"{path}: no {' or '.join(figures)} rows")
    return table


def read_setups(path):
    """{corner: (CE setup, A setup)} in seconds, from the datasheet's pin timing table."""
    table = read_timing(path, ("setup_ce", "setup_a"))
    return {corner: (values["setup_ce"], values["setup_a"]) for corner, values in table.items()}


def read_supplies(path):
    """{corner: vdd} of the characterisation's corners."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    supplies = {corner["name"]: float(corner["vdd"]) for corner in config.get("corner", [])}
    if len(set(supplies.values())) != len(supplies):
        raise TimingError(f"{path}: two corners share a supply, so a run's supply cannot name its corner")
    return supplies


def choose(values, supplies, name):
    """A .param that takes the value of the corner whose supply the run has."""
    text = f"{NO_CORNER:g}"
    for corner in sorted(values, reverse=True):
        text = f"abs(vdd - {supplies[corner]:g}) < {SUPPLY_TOLERANCE:g} ? {values[corner]:.10g} : {text}"
    return f".param {name}={{{text}}}"


def reads_of(plan):
    """The plan's first 0-read, the ordinary read, and its 1-read, the victim's."""
    reads, _ = read_plan(plan)
    zeros = [read for read in reads if read[2] == 0]
    ones = [read for read in reads if read[2] == 1]
    if not zeros or not ones:
        raise PlanError(f"{plan}: needs a 0-read and a 1-read")
    return zeros[0], ones[0]


def sources(ordinary, first, setups, supplies):
    missing = [corner for corner in setups if corner not in supplies]
    if missing:
        raise TimingError(f"no supply for corner {', '.join(missing)}")
    standby_from = FIRST_EDGE + STANDBY_FROM
    edge2 = standby_from + STANDBY
    lines = [f".param tramp={POWER_RAMP:.10g}",
             f".param edge1={FIRST_EDGE:.10g} edge2={edge2:.10g} standby_from={standby_from:.10g}",
             f".param stimulus_end={edge2 + TAIL:.10g}",
             "* the datasheet's CE and A setups at the corner of this run's supply, "
             + ", ".join(f"{corner} {supplies[corner]:g} V" for corner in sorted(setups)),
             choose({corner: ce for corner, (ce, _) in setups.items()}, supplies, "setup_ce"),
             choose({corner: a for corner, (_, a) in setups.items()}, supplies, "setup_a"),
             "* clock, enable and reset; the clock stops low after the ordinary read"]
    lines.append(f"vclk clk_src 0 pwl(0 0 {FIRST_EDGE:.10g} 0 {FIRST_EDGE + EDGE:.10g} {{vdd}} {FIRST_EDGE + HIGH:.10g} {{vdd}} "
                 f"{FIRST_EDGE + HIGH + EDGE:.10g} 0 {edge2:.10g} 0 {edge2 + EDGE:.10g} {{vdd}} {edge2 + HIGH:.10g} {{vdd}} "
                 f"{edge2 + HIGH + EDGE:.10g} 0)")
    lines.append(f"vce ce_src 0 pwl(0 0 {POWER_RAMP:.10g} {{vdd}} {standby_from:.10g} {{vdd}} {standby_from + EDGE:.10g} 0 "
                 f"{{edge2 - setup_ce}} 0 {{edge2 - setup_ce + {EDGE:.10g}}} {{vdd}})")
    lines.append(f"vrst rst_src 0 {pwl([(0, '0'), (RESET_END, '{vdd}')])}")

    lines.append("* address: the ordinary read's from the start, the first read's at the A setup")
    before = ordinary[0] * 8 + ordinary[1]
    after = first[0] * 8 + first[1]
    for bit in range(10):
        old, new = before >> bit & 1, after >> bit & 1
        start = ["0", "0"] if not old else ["0", "0", f"{POWER_RAMP:.10g}", "{vdd}"]
        if new != old:
            start += [f"{{edge2 - setup_a}}", "{vdd}" if old else "0",
                      f"{{edge2 - setup_a + {EDGE:.10g}}}", "{vdd}" if new else "0"]
        lines.append(f"va{bit} a{bit}_src 0 pwl({' '.join(start)})")

    lines += source_impedance()

    lines += ["* DOUT after the ordinary read, at the end of standby and after the first read",
              f".meas tran dout1 find v(DOUT) at={standby_from:.10g}",
              f".meas tran dout_standby find v(DOUT) at={edge2 - 0.1e-9:.10g}",
              f".meas tran dout2 find v(DOUT) at={edge2 + TAIL - 0.1e-9:.10g}",
              f".meas tran errors param='abs((dout1 > vdd/2) - {ordinary[2]}) + abs((dout_standby > vdd/2) - {ordinary[2]})"
              f" + abs((dout2 > vdd/2) - {first[2]})'"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("--timing", required=True, help="the datasheet's pin timing table")
    parser.add_argument("--corners", required=True, help="the characterisation's configuration, for each corner's supply")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)

    def lines():
        ordinary, first = reads_of(args.plan)
        return sources(ordinary, first, read_setups(args.timing), read_supplies(args.corners))

    return generate("first_read_stimulus", lines, args)


def generate(name, lines, args):
    """Writes a generated stimulus from the lines that lines() gives, or says in one line why it can't."""
    try:
        body = lines()
    except (PlanError, TimingError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    head = f"* generated by benches/{name}.py from {args.plan} and {args.timing}; do not edit"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([head] + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
