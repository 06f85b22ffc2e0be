"""Vce over mismatch and LO level, from made-up post logs"""

from pathlib import Path

import pytest

import vce_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = str(CASES / "vce_rows.toml")
LEVELS = (0.2518, 0.3557, 0.5024)

# gain, largest and smallest Vce of samples 1 to 3 of each case
RECORD = {
    "slow_cold": {
        0.2518: [(8.0, 1.20, 0.40), (7.5, 1.25, 0.42), (8.2, 1.22, 0.33)],
        0.3557: [(10.0, 1.30, 0.45), (10.5, 1.28, 0.44), (9.8, 1.31, 0.46)],
        0.5024: [(11.0, 1.40, 0.38), (11.2, 1.44, 0.36), (10.9, 1.42, 0.37)],
    },
    "fast_hot": {
        0.2518: [(6.5, 1.35, 0.36), (6.4, 1.36, 0.37), (6.6, 1.34, 0.38)],
        0.3557: [(8.0, 1.41, 0.34), (8.1, 1.43, 0.35), (7.9, 1.42, 0.36)],
        0.5024: [(9.9, 1.52, 0.31), (10.1, 1.48, 0.29), (10.0, 1.47, 0.32)],
    },
}


def run_folder(folder, corner, level, number):
    return folder / "spec" / "downconvert" / f"{corner}_lo_emf_{level}_sample_{number}"


def write_case(folder, corner, level, figures):
    for number, (gain, high, low) in enumerate(figures, start=1):
        run = run_folder(folder, corner, level, number)
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"downconvert: worst device xdut.q{number}\n"
                                      f"downconvert: lowest device xdut.r{number}\n"
                                      f"gain_db = {gain}\nidd_ma = 13\nvce_max_v = {high}\nvce_min_v = {low}\n")


def write_record(folder, record=RECORD):
    for corner, levels in record.items():
        for level, figures in levels.items():
            write_case(folder / corner, corner, level, figures)


def report(tmp_path, capsys):
    code = vce_report.main([ROWS] + [f"{corner}={tmp_path / corner}" for corner in RECORD])
    return code, capsys.readouterr().out.splitlines()


