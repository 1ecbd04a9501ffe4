"""The model's equations, its SystemVerilog twin and its fit helpers."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from romc import model
from romc.array import words_to_cells
from romc.cli import FITTED, compile_image
from romc.image import read_image

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit as model_fit  # noqa: E402
from blocks import BlockError, parse_measures  # noqa: E402

SOURCES = [ROOT / "model" / f"{name}.sv" for name in model_fit.SOURCES]


def flat_fit(**changes):
    """A fit whose cell current is 40 uA at every level and whose multiplexer passes the GBL unchanged."""
    values = {name: 0.0 for name in model.Fit.SCALARS}
    values.update(vdd=1.2, window_ns=0.5, base_mv=200.0, selected_ff=40.0, unselected_ff=30.0, charged_ns=4.0,
                  read_ns=2.0, refill_fc=1.0, refill_ref_ff=8.0, refill_power=2.0, couple_ff=0.2,
                  segment_wire_ff=4.0, zero_cell_ff=0.2, precharge_v=1.2)
    values.update({f"current_ua_{index}": 40.0 for index in range(model.POINTS)})
    values.update({f"transfer_v_{index}": 1.2 * index / (model.POINTS - 1) for index in range(model.POINTS)})
    values.update(changes)
    return model.Fit(values)


def test_swing_is_charge_over_load():
    fit = flat_fit()
    assert model.swing_mv(fit, 40.0, 0.0) == pytest.approx(500.0, abs=0.01)
    assert model.swing_mv(fit, 20.0, 0.0) == pytest.approx(1000.0, abs=0.01)


def test_swing_stops_at_ground():
    assert model.swing_mv(flat_fit(), 10.0, 0.0) == pytest.approx(1200.0)


def test_swing_starts_from_the_kicked_level():
    fit = flat_fit(kick_fc=2.0, precharge_v=1.21)
    # 20 fC on 40 fF, from 2 fC on the 32 fF GBL less the precharge's 10 mV above VDD
    assert model.swing_mv(fit, 32.0, 8.0) == pytest.approx(500.0 + 62.5 - 10.0, abs=0.01)
    # a continuous column has no switch, so no kick
    assert model.swing_mv(fit, 40.0, 0.0) == pytest.approx(500.0 - 10.0, abs=0.01)


def test_coupled_drop_sums_both_sides():
    fit = flat_fit()
    assert model.coupled_drop_mv(fit, 600.0, 400.0, 40.0) == pytest.approx(0.2 * 1000.0 / 40.0)
    assert model.coupled_drop_mv(fit, 400.0, 600.0, 40.0) == model.coupled_drop_mv(fit, 600.0, 400.0, 40.0)


def test_refill_goes_as_the_square_of_the_segment():
    fit = flat_fit()
    assert model.refill_fc(fit, 8.0, fit.charged_ns) == pytest.approx(1.0)
    assert model.refill_fc(fit, 4.0, fit.charged_ns) == pytest.approx(0.25)
    assert model.refill_fc(fit, 8.0, 4 * fit.charged_ns) < 0.2


def test_segmented_one_read_drops_by_kick_and_refill():
    fit = flat_fit(kick_fc=2.0)
    assert model.segment_drop_mv(fit, 8.0, fit.charged_ns, 40.0) == pytest.approx(1000.0 * 3.0 / 40.0)
    assert model.segment_drop_mv(fit, 0.0, fit.charged_ns, 40.0) == 0.0


def test_margins_of_a_flat_fit():
    fit = flat_fit()
    assert model.sm1_mv(fit, 30.0) == pytest.approx(170.0)
    assert model.sm0_mv(fit, 500.0, 0.0) == pytest.approx(300.0, abs=0.01)


def test_fit_file_must_be_whole(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("vdd 1.08\n")
    with pytest.raises(ValueError, match="missing"):
        model.Fit.read(path)
    path.write_text("vdd 1.08 extra\n")
    with pytest.raises(ValueError, match="expected"):
        model.Fit.read(path)


def test_compiled_images_leave_the_margin():
    fit = model.Fit.read(FITTED)
    cells = words_to_cells(read_image(str(ROOT / "tests/cases/xcase6.hex")))
    worst = model.column_worst_margins(fit, cells, [False] * 128, [0] * 128)
    assert min(worst) > model.SENSING_MARGIN_MV + model.AGREEMENT_MV


def test_compile_fails_under_the_margin(tmp_path, capsys):
    lines = [line for line in FITTED.read_text().splitlines() if not line.startswith("base_mv ")]
    fitted = tmp_path / "fit.txt"
    fitted.write_text("\n".join(lines + ["base_mv 70"]) + "\n")
    assert compile_image(str(ROOT / "tests/cases/xcase6.hex"), str(tmp_path / "out"), fitted=fitted) == 2
    assert "column 123 has a predicted margin" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_compile_fails_without_fitted_values(tmp_path, capsys):
    assert compile_image(str(ROOT / "tests/cases/xcase6.hex"), str(tmp_path / "out"),
                         fitted=tmp_path / "none.txt") == 2
    assert "fitted values" in capsys.readouterr().err


def run_margins(tmp_path, fitted, image="xcase6"):
    binary = tmp_path / "margins.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    case = ROOT / "build/cases" / image
    return subprocess.run(["vvp", "-n", str(binary), f"+fit={fitted}", f"+image={ROOT}/tests/cases/{image}.hex",
                           f"+report={case}/columns.csv", f"+plan={case}/plan.inc"], capture_output=True, text=True)


@pytest.mark.parametrize("image", ["xcase2", "xcase6", "xcase7"])
def test_systemverilog_model_agrees_with_the_compiler(tmp_path, image):
    result = run_margins(tmp_path, FITTED, image)
    assert result.returncode == 0, result.stdout
    figures = parse_measures(result.stdout, ["sm0_mv", "sm1_mv"])
    sm0, sm1 = model_fit.python_margins(FITTED, image)
    assert figures["sm0_mv"] == pytest.approx(sm0, abs=0.01)
    assert figures["sm1_mv"] == pytest.approx(sm1, abs=0.01)


def test_systemverilog_model_refuses_a_garbled_fit(tmp_path):
    fitted = tmp_path / "fit.txt"
    fitted.write_text(FITTED.read_text().replace("window_ns", "windows_ns"))
    result = run_margins(tmp_path, fitted)
    assert result.returncode != 0
    assert "unknown value windows_ns" in result.stdout


def test_drop_splits_into_kick_and_refill():
    kick, refill = model_fit.split_drop(2.0 + 0.25, 2.0 + 1.0, 4.0, 8.0)
    assert kick == pytest.approx(2.0)
    assert refill == pytest.approx(1.0)


def test_coupling_averages_both_sides(tmp_path):
    netlist = tmp_path / "strip.spice"
    netlist.write_text("C1 GBL2 GBL3 1e-16\nC2 lbl3_2 lbl2_2 0.5e-16\nC3 GBL3 GBL4 3e-16\nC4 GBL3 VSS 3e-14\n")
    assert model_fit.couple_ff(netlist) == pytest.approx((0.15 + 0.3) / 2)


def test_coupling_missing_on_a_side_fails(tmp_path):
    netlist = tmp_path / "strip.spice"
    netlist.write_text("C1 GBL2 GBL3 1e-16\n")
    with pytest.raises(BlockError):
        model_fit.couple_ff(netlist)


def test_measures_must_all_be_there():
    assert parse_measures("a_b = 1.5e-3\nother = 2\n", ["a_b"]) == {"a_b": 1.5e-3}
    with pytest.raises(BlockError):
        parse_measures("a_b = failed\n", ["a_b"])


def test_macro_model_reads_the_image(tmp_path):
    bench = tmp_path / "bench.sv"
    words = [int(line, 16) for line in (ROOT / "tests/cases/default.hex").read_text().split()]
    addresses = [0, 9, 250, 1023]
    checks = "\n".join(
        f"    RA = 7'd{address >> 3}; YSEL = 8'b1 << {address & 7}; SEL_EN = 1; #2 CLK = 1; wait (TAKEN);"
        f" #0.5 CLK = 0; wait (!TAKEN); #2;"
        f" if (DOUT !== 16'h{words[address]:04x}) failures++;" for address in addresses)
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  logic RST_N = 0, CLK = 0, SEL_EN = 0, HOLD = 0;
  logic [7:0] YSEL = 0;
  logic [6:0] RA = 0;
  logic TAKEN;
  logic [15:0] DOUT;
  int failures = 0;
  arisegrom_model #(.IMAGE("{ROOT}/tests/cases/default.hex"), .REPORT("{ROOT}/build/cases/default/columns.csv"),
                    .FIT("{FITTED}")) macro (.*);
  initial begin
    #5 RST_N = 1;
{checks}
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    sources = [str(path) for path in SOURCES if path.stem != "margins"] + [str(ROOT / "model/arisegrom_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources, str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert "failures = 0" in result.stdout, result.stdout
