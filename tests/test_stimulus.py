import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stimulus  # noqa: E402

PLAN = """* three reads
.param reads=3
.param row1=8 col1=1 bit1=0
.param row2=40 col2=3 bit2=1
.param row3=41 col3=3 bit3=0
.param victim_segment=2
"""


def write(tmp_path, text, name="plan.inc"):
    path = tmp_path / name
    path.write_text(text)
    return path


def levels_at(source_line, time):
    """The level a PWL source holds just after the given time, read back from its point list."""
    points = re.search(r"pwl\((.*)\)", source_line)[1].split()
    pairs = list(zip(points[::2], points[1::2]))
    value = pairs[0][1]
    for when, level in pairs:
        if float(when) <= time:
            value = level
    return value


def test_plan_reads_in_order(tmp_path):
    reads, values = stimulus.read_plan(write(tmp_path, PLAN))
    assert reads == [(8, 1, 0), (40, 3, 1), (41, 3, 0)]
    assert values["victim_segment"] == 2


@pytest.mark.parametrize("text, says", [
    ("", "no reads"),
    (".param reads=2\n.param row1=1 col1=1 bit1=0\n", "read 2 lacks row2"),
    (".param reads=1\n.param row1=128 col1=1 bit1=0\n", "out of range"),
    (".param reads=1\n.param row1=1 col1=1 bit1=2\n", "out of range"),
    (".param reads=1\n.param row1=x col1=1 bit1=0\n", "not a whole number"),
    ("reads=1\n", "not a .param line"),
])
def test_garbled_plan_fails(tmp_path, text, says):
    with pytest.raises(stimulus.PlanError, match=says):
        stimulus.read_plan(write(tmp_path, text))


def test_missing_plan_exits_nonzero(tmp_path, capsys):
    assert stimulus.main([str(tmp_path / "absent.inc"), "--out", str(tmp_path / "out.inc")]) == 2
    assert not (tmp_path / "out.inc").exists()


def test_address_bits_follow_each_read(tmp_path):
    reads, _ = stimulus.read_plan(write(tmp_path, PLAN))
    timing = stimulus.Timing(4.5e-9, 2.9e-9, 2e-9, 0.6e-9)
    lines, cycles, total = stimulus.sources(reads, timing)
    by_name = {line.split()[0]: line for line in lines if line.startswith("va")}
    # read 2 is address 40 * 8 + 3 = 323 = 0b01_0100_0011, applied 1 ns before its edge at 6.5 ns
    expected = [323 >> bit & 1 for bit in range(10)]
    got = [levels_at(by_name[f"va{bit}"], 5.6e-9) == "{vdd}" for bit in range(10)]
    assert got == [bool(bit) for bit in expected]
    # read 1 is address 65 = 0b00_0100_0001, held from time zero
    got = [levels_at(by_name[f"va{bit}"], 1e-9) == "{vdd}" for bit in range(10)]
    assert got == [bool(65 >> bit & 1) for bit in range(10)]
    assert cycles == [0, 1, 2] and total == 3


def test_clock_edges_and_high_time(tmp_path):
    reads, _ = stimulus.read_plan(write(tmp_path, PLAN))
    timing = stimulus.Timing(10e-9, 5e-9, 2e-9, 0.6e-9)
    lines, _, _ = stimulus.sources(reads, timing)
    clock = next(line for line in lines if line.startswith("vclk"))
    assert levels_at(clock, 1.9e-9) == "0"
    assert levels_at(clock, 2.1e-9) == "{vdd}"
    assert levels_at(clock, 7.1e-9) == "0"
    assert levels_at(clock, 12.1e-9) == "{vdd}"


def test_checks_sum_every_read_and_time_only_moving_reads(tmp_path):
    reads, _ = stimulus.read_plan(write(tmp_path, PLAN))
    timing = stimulus.Timing(10e-9, 5e-9, 2e-9, 0.6e-9)
    _, cycles, _ = stimulus.sources(reads, timing)
    text = "\n".join(stimulus.checks(reads, timing, cycles))
    assert "errors param='wrong1 + wrong2 + wrong3'" in text
    # read 1 leaves DOUT at its reset value 0, so only reads 2 and 3 are timed
    assert "access1" not in text and "access2" in text and "access3" in text
    # each read is checked 0.1 ns before the next rising edge: read 2 at 22 - 0.1 ns
    assert re.search(r"dout2 find v\(DOUT\) at=2\.19e-08", text)
    assert "wrong2 param='abs((dout2 > vdd/2) - 1)'" in text


def test_tail_cuts_the_last_cycle(tmp_path):
    plan = write(tmp_path, PLAN)
    out = tmp_path / "stimulus.inc"
    assert stimulus.main([str(plan), "--out", str(out), "--period", "7e-9", "--high", "2.9e-9",
                          "--tail", "5e-9"]) == 0
    text = out.read_text()
    # edges at 2, 9 and 16 ns; the run ends 5 ns after the last, and read 3 is checked just before
    assert ".param stimulus_end=2.1e-08" in text
    assert re.search(r"dout3 find v\(DOUT\) at=2\.09e-08", text)
    # read 2 keeps its check before the next edge
    assert re.search(r"dout2 find v\(DOUT\) at=1\.59e-08", text)


