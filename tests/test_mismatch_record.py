import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch_record", ROOT / "benches" / "mismatch_record.py")
mismatch_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_record)


def sample(margin, errors=0):
    return {"errors": errors, "input_margin_mv": margin + 5, "offset_mv": 5.0, "margin_mv": margin}


def test_known_mean_sigma_and_worst():
    result = mismatch_record.summary({1: sample(200.0), 2: sample(210.0), 3: sample(220.0)})
    assert result["mean_mv"] == pytest.approx(210.0)
    assert result["sigma_mv"] == pytest.approx(10.0)
    assert (result["worst_seed"], result["worst_mv"]) == (1, 200.0)


def test_worst_in_both_orders():
    first = mismatch_record.summary({1: sample(190.0), 2: sample(230.0)})
    second = mismatch_record.summary({1: sample(230.0), 2: sample(190.0)})
    assert (first["worst_seed"], second["worst_seed"]) == (1, 2)
    assert first["worst_mv"] == second["worst_mv"] == 190.0


def test_failing_samples_are_counted():
    result = mismatch_record.summary({1: sample(200.0, errors=1), 2: sample(210.0)})
    assert result["failing_samples"] == 1


def test_one_sample_is_too_few():
    with pytest.raises(mismatch_record.RecordError, match="too few"):
        mismatch_record.summary({1: sample(200.0)})


def test_missing_figure_fails():
    with pytest.raises(mismatch_record.RecordError, match="offset_mv"):
        mismatch_record.sample_figures("errors = 0\n", "input_margin_mv = 210\nmargin_mv = 205\n")


def test_garbled_figure_fails():
    with pytest.raises(mismatch_record.RecordError, match="unreadable"):
        mismatch_record.sample_figures("errors = 0\n", "input_margin_mv = 210\noffset_mv = five\nmargin_mv = 205\n")


def test_collect_reads_each_sample(tmp_path):
    for seed, margin in ((1, 200.0), (2, 190.0)):
        place = tmp_path / f"slow_sample_{seed}"
        place.mkdir()
        (place / "run.log").write_text("errors              =  0.000000e+00\n")
        (place / "post.log").write_text(f"input_margin_mv = {margin + 3}\noffset_mv = 3.0\nmargin_mv = {margin}\n")
    samples = mismatch_record.collect(tmp_path)
    assert sorted(samples) == [1, 2]
    assert samples[2]["margin_mv"] == 190.0
