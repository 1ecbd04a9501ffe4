"""Turns a read plan from romc into the clock, enable, reset and address sources of a bench, and its per-read checks."""

import argparse
import csv
import pathlib
import re
import sys

EDGE = 50e-12
# every source rises from 0 V with the supplies, so the operating point at time 0 is the
# unpowered circuit; the bistable latches of the powered one leave ngspice no single OP
POWER_RAMP = 200e-12
SOURCE_OHMS = 100
ADDRESS_LEAD = 1e-9
# CE returns after an idle cycle this long before the edge: the routed sequencer's enable path, with
# the flow's hold-delay cells, takes about 1.2 ns at slow to raise SEL_EN, which the clock gate waits for
ENABLE_LEAD = 2e-9
LOW_SUPPLY_BELOW = 1.0


class PlanError(Exception):
    pass


def read_plan(path):
    """The reads of a plan.inc as (row, column, bit), in order, and its other parameters."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if not line.lower().startswith(".param "):
            raise PlanError(f"{path}:{number}: not a .param line")
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[7:]):
            if not re.fullmatch(r"-?\d+", value):
                raise PlanError(f"{path}:{number}: {name} is not a whole number")
            values[name.lower()] = int(value)
    if "reads" not in values:
        raise PlanError(f"{path}: no reads parameter")
    reads = []
    for index in range(1, values["reads"] + 1):
        try:
            row, column, bit = (values[f"{key}{index}"] for key in ("row", "col", "bit"))
        except KeyError as missing:
            raise PlanError(f"{path}: read {index} lacks {missing.args[0]}") from None
        if not (0 <= row < 128 and 0 <= column < 8 and bit in (0, 1)):
            raise PlanError(f"{path}: read {index} is out of range")
        reads.append((row, column, bit))
    return reads, values


class Time:
    """A time in the stimulus: whole cycles plus seconds. With a low-supply period the cycle is the
    deck's parameter `cycle`, chosen by the supply, so times are written as expressions in it."""

    def __init__(self, timing, cycles, seconds):
        self.timing, self.cycles, self.seconds = timing, cycles, seconds

    def __add__(self, seconds):
        return Time(self.timing, self.cycles, self.seconds + seconds)

    def __sub__(self, seconds):
        return self + -seconds

    def __float__(self):
        return self.cycles * self.timing.period + self.seconds

    def __format__(self, spec):
        if self.timing.low_supply_period is None or self.cycles == 0:
            return format(float(self), ".4g" if spec == "expression" else spec)
        text = f"{self.seconds:.4g}+{self.cycles:.4g}*cycle"
        return f"({text})" if spec == "expression" else f"{{{text}}}"


CYCLE = re.compile(r"^\.param cycle=\{vdd < ([0-9.]+) \? ([-+0-9.eE]+) : ([-+0-9.eE]+)\}$", re.MULTILINE)
CYCLE_TIME = re.compile(r"\{([-+0-9.eE]+)\+([0-9.]+)\*cycle\}")


def resolve(text, value, vdd):
    """A time that a stimulus wrote, as a number at the deck's supply: a plain number, or an
    expression in the deck's cycle, which the stimulus text chooses by the supply."""
    found = CYCLE_TIME.fullmatch(value)
    if not found:
        try:
            return float(value)
        except ValueError:
            raise PlanError(f"the stimulus time {value!r} is neither a number nor a time in cycles") from None
    cycle = CYCLE.search(text)
    if not cycle:
        raise PlanError(f"the stimulus time {value!r} counts cycles, but the stimulus sets no cycle")
    period = float(cycle[2]) if vdd < float(cycle[1]) else float(cycle[3])
    return float(found[1]) + float(found[2]) * period


