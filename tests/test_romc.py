"""Compiler tests: image reading, the hand-worked image, the equations and the strip."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from romc import elements as el
from romc.array import cells_to_words, words_to_cells
from romc.cli import main
from romc.image import image_text
from romc.segmentation import Array, Column, place_dummies
from romc.strip import strip_ports

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def write_image(folder, cells, name="image.hex"):
    path = folder / name
    path.write_text(image_text(cells_to_words(cells)))
    return path


def ones_with_zeros(zeros):
    cells = np.ones((128, 128), dtype=np.uint8)
    for column, rows in zeros.items():
        cells[list(rows), column] = 0
    return cells


def compile_to(image, out, *extra):
    return main(["compile", str(image), "--out", str(out), *extra])


# Word mapping

def test_bit_15_of_address_0x3f5_is_row_126_column_125():
    words = [0] * 1024
    words[0x3F5] = 1 << 15
    cells = words_to_cells(words)
    assert cells[126, 125] == 1
    assert cells.sum() == 1
    assert cells_to_words(cells) == words


def test_bit_0_of_address_8_is_row_1_column_0():
    words = [0] * 1024
    words[8] = 1
    cells = words_to_cells(words)
    assert cells[1, 0] == 1
    assert cells.sum() == 1


# Equations with known answers

def test_heaviest_selected_read():
    # 36.8 + 2.1 + 2 * 0.17 GBL, 4.1 + 2 * 0.06 + 0.1 + 16 * 0.15 segment, 7.4 selected
    assert el.C_HEAVIEST_FF == pytest.approx(53.36, abs=1e-9)
    # 40.3 uA * 0.74 ns = 29.822 fC, over 53.36 fF
    assert el.V_MIN_MV == pytest.approx(558.9, abs=0.1)


def test_lightest_unselected_read_and_its_swing():
    assert el.read_load_ff(0, 1, selected=False) == pytest.approx(43.71, abs=1e-9)
    assert el.swing_mv(43.71) == pytest.approx(682.3, abs=0.1)


def test_victim_loads():
    assert el.victim_load_ff(continuous=False, dummies=0) == pytest.approx(46.64, abs=1e-9)
    assert el.victim_load_ff(continuous=False, dummies=2) == pytest.approx(48.16, abs=1e-9)
    assert el.victim_load_ff(continuous=True, dummies=0) == pytest.approx(80.4, abs=1e-9)


def test_coupled_drop_sums_both_sides():
    # 0.9 * 600 + 0.9 * 300 over 15.9 fF
    assert el.coupled_drop_mv(15.9, [(0.9, 600.0), (0.9, 300.0)]) == pytest.approx(50.94, abs=0.01)
    assert el.coupled_drop_mv(15.9, [(0.9, 300.0), (0.9, 600.0)]) == pytest.approx(50.94, abs=0.01)


# Dummies and lightest or heaviest segment

@pytest.mark.parametrize("heaviest, lightest, expected", [
    (1, 1, 1),     # 43.71 + 0.76 = 44.47 reaches 44.467, and 51.87 stays under 53.36
    (4, 3, 1),     # 44.01 + 0.76 = 44.77, and the heavy read 52.32 stays under 53.36
    (12, 2, 0),    # needs 1, but 52.76 + 0.76 would pass 53.36
    (16, 1, 0),    # a full segment leaves no room
    (16, 16, 0),   # 45.96 is already in the band
])
def test_place_dummies(heaviest, lightest, expected):
    assert place_dummies(heaviest, lightest) == expected


@pytest.mark.parametrize("segments", [
    (0, 1, 0, 0, 0, 0, 5, 0),
    (0, 5, 0, 0, 0, 0, 1, 0),
])
def test_lightest_and_heaviest_segment_in_both_orders(segments):
    column = Column(0, segments)
    assert column.lightest_zeros == 1
    assert column.heaviest_zeros == 5


# Hand-worked image
#
# All ones except five columns. With the element table, a GBL with d dummies
# is 36.8 + 2.1 + 0.34 + 0.76 d = 39.24 + 0.76 d fF and a switched segment with
# z zeros is 4.32 + 0.15 z fF. The heaviest selected read is 53.36 fF, so every
# unselected read must be at least 53.36 / 1.2 = 44.467 fF, and no column's own
# heaviest selected read may pass 53.36 fF.
#
# Column 10, one zero at row 5. Light 43.71 + 0.76 d >= 44.467 needs d = 1, and
#   heavy 51.11 + 0.76 d <= 53.36 allows it. One dummy, in band.
# Column 20, rows 48 to 63 (all of segment 3). Light 45.96 is in band with no
#   dummy. Heavy 53.36.
# Column 30, rows 16 to 31 and row 100. The full segment allows no dummy, so the
#   one-zero segment stays at 43.71 fF. Out of band, ratio 53.36 / 43.71 = 1.221.
# Column 40, rows 80 to 82 and 112 to 115. Light 44.01 + 0.76 d needs d = 1, and
#   heavy 51.56 + 0.76 d allows it. One dummy, in band.
# Column 50, rows 0 and 1, rows 64 to 75. Light 43.86 + 0.76 d needs 1, heavy
#   52.76 + 0.76 d allows none. Out of band, ratio 53.36 / 43.86 = 1.217.
# Every other column has no zero and is continuous with straps.
#
# Column 11 is a continuous victim (46.64 + 8 * 4.22 = 80.4 fF) beside column 10,
# whose row 5 swings 29.822 fC / 44.47 fF = 670.6 mV. Its coupling is 0.17 + 0.06 fF
# a side, so its drop is 0.23 * 670.6 / 80.4 = 1.92 mV. Column 9 sees the same
# aggressor on its right.

HAND_ZEROS = {
    10: [5],
    20: range(48, 64),
    30: list(range(16, 32)) + [100],
    40: [80, 81, 82, 112, 113, 114, 115],
    50: [0, 1] + list(range(64, 76)),
}
HAND_EXPECTED = {
    # column: (dummies, in band, band ratio, light fF, heavy fF)
    10: (1, True, 53.36 / 44.47, 44.47, 51.87),
    20: (0, True, 53.36 / 45.96, 45.96, 53.36),
    30: (0, False, 53.36 / 43.71, 43.71, 53.36),
    40: (1, True, 53.36 / 44.77, 44.77, 52.32),
    50: (0, False, 53.36 / 43.86, 43.86, 52.76),
}


@pytest.fixture
def hand_result(tmp_path):
    image = write_image(tmp_path, ones_with_zeros(HAND_ZEROS))
    out = tmp_path / "out"
    assert compile_to(image, out) == 0
    return out


def read_columns(out):
    lines = (out / "columns.csv").read_text().splitlines()
    header = lines[0].split(",")
    return {int(line.split(",")[0]): dict(zip(header, line.split(","))) for line in lines[1:]}


def test_hand_worked_decisions_and_dummies(hand_result):
    rows = read_columns(hand_result)
    assert len(rows) == 128
    for column, row in rows.items():
        if column in HAND_EXPECTED:
            dummies, in_band, ratio, light, heavy = HAND_EXPECTED[column]
            assert row["decision"] == "segmented"
            assert row["zeros"] == str(len(list(HAND_ZEROS[column])))
            assert int(row["dummies"]) == dummies
            assert row["in_band"] == ("yes" if in_band else "no")
            assert float(row["band_ratio"]) == pytest.approx(ratio, abs=1e-3)
            assert float(row["c_light_unselected_ff"]) == pytest.approx(light, abs=1e-3)
            assert float(row["c_heavy_selected_ff"]) == pytest.approx(heavy, abs=1e-3)
        else:
            assert row["decision"] == "continuous"
            assert row["dummies"] == "0"
            assert row["c_light_unselected_ff"] == ""


def test_hand_worked_victim_drop(hand_result):
    rows = read_columns(hand_result)
    for column in (9, 11):
        assert float(rows[column]["victim_load_ff"]) == pytest.approx(80.4, abs=1e-3)
        assert float(rows[column]["coupled_drop_mv"]) == pytest.approx(1.9, abs=0.1)
        assert float(rows[column]["refill_mv"]) == 0.0
    assert float(rows[12]["coupled_drop_mv"]) == 0.0


def test_hand_worked_via_map(hand_result):
    lines = (hand_result / "viamap.txt").read_text().splitlines()
    assert lines[0].startswith("# viamap 1, generated by romc from ")
    body = [line for line in lines if not line.startswith("#")]
    assert len(body) == 256

    grid = body[:128]
    for row, line in enumerate(grid):
        assert len(line) == 128
        expected = ["."] * 128
        for column, rows in HAND_ZEROS.items():
            if row in rows:
                expected[column] = "0"
        assert line == "".join(expected), f"row {row}"

    sites = {int(line.split()[0]): line.split()[1:] for line in body[128:]}
    assert sorted(sites) == list(range(128))
    for column in range(128):
        dummies = HAND_EXPECTED[column][0] if column in HAND_EXPECTED else 0
        kind = "SSSS" if column in HAND_ZEROS else "TTTT"
        assert sites[column] == [kind, str(dummies)]


def test_out_of_band_columns_warn_once_each(tmp_path, capsys):
    image = write_image(tmp_path, ones_with_zeros(HAND_ZEROS))
    assert compile_to(image, tmp_path / "out") == 0
    warnings = [line for line in capsys.readouterr().err.splitlines() if "warning" in line]
    assert len(warnings) == 2
    assert "column 30 " in warnings[0] and "1.221" in warnings[0]
    assert "column 50 " in warnings[1] and "1.217" in warnings[1]


# Worst row and neighbour swings in both orders

def victim_drop_cells(light_row, heavy_row):
    """Segmented victim 61 between aggressors 60 and 62, which swing more at light_row."""
    zeros = {61: [127], 60: [light_row], 62: [light_row]}
    heavy_segment = heavy_row // 16
    for column in (60, 62):
        zeros[column] = zeros[column] + list(range(16 * heavy_segment, 16 * heavy_segment + 16))
    return ones_with_zeros(zeros)


@pytest.mark.parametrize("light_row, heavy_row", [(20, 100), (100, 20)])
def test_worst_row_follows_the_lighter_aggressor(light_row, heavy_row):
    array = Array(victim_drop_cells(light_row, heavy_row))
    victim = array.columns[61]
    assert victim.worst_row == light_row
    # Aggressors 60 and 62 hold a full segment, so no dummy: 682.3 mV at the
    # one-zero segment. Victim 61 has one zero in segment 7, needs 1 dummy:
    # 39.24 + 0.76 + 7.4 = 47.4 fF. Drop 2 * (0.17 + 0.06) * 682.3 / 47.4.
    assert victim.victim_load_ff == pytest.approx(47.4, abs=1e-9)
    assert victim.coupled_drop_mv == pytest.approx(2 * 0.23 * 682.3 / 47.4, abs=0.01)
    assert victim.refill_mv == pytest.approx(2 * 0.06 * 682.3 / 47.4, abs=0.01)


@pytest.mark.parametrize("light_side, heavy_side", [(60, 62), (62, 60)])
def test_neighbours_in_both_orders(light_side, heavy_side):
    zeros = {61: [127], light_side: [20], heavy_side: list(range(16, 32))}
    array = Array(ones_with_zeros(zeros))
    victim = array.columns[61]
    light = el.swing_mv(el.read_load_ff(array.columns[light_side].dummies, 1, selected=False))
    heavy = el.swing_mv(el.read_load_ff(0, 16, selected=False))
    assert light == pytest.approx(670.6, abs=0.1)
    assert heavy == pytest.approx(648.9, abs=0.1)
    assert victim.worst_row == 20
    assert victim.coupled_drop_mv == pytest.approx(0.23 * (light + heavy) / 47.4, abs=0.01)


# Garbled images

GOOD_WORD = "a5a5"


def garble(lines, tmp_path, data=None):
    path = tmp_path / "bad.hex"
    if data is None:
        data = "".join(line + "\n" for line in lines).encode("ascii")
    path.write_bytes(data)
    return path


def good_lines():
    return [GOOD_WORD] * 1024


def replaced(line_number, text):
    lines = good_lines()
    lines[line_number - 1] = text
    return lines


GARBLED = {
    "empty file": (None, b"", 1, "empty"),
    "too short": (good_lines()[:1023], None, 1024, "ends after 1023 words"),
    "too long": (good_lines() + ["0000"], None, 1025, "more than 1024"),
    "bad digit": (replaced(7, "12g4"), None, 7, "bad hex digit 'g'"),
    "wider than 16 bits": (replaced(9, "10000"), None, 9, "wider than 16 bits"),
    "more than 4 digits": (replaced(11, "0ffff"), None, 11, "more than 4 hex digits"),
    "address mark": (replaced(3, "@10"), None, 3, "address"),
    "comment": (replaced(4, "// note"), None, 4, "comment"),
    "empty line": (replaced(6, ""), None, 6, "empty line"),
    "two words": (replaced(8, "12 34"), None, 8, "more than one word"),
    "leading space": (replaced(2, " 1234"), None, 2, "leading whitespace"),
    "underscore": (replaced(5, "12_4"), None, 5, "bad hex digit '_'"),
    "non-ascii": (None, ("a5a5\n" * 12 + "a\xe95\n" + "a5a5\n" * 1011).encode("latin-1"), 13, "non-ASCII"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_image_names_the_line_and_writes_nothing(name, tmp_path, capsys):
    lines, data, line, what = GARBLED[name]
    path = garble(lines, tmp_path, data)
    out = tmp_path / "out"
    assert compile_to(path, out, "--plan", "readback") == 2
    error = capsys.readouterr().err
    assert error.startswith(f"{path}:{line}: "), error
    assert what in error
    assert not out.exists()


def test_missing_image_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert compile_to(tmp_path / "absent.hex", out) == 2
    assert "absent.hex" in capsys.readouterr().err
    assert not out.exists()


def test_loose_but_legal_image_is_accepted(tmp_path):
    lines = ["F", "ab  ", "0\r", "FFFF"] + ["1"] * 1020
    path = garble(None, tmp_path, ("\n".join(lines)).encode("ascii"))
    out = tmp_path / "out"
    assert compile_to(path, out) == 0
    assert (out / "viamap.txt").exists()


def test_command_line_exit_status(tmp_path):
    path = garble(replaced(7, "12g4"), tmp_path)
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "romc", "compile", str(path), "--out", str(out)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr.strip() == f"{path}:7: bad hex digit 'g' in '12g4'"
    assert not out.exists()


# Strip netlist

def strip_lines(out):
    text = (out / "strip.sp").read_text()
    return text, text.replace("\n+", " ").splitlines()


@pytest.fixture(scope="module")
def x7_strip(tmp_path_factory):
    out = tmp_path_factory.mktemp("x7")
    assert compile_to(CASES / "xcase7.hex", out) == 0
    return out


def test_strip_ports_in_fixed_order(x7_strip):
    text, lines = strip_lines(x7_strip)
    assert text.splitlines()[0].startswith("* generated by romc from ")
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[1] == "rom_strip_xcase7"
    ports = header.split()[2:]
    expected = ([f"WL{row}" for row in range(128)] + [f"SS{s}" for s in range(8)]
                + ["GBL1", "GBL2", "GBL3", "GBL4", "GBL5", "VSS"])
    assert ports == expected == strip_ports()
    assert lines[-1] == ".ends rom_strip_xcase7"


def test_strip_cells_switches_and_dummies(x7_strip):
    _, lines = strip_lines(x7_strip)
    words = [(CASES / "xcase7.hex").read_text().split()]
    cells = words_to_cells([int(word, 16) for word in words[0]])
    report = read_columns(x7_strip)

    instances = [line.split() for line in lines if line.startswith("x")]
    by_name = {parts[0]: parts for parts in instances}
    cell_lines = [parts for parts in instances if parts[0].startswith("xcell")]
    assert len(cell_lines) == 5 * 128

    for k in range(1, 6):
        column = 120 + k
        continuous = report[column]["decision"] == "continuous"
        for row in range(128):
            kind = "rom_cell0" if cells[row, column] == 0 else "rom_cell1"
            line = f"GBL{k}" if continuous else f"lbl{k}_{row // 16}"
            assert by_name[f"xcell{k}_{row}"] == [f"xcell{k}_{row}", f"WL{row}", line, "VSS", kind]

        for site in range(4):
            up, down = 2 * site + 1, 2 * site
            if continuous:
                assert f"xswitch{k}_{site}" not in by_name
            else:
                assert by_name[f"xswitch{k}_{site}"][1:] == [
                    f"GBL{k}", f"lbl{k}_{up}", f"lbl{k}_{down}", f"SS{up}", f"SS{down}", "VSS", "seg_switch"]

        dummies = [parts for parts in instances if parts[0].startswith(f"xdummy{k}_")]
        assert len(dummies) == int(report[column]["dummies"])
        assert all(parts[1:] == [f"GBL{k}", "VSS", "dummy_switch"] for parts in dummies)

    # X7: the victim has no zero, the aggressors one each
    assert "xswitch3_0" not in by_name and "xswitch2_0" in by_name
    assert report[123]["dummies"] == "0" and report[122]["dummies"] == "1"


def test_strip_has_no_estimated_wire(x7_strip):
    text, lines = strip_lines(x7_strip)
    assert "cparasitic" not in text and "seg_strap" not in text
    kinds = {line.split()[-1] for line in lines if line.startswith("x")}
    assert kinds == {"rom_cell0", "rom_cell1", "seg_switch", "dummy_switch"}


def test_wrapper_holds_the_leaf(x7_strip):
    lines = (x7_strip / "strip.inc").read_text().replace("\n+", " ").splitlines()
    assert lines[0].startswith("* generated by romc")
    assert lines[1].split() == [".subckt", "rom_strip"] + strip_ports()
    assert lines[2].split() == ["xarray"] + strip_ports() + ["rom_strip_xcase7"]
    assert lines[3:] == [".ends rom_strip"]
