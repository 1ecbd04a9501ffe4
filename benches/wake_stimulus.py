"""Writes the sources of a first read after power-up or after standby at the datasheet's pin timing, and the reads after it."""

import argparse
import pathlib
import sys

from first_read_stimulus import TimingError, choose, generate, read_supplies, read_timing
from stimulus import EDGE, POWER_RAMP, PlanError, read_plan, source_impedance

# The datasheet's power-up: every supply ramps from 0 V over a microsecond with RST_N low until they are up
SUPPLY_RAMP = 1e-6
# After standby: the slice benches' power-up, with CE low, so every segment and the replica segment start
# from 0 V, the state that a long standby leaves
STANDBY_RESET_END = 0.6e-9
STANDBY_FIRST_EDGE = 5e-9
CHECK_BEFORE_EDGE = 0.1e-9
# After standby CE rises at its setup, or at the lead for a first read as fast as any other
FIGURES = {"powerup": ("powerup_wait", "cycle_min", "setup_a"),
           "standby": ("setup_ce", "cycle_min", "setup_a"),
           "lead": ("setup_ce_first", "cycle_min", "setup_a")}


def reads_of(plan):
    """The victim's 1-read, the 0-read of its column, the 1-read again and the other 0-read, so DOUT moves on every read."""
    reads, _ = read_plan(plan)
    ones = [read for read in reads if read[2] == 1]
    if not ones:
        raise PlanError(f"{plan}: needs a 1-read")
    one = ones[0]
    zeros = sorted({read for read in reads if read[2] == 0}, key=lambda read: (read[1] != one[1], read))
    if len(zeros) < 2:
        raise PlanError(f"{plan}: needs two different 0-reads")
    return [one, zeros[0], one, zeros[1]]


def sources(reads, start, timing, supplies):
    missing = [corner for corner in timing if corner not in supplies]
    if missing:
        raise TimingError(f"no supply for corner {', '.join(missing)}")
    count = len(reads)
    lines = ["* the datasheet's pin timing at the corner of this run's supply, "
             + ", ".join(f"{corner} {supplies[corner]:g} V" for corner in sorted(timing))]
    for figure in FIGURES[start]:
        lines.append(choose({corner: values[figure] for corner, values in timing.items()}, supplies, figure))
    lines.append(".param cycle={cycle_min} high={cycle_min/2}")

    if start == "powerup":
        lines += ["* power-up: supplies, reference, CE and RST_N's release all at tramp; the first edge a wait later",
                  f".param tramp={SUPPLY_RAMP:.10g}",
                  ".param reset_end={tramp}",
                  ".param edge1={tramp + powerup_wait}"]
        enable = "pwl(0 0 {tramp} {vdd})"
    else:
        lead = FIGURES[start][0]
        lines += [f"* standby: the slice's power-up with CE low, then CE {lead} ahead of the first edge",
                  f".param tramp={POWER_RAMP:.10g}",
                  f".param reset_end={STANDBY_RESET_END:.10g}",
                  f".param edge1={STANDBY_FIRST_EDGE:.10g}"]
        enable = f"pwl(0 0 {{edge1 - {lead}}} 0 {{edge1 - {lead} + {EDGE:.10g}}} {{vdd}})"
    for index in range(2, count + 1):
        lines.append(f".param edge{index}={{edge{index - 1} + cycle}}")
    lines.append(f".param stimulus_end={{edge{count} + cycle}}")

    lines.append("* clock on the shortest cycle, high for half of it")
    clock = ["0", "0"]
    for index in range(1, count + 1):
        clock += [f"{{edge{index}}}", "0", f"{{edge{index} + {EDGE:.10g}}}", "{vdd}",
                  f"{{edge{index} + high}}", "{vdd}", f"{{edge{index} + high + {EDGE:.10g}}}", "0"]
    lines.append(f"vclk clk_src 0 pwl({' '.join(clock)})")
    lines.append(f"vce ce_src 0 {enable}")
    lines.append(f"vrst rst_src 0 pwl(0 0 {{reset_end}} 0 {{reset_end + {EDGE:.10g}}} {{vdd}})")

    lines.append("* address 0 until the A setup ahead of the first edge, then each read's at its setup")
    for bit in range(10):
        points, old = ["0", "0"], 0
        for index, (row, column, _) in enumerate(reads, 1):
            new = (row * 8 + column) >> bit & 1
            if new != old:
                points += [f"{{edge{index} - setup_a}}", "{vdd}" if old else "0",
                           f"{{edge{index} - setup_a + {EDGE:.10g}}}", "{vdd}" if new else "0"]
                old = new
        lines.append(f"va{bit} a{bit}_src 0 pwl({' '.join(points)})")

    lines += source_impedance()
    return lines


def checks(reads):
    """DOUT just before the next edge, each read's access, and each read's margin where SAE crosses 10% of VDD."""
    count = len(reads)
    lines = ["* per-read checks; DOUT moves on every read"]
    previous = 0
    for index, (_, _, bit) in enumerate(reads, 1):
        if bit == previous:
            raise PlanError(f"read {index} leaves DOUT where it was, so its access cannot be seen")
        previous = bit
        following = f"edge{index + 1}" if index < count else "stimulus_end"
        sign = "" if bit else "-"
        lines += [f".meas tran dout{index} find v(DOUT) at={{{following} - {CHECK_BEFORE_EDGE:.10g}}}",
                  f".meas tran wrong{index} param='abs((dout{index} > vdd/2) - {bit})'",
                  f".meas tran cross{index} when v(DOUT)={{vdd/2}} cross=1 td={{edge{index}}}",
                  f".meas tran access{index} param='cross{index} - edge{index} - {EDGE / 2:.10g}'",
                  f".meas tran inp{index} find v(xslice.sa_in) when v(xslice.sae)={{0.1*vdd}} rise=1 td={{edge{index}}}",
                  f".meas tran inn{index} find v(xslice.sa_inn) when v(xslice.sae)={{0.1*vdd}} rise=1 td={{edge{index}}}",
                  f".meas tran margin{index} param='{sign}1000*(inp{index} - inn{index})'"]
    worst_access, worst_margin = "access1", "margin1"
    for index in range(2, count + 1):
        worst_access = f"max({worst_access}, access{index})"
        worst_margin = f"min({worst_margin}, margin{index})"
    lines += [f".meas tran errors param='{' + '.join(f'wrong{index}' for index in range(1, count + 1))}'",
              ".meas tran first_access_ns param='1e9*access1'",
              "* read 3 is read 1's word again, an ordinary read",
              ".meas tran first_slowdown_ps param='max(0, 1e12*(access1 - access3))'",
              f".meas tran access_ns param='1e9*{worst_access}'",
              ".meas tran first_margin_mv param='margin1'",
              f".meas tran margin_mv param='{worst_margin}'"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("--start", required=True, choices=sorted(FIGURES))
    parser.add_argument("--timing", required=True, help="the datasheet's pin timing table")
    parser.add_argument("--corners", required=True, help="the characterisation's configuration, for each corner's supply")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)

    def lines():
        reads = reads_of(args.plan)
        timing = read_timing(args.timing, FIGURES[args.start])
        return sources(reads, args.start, timing, read_supplies(args.corners)) + checks(reads)

    return generate("wake_stimulus", lines, args)


if __name__ == "__main__":
    sys.exit(main())