class Timing:
    def __init__(self, period, high, first_edge, reset_end, idle_after=None, tail=None, low_supply_period=None):
        self.period, self.high, self.first_edge, self.reset_end = period, high, first_edge, reset_end
        self.idle_after = idle_after
        self.tail = period if tail is None else tail
        self.low_supply_period = low_supply_period

    def edge(self, cycle):
        return Time(self, cycle, self.first_edge)

    def cycle_parameter(self):
        """The deck's cycle: the low-supply period below the specified 1.08 V, the period otherwise."""
        if self.low_supply_period is None:
            return []
        return ["* cycle: a longer one below the specified supply range, where the read and precharge are slower",
                f".param cycle={{vdd < {LOW_SUPPLY_BELOW} ? {self.low_supply_period:.4g} : {self.period:.4g}}}"]

    def end(self, last_cycle):
        """End of the run: the last read's cycle, cut to the tail, which stretches with the cycle."""
        return Time(self, last_cycle + self.tail / self.period, self.first_edge)


def schedule(reads, idle_after):
    """Cycle number of each read; with idle_after = k, one cycle with CE low follows read k."""
    cycles, cycle = [], 0
    for index in range(len(reads)):
        cycles.append(cycle)
        cycle += 2 if idle_after == index + 1 else 1
    return cycles, cycle


def pwl(points):
    """A PWL list from (time, level) steps with real edges; level is an expression in vdd.

    A source that starts high rises from 0 V with the supplies over POWER_RAMP."""
    last = points[0][1]
    text = ["0", last] if last == "0" else ["0", "0", f"{POWER_RAMP:.4g}", last]
    for time, level in points[1:]:
        if level != last:
            text += [f"{time:.4g}", last, f"{time + EDGE:.4g}", level]
            last = level
    return "pwl(" + " ".join(text) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def source_impedance():
    """The resistor between each input's source and its pin."""
    lines = ["* source impedance"]
    for name in ["clk", "ce", "rst"] + [f"a{bit}" for bit in range(10)]:
        port = {"clk": "CLK", "ce": "CE", "rst": "RST_N"}.get(name, name.upper())
        lines.append(f"r{name}_src {name}_src {port} {SOURCE_OHMS}")
    return lines


def sources(reads, timing, standby_from=None):
    cycles, total = schedule(reads, timing.idle_after)
    lines = ["* power-up: the bench's supplies and reference rise over tramp, as these inputs do",
             f".param tramp={POWER_RAMP:.4g}",
             "* clock, enable and reset"]
    lines += timing.cycle_parameter()
    clock = [(0, "0")]
    for cycle in range(total):
        start = timing.edge(cycle)
        clock += [(start, "{vdd}"), (start + timing.high, "0")]
    lines.append(f"vclk clk_src 0 {pwl(clock)}")
    enable = [(0, "{vdd}")]
    if timing.idle_after:
        idle = timing.edge(cycles[timing.idle_after - 1] + 1)
        enable += [(idle - ADDRESS_LEAD, "0"), (timing.edge(cycles[timing.idle_after - 1] + 2) - ENABLE_LEAD, "{vdd}")]
    if standby_from is not None:
        enable.append((standby_from, "0"))
    lines.append(f"vce ce_src 0 {pwl(enable)}")
    lines.append(f"vrst rst_src 0 {pwl([(0, '0'), (timing.reset_end, '{vdd}')])}")

    lines.append("* address, changed a nanosecond ahead of each rising edge")
    for bit in range(10):
        points = []
        for (row, column, _), cycle in zip(reads, cycles):
            address = row * 8 + column
            change = timing.edge(cycle) - ADDRESS_LEAD
            points.append((change if float(change) > 0 else 0, level(address >> bit & 1)))
        points[0] = (0, points[0][1])
        lines.append(f"va{bit} a{bit}_src 0 {pwl(points)}")

    lines += source_impedance()
    return lines, cycles, total


