import importlib.util
import pathlib
import re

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
    for name in ["xseq", "xpre", "xbpre", "xbsel", "xbsae1", "xbsae"] + [f"xbys{i}" for i in range(8)]:
        assert name in instances
    sequencer = next(line for line in lines if line.startswith("xseq "))
    assert sequencer.split()[-3:] == ["VDD", "VSS", "sequencer"]
