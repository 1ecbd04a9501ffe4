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


def _slice():
    import sys
    for folder in ("netlist", "benches"):
        if str(ROOT / folder) not in sys.path:
            sys.path.insert(0, str(ROOT / folder))
    import make_slice
    return make_slice


def _after(lines, marker):
    """The lines of a slice part from its comment line on."""
    for index, line in enumerate(lines):
        if line.startswith(marker):
            return lines[index:]
    raise BlockError(f"the slice generator has no part '{marker}'")


def timing_lines(row):
    """The timing block with its replica row, replica bitline and replica segment, the predecoder with its
    lines, the row's driver and line with the idle rows' stand-ins, and the precharge line, as the slice
    has them; the strip's columns are not there."""
    make_slice = _slice()
    driven = {row}
    lines = make_slice.merged_cells(False, driven)
    lines += make_slice.replica_lines()
    lines += make_slice.predecoder_lines()
    lines += make_slice.row_lines(driven)
    lines += _after(make_slice.control_lines(), "* precharge line")
    return lines


def sequencer_lines():
    """The sequencer, which latches the enable and the address while CLK is low, and its enable buffer and
    HOLD wire, as the slice has them; its column selects are left open."""
    lines = _slice().control_lines()
    for index, line in enumerate(lines):
        if line.startswith("xbys0"):
            return lines[:index]
    raise BlockError("the slice generator's control lines have no column select buffers")


def select_lines(addressed):
    """Eight segment selects, each through its gate and the slice's line to the strip (far ends ssf0 to ssf7).
    The gates are enabled by SEL_EN and held by PCH as in the predecoder; only the addressed one stays up
    once PCH falls."""
    make_slice = _slice()
    lines = ["* segment select gates, PCH from a kit buffer on its wire"]
    lines.append("xbpch pch pch_src VDD_LOGIC VSS sg13g2_buf_2")
    lines.append(make_slice.wire("pch", "pch", make_slice.WLP_LENGTH, "route"))
    for segment in range(8):
        decode = "VDD_ROW" if segment == addressed else "VSS"
        lines.append(f"xs{segment} sel_en {decode} pch ss{segment} VDD_ROW VSS select_gate")
    lines += [line for line in _after(make_slice.predecoder_lines(), "* segment selects")]
    return lines
