"""The model's block runs at one corner: decks written around the project's block decks and run in ngspice."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROJECT_CELLS = ["col_mux", "dummy_switch", "out_latch", "precharge", "pulse_gen", "rom_cell0", "rom_cell1",
                 "row_predecoder", "seg_switch", "sense_amp", "wl_driver"]
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class BlockError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def includes(env):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    files = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], str(kit), str(ROOT / "build/sequencer/sequencer.sp")]
    files += [str(ROOT / "cells" / f"{cell}.sp") for cell in PROJECT_CELLS]
    for name in files:
        if not pathlib.Path(name).is_file():
            raise BlockError(f"missing include {name}")
    return [f".include {name}" for name in files]


def parse_measures(text, expected):
    values = {name.lower(): float(value) for name, value in MEASURE.findall(text)}
    missing = [name for name in expected if name not in values]
    if missing:
        raise BlockError(f"measures not found: {', '.join(missing)}")
    return {name: values[name] for name in expected}


def run(deck, name, env, expected, params=None, extra=()):
    """Runs a block deck from the project's root with the corner's header, cells and parameters."""
    lines = [line for line in (ROOT / deck).read_text().splitlines() if line.strip().lower() != ".end"]
    body = [lines[0], *includes(env)]
    body += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    body += lines[1:] + list(extra) + [".end"]
    path = pathlib.Path(env["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text("\n".join(body) + "\n")
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    # The stimulus's own read checks fall outside a block run's shorter span; only other errors void it
    if result.returncode != 0 or re.search(r"^\s*Error(?!: measure)", result.stdout + result.stderr, re.MULTILINE):
        raise BlockError(f"{name}: ngspice failed (see {log})")
    return parse_measures(result.stdout, expected)