def test_record_settings_of_the_make_target():
    levels, count = vce_report.record_settings(ROOT / "benches" / "vce_mismatch.toml")
    assert levels == LEVELS and count == 30
    assert [round(vce_report.lo_dbm(level), 2) for level in levels] == [-8.0, -5.0, -2.0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_picks_in_either_order(tmp_path, order):
    figures = [(9.5, 1.30, 0.45), (11.0, 1.45, 0.50), (10.0, 1.20, 0.31)]
    write_case(tmp_path, "fast_hot", 0.5024, [figures[index] for index in order])
    found = vce_report.cases(tmp_path, "fast_hot", LEVELS, 3)
    assert found[0.2518] == ({}, {1: "no run folder", 2: "no run folder", 3: "no run folder"})
    case, failed = found[0.5024]
    high, low, gain = vce_report.extremes(case)
    assert failed == {}
    assert (high, low, gain) == (order.index(1) + 1, order.index(2) + 1, order.index(0) + 1)
    assert case[high]["worst"] == f"xdut.q{high}" and case[low]["lowest"] == f"xdut.r{low}"


def test_report_of_a_known_record(tmp_path, capsys):
    write_record(tmp_path)
    code, lines = report(tmp_path, capsys)
    assert code == 0
    assert lines[0] == "# Vce over mismatch and LO level"
    assert "`signoff sim" in lines[4] and "--samples 3`" in lines[4] and "-8 dBm, -5 dBm and -2 dBm" in lines[4]
    assert ("| slow_cold | -8 dBm | 1.250 V (sample 2) | `xdut.q2` | 0.330 V (sample 3) | `xdut.r3` | "
            "7.50 dB (sample 2) |") in lines
    assert ("| fast_hot | -2 dBm | 1.520 V (sample 1) | `xdut.q1` | 0.290 V (sample 2) | `xdut.r2` | "
            "9.90 dB (sample 1) |") in lines
    assert "| slow_cold | -8 dBm | 3 of 3 | none | met | outside |" in lines
    assert "| slow_cold | -5 dBm | 3 of 3 | none | met | within |" in lines
    assert "| fast_hot | -5 dBm | 3 of 3 | none | met | outside |" in lines
    assert "| fast_hot | -2 dBm | 3 of 3 | none | fails | outside |" in lines
    assert lines[-1] == "- At fast_hot with the LO at -2 dBm, sample 1 rose above 1.5 V and sample 2 fell below 0.3 V."
    assert sum(line.startswith("- At ") for line in lines) == 1


def test_report_within_limits(tmp_path, capsys):
    record = {"slow_cold": RECORD["slow_cold"], "fast_hot": RECORD["slow_cold"]}
    write_record(tmp_path, record)
    code, lines = report(tmp_path, capsys)
    assert code == 0
    assert lines[-1] == "Every sample of every case gave figures and stays within 0.3 to 1.5 V."


def test_missing_and_garbled_samples_are_failures(tmp_path, capsys):
    write_record(tmp_path)
    folder = tmp_path / "slow_cold"
    run_folder(folder, "slow_cold", 0.3557, 1).joinpath("post.log").write_text("vce_max_v = 1,4\n")
    run_folder(folder, "slow_cold", 0.3557, 2).joinpath("post.log").unlink()
    run_folder(folder, "slow_cold", 0.3557, 3).joinpath("post.log").write_text("downconvert: cannot measure\n")
    for number in (1, 2, 3):
        (run_folder(folder, "slow_cold", 0.5024, number) / "post.log").write_text("gain_db = 11\n")
    (run_folder(folder, "slow_cold", 0.2518, 3) / "post.log").unlink()
    run_folder(folder, "slow_cold", 0.2518, 3).rmdir()

    found = vce_report.cases(folder, "slow_cold", LEVELS, 3)
    assert found[0.3557] == ({}, {1: "garbled figure", 2: "no post log", 3: "no figures"})
    assert list(found[0.2518][0]) == [1, 2] and found[0.2518][1] == {3: "no run folder"}

    code, lines = report(tmp_path, capsys)
    assert code == 1
    assert "| slow_cold | -8 dBm | 2 of 3 | 3 (no run folder) | fails | within |" in lines
    assert ("| slow_cold | -5 dBm | 0 of 3 | 1 (garbled figure), 2 (no post log), 3 (no figures) | fails | "
            "no figures |") in lines
    assert "| slow_cold | -2 dBm | no figures | | | | |" in lines
    assert "- At slow_cold with the LO at -8 dBm, sample 3 gave no figures." in lines
    assert "- At slow_cold with the LO at -5 dBm, samples 1, 2 and 3 gave no figures." in lines
    assert "- At slow_cold with the LO at -2 dBm, samples 1, 2 and 3 gave no figures." in lines


def test_unreadable_inputs_fail(tmp_path):
    with pytest.raises(vce_report.ReportError):
        vce_report.cases(tmp_path / "none", "fast_hot", LEVELS, 3)
    with pytest.raises(vce_report.ReportError):
        vce_report.extremes({})
    for name in ("vce_rows_split.toml", "vce_rows_nominal.toml", "none.toml"):
        with pytest.raises(vce_report.ReportError):
            vce_report.record_settings(CASES / name)
    with pytest.raises(SystemExit):
        vce_report.main([ROWS, f"fast_hot={tmp_path / 'none'}"])
    with pytest.raises(SystemExit):
        vce_report.main([ROWS, str(tmp_path)])


@pytest.mark.parametrize("name", ["slow_cold_lo_emf_0.5024_sample_1", "fast_hot_lo_emf_0.4_sample_1",
                                  "fast_hot_lo_emf_0.5024_sample_4", "fast_hot_lo_emf_0.5.0_sample_1", "notes"])
def test_runs_outside_the_record_fail(tmp_path, name):
    write_case(tmp_path, "fast_hot", 0.5024, RECORD["fast_hot"][0.5024])
    (tmp_path / "spec" / "downconvert" / name).mkdir(exist_ok=True)
    with pytest.raises(vce_report.ReportError):
        vce_report.cases(tmp_path, "fast_hot", LEVELS, 3)
