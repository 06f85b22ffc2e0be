"""Vce extremes over mismatch samples, from made-up post logs"""

import pytest

import vce_report


def downconvert_runs(folder, figures):
    for number, (gain, high, low) in enumerate(figures, start=1):
        run = folder / "spec" / "downconvert" / f"fast_hot_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"downconvert: worst device xdut.q{number}\n"
                                      f"downconvert: lowest device xdut.r{number}\n"
                                      f"gain_db = {gain}\nidd_ma = 13\nvce_max_v = {high}\nvce_min_v = {low}\n")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_extremes_pick_the_right_sample_in_either_order(tmp_path, order):
    figures = [(11.0, 1.30, 0.45), (9.5, 1.45, 0.31), (10.0, 1.20, 0.50)]
    downconvert_runs(tmp_path, [figures[index] for index in order])
    found, failed = vce_report.samples(tmp_path)
    high, low, gain = vce_report.extremes(found)
    expected = order.index(1) + 1
    assert failed == [] and high == low == gain == expected
    assert found[high]["worst"] == f"xdut.q{expected}"
    assert found[low]["lowest"] == f"xdut.r{expected}"


def test_silent_and_garbled_samples(tmp_path):
    downconvert_runs(tmp_path, [(11.0, 1.30, 0.45)])
    silent = tmp_path / "spec" / "downconvert" / "fast_hot_sample_2"
    silent.mkdir()
    (silent / "post.log").write_text("downconvert: cannot measure\n")
    found, failed = vce_report.samples(tmp_path)
    assert list(found) == [1] and failed == [2]
    (silent / "post.log").write_text("vce_max_v = 1,4\n")
    with pytest.raises(vce_report.ReportError):
        vce_report.samples(tmp_path)
    with pytest.raises(vce_report.ReportError):
        vce_report.samples(tmp_path / "none")
    with pytest.raises(vce_report.ReportError):
        vce_report.extremes({})
