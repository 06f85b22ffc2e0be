import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import flow_bench  # noqa: E402
import flow_reports  # noqa: E402
import logic_bench  # noqa: E402


# Slack report
def test_slack_known_answer():
    slack = flow_reports.read_slack(CASES / "logic_slack.rpt")
    assert slack["slow"] == {"setup": 0.412, "hold": 0.9035}
    assert slack["fast"] == {"setup": 15.1715, "hold": -0.0312}


def test_worst_slack_in_both_orders():
    slack = flow_reports.read_slack(CASES / "logic_slack.rpt")
    # setup is the worse at slow, hold at fast
    assert flow_reports.worst_slack(slack, "slow") == 0.412
    assert flow_reports.worst_slack(slack, "fast") == -0.0312


@pytest.mark.parametrize("name", ["logic_slack_garbled.rpt", "logic_slack_missing.rpt",
                                  "logic_slack_unconstrained.rpt", "logic_absent.rpt"])
def test_slack_bad_report_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_slack(CASES / name)


# Detailed routing report
def test_route_violations_known_answer():
    counts = flow_reports.count_route_violations(CASES / "logic_route_drc.rpt")
    assert counts == {"Short": 2, "Metal3 Spacing": 1}


def test_route_report_empty_is_clean():
    assert sum(flow_reports.count_route_violations(CASES / "logic_route_drc_empty.rpt").values()) == 0


@pytest.mark.parametrize("name", ["logic_route_drc_garbled.rpt", "logic_absent.rpt"])
def test_route_bad_report_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.count_route_violations(CASES / name)


# KLayout marker database
def test_drc_markers_known_answer():
    assert flow_reports.count_drc_markers(CASES / "logic_drc.lyrdb") == {"M1.b": 2, "V1.a": 1}


def test_drc_clean_database():
    assert sum(flow_reports.count_drc_markers(CASES / "logic_drc_clean.lyrdb").values()) == 0


@pytest.mark.parametrize("name", ["logic_drc_truncated.lyrdb", "logic_slack.rpt", "logic_absent.lyrdb"])
def test_drc_bad_database_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.count_drc_markers(CASES / name)


# Metal filler macro
def test_metal_filler_distances_known_answer():
    text = flow_bench.metal_filler((CASES / "logic_filler_metal.lym").read_text(), 0.8)
    for metal in range(1, 6):
        assert f"'distance_m{metal}' => 0.8" in text
    assert "=> 1.5" not in text and "=> 2.0" not in text
    assert "distance_m1_s = distances['distance_m1']" in text


@pytest.mark.parametrize("name", ["logic_filler_metal_garbled.lym", "logic_slack.rpt"])
def test_metal_filler_bad_macro_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.metal_filler((CASES / name).read_text(), 0.8)


# Bench output
def test_bench_figures_known_answer():
    text = (CASES / "logic_bench_output.txt").read_text()
    assert logic_bench.parse_figures(text) == {"failures": 3, "reset_unknown": 1}


@pytest.mark.parametrize("name", ["logic_bench_unfinished.txt", "logic_bench_garbled.txt"])
def test_bench_bad_output_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figures((CASES / name).read_text())


# Bench runs
def test_bench_passes_register(tmp_path):
    figures = logic_bench.run([logic_bench.BENCH, logic_bench.RTL], tmp_path)
    assert figures == {"failures": 0, "reset_unknown": 0}


def test_bench_catches_lsb_first(tmp_path):
    text = logic_bench.RTL.read_text()
    slip = text.replace("{frame[6:0], tm_sdi}", "{tm_sdi, frame[7:1]}")
    assert slip != text
    (tmp_path / "bhamix_tm.sv").write_text(slip)
    figures = logic_bench.run([logic_bench.BENCH, tmp_path / "bhamix_tm.sv"], tmp_path / "run")
    assert figures["failures"] > 0


def test_bench_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run([logic_bench.BENCH, CASES / "logic_absent.sv"], tmp_path)