def checks(reads, timing, cycles):
    """DOUT against the plan just before the next rising edge, and the access time of every read that moves DOUT."""
    lines = ["* per-read checks"]
    previous = 0
    moved = []
    for index, ((_, _, bit), cycle) in enumerate(zip(reads, cycles), 1):
        edge = timing.edge(cycle)
        following = timing.edge(cycles[index]) if index < len(cycles) else timing.end(cycle)
        lines.append(f".meas tran dout{index} find v(DOUT) at={following - 0.1e-9:.4g}")
        lines.append(f".meas tran wrong{index} param='abs((dout{index} > vdd/2) - {bit})'")
        if bit != previous:
            lines.append(f".meas tran cross{index} when v(DOUT)={{vdd/2}} cross=1 td={edge:.4g}")
            lines.append(f".meas tran access{index} param='cross{index} - {edge + EDGE / 2:expression}'")
            moved.append(index)
        previous = bit
    if timing.idle_after:
        held = timing.edge(cycles[timing.idle_after - 1] + 2) - 0.1e-9
        lines.append(f".meas tran dout_idle find v(DOUT) at={held:.4g}")
        lines.append(f".meas tran wrong_idle param='abs((dout_idle > vdd/2) - {reads[timing.idle_after - 1][2]})'")
    total = " + ".join(f"wrong{index}" for index in range(1, len(reads) + 1)) + (" + wrong_idle" if timing.idle_after else "")
    lines.append(f".meas tran errors param='{total}'")
    if moved:
        worst = f"access{moved[0]}"
        for index in moved[1:]:
            worst = f"max({worst}, access{index})"
        lines.append(f".meas tran access_ns param='1e9 * {worst}'")
    return lines


def floating_victim(columns, values, victim=123):
    """An .ic that starts the victim's 1-read segment at 0 V, as leakage leaves a floating segment after standby.
    A continuous victim is strapped to its precharged GBL, so it gets none."""
    with open(columns, newline="") as handle:
        rows = {int(row["column"]): row for row in csv.DictReader(handle)}
    if victim not in rows:
        raise PlanError(f"{columns}: no row for column {victim}")
    decision = rows[victim]["decision"]
    if decision not in ("segmented", "continuous"):
        raise PlanError(f"{columns}: column {victim} has decision {decision!r}")
    if decision == "continuous":
        return []
    if "victim_segment" not in values:
        raise PlanError("the plan names no victim_segment")
    return ["* victim segment left floating at 0 V", f".ic v(xslice.xstrip.xarray.lbl{victim - 120}_{values['victim_segment']})=0"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--period", type=float, default=10e-9)
    parser.add_argument("--high", type=float, default=5e-9)
    parser.add_argument("--first-edge", type=float, default=2e-9)
    parser.add_argument("--reset-end", type=float, default=0.6e-9)
    parser.add_argument("--idle-after", type=int, default=None, help="one CE-low cycle after this read")
    parser.add_argument("--columns", help="the compiler's column report; starts a segmented victim's segment at 0 V")
    parser.add_argument("--standby", action="store_true", help="CE falls for good as the clock stops low after the last read")
    parser.add_argument("--tail", type=float, default=None, help="run this long after the last read's edge (default: one period)")
    parser.add_argument("--low-supply-period", type=float, default=None,
                        help=f"clock period of the deck when it runs below {LOW_SUPPLY_BELOW} V")
    args = parser.parse_args(argv)
    try:
        reads, values = read_plan(args.plan)
        start = floating_victim(args.columns, values) if args.columns else []
    except (PlanError, OSError, KeyError, ValueError) as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 2
    if args.tail is not None and (args.tail <= args.high or args.tail > args.period or args.idle_after or args.standby):
        print("stimulus: --tail must lie between the clock high time and the period, without --idle-after or --standby",
              file=sys.stderr)
        return 2
    if args.low_supply_period is not None and args.low_supply_period < args.period:
        print("stimulus: --low-supply-period must not be shorter than --period", file=sys.stderr)
        return 2
    timing = Timing(args.period, args.high, args.first_edge, args.reset_end, args.idle_after, args.tail,
                    args.low_supply_period)
    standby = timing.edge(len(reads) - 1 + bool(args.idle_after)) + args.high if args.standby else None
    lines, cycles, total = sources(reads, timing, standby)
    lines += start + checks(reads, timing, cycles)
    lines.append(".param " + " ".join(f"edge{index}={timing.edge(cycle):.4g}" for index, cycle in enumerate(cycles, 1)))
    end = timing.end(cycles[-1]) if args.tail is not None else timing.edge(total)
    lines.append(f".param stimulus_end={end:.4g}")
    head = f"* generated by benches/stimulus.py from {args.plan}; do not edit"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([head] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
