"""Read sequencer: gate netlist converter, RTL and transistor netlist."""

import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "flow" / "netlist_to_spice.py"
RTL = ROOT / "rtl" / "sequencer.sv"

VDD = 1.2
# The longest path, TAKEN through both set latches to the opened input latches and YSEL,
# takes about 1.2 ns at tt in the synthesis netlist, so each vector lasts long enough to settle
# by its middle; the routed netlist adds port buffers and hold delay cells
PERIOD = 3e-9
EDGE = 50e-12
SOURCE_RESISTANCE = 200
LOAD = "5f"

INPUTS = ["CLK", "CE", "RST_N", *(f"A{i}" for i in range(10)), "TAKEN"]
OUTPUTS = ["SEL_EN", "HOLD",
           *(f"YSEL{i}" for i in range(8)),
           *(f"YSEL_N{i}" for i in range(8)),
           *(f"RA{i}" for i in range(7))]
PORTS = [*INPUTS, *OUTPUTS, "VDD", "VSS"]


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, (
        f"{' '.join(map(str, command))} failed\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result


# Vectors and equations

@dataclass(frozen=True)
class Vector:
    clk: int
    ce: int
    rst_n: int
    address: int
    taken: int

    def inputs(self):
        values = {"CLK": self.clk, "CE": self.ce, "RST_N": self.rst_n, "TAKEN": self.taken}
        values.update({f"A{i}": self.address >> i & 1 for i in range(10)})
        return values

    def __str__(self):
        return (f"CLK={self.clk} CE={self.ce} RST_N={self.rst_n} "
                f"A=0x{self.address:03x} TAKEN={self.taken}")


def read_vectors():
    vectors = []
    state = {"clk": 0, "ce": 0, "rst_n": 0, "address": 0, "taken": 0}

    def step(**changes):
        # An edge that shuts or opens the input latches never moves a latch input in the same vector,
        # because the RTL has no delays and that race would have no defined answer.
        if any(changes.get(name, state[name]) != state[name] for name in ("clk", "taken")):
            for name in ("ce", "rst_n", "address"):
                assert changes.get(name, state[name]) == state[name], name
        state.update(changes)
        vectors.append(Vector(**state))

    # Reset, then release while CLK is low
    step()
    step(rst_n=1, ce=1, address=0x2AA)

    # Read cycles through every column and both values of every row bit, each decided while
    # CLK is high; TAKEN falls once CLK has fallen and the precharge has reset the amplifiers
    rows = [0x55, 0x2A, 0x7F, 0x00, 0x0F, 0x70, 0x33, 0x4C]
    enables = [1, 1, 0, 1, 1, 1, 0, 1]
    for column, (row, enable) in enumerate(zip(rows, enables)):
        address = row << 3 | column
        step(address=address, ce=enable)
        step(clk=1)
        step(address=address ^ 0x3FF, ce=1 - enable)
        if enable:
            step(taken=1)
        step(clk=0)
        if enable:
            step(taken=0)

    # A read that outlasts the clock's high phase: HOLD stays high and the inputs shut until
    # the decision is taken
    step(address=0x155, ce=1)
    step(clk=1)
    step(clk=0)
    step(address=0x0AA, ce=0)
    step(taken=1)
    step(taken=0)
    step(ce=1)

    # Clear while CLK is low, then while CLK is high during a read, then during a late read
    step(address=0x3FF, ce=1)
    step(rst_n=0)
    step(clk=1)
    step(clk=0)
    step(rst_n=1)
    step(clk=1)
    step(rst_n=0)
    step(clk=0)
    step(rst_n=1, address=0x1C6)
    step(clk=1)
    step(clk=0)
    step(rst_n=0)
    step(rst_n=1)
    step(clk=1)
    step(taken=1)
    step(clk=0, taken=0)
    step(address=0x0E3)
    return vectors


def reference(vectors):
    enable, address, reading, sensed = 0, 0, 0, 0
    states, expected = [], []
    for vector in vectors:
        if not vector.rst_n:
            enable, address, reading, sensed = 0, 0, 0, 0
        else:
            # latches settle in a few passes, since each may open another
            for _ in range(4):
                if not (vector.clk or vector.taken):
                    sensed = 0
                elif vector.taken:
                    sensed = 1
                if sensed:
                    reading = 0
                elif vector.clk & enable:
                    reading = 1
                if not (vector.clk or (reading and not (sensed or vector.taken))):
                    enable, address = vector.ce, vector.address
        decided = sensed | vector.taken
        outputs = {"SEL_EN": enable, "HOLD": reading & (1 - decided)}
        for i in range(8):
            outputs[f"YSEL{i}"] = int(address & 7 == i)
            outputs[f"YSEL_N{i}"] = int(address & 7 != i)
        for i in range(7):
            outputs[f"RA{i}"] = address >> (3 + i) & 1
        states.append((enable, address, reading, sensed))
        expected.append(outputs)
    return states, expected


def mismatches(vectors, expected, observed, label, reference_label):
    lines = []
    for index, (vector, want, got) in enumerate(zip(vectors, expected, observed)):
        wrong = [f"{name} {label}={got[name]} {reference_label}={want[name]}"
                 for name in OUTPUTS if got[name] != want[name]]
        if wrong:
            lines.append(f"vector {index} ({vector}): " + ", ".join(wrong))
    if len(observed) != len(vectors):
        lines.append(f"{label} gave {len(observed)} samples for {len(vectors)} vectors")
    return lines


# Icarus run of the RTL

BENCH = """\
`timescale 1ns/1ps
module bench;
  logic CLK, CE, RST_N, TAKEN;
  logic [9:0] A;
  logic SEL_EN, HOLD;
  logic [7:0] YSEL, YSEL_N;
  logic [6:0] RA;
  logic [13:0] vectors [0:COUNT-1];

  sequencer dut (.*);

  initial begin
    $readmemb("vectors.txt", vectors);
    for (int k = 0; k < COUNT; k++) begin
      {CLK, CE, RST_N, TAKEN, A} = vectors[k];
      #1;
      $display("%b %b %b %b %b", SEL_EN, HOLD, YSEL, YSEL_N, RA);
      #1;
    end
    $finish;
  end
endmodule
"""


def simulate_rtl(vectors, folder):
    require_tool("iverilog")
    require_tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vectors.txt").write_text("".join(
        f"{v.clk}{v.ce}{v.rst_n}{v.taken}{v.address:010b}\n" for v in vectors))
    (folder / "bench.sv").write_text(BENCH.replace("COUNT", str(len(vectors))))
    run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", str(RTL)], folder, 60)
    result = run(["vvp", "-n", "bench.vvp"], folder, 60)

    observed = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 5:
            continue
        sel_en, hold, ysel, ysel_n, ra = fields
        sample = {"SEL_EN": sel_en, "HOLD": hold}
        for i in range(8):
            sample[f"YSEL{i}"] = ysel[7 - i]
            sample[f"YSEL_N{i}"] = ysel_n[7 - i]
        for i in range(7):
            sample[f"RA{i}"] = ra[6 - i]
        observed.append({name: int(value) if value in "01" else value
                         for name, value in sample.items()})
    return observed


