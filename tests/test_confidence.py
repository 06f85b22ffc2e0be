"""Chi-square interval of a sample sigma against table values"""

import math

import pytest

import confidence as stats


@pytest.mark.parametrize("probability, freedom, expected", [
    (0.95, 1, 3.8415), (0.05, 29, 17.708), (0.95, 29, 42.557), (0.5, 10, 9.3418), (0.99, 2, 9.2103)])
def test_chi_square_quantile_matches_the_tables(probability, freedom, expected):
    assert stats.chi_square_quantile(probability, freedom) == pytest.approx(expected, abs=2e-3)


def test_chi_square_cdf_of_two_degrees_is_exponential():
    for x in (0.1, 1.0, 3.0, 12.0):
        assert stats.chi_square_cdf(x, 2) == pytest.approx(1 - math.exp(-x / 2), rel=1e-9)


def test_sigma_interval_of_thirty_samples():
    low, high = stats.sigma_interval(2.0, 30)
    assert low == pytest.approx(2.0 * math.sqrt(29 / 42.557), rel=1e-4)
    assert high == pytest.approx(2.0 * math.sqrt(29 / 17.708), rel=1e-4)
    assert low < 2.0 < high


def test_sample_sigma_uses_n_minus_one_and_refuses_bad_input():
    assert stats.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert stats.sample_sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        stats.sample_sigma([1.0])
    with pytest.raises(ValueError):
        stats.sample_sigma([1.0, float("nan")])
    with pytest.raises(ValueError):
        stats.chi_square_quantile(1.5, 29)


def offset_runs(folder, figures):
    """A run folder of the offset bench with one post.log a sample."""
    for number, (vos, shift, lo2) in enumerate(figures, start=1):
        run = folder / "spec" / "offset" / f"slow_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"offset: reading x\nvos_mv = {vos}\nvos_off_mv = {2 * vos}\n"
                                      f"shift_mv = {shift}\nlo2_dbc = {lo2}\n")


def test_offset_report_sigma_and_worst_samples_in_either_order(tmp_path):
    import offset_report
    offset_runs(tmp_path / "a", [(1.0, 0.5, -50.0), (3.0, 2.5, -40.0), (2.0, 1.0, -45.0)])
    offset_runs(tmp_path / "b", [(2.0, 1.0, -45.0), (3.0, 2.5, -40.0), (1.0, 0.5, -50.0)])
    for folder, worst in (("a", 2), ("b", 2)):
        found, failed = offset_report.samples(tmp_path / folder)
        result = offset_report.summary(found)
        assert failed == [] and result["count"] == 3
        assert result["vos_mv"][0] == pytest.approx(1.0)
        assert result["vos_off_mv"][0] == pytest.approx(2.0)
        assert result["vos_mv"][1] < 1.0 < result["vos_mv"][2]
        assert result["shift_mv"] == (2.5, worst)
        assert result["lo2_dbc"] == (-40.0, worst)


def test_offset_report_counts_a_silent_sample_and_refuses_garbage(tmp_path):
    import offset_report
    offset_runs(tmp_path, [(1.0, 0.5, -50.0), (3.0, 2.5, -40.0)])
    silent = tmp_path / "spec" / "offset" / "slow_cold_sample_3"
    silent.mkdir()
    (silent / "post.log").write_text("offset: cannot measure\n")
    found, failed = offset_report.samples(tmp_path)
    assert sorted(found) == [1, 2] and failed == [3]
    (silent / "post.log").write_text("vos_mv = 1.2.3\n")
    with pytest.raises(offset_report.ReportError):
        offset_report.samples(tmp_path)
    with pytest.raises(offset_report.ReportError):
        offset_report.samples(tmp_path / "none")
    with pytest.raises(offset_report.ReportError):
        offset_report.summary({1: found[1]})
