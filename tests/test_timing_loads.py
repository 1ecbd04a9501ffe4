import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sequencer_loads", ROOT / "timing" / "sequencer_loads.py")
loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loads)


def test_loads_follow_the_slice_on_one_supply():
    text = loads.netlist()
    lines = text.splitlines()
    assert lines[1].startswith(".subckt sequencer_loaded CLK CE RST_N A0 ")
    assert lines[-1] == ".ends sequencer_loaded"
    assert not re.search(r"VDD_\w+", text)
    instances = {line.split()[0] for line in lines if line.startswith("x")}
    for name in ["xseq", "xpre", "xbsel"] + [f"xbys{i}" for i in range(8)] + [f"xbysn{i}" for i in range(8)]:
        assert name in instances
    sequencer = next(line for line in lines if line.startswith("xseq "))
    assert sequencer.split()[-3:] == ["VDD", "VSS", "sequencer"]


def test_ports_follow_the_sequencer_and_leave_out_the_timing_block():
    lines = loads.netlist().splitlines()
    ports = lines[1].split()[2:]
    assert ports[13:] == ["taken", "wlp", "pch", "sel_en", "hold", "VDD", "VSS"]
    assert "done" not in ports
    sequencer = next(line for line in lines if line.startswith("xseq ")).split()
    assert sequencer[14] == "taken"
    predecoder = next(line for line in lines if line.startswith("xpre ")).split()
    assert predecoder[8:11] == ["wlp", "sel_en", "pch"]
    # the precharge line is the timing block's load, and nothing here drives it
    assert not any(line.split()[0].startswith(("rpre", "xwpre", "xgpre")) for line in lines[2:-1] if line and line[0] in "rx")
    assert not any("pulse_gen" in line for line in lines)


def test_missing_precharge_marker_fails(monkeypatch):
    monkeypatch.setattr(loads.make_slice, "control_lines", lambda: ["* sequencer and line drivers"])
    with pytest.raises(loads.LoadError):
        loads.sequencer_lines()
