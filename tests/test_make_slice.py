"""Slice generator: merged stand-ins, wordline driver stand-ins and the rows that keep their drivers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "netlist"))
import make_slice  # noqa: E402

AMPLIFIER = """* a small cell
.subckt amp IN OUT VDD VSS
xn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a comment
xp OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xw OUT VSS cparasitic c=1.5f
xc IN VSS cap_cmim w=3u l=3u
.ends amp
"""


def write(tmp_path, text, name="cell.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_merged_cell_scales_every_element(tmp_path):
    name, lines = make_slice.merged_cell(write(tmp_path, AMPLIFIER), "amp", 15)
    assert name == "amp_x15"
    assert lines[0] == ".subckt amp_x15 IN OUT VDD VSS"
    assert lines[-1] == ".ends amp_x15"
    body = lines[1:-1]
    assert "m=15" in next(line for line in body if line.startswith("xn "))
    assert "m=30" in next(line for line in body if line.startswith("xp "))
    assert "as=0.68p" in next(line for line in body if line.startswith("xp "))
    assert next(line for line in body if line.startswith("xw ")).endswith("c=22.5f")
    capacitors = [line for line in body if line.startswith("xc_")]
    assert len(capacitors) == 15 and all(line.endswith("w=3u l=3u") for line in capacitors)


@pytest.mark.parametrize("element, says", [
    ("xsub IN OUT VDD VSS amp", "does not handle"),
    ("rload OUT VSS 1k", "does not handle"),
    ("xw OUT VSS cparasitic c=2", "no capacitance in fF"),
])
def test_merged_cell_refuses_what_it_cannot_scale(tmp_path, element, says):
    text = AMPLIFIER.replace(".ends amp", element + "\n.ends amp")
    with pytest.raises(make_slice.CellError, match=says):
        make_slice.merged_cell(write(tmp_path, text), "amp", 15)


def test_missing_or_open_subcircuit_fails(tmp_path):
    with pytest.raises(make_slice.CellError, match="no complete subcircuit"):
        make_slice.read_cell(write(tmp_path, AMPLIFIER), "other")
    with pytest.raises(make_slice.CellError, match="no complete subcircuit"):
        make_slice.read_cell(write(tmp_path, AMPLIFIER.replace(".ends amp", "")), "amp")


def test_driver_stand_in_sorts_the_real_driver():
    inputs, hold, leak = make_slice.driver_stand_in(ROOT / "cells" / "wl_driver.sp")
    assert sorted(model for model, _ in inputs["PCW"]) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert len(inputs["PA"]) == len(inputs["PB"]) == 2
    assert hold[0] == "sg13_lv_nmos" and leak[0] == "sg13_lv_pmos"


def test_driver_with_a_second_output_device_fails(tmp_path):
    text = (ROOT / "cells" / "wl_driver.sp").read_text().replace(
        ".ends wl_driver", "xextra WL wlb VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends wl_driver")
    with pytest.raises(make_slice.CellError, match="not one NMOS and one PMOS"):
        make_slice.driver_stand_in(write(tmp_path, text))


def test_rows_come_from_every_plan(tmp_path):
    first = write(tmp_path, ".param reads=2\n.param row1=8 col1=1 bit1=0\n.param row2=40 col2=3 bit2=1\n", "a.inc")
    second = write(tmp_path, ".param reads=1\n.param row1=127 col1=0 bit1=1\n", "b.inc")
    assert make_slice.read_rows([first, second]) == {8, 40, 127}


def test_slice_keeps_drivers_only_on_read_rows():
    text = make_slice.slice_netlist({8, 40}, full=False)
    assert "xwld8 " in text and "xwld40 " in text and "xwld9 " not in text
    assert "sense_amp_x15" in text


def test_idle_rows_are_one_merged_driver_a_group():
    text = make_slice.slice_netlist({8, 40}, full=False)
    lines = text.splitlines()
    # rows 8 and 40 are read, so groups 0 and 2 keep fifteen idle rows and the others sixteen
    assert "xwli0 VSS VSS pcw0 wli0 VDD_ROW VSS wl_driver_x15" in lines
    assert "xwli1 VSS VSS pcw1 wli1 VDD_ROW VSS wl_driver_x16" in lines
    assert ".subckt wl_driver_x15 PA PB PCW WL VDD VSS" in lines
    merged = lines[lines.index(".subckt wl_driver_x16 PA PB PCW WL VDD VSS"):lines.index(".ends wl_driver_x16")]
    assert len([line for line in merged if " sg13_lv_" in line]) == 8
    assert all("m=16" in line for line in merged[1:] if " sg13_lv_" in line)
    # the strip's cells of an idle row sit on their group's line, those of a read row on its own
    strip = next(line for line in lines if line.startswith("xstrip ")).split()
    assert strip[1 + 8] == "wlf8" and strip[1 + 9] == "wlfi0" and strip[1 + 127] == "wlfi7"
    # the group's line is its rows in parallel: a sixteenth of one row's resistance
    assert f"rwli1 wli1 wlfi1 {make_slice.HALF_ROW_OHMS / 16:.4g}" in lines


def test_idle_rows_of_a_group_with_no_read_still_load_pa_and_pb():
    text = make_slice.slice_netlist({8}, full=False)
    assert any(line.startswith("xgipa0_0 VSS pa0 VSS VSS sg13_lv_nmos") for line in text.splitlines())
    assert "xgipcw" not in text


def test_full_slice_has_no_stand_in():
    text = make_slice.slice_netlist(set(range(128)), full=True)
    assert text.count(" wl_driver\n") == 129
    assert "xwli" not in text and "wl_driver_x" not in text and "_x15" not in text


def test_no_plan_rows_fails(tmp_path, capsys):
    assert make_slice.main([str(tmp_path / "slice.sp")]) == 2
    assert "no read plan" in capsys.readouterr().err
