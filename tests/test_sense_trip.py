import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sense_trip", ROOT / "benches" / "sense_trip.py")
sense_trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense_trip)

CASES = pathlib.Path(__file__).parent / "cases" / "sense_trip"


def read(name):
    return (CASES / name).read_text()


def test_known_trips_and_history():
    trips, spread = sense_trip.history(read("history.log"))
    assert trips["after0-4.5"] == pytest.approx(2.5)
    assert trips["after1-4.5"] == pytest.approx(-1.5)
    assert trips["after0-10"] == pytest.approx(0.5)
    assert spread == pytest.approx(4.0)


def test_history_is_the_same_in_either_order():
    lines = read("history.log").splitlines()
    _, forward = sense_trip.history("\n".join(lines))
    _, backward = sense_trip.history("\n".join(reversed(lines)))
    assert forward == backward == pytest.approx(4.0)


def test_figure_names():
    assert sense_trip.figure_name("after0-4.5") == "trip_after0_4p5_mv"
    assert sense_trip.figure_name("after1-10") == "trip_after1_10_mv"


def test_margin_takes_the_offset_with_its_sign():
    assert sense_trip.margin(600.0, 200.0, 8.0) == pytest.approx(192.0)
    assert sense_trip.margin(600.0, 200.0, -8.0) == pytest.approx(208.0)


def test_margin_picks_the_smaller_side_in_both_orders():
    assert sense_trip.margin(100.0, 300.0, 10.0) == pytest.approx(110.0)
    assert sense_trip.margin(300.0, 100.0, 10.0) == pytest.approx(90.0)


def test_unbracketed_search_fails():
    with pytest.raises(sense_trip.TripError, match="did not bracket"):
        sense_trip.history(read("unbracketed.log"))


def test_decisions_out_of_order_fail():
    with pytest.raises(sense_trip.TripError, match="lies above"):
        sense_trip.history(read("crossed.log"))


def test_garbled_trial_line_fails():
    with pytest.raises(sense_trip.TripError, match="unreadable"):
        sense_trip.history(read("garbled.log"))


def test_empty_log_fails():
    with pytest.raises(sense_trip.TripError, match="no trial"):
        sense_trip.history("bench_failures = 0\n")


def test_missing_margin_figure_fails():
    with pytest.raises(sense_trip.TripError, match="sm1_mv"):
        sense_trip.figures("sm0_mv = 600\n", ["sm0_mv", "sm1_mv"])


def test_sample_deck_keeps_the_header_and_cuts_the_cases():
    run_deck = read("mismatch_run.sp")
    deck = sense_trip.sample_deck(run_deck, "1.08")
    assert deck.startswith("* run at ss")
    assert ".option seed=7" in deck
    assert "set cadences = ( 4.5 )" in deck
    assert "set previous_values = ( 0 )" in deck
    assert deck.rstrip().endswith(".param vdd=1.08\n.end".rstrip())
    assert "../cells/" not in deck
    assert f".include {sense_trip.ROOT / 'benches' / 'reference.inc'}" in deck
    assert f".include {sense_trip.ROOT / 'benches' / 'bit_path.inc'}" in deck


def test_sample_deck_without_header_fails():
    with pytest.raises(sense_trip.TripError, match="cells.spice"):
        sense_trip.sample_deck("* a deck\n.option seed=7\n", "1.08")


def test_kit_cells_adds_the_missing_buffers_from_the_kit(tmp_path, monkeypatch):
    names = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_16", "sg13g2_inv_1"]
    library = tmp_path / sense_trip.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text("".join(f".subckt {name} X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                               for name in names))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = "".join(f".subckt {name} X A VDD VSS\n.ends {name}\n" for name in names if name != "sg13g2_buf_16")
    added = sense_trip.kit_cells("xb1 a b vdd 0 sg13g2_buf_1\n", cells)
    assert ".subckt sg13g2_buf_16" in added
    assert ".subckt sg13g2_buf_2" not in added


def test_kit_cells_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sense_trip.TripError):
        sense_trip.kit_cells("", "")
