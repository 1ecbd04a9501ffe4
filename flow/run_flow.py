"""Run the kit's stock OpenROAD flow on the sequencer and print its slack and route violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "flow"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^corner (\w+) (setup_slack_ns|hold_slack_ns) (\S+)$", re.MULTILINE)


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        fail(f"{command[0]} failed, see {log}\n" + "\n".join(tail))


def gate_netlist(work):
    subprocess.run(["make", "-s", "-f", "flow/sequencer.mk", "build/sequencer/sequencer.json"],
                   cwd=ROOT, check=True)
    netlist = work / "sequencer.v"
    run(["yosys", "-q", "-p",
         f"read_json {ROOT / 'build/sequencer/sequencer.json'}; hierarchy -top sequencer; "
         f"write_verilog -noattr -selected {netlist}"], work / "netlist.log")
    return netlist


def corner_slack(text, corner, source):
    found = {}
    for match_corner, name, value in SLACK.findall(text):
        if match_corner != corner or name in found:
            fail(f"{source} has an unexpected or repeated {name} for {match_corner}")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        # OpenSTA prints INF when no path is timed, which is no figure
        if not math.isfinite(found[name]):
            fail(f"{name} for {corner} is '{value}' in {source}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            fail(f"no {name} for {corner} in {source}")
    return found


def worst(corners):
    return {name: min(slack[name] for slack in corners) for name in ("setup_slack_ns", "hold_slack_ns")}


def slack(results, flow_home, work):
    corners = []
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner, FLOW_HOME=flow_home,
                   FLOW_SOURCE=str(SOURCE),
                   FLOW_LIBERTY=f"{flow_home}/platforms/ihp-sg13g2/lib/{liberty}")
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(SOURCE / "flow_timing.tcl")], log, env)
        corners.append(corner_slack(log.read_text(), corner, log))
    return worst(corners)


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"{metrics} is missing")
    try:
        value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    except (json.JSONDecodeError, AttributeError):
        fail(f"{metrics} is not a metrics file")
    if not isinstance(value, int) or isinstance(value, bool):
        fail(f"{metrics} has no count of route violations")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="build folder, under the project")
    parser.add_argument("--cores", type=int, help="cores for the flow, all of them by default")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    work = (ROOT / arguments.work).resolve()
    # A stale stage of an earlier run must not stand in for this one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    netlist = gate_netlist(work)
    orfs = ["make", "-C", flow_home, f"DESIGN_CONFIG={SOURCE / 'config.mk'}", f"WORK_HOME={work}",
            f"FLOW_SOURCE={SOURCE}", f"FLOW_NETLIST={netlist}", "finish"]
    if arguments.cores:
        orfs.append(f"NUM_CORES={arguments.cores}")
    run(orfs, work / "orfs.log")

    variant = Path("ihp-sg13g2") / "sequencer" / "base"
    figures = slack(work / "results" / variant, flow_home, work)
    figures["route_violations"] = route_violations(work / "logs" / variant)

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"flow took {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
