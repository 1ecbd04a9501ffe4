"""Strip tiling script: cells placed from the via map, and a garbled map refused."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def draw(viamap, out, name="rom_strip_test"):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    environment = dict(os.environ, STRIP_VIAMAP=str(viamap), STRIP_NAME=name, STRIP_OUT=str(out))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()),
                             str(REPO / "layout" / "strip.tcl")], env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    return result, out / f"{name}.mag"


@pytest.fixture(scope="module")
def x7_viamap(tmp_path_factory):
    out = tmp_path_factory.mktemp("x7")
    result = subprocess.run(["python3", "-m", "romc", "compile", str(CASES / "xcase7.hex"), "--out", str(out)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return out / "viamap.txt"


def test_cells_follow_the_via_map(x7_viamap, tmp_path):
    result, cell = draw(x7_viamap, tmp_path)
    assert cell.is_file(), result.stdout[-2000:]
    uses = re.findall(r"^use (\w+)", cell.read_text(), flags=re.MULTILINE)

    lines = [line for line in x7_viamap.read_text().splitlines() if not line.startswith("#")]
    rows, columns = lines[:128], {int(line.split()[0]): line.split()[1:] for line in lines[128:]}
    strip = range(121, 126)
    zeros = sum(row[column] == "0" for row in rows for column in strip)
    switches = sum(columns[column][0].count("S") for column in strip)
    dummies = sum(int(columns[column][1]) for column in strip)

    # X7: victim continuous, every other column segmented with one dummy
    assert (switches, dummies) == (16, 4)
    assert uses.count("rom_cell0") == zeros
    assert uses.count("rom_cell1") == 5 * 128 - zeros
    assert uses.count("seg_switch") == switches
    assert uses.count("seg_strap") == 20 - switches
    assert uses.count("dummy_switch") == dummies
    assert uses.count("dummy_slot") == 5 * 8 - dummies


def test_garbled_via_map_writes_no_cell(x7_viamap, tmp_path):
    lines = x7_viamap.read_text().splitlines()
    garbled = tmp_path / "viamap.txt"
    garbled.write_text("\n".join(lines[:60] + lines[61:]) + "\n")
    result, cell = draw(garbled, tmp_path)
    assert not cell.exists()
    # a row missing pulls the first column line into the rows
    assert "bad row line: 0 SSSS 1" in result.stdout + result.stderr
