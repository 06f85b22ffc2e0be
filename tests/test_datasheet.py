"""Datasheet table and curve inputs against small records with known answers"""

import pytest

import datasheet


def write_run(folder, text, name="post.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def test_available_power_of_the_test_levels():
    assert datasheet.available_dbm(0.02828) == pytest.approx(-30.0, abs=0.01)
    assert datasheet.available_dbm(0.2829) == pytest.approx(-10.0, abs=0.01)
    # twice the EMF is 6 dB more, not 3
    assert datasheet.available_dbm(0.2) - datasheet.available_dbm(0.1) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.available_dbm(0)


def test_run_figures_reads_both_logs(tmp_path):
    run = write_run(tmp_path / "tt", "gain_db = 10.5\nidd_ma = 15\n")
    write_run(run, "noise here\nerror_deg = 0.44\n", "run.log")
    assert datasheet.run_figures(run) == {"gain_db": 10.5, "idd_ma": 15.0, "error_deg": 0.44}


def test_run_figures_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figures(write_run(tmp_path / "bad", "gain_db = ten\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figures(tmp_path / "absent")


def test_gain_points_in_rf_order(tmp_path):
    spec = tmp_path / "spec"
    for corner in datasheet.CORNERS:
        for suffix, gain in (("", 10.0), ("_rf_emf_0.1591", 9.5), ("_rf_emf_0.2829", 8.0)):
            write_run(spec / "downconvert" / f"{corner}{suffix}", f"gain_db = {gain}\n")
    points = datasheet.gain_points(spec)
    levels = [round(level, 1) for level, _ in points["tt"]]
    assert levels == [-30.0, -15.0, -10.0]
    assert [gain for _, gain in points["fast_hot"]] == [10.0, 9.5, 8.0]


def test_lo_phase_points_sorted_by_frequency(tmp_path):
    folder = tmp_path / "spec" / "lo_phase"
    write_run(folder / "tt_flo_2887500000.0", "error_deg = 0.6\n")
    write_run(folder / "tt_flo_2625000000.0", "error_deg = 0.4\n")
    write_run(folder / "slow_cold_flo_2625000000.0", "error_deg = 0.3\n")
    points = datasheet.lo_phase_points(tmp_path)
    assert points["tt"] == [(2.625, 0.4), (2.8875, 0.6)]
    assert points["slow_cold"] == [(2.625, 0.3)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.lo_phase_points(tmp_path / "absent")


def test_model_curve_needs_its_columns(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("pin_dbm,gain_db\n-40,10\n-5,7.5\n")
    assert datasheet.model_curve(good, "pin_dbm", "gain_db") == [(-40.0, 10.0), (-5.0, 7.5)]
    other = tmp_path / "other.csv"
    other.write_text("power,gain\n-40,10\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_curve(other, "pin_dbm", "gain_db")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("pin_dbm,gain_db\n-40,ten\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_curve(garbled, "pin_dbm", "gain_db")


def characteristics_case(tmp_path, order):
    config = tmp_path / "config.toml"
    config.write_text(
        '[[spec]]\nname = "gain"\nfigure = "downconvert.gain_db"\nmin = 6\nunit = "dB"\nabout = "gain"\n'
        '[[spec]]\nname = "vce"\nfigure = "downconvert.vce_max_v"\nmax = 1.5\nunit = "V"\nabout = "vce"\n'
        '[[spec]]\nname = "p1db"\nfigure = "model.p1db_dbm"\nmin = -18\nunit = "dBm"\nabout = "p1db"\n'
    )
    lines = [
        ("gain", "tt", 10.0), ("gain", "slow_cold", 11.0), ("gain", "fast_hot", 5.0),
        ("vce", "tt", 1.3), ("vce", "slow_cold", 1.2), ("vce", "fast_hot", 1.45),
    ]
    if order == "reversed":
        lines.reverse()
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in lines))
    return datasheet.characteristics(config, values, {"bhamix:spec:p1db"}).splitlines()


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_characteristics_worst_in_both_orders(tmp_path, order):
    table = characteristics_case(tmp_path, order)
    gain = next(line for line in table if line.startswith("| gain "))
    vce = next(line for line in table if line.startswith("| vce "))
    p1db = next(line for line in table if line.startswith("| p1db "))
    assert gain.split("|")[2:5] == [" 5 ", " 10 ", " 11 "]
    assert "unmet" in gain
    assert vce.split("|")[2:5] == [" 1.2 ", " 1.3 ", " 1.45 "]
    assert vce.rstrip(" |").endswith("met") and "unmet" not in vce
    assert "pending" in p1db and "model" in p1db


def test_replace_table_needs_its_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    datasheet.replace_table(sheet, "| new |\n")
    assert sheet.read_text() == f"head\n{datasheet.BEGIN}\n| new |\n{datasheet.END}\ntail\n"
    sheet.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_table(sheet, "| new |\n")