# ngspice run of the gate netlist

def logic_level(volts):
    if volts > 0.8 * VDD:
        return 1
    if volts < 0.2 * VDD:
        return 0
    return f"{volts:.2f}V"


def sample_waveforms(table, names, count):
    """Logic level of each named column in the middle of every vector."""
    header, data = table
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    times = data[:, header.index("time")]
    last = (count - 0.5) * PERIOD
    if times[-1] < last:
        raise ValueError(f"waveforms end at {times[-1]:.3g} s, before the last sample at {last:.3g} s")
    middles = (np.arange(count) + 0.5) * PERIOD
    columns = {name: np.interp(middles, times, data[:, header.index(name.lower())])
               for name in names}
    return [{name: logic_level(columns[name][k]) for name in names} for k in range(count)]


def read_table(path):
    lines = Path(path).read_text().splitlines()
    header = [word.lower().removeprefix("v(").removesuffix(")") for word in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    return header, data


def pwl(values):
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points += [(k * PERIOD, values[k - 1]), (k * PERIOD + EDGE, values[k])]
    points.append((len(values) * PERIOD, values[-1]))
    return " ".join(f"{t:.4g} {v * VDD:g}" for t, v in points)


def write_deck(vectors, netlist, folder):
    saves = " ".join(f"v({name.lower()})" for name in OUTPUTS)
    lines = [
        "* sequencer gate netlist on the RTL vectors",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".include sg13g2_stdcell.spice",
        f".include {netlist}",
        ".temp 25",
        ".option method=gear reltol=1e-4",
        "",
        f"vdd vdd 0 {VDD}",
        "xdut " + " ".join(name.lower() for name in PORTS[:-2]) + " vdd 0 sequencer",
        "",
    ]

    # Stimulus through a source resistance
    for name in INPUTS:
        values = [vector.inputs()[name] for vector in vectors]
        lines.append(f"v{name.lower()} {name.lower()}_source 0 pwl({pwl(values)})")
        lines.append(f"r{name.lower()} {name.lower()}_source {name.lower()} {SOURCE_RESISTANCE}")
    lines.append("")

    # Output loads
    for name in OUTPUTS:
        lines.append(f"xload_{name.lower()} {name.lower()} 0 cparasitic c={LOAD}")

    lines += [
        "",
        ".control",
        f"save {saves}",
        f"tran 100p {len(vectors) * PERIOD:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata outputs.txt {saves}",
        ".endc",
        ".end",
    ]
    (folder / "sequencer_bench.sp").write_text("\n".join(lines) + "\n")


def simulate_netlist(vectors, netlist, folder):
    require_tool("ngspice")
    spiceinit = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    write_deck(vectors, netlist, folder)

    # The time-out only stops a hung run; CI runs the tests beside the sign-off, which takes every core
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sequencer_bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout[-3000:] + result.stderr[-3000:]
    assert result.returncode == 0, f"ngspice failed\n{log}"
    assert (folder / "outputs.txt").is_file(), f"ngspice wrote no waveforms\n{log}"
    return sample_waveforms(read_table(folder / "outputs.txt"), OUTPUTS, len(vectors))


@pytest.fixture(scope="module")
def vectors():
    return read_vectors()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    require_tool("yosys")
    require_tool("make")
    kit_root()
    folder = tmp_path_factory.mktemp("build") / "sequencer"
    target = folder / "sequencer_synth.sp"
    run(["make", "-f", "flow/sequencer.mk", f"SEQUENCER_DIR={folder}", str(target)], ROOT, 300)
    return target


# Converter

def kit_cells():
    return kit_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def small_netlist():
    # Pins are listed out of the kit's order on purpose
    return {"modules": {"tiny": {
        "ports": {
            "DATA": {"direction": "input", "bits": [2]},
            "CLK": {"direction": "input", "bits": [3]},
            "CLEAR_N": {"direction": "input", "bits": [4]},
            "SELECT": {"direction": "input", "bits": [5]},
            "OUT": {"direction": "output", "bits": [6]},
        },
        "cells": {
            "latch": {
                "type": "sg13g2_dllrq_1",
                "port_directions": {"RESET_B": "input", "Q": "output",
                                    "GATE_N": "input", "D": "input"},
                "connections": {"RESET_B": [4], "Q": [7], "GATE_N": [3], "D": [2]},
            },
            "gate": {
                "type": "sg13g2_nand2b_1",
                "port_directions": {"B": "input", "Y": "output", "A_N": "input"},
                "connections": {"B": [5], "Y": [6], "A_N": [7]},
            },
        },
        "netnames": {"stored": {"hide_name": 0, "bits": [7]}},
    }}}


def convert(tmp_path, netlist, ports=("CLK", "DATA", "CLEAR_N", "SELECT", "OUT"), kit=None):
    source = tmp_path / "tiny.json"
    source.write_text(netlist if isinstance(netlist, str) else json.dumps(netlist))
    output = tmp_path / "tiny.sp"
    command = ["python3", str(CONVERTER), str(source), "--top", "tiny", "--source", "tiny.sv",
               "--kit", str(kit or kit_cells()), "--output", str(output), "--ports", *ports]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result, output


def test_converter_maps_pins_by_kit_name(tmp_path):
    result, output = convert(tmp_path, small_netlist())
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines() == [
        "* Generated by flow/netlist_to_spice.py from tiny.sv, do not edit",
        ".subckt tiny CLK DATA CLEAR_N SELECT OUT VDD VSS",
        "x1 stored DATA CLK CLEAR_N VDD VSS sg13g2_dllrq_1",
        "x2 OUT stored SELECT VDD VSS sg13g2_nand2b_1",
        ".ends tiny",
    ]


def test_converter_reads_continued_subckt_lines(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text(".subckt sg13g2_dllrq_1 Q D\n+ GATE_N RESET_B VDD VSS\n.ends\n"
                   ".subckt sg13g2_nand2b_1 Y A_N B\n+ VDD VSS\n.ends\n")
    result, output = convert(tmp_path, small_netlist(), kit=kit)
    assert result.returncode == 0, result.stderr
    assert "x2 OUT stored SELECT VDD VSS sg13g2_nand2b_1" in output.read_text()


def broken(change):
    netlist = small_netlist()
    change(netlist["modules"]["tiny"])
    return netlist


def rename_cell(module):
    module["cells"]["gate"]["type"] = "sg13g2_nand9_1"


def add_pin(module):
    module["cells"]["gate"]["connections"]["C"] = [5]


def drop_pin(module):
    del module["cells"]["latch"]["connections"]["RESET_B"]


def tie_pin(module):
    module["cells"]["gate"]["connections"]["B"] = ["1"]


def tie_output_to_input(module):
    module["ports"]["OUT"]["bits"] = [5]


def drive_twice(module):
    module["cells"]["gate"]["connections"]["Y"] = [7]


@pytest.mark.parametrize("netlist, ports, message", [
    pytest.param(broken(rename_cell), None, "sg13g2_nand9_1", id="unknown cell"),
    pytest.param(broken(add_pin), None, "no pin C", id="unknown pin"),
    pytest.param(broken(drop_pin), None, "RESET_B", id="open pin"),
    pytest.param(broken(tie_pin), None, "tie cells", id="constant pin"),
    pytest.param(broken(tie_output_to_input), None, "same net", id="output on input"),
    pytest.param(broken(drive_twice), None, "driven by", id="two drivers"),
    pytest.param(small_netlist(), ("CLK", "DATA", "CLEAR_N", "OUT"), "SELECT",
                 id="port left out"),
    pytest.param(small_netlist(), ("CLK", "DATA", "CLEAR_N", "SELECT", "OUT", "SPARE"), "SPARE",
                 id="unknown port"),
    pytest.param('{"modules": {"tiny": ', None, "cannot read netlist", id="garbled json"),
])
def test_converter_rejects_bad_netlists(tmp_path, netlist, ports, message):
    arguments = {"ports": ports} if ports else {}
    result, output = convert(tmp_path, netlist, **arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_converter_rejects_missing_kit(tmp_path):
    result, output = convert(tmp_path, small_netlist(), kit=tmp_path / "nokit" / "cells.spice")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not output.exists()


# Waveform sampling

def test_sampling_reads_the_middle_of_each_vector():
    times = PERIOD * np.array([0, 0.5, 0.525, 1, 1.5, 1.525, 2, 3])
    rising = np.array([0, 0, VDD, VDD, VDD, 0, 0, 0])
    falling = VDD - rising
    table = (["time", "up", "down"], np.column_stack([times, rising, falling]))
    samples = sample_waveforms(table, ["UP", "DOWN"], 3)
    assert [s["UP"] for s in samples] == [0, 1, 0]
    assert [s["DOWN"] for s in samples] == [1, 0, 1]


def test_sampling_flags_a_middle_level():
    times = np.array([0, 3 * PERIOD])
    table = (["time", "up"], np.column_stack([times, [0.6, 0.6]]))
    assert sample_waveforms(table, ["UP"], 3)[0]["UP"] == "0.60V"


def test_waveform_table_rejects_garbled_rows(tmp_path):
    table = tmp_path / "outputs.txt"
    table.write_text("time v(clkg)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        read_table(table)


def test_sampling_rejects_missing_or_short_waveforms():
    table = (["time", "up"], np.array([[0, 0], [3 * PERIOD, 0]]))
    with pytest.raises(ValueError, match="no waveform for DOWN"):
        sample_waveforms(table, ["DOWN"], 3)
    short = (["time", "up"], np.array([[0, 0], [2 * PERIOD, 0]]))
    with pytest.raises(ValueError, match="before the last sample"):
        sample_waveforms(short, ["UP"], 3)


# Vector coverage

def test_vectors_cover_the_equations(vectors):
    states, expected = reference(vectors)
    latched = [(enable, address) for enable, address, _, _ in states]
    addresses = [address for _, address in latched]
    assert {address & 7 for address in addresses} == set(range(8))
    for bit in range(3, 10):
        assert {address >> bit & 1 for address in addresses} == {0, 1}, f"A{bit}"
    assert {(v.ce, v.clk) for v in vectors} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert {(out["HOLD"], v.clk) for v, out in zip(vectors, expected)} == {
        (0, 0), (0, 1), (1, 0), (1, 1)}

    pairs = list(zip(vectors, vectors[1:], latched, latched[1:]))
    follows = [now for before, now, _, state in pairs
               if before.clk == now.clk == 0 and now.rst_n
               and now.address != before.address and state == (now.ce, now.address)]
    holds = [now for before, now, old, state in pairs
             if before.clk == now.clk == 1 and now.rst_n and state == old
             and now.address != before.address and now.ce != before.ce]
    late_holds = [now for before, now, old, state in pairs
                  if before.clk == now.clk == 0 and now.rst_n and state == old
                  and now.address != before.address and now.ce != before.ce]
    assert follows and holds and late_holds

    # A read that outlasts CLK keeps HOLD high with CLK low, TAKEN ends HOLD with CLK at either
    # level, and the sense latch is set with CLK low, where only TAKEN holds off its clear
    steps = list(zip(vectors, vectors[1:], expected, expected[1:]))
    assert any(not v.clk and out["HOLD"] for v, out in zip(vectors, expected))
    for level in (0, 1):
        assert any(now.clk == level and now.taken and not before.taken and was["HOLD"]
                   and not out["HOLD"] for before, now, was, out in steps), f"CLK={level}"
    assert any(not v.clk and v.taken and sense for v, (_, _, _, sense) in zip(vectors, states))

    for level in (0, 1):
        clears = [now for before, now, old, state in pairs
                  if before.rst_n and not now.rst_n and now.clk == level
                  and old != (0, 0) and (now.ce, now.address) != (0, 0) and state == (0, 0)]
        assert clears, f"no clear with CLK={level}"


# RTL and transistors

def test_rtl_matches_equations(vectors, tmp_path):
    _, expected = reference(vectors)
    observed = simulate_rtl(vectors, tmp_path / "rtl")
    errors = mismatches(vectors, expected, observed, "rtl", "equations")
    assert not errors, "\n".join(errors)


def test_netlist_has_fixed_ports_and_kit_latches(netlist):
    text = netlist.read_text()
    lines = text.replace("\n+", " ").splitlines()
    assert lines[0].startswith("* Generated by flow/netlist_to_spice.py from rtl/sequencer.sv")
    assert lines[1].split() == [".subckt", "sequencer", *PORTS]
    instances = [line.split() for line in lines if line.startswith("x")]
    assert sum(words[-1] == "sg13g2_dllrq_1" for words in instances) == 11
    assert all(words[-3:-1] == ["VDD", "VSS"] for words in instances)


def test_netlist_matches_rtl(vectors, netlist, tmp_path):
    rtl = simulate_rtl(vectors, tmp_path / "rtl")
    spice = simulate_netlist(vectors, netlist, tmp_path / "spice")
    errors = mismatches(vectors, rtl, spice, "spice", "rtl")
    assert not errors, "\n".join(errors)


# The routed netlist that the slice simulates, from make build

@pytest.fixture(scope="module")
def routed():
    path = ROOT / "build" / "sequencer" / "sequencer.sp"
    assert path.is_file(), f"{path} is missing; make build writes it"
    return path


def test_routed_netlist_has_fixed_ports_and_wire_loads(routed):
    lines = routed.read_text().replace("\n+", " ").splitlines()
    assert lines[0].startswith("* Generated by flow/routed_to_spice.py")
    assert lines[1].split() == [".subckt", "sequencer", *PORTS]
    instances = [line.split() for line in lines if line.startswith("x")]
    cells = [words[-1] for words in instances if words[3:4] != ["cparasitic"]]
    wires = [words for words in instances if words[3:4] == ["cparasitic"]]
    assert all(words[2] == "VSS" for words in wires)
    assert sum(cell == "sg13g2_dllrq_1" for cell in cells) == 11
    assert not any(cell.startswith("sg13g2_fill") for cell in cells)
    assert {words[1] for words in wires} >= {name for name in PORTS[:-2]}


def test_routed_netlist_matches_rtl(vectors, routed, tmp_path):
    rtl = simulate_rtl(vectors, tmp_path / "rtl")
    spice = simulate_netlist(vectors, routed, tmp_path / "spice")
    errors = mismatches(vectors, rtl, spice, "spice", "rtl")
    assert not errors, "\n".join(errors)
