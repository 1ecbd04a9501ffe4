"""Coupling bench on a stand-in strip of known capacitors."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from romc.strip import strip_ports

REPO = Path(__file__).resolve().parents[1]
VICTIM_FF = 80.0
AGGRESSOR_FF = 50.0


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def stand_in(left_ff, right_ff):
    ports = " ".join(strip_ports())
    return "\n".join([
        f".subckt rom_strip_xcase8 {ports}",
        f"xground3 GBL3 VSS cparasitic c={VICTIM_FF}f",
        f"xground2 GBL2 VSS cparasitic c={AGGRESSOR_FF}f",
        f"xground4 GBL4 VSS cparasitic c={AGGRESSOR_FF}f",
        f"xground1 GBL1 VSS cparasitic c={AGGRESSOR_FF}f",
        f"xground5 GBL5 VSS cparasitic c={AGGRESSOR_FF}f",
        f"xleft GBL2 GBL3 cparasitic c={left_ff}f",
        f"xright GBL3 GBL4 cparasitic c={right_ff}f",
        ".ends rom_strip_xcase8",
    ])


def run_bench(folder, strip):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    spiceinit = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    deck = [
        "* coupling bench on a stand-in strip",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".param vdd=1.2",
        ".temp 25",
        ".option method=gear reltol=1e-4",
        strip,
        f".include {REPO / 'benches' / 'coupling.inc'}",
        ".end",
    ]
    (folder / "coupling.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "coupling.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, flags=re.MULTILINE)}
    return result, figures


def expected(near_ff, far_ff):
    # the precharge PMOS drain adds about 0.5 fF to the victim, well inside the tolerance
    return near_ff / (VICTIM_FF + near_ff + far_ff)


@pytest.mark.parametrize("left_ff, right_ff", [(10.0, 4.0), (4.0, 10.0)])
def test_each_side_against_its_own_capacitor(tmp_path, left_ff, right_ff):
    result, figures = run_bench(tmp_path, stand_in(left_ff, right_ff))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    left, right = expected(left_ff, right_ff), expected(right_ff, left_ff)
    assert figures["coupling_left"] == pytest.approx(left, rel=0.05)
    assert figures["coupling_right"] == pytest.approx(right, rel=0.05)
    assert figures["coupling_ratio"] == pytest.approx(max(left, right), rel=0.05)

    # each aggressor steps by nearly the whole supply
    assert figures["aggressor_left_mv"] > 1100 and figures["aggressor_right_mv"] > 1100


def test_missing_strip_fails(tmp_path):
    result, figures = run_bench(tmp_path, "* no strip")
    assert result.returncode != 0
    assert "coupling_ratio" not in figures
