"""Sequencer reset test and bench in Icarus, and the figures of the flow script."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
FIT = ROOT / "tests" / "cases" / "model_fit_tt.txt"
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
import run_logic  # noqa: E402


def rtl_copy(tmp_path, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, f"{old!r} is not in the RTL once"
    copy = tmp_path / "sequencer.sv"
    copy.write_text(source.replace(old, new))
    return copy


def reset_test(rtl, work):
    text = run_logic.simulate("reset_test", [ROOT / "tb/reset_test.sv", rtl], work)
    return run_logic.figure(text, "unknown_outputs", "reset_test"), run_logic.figure(text, "checks", "reset_test")


def run_bench(rtl, work):
    result = subprocess.run([sys.executable, str(ROOT / "tb/run_logic.py"), "--rtl", str(rtl),
                             "--fit", str(FIT), "--work", str(work)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return run_logic.figure(result.stdout, "failures", "run_logic")


# Reset test

def test_reset_test_passes_the_rtl(tmp_path):
    assert reset_test(RTL, tmp_path) == (0, 72)


def test_reset_test_counts_an_undriven_output(tmp_path):
    # SEL_EN is one bit, unknown in every one of the 72 checks
    copy = rtl_copy(tmp_path, "    SEL_EN = enable_latched;\n", "")
    assert reset_test(copy, tmp_path) == (72, 72)


def test_reset_test_counts_a_latch_without_clear(tmp_path):
    copy = rtl_copy(tmp_path, "      Q <= 1'b0;\n    else if (!GATE_N)", "      Q <= Q;\n    else if (!GATE_N)")
    unknown, checks = reset_test(copy, tmp_path)
    assert unknown > 0 and checks == 72


# Bench around the model

def test_bench_passes_the_rtl(tmp_path):
    assert run_bench(RTL, tmp_path) == 0


def test_bench_catches_input_latches_open_during_a_read(tmp_path):
    copy = rtl_copy(tmp_path, "assign inputs_shut = CLK | (reading & ~decided);",
                    "assign inputs_shut = CLK;")
    assert run_bench(copy, tmp_path) > 0


def test_bench_catches_the_sense_latch_clear_racing_its_set(tmp_path):
    copy = rtl_copy(tmp_path, ".RESET_B(RST_N & (CLK | TAKEN)),", ".RESET_B(RST_N & CLK),")
    assert run_bench(copy, tmp_path) > 0


def test_bench_catches_a_read_started_by_the_ungated_clock(tmp_path):
    copy = rtl_copy(tmp_path, ".GATE   (clock_gated),", ".GATE   (CLK),")
    assert run_bench(copy, tmp_path) > 0


def test_runner_fails_on_a_missing_image(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tb/run_logic.py"), "--image",
                             str(tmp_path / "none.hex"), "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr


def test_figure_must_appear_once():
    assert run_logic.figure("failures = 3\nchecks = 9\n", "failures", "text") == 3
    for text in ("checks = 9\n", "failures = 3\nfailures = 0\n", "failures = three\n"):
        with pytest.raises(SystemExit):
            run_logic.figure(text, "failures", "text")


# Flow figures

def test_corner_slack_reads_both_figures():
    text = "x\ncorner slow setup_slack_ns 0.3231\ncorner slow hold_slack_ns -0.0120\n"
    assert run_flow.corner_slack(text, "slow", "log") == {"setup_slack_ns": 0.3231,
                                                           "hold_slack_ns": -0.012}


@pytest.mark.parametrize("text", [
    "corner slow setup_slack_ns 0.3\n",
    "corner slow setup_slack_ns 0.3\ncorner slow hold_slack_ns INF\n",
    "corner fast setup_slack_ns 0.3\ncorner fast hold_slack_ns 0.1\n",
    "corner slow setup_slack_ns 0.3\ncorner slow setup_slack_ns 0.2\ncorner slow hold_slack_ns 0.1\n",
])
def test_corner_slack_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(SystemExit):
        run_flow.corner_slack(text, "slow", "log")


def test_worst_takes_the_least_of_each_in_either_order():
    slow = {"setup_slack_ns": 0.2, "hold_slack_ns": 0.5}
    fast = {"setup_slack_ns": 0.7, "hold_slack_ns": -0.1}
    expected = {"setup_slack_ns": 0.2, "hold_slack_ns": -0.1}
    assert run_flow.worst([slow, fast]) == expected
    assert run_flow.worst([fast, slow]) == expected


def test_route_violations_read_and_rejected(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 7}')
    assert run_flow.route_violations(tmp_path) == 7
    for text in ('{"detailedroute__route__wirelength": 100}', '{"detailedroute__route__drc_errors": 1.5}',
                 "not json"):
        metrics.write_text(text)
        with pytest.raises(SystemExit):
            run_flow.route_violations(tmp_path)
    metrics.unlink()
    with pytest.raises(SystemExit):
        run_flow.route_violations(tmp_path)