@pytest.mark.parametrize("tail", ["2e-9", "8e-9"])
def test_tail_outside_the_cycle_fails(tmp_path, tail):
    plan = write(tmp_path, PLAN)
    assert stimulus.main([str(plan), "--out", str(tmp_path / "out.inc"), "--period", "7e-9",
                          "--high", "2.9e-9", "--tail", tail]) == 2


def test_idle_cycle_holds_dout(tmp_path):
    reads, _ = stimulus.read_plan(write(tmp_path, PLAN))
    timing = stimulus.Timing(10e-9, 5e-9, 2e-9, 0.6e-9, idle_after=2)
    lines, cycles, total = stimulus.sources(reads, timing)
    assert cycles == [0, 1, 3] and total == 4
    enable = next(line for line in lines if line.startswith("vce"))
    # CE is low at the idle cycle's edge (22 ns) and high again at read 3's edge (32 ns)
    assert levels_at(enable, 22e-9) == "0"
    assert levels_at(enable, 32e-9) == "{vdd}"
    text = "\n".join(stimulus.checks(reads, timing, cycles))
    assert "wrong_idle param='abs((dout_idle > vdd/2) - 1)'" in text
    assert "+ wrong_idle" in text


def test_floating_victim_only_when_segmented(tmp_path):
    header = "column,decision\n"
    segmented = write(tmp_path, header + "122,segmented\n123,segmented\n", "seg.csv")
    continuous = write(tmp_path, header + "123,continuous\n122,segmented\n", "cont.csv")
    assert stimulus.floating_victim(segmented, {"victim_segment": 2})[-1] == ".ic v(xslice.xstrip.xarray.lbl3_2)=0"
    assert stimulus.floating_victim(continuous, {"victim_segment": 2}) == []
    with pytest.raises(stimulus.PlanError):
        stimulus.floating_victim(write(tmp_path, header + "122,segmented\n", "none.csv"), {"victim_segment": 2})


def test_low_supply_period_follows_the_deck_supply(tmp_path):
    plan = write(tmp_path, PLAN)
    out = tmp_path / "stimulus.inc"
    assert stimulus.main([str(plan), "--out", str(out), "--period", "5e-9", "--high", "2.5e-9",
                          "--tail", "3e-9", "--first-edge", "5e-9", "--low-supply-period", "10e-9"]) == 0
    text = out.read_text()
    assert ".param cycle={vdd < 1.0 ? 1e-08 : 5e-09}" in text
    # the first edge is a number, the later ones count cycles of the deck's own period
    assert ".param edge1=5e-09 edge2={5e-09+1*cycle} edge3={5e-09+2*cycle}" in text
    # the tail stretches with the cycle: 3 ns of a 5 ns cycle is 0.6 of it
    assert ".param stimulus_end={5e-09+2.6*cycle}" in text
    # read 2 is checked 0.1 ns before edge 3, and its access counts from its own edge
    assert "dout2 find v(DOUT) at={4.9e-09+2*cycle}" in text
    assert "access2 param='cross2 - (5.025e-09+1*cycle)'" in text
    clock = next(line for line in text.splitlines() if line.startswith("vclk"))
    assert "{7.5e-09+1*cycle} {vdd} {7.55e-09+1*cycle} 0" in clock


def test_low_supply_period_shorter_than_the_period_fails(tmp_path):
    plan = write(tmp_path, PLAN)
    assert stimulus.main([str(plan), "--out", str(tmp_path / "out.inc"), "--period", "5e-9",
                          "--high", "2.5e-9", "--tail", "3e-9", "--low-supply-period", "4e-9"]) == 2


def test_resolve_reads_times_at_the_supply(tmp_path):
    plan = write(tmp_path, PLAN)
    out = tmp_path / "stimulus.inc"
    assert stimulus.main([str(plan), "--out", str(out), "--period", "5e-9", "--high", "2.5e-9",
                          "--tail", "3e-9", "--first-edge", "5e-9", "--low-supply-period", "10e-9"]) == 0
    text = out.read_text()
    assert stimulus.resolve(text, "{5e-09+2*cycle}", 1.08) == pytest.approx(15e-9)
    assert stimulus.resolve(text, "{5e-09+2*cycle}", 0.96) == pytest.approx(25e-9)
    assert stimulus.resolve(text, "5e-09", 0.96) == pytest.approx(5e-9)
    with pytest.raises(stimulus.PlanError):
        stimulus.resolve(text, "{5e-09+two*cycle}", 1.08)
    with pytest.raises(stimulus.PlanError):
        stimulus.resolve(".param tramp=2e-10\n", "{5e-09+2*cycle}", 1.08)
