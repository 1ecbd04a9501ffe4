"""Run the sequencer's reset test and its bench around the macro model in Icarus, and print
unknown_outputs and failures."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["fit_values", "bitline", "coupling", "sense", "array", "arisegrom_model"]


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{source} printed {len(found)} values of {name}")
    return int(found[0])


def simulate(name, sources, work, defines=()):
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                               *(f"-D{define}" for define in defines), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"iverilog failed on {name}\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log = work / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp failed on {name}, see {log}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if "$finish called" not in result.stdout + result.stderr:
        fail(f"{name} did not reach its end, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default="rtl/sequencer.sv")
    parser.add_argument("--model", nargs="+", default=[f"model/{name}.sv" for name in MODEL],
                        help="the model's packages in order, then the model")
    parser.add_argument("--image", default="tests/cases/default.hex")
    parser.add_argument("--report", default="build/cases/default/columns.csv")
    parser.add_argument("--fit", default="")
    parser.add_argument("--work", default="build/logic")
    arguments = parser.parse_args()

    paths = {key: (ROOT / getattr(arguments, key)).resolve()
             for key in ("rtl", "image", "report", "work")}
    for key in ("rtl", "image", "report"):
        if not paths[key].is_file():
            fail(f"{key} file {paths[key]} is missing")
    model = [(ROOT / name).resolve() for name in arguments.model]
    for source in model:
        if not source.is_file():
            fail(f"model file {source} is missing")
    fit = (ROOT / arguments.fit).resolve() if arguments.fit else None
    if fit is not None and not fit.is_file():
        fail(f"fit file {fit} is missing")
    work = paths["work"]
    work.mkdir(parents=True, exist_ok=True)

    reset = simulate("reset_test", [ROOT / "tb/reset_test.sv", paths["rtl"]], work)
    unknown_outputs = figure(reset, "unknown_outputs", "reset_test")
    reset_checks = figure(reset, "checks", "reset_test")

    defines = [f'IMAGE="{paths["image"]}"', f'REPORT="{paths["report"]}"',
               f'FIT="{fit if fit else ""}"']
    bench = simulate("logic_bench", [ROOT / "tb/logic_bench.sv", paths["rtl"], *model], work, defines)
    failures = figure(bench, "failures", "logic_bench")
    bench_checks = figure(bench, "checks", "logic_bench")
    if reset_checks == 0 or bench_checks == 0:
        fail("a test ran no checks")

    for line in bench.splitlines():
        if line.startswith("failure at"):
            print(line)
    print(f"reset test: {reset_checks} checks, bench: {bench_checks} checks")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
