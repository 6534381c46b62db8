import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import mismatch_record  # noqa: E402


def write_run(root, values, seeds=None):
    """A signoff sim --out folder of loft samples; None leaves the figure out."""
    for number, value in enumerate(values, 1):
        folder = root / "spec" / "loft" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        seed = number if seeds is None else seeds[number - 1]
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
        if value is not None:
            (folder / "post.log").write_text(f"loft_dbv = {value}\n")


# STATISTICS

def test_mean_and_sigma(tmp_path):
    write_run(tmp_path, [-70.0, -80.0, -90.0])
    mean, sigma, worst = mismatch_record.statistics(mismatch_record.collect(tmp_path, 3))
    assert mean == pytest.approx(-80.0)
    assert sigma == pytest.approx(10.0)
    assert worst["value"] == -70.0


@pytest.mark.parametrize("values,sample", [([-75.0, -62.0], 2), ([-62.0, -75.0], 1)])
def test_worst_is_the_highest_in_both_orders(tmp_path, values, sample):
    write_run(tmp_path, values, seeds=[11, 12])
    worst = mismatch_record.statistics(mismatch_record.collect(tmp_path, 2))[2]
    assert worst["sample"] == sample
    assert worst["seed"] == 10 + sample


def test_failed_sample_is_kept(tmp_path):
    write_run(tmp_path, [-70.0, None, -90.0])
    samples = mismatch_record.collect(tmp_path, 3)
    assert [s["sample"] for s in samples] == [1, 2, 3]
    assert samples[1]["value"] is None and samples[1]["seed"] == 2
    text = mismatch_record.record(samples, -40, "make mismatch", "abc1234", "today", [])
    assert "| 2 | 2 | no figure" in text
    assert "2 of 3" in text


def test_sample_over_the_limit_is_listed(tmp_path):
    write_run(tmp_path, [-70.0, -35.0])
    text = mismatch_record.record(mismatch_record.collect(tmp_path, 2), -40, "c", "r", "d", [])
    assert "| 2 | 2 | -35.00 dBV, over -40 dBV |" in text
    assert "Worst | -35.00 dBV, sample 2, seed 2" in text


def test_garbled_figure_counts_as_failed(tmp_path):
    write_run(tmp_path, [-70.0, None])
    (tmp_path / "spec" / "loft" / "tt_sample_2" / "post.log").write_text("loft_dbv = nan\n")
    samples = mismatch_record.collect(tmp_path, 2)
    assert samples[1]["value"] is None


def test_fewer_runs_than_samples_shows_missing_ones(tmp_path):
    write_run(tmp_path, [-70.0])
    samples = mismatch_record.collect(tmp_path, 2)
    assert samples[1]["problem"] == "no run"


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.collect(tmp_path, 4)


def test_no_figure_at_all_fails(tmp_path):
    write_run(tmp_path, [None, None])
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.statistics(mismatch_record.collect(tmp_path, 2))


def test_single_sample_has_no_sigma(tmp_path):
    write_run(tmp_path, [-70.0])
    assert math.isnan(mismatch_record.statistics(mismatch_record.collect(tmp_path, 1))[1])


# LIMIT

def test_limit_is_read_from_the_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lo_feedthrough"\nmax = -40\n'
                    '[[spec]]\nname = "lo_feedthrough_mismatch"\nmax = -45\nsamples = 10\n')
    assert mismatch_record.limit(path) == -45


def test_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lo_feedthrough"\nmax = -40\n')
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.limit(path)
