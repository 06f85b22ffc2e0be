"""Measurement scripts against signals with known answers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import downconvert
import netlist
import rawfile
import waves

CASES = Path(__file__).resolve().parent / "cases"
SCRIPTS = Path(__file__).resolve().parents[1] / "benches" / "measure"


def test_phasor_reads_amplitude_and_phase():
    time = np.linspace(0, 100e-9, 20001)
    values = 0.3 * np.cos(2 * np.pi * 20e6 * time - 0.4) + 0.1 * np.cos(2 * np.pi * 40e6 * time) + 0.05
    found = waves.phasor(time, values, 20e6, 50e-9, 100e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.4, abs=1e-3)


def test_phasor_refuses_a_broken_window():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(waves.WaveError):
        waves.phasor(time, np.sin(time), 20e6, 50e-9, 90e-9)
    with pytest.raises(waves.WaveError):
        waves.phasor(time, np.sin(time), 20e6, 60e-9, 110e-9)


def test_raw_round_trip_and_damage(tmp_path):
    path = tmp_path / "a.raw"
    rawfile.write(path, {"time": [0, 1, 2], "v(x)": [1.0, 2.0, 3.0]})
    assert list(rawfile.read(path)["v(x)"]) == [1.0, 2.0, 3.0]
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
    path.write_text("garbage\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_raw_data_may_start_with_bytes_that_look_blank(tmp_path):
    import struct
    first = struct.unpack("<d", b"\n \t\n\x00\x00\x00\x00")[0]
    rawfile.write(tmp_path / "b.raw", {"time": [first, 1.0], "v(x)": [2.0, 3.0]})
    found = rawfile.read(tmp_path / "b.raw")
    assert list(found["time"]) == [first, 1.0] and list(found["v(x)"]) == [2.0, 3.0]


def test_walker_names_every_npn_with_its_nets():
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    assert sorted(devices) == [("xdut.xleft.xq1", "a", "b", "xdut.mid"),
                               ("xdut.xq3", "xdut.mid", "xdut.mid", "0"),
                               ("xdut.xright.xq1", "b", "a", "xdut.mid")]


def test_walker_refuses_a_missing_top():
    with pytest.raises(netlist.NetlistError):
        netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "none")


def record(gain, vce_left, vce_right, swap=False):
    """A window with a 20 MHz IF of known size and two npns of known Vce."""
    time = np.linspace(0, 100e-9, 40001)
    half = 0.5 * gain * 0.01 * np.cos(2 * np.pi * 20e6 * time)
    left = {"@q.xdut.xleft.xq1.qnpn13g2[ic]": np.full_like(time, 1e-3),
            "v(a)": np.full_like(time, 1.0 + vce_left), "v(xdut.mid)": np.full_like(time, 1.0)}
    right = {"@q.xdut.xright.xq1.qnpn13g2[ic]": np.full_like(time, 1e-3), "v(b)": np.full_like(time, 1.0 + vce_right)}
    third = {"@q.xdut.xq3.qnpn13g2[ic]": np.where(time > 60e-9, 1e-3, 0.0)}
    vectors = {"time": time, "v(if_p)": 2 + half, "v(if_n)": 2 - half,
               "i(v.xsup.vboard_vcc)": np.full_like(time, -10e-3), "i(v.xsup.vboard_vcclo)": np.full_like(time, -4e-3)}
    if swap:
        vectors["v(if_p)"], vectors["v(if_n)"] = vectors["v(if_n)"], vectors["v(if_p)"]
    return {**vectors, **left, **right, **third}


@pytest.mark.parametrize("swap", [False, True])
def test_gain_and_current_with_known_answers(swap):
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    figures, _scan = downconvert.measure(record(4.0, 1.2, 0.9, swap), devices, emf=0.02, frequency=20e6, span=50e-9)
    # 4 x 10 mV differential against 10 mV available is 12.04 dB
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert figures["idd_ma"] == pytest.approx(14.0, rel=1e-6)


@pytest.mark.parametrize("left, right, worst", [(1.2, 0.9, "xdut.xleft.xq1"), (0.9, 1.2, "xdut.xright.xq1")])
def test_vce_scan_picks_the_worst_in_either_order(left, right, worst):
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    figures, scan = downconvert.measure(record(4.0, left, right), devices, emf=0.02, frequency=20e6, span=50e-9)
    assert figures["vce_max_v"] == pytest.approx(1.2)
    assert scan[0][1] == worst


def test_vce_scan_ignores_a_device_without_current():
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    vectors = record(4.0, 1.2, 0.9)
    vectors["v(xdut.mid)"] = np.full_like(vectors["time"], 0.5)
    vectors["@q.xdut.xq3.qnpn13g2[ic]"] = np.full_like(vectors["time"], 1e-12)
    _figures, scan = downconvert.measure(vectors, devices, emf=0.02, frequency=20e6, span=50e-9)
    assert dict((name, vce) for vce, name in scan)["xdut.xq3"] == -math.inf


def test_vce_scan_refuses_a_probe_that_missed():
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    vectors = record(4.0, 1.2, 0.9)
    vectors["@q.xdut.xq3.qnpn13g2[ic]"] = np.zeros_like(vectors["time"])
    with pytest.raises(waves.WaveError, match="probe missed"):
        downconvert.measure(vectors, devices, emf=0.02, frequency=20e6, span=50e-9)


def test_walker_takes_the_first_definition_like_ngspice(tmp_path):
    simulated = tmp_path / "cells.spice"
    simulated.write_text("* cells as simulated\n.subckt pair vcc out in tail\nX7 out in tail vss npn13g2 nx=1\n.ends pair\n")
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top", [simulated])
    assert ("xdut.xleft.x7", "a", "b", "xdut.mid") in devices
    assert not any(name.endswith("xq1") for name, *_nets in devices)


def test_script_fails_on_missing_and_garbled_input(tmp_path):
    command = [sys.executable, str(SCRIPTS / "downconvert.py"), "none.raw", "--emf", "0.02",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    (tmp_path / "none.raw").write_text("Title: x\nBinary:\n")
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0


def test_script_fails_when_a_probe_is_missing(tmp_path):
    vectors = record(4.0, 1.2, 0.9)
    del vectors["v(b)"]
    rawfile.write(tmp_path / "cut.raw", vectors)
    command = [sys.executable, str(SCRIPTS / "downconvert.py"), "cut.raw", "--emf", "0.02",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    done = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0 and "lacks v(b)" in done.stderr


def offset_record(off_mv, on_mv, lo2_volts):
    """LO starts at 12 ns; the IF steps from off_mv to on_mv and 2LO appears on both RF pads."""
    time = np.linspace(2e-9, 40e-9, 76001)
    flo = 2.62e9
    level = np.where(time < 14e-9, off_mv, on_mv) * 1e-3
    ripple = np.where(time > 12e-9, 0.02 * np.cos(2 * np.pi * 2 * flo * time), 0)
    pad = np.where(time > 12e-9, lo2_volts * np.cos(2 * np.pi * 2 * flo * time), 0)
    return {"time": time, "v(if_p)": 2 + level / 2 + ripple, "v(if_n)": 2 - level / 2 + ripple,
            "v(xrf.pad_p)": pad, "v(xrf.pad_n)": -pad}


@pytest.mark.parametrize("off_mv, on_mv", [(3.0, -5.0), (-5.0, 3.0)])
def test_offset_shift_and_2lo_with_known_answers(off_mv, on_mv):
    import offset
    # 10 mV peak on each 50 ohm half is 2 uW, 22.0 dB below -5 dBm
    figures = offset.measure(offset_record(off_mv, on_mv, 0.01), 2.62e9, 12e-9, -5.0, 8e-9, 16e-9)
    assert figures["vos_off_mv"] == pytest.approx(off_mv, abs=0.3)
    assert figures["vos_mv"] == pytest.approx(on_mv, abs=0.01)
    assert figures["shift_mv"] == pytest.approx(8.0, abs=0.3)
    assert figures["lo2_dbc"] == pytest.approx(10 * math.log10(2e-6 / 10 ** -0.5 / 1e-3), abs=0.05)


def test_offset_script_fails_on_missing_and_short_input(tmp_path):
    import offset
    command = [sys.executable, str(SCRIPTS / "offset.py"), "none.raw"]
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    short = offset_record(1.0, 1.0, 0.0)
    keep = short["time"] < 20e-9
    rawfile.write(tmp_path / "short.raw", {name: values[keep] for name, values in short.items()})
    assert subprocess.run([*command[:2], "short.raw"], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0


def test_noise_figure_with_known_answers():
    import noise
    source = 4 * noise.BOLTZMANN * 300.15 * 100
    # the source alone gives 0 dB, and twice its power at the input gives 3 dB
    assert noise.nf_dsb(math.sqrt(source), 0.0, 4.0, 27, 100) == pytest.approx(0.0, abs=1e-9)
    assert noise.nf_dsb(math.sqrt(2 * source), 0.0, 4.0, 27, 100) == pytest.approx(3.0103, abs=1e-3)
    # IF-side noise equal to the source's share at the output, 2 G^2 kT R, doubles the total
    assert noise.nf_dsb(math.sqrt(source), 2 * 16 * source / 4, 4.0, 27, 100) == pytest.approx(3.0103, abs=1e-3)
    # a gain half as large lets the same IF noise count four times as much
    assert noise.nf_dsb(math.sqrt(source), 2 * 16 * source / 4, 2.0, 27, 100) == pytest.approx(10 * math.log10(5), abs=1e-3)
    with pytest.raises(ValueError):
        noise.nf_dsb(-1.0, 0.0, 4.0, 27, 100)
    with pytest.raises(ValueError):
        noise.nf_dsb(1e-9, 0.0, 0.0, 27, 100)


NOISE_PRINT = """frequency = 2.0e+07
inoise_spectrum = 4.0e-15
onoise_spectrum = 9.0e-16
onoise_n.xdut.xif_out.xrl_p.nr1 = 4.0e-16
onoise_n.xdut.xif_out.xrl_p.nr1_body thermal noise = 3.0e-16
onoise_q.xdut.xif_out.xq_p1.qnpn13g2 = 1.0e-16
onoise_q.xdut.xif_out.xq_p1.qnpn13g2_ic = 1.0e-16
onoise_n.xdut.xgm.xrterm.nr1 = 4.0e-16
"""


def test_noise_keeps_device_totals_and_picks_the_if_side():
    import noise
    shares = noise.device_shares(NOISE_PRINT)
    assert set(shares) == {"n.xdut.xif_out.xrl_p.nr1", "q.xdut.xif_out.xq_p1.qnpn13g2", "n.xdut.xgm.xrterm.nr1"}
    total, chosen = noise.if_side(shares, ["xif_out"])
    assert total == pytest.approx(5.0e-16) and len(chosen) == 2
    with pytest.raises(ValueError):
        noise.if_side(shares, ["nokit_block"])


CORE_CASE = CASES / "core_if_side.spice"


def test_noise_finds_the_core_if_side_by_its_nets():
    import noise
    assert sorted(noise.core_if_devices(CORE_CASE)) == ["x12", "x7", "xrl_p"]


def test_noise_script_fails_on_missing_and_garbled_input(tmp_path):
    command = [sys.executable, str(SCRIPTS / "noise.py"), "--emf", "0.02", "--if-side", "xif_out",
               "--netlist", str(CORE_CASE)]
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"}
    assert subprocess.run(command, cwd=tmp_path, env=env).returncode != 0
    (tmp_path / "noise.txt").write_text("inoise_rf = nan\n")
    (tmp_path / "noise_if.txt").write_text(NOISE_PRINT)
    rawfile.write(tmp_path / "noise_gain.raw", record(4.0, 1.0, 1.0))
    assert subprocess.run(command, cwd=tmp_path, env=env).returncode != 0
    (tmp_path / "noise.txt").write_text("inoise_rf = 3e-9\n")
    done = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0 and "nf_dsb_db = " in done.stdout
    assert "conversion_gain_db = 12.04" in done.stdout
    (tmp_path / "noise_gain.raw").write_text("garbage")
    assert subprocess.run(command, cwd=tmp_path, env=env).returncode != 0


def test_raw_names_device_currents_as_saved(tmp_path):
    rawfile.write(tmp_path / "d.raw", {"time": [0, 1], "i(@q.x1.qnpn13g2[ic])": [1e-3, 2e-3]})
    assert list(rawfile.read(tmp_path / "d.raw")["@q.x1.qnpn13g2[ic]"]) == [1e-3, 2e-3]


def test_transitions_script_reads_the_whole_record(tmp_path):
    vectors = record(4.0, 0.9, 0.8)
    # a short excursion early in the record, outside any IF window, must still count
    vectors["v(a)"] = np.where(vectors["time"] < 5e-9, 1.0 + 1.7, 1.0 + 0.9)
    rawfile.write(tmp_path / "walk.raw", vectors)
    command = [sys.executable, str(SCRIPTS / "transitions.py"), "walk.raw",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    done = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    assert "vce_max_v = 1.7\n" in done.stdout
    assert "Vce 1.700 V at xdut.xleft.xq1" in done.stdout


def test_transitions_script_fails_on_a_missing_record(tmp_path):
    command = [sys.executable, str(SCRIPTS / "transitions.py"), "none.raw",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0


CROSSINGS = [{"name": "hot"}, {"name": "cold"}]
GAIN_ROW = {"name": "gain", "figure": "downconvert.gain_db", "min": 6, "unit": "dB"}
VCE_ROW = {"name": "vce", "figure": "downconvert.vce_max_v", "max": 1.5, "unit": "V"}


def crossing_run(folder, bench, corner, values, log=None):
    """A run folder with its values.csv, and its log."""
    spec = folder / f"{bench}-{corner}" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},x,schematic" for row, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}-{corner}.log").write_text(log or f"{bench} {corner}: figure=1\n")


@pytest.mark.parametrize("hot, cold", [((9.0, 1.2), (7.5, 1.45)), ((7.5, 1.45), (9.0, 1.2))])
def test_crossings_row_table_takes_the_worst_in_either_order(tmp_path, hot, cold):
    import crossings
    crossing_run(tmp_path, "downconvert", "hot", [("gain", hot[0]), ("vce", hot[1]), ("vce", 1.0)])
    crossing_run(tmp_path, "downconvert", "cold", [("gain", cold[0]), ("vce", cold[1])])
    lines = {line[0]: line[1:] for line in crossings.row_table(tmp_path, CROSSINGS, [GAIN_ROW, VCE_ROW])}
    worst_place = "hot" if hot[0] < cold[0] else "cold"
    assert lines["gain"] == ("at least 6 dB", [f"{hot[0]:g}", f"{cold[0]:g}"], f"7.5 ({worst_place})", "1.5", "met")
    assert lines["vce"][2:] == (f"1.45 ({worst_place})", "0.05", "met")


def test_crossings_row_table_names_misses_and_runs_that_left_nothing(tmp_path):
    import crossings
    crossing_run(tmp_path, "downconvert", "hot", [("gain", 5.0), ("vce", 1.6)])
    (tmp_path / "downconvert-cold.log").write_text("downconvert cold: ngspice: Error: stopped\n")
    hot = {**VCE_ROW, "name": "vce_hot", "at": {"vdd": 3.6, "temp": 85}}
    lines = {line[0]: line[1:] for line in crossings.row_table(tmp_path, CROSSINGS, [GAIN_ROW, VCE_ROW, hot])}
    assert "vce_hot" not in lines
    assert lines["gain"][1] == ["5", "not run"]
    assert lines["gain"][3:] == ("-1", "missed at hot")
    assert lines["vce"][3] == "-0.1"
    crossing_run(tmp_path, "downconvert", "cold", [("gain", 7.0), ("vce", 1.0)])
    lines = {line[0]: line[1:] for line in crossings.row_table(tmp_path, CROSSINGS, [GAIN_ROW, VCE_ROW])}
    assert lines["gain"][4] == "missed at hot"


def test_crossings_row_table_refuses_a_garbled_value(tmp_path):
    import crossings
    crossing_run(tmp_path, "downconvert", "hot", [("gain", "nan?")])
    with pytest.raises(crossings.CrossingError):
        crossings.row_table(tmp_path, CROSSINGS, [GAIN_ROW])


def test_crossings_block_table_reads_the_logged_figures(tmp_path):
    import crossings
    (tmp_path / "lo_phase-hot.log").write_text("lo_phase hot flo=2.6e9: error_deg=1.2, i_amp_mv=351.2, q_amp_mv=390.4\n"
                                               "lo_phase hot flo=2.9e9: error_deg=1.4, i_amp_mv=340.0, q_amp_mv=380.0\n")
    (tmp_path / "lo_phase-cold.log").write_text("Traceback\n")
    lines = {(bench, figure): cells for bench, figure, cells in crossings.block_table(tmp_path, CROSSINGS)}
    assert lines[("lo_phase", "i_amp_mv")] == ["351 / 340", "no output"]
    assert lines[("lo_phase", "q_amp_mv")] == ["390 / 380", "no output"]
    assert ("core_op", "gain_db") not in lines


def test_crossings_main_fails_without_logs(tmp_path):
    import crossings
    (tmp_path / "empty").mkdir()
    with pytest.raises(SystemExit):
        crossings.main([str(tmp_path / "empty")])


def sourced(emf, gain=4.0, vce_left=0.6, vce_right=0.35):
    """The record above with the RF source nodes at a peak differential EMF of emf."""
    vectors = record(gain * emf / 0.02, vce_left, vce_right)
    half = 0.5 * emf * np.sin(2 * np.pi * 5.26e9 * vectors["time"])
    return {**vectors, "v(xrf.src_p)": half, "v(xrf.src_n)": -half}


@pytest.mark.parametrize("emf", [28.28e-3, 0.1591])
def test_gain_uses_the_emf_of_the_record(emf):
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    figures, _scan, _floor = downconvert.survey(sourced(emf), devices, None, 20e6, 50e-9)
    assert figures["rf_emf_mv"] == pytest.approx(1e3 * emf, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


@pytest.mark.parametrize("left, right, lowest", [(0.6, 0.35, "xdut.xright.xq1"), (0.35, 0.6, "xdut.xleft.xq1")])
def test_vce_floor_picks_the_lowest_in_either_order(left, right, lowest):
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    figures, _scan, floor = downconvert.survey(record(4.0, left, right), devices, 0.02, 20e6, 50e-9)
    assert figures["vce_min_v"] == pytest.approx(0.35)
    assert floor[0][1] == lowest


def test_vce_floor_ignores_a_device_under_100_ua():
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    vectors = record(4.0, 0.6, 0.35)
    vectors["@q.xdut.xright.xq1.qnpn13g2[ic]"] = np.full_like(vectors["time"], 90e-6)
    _figures, _scan, floor = downconvert.survey(vectors, devices, 0.02, 20e6, 50e-9)
    assert floor[0] == (pytest.approx(0.6), "xdut.xleft.xq1")


def test_vce_floor_fails_when_nothing_conducts():
    devices = netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")
    vectors = record(4.0, 0.6, 0.35)
    for name in [name for name in vectors if name.startswith("@q.")]:
        vectors[name] = np.full_like(vectors["time"], 50e-6)
    with pytest.raises(waves.WaveError):
        downconvert.vce_floor(vectors, devices, 50e-9, 100e-9)


def test_script_prints_the_floor_and_fails_without_the_source(tmp_path):
    command = [sys.executable, str(SCRIPTS / "downconvert.py"), "rec.raw",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    rawfile.write(tmp_path / "rec.raw", sourced(0.1591))
    done = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vce_min_v = 0.35" in done.stdout and "lowest device xdut.xright.xq1" in done.stdout
    cut = sourced(0.1591)
    del cut["v(xrf.src_n)"]
    rawfile.write(tmp_path / "rec.raw", cut)
    done = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0 and "lacks v(xrf.src_n)" in done.stderr
    (tmp_path / "rec.raw").write_text("Title: x\nBinary:\n")
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0


def test_crossings_configuration_reads_the_crossings_and_the_included_rows():
    import crossings
    corners, rows = crossings.configuration()
    assert [corner["name"] for corner in corners][:2] == ["ss_cold_hv", "ff_hot_lv"]
    names = [row["name"] for row in rows]
    assert "conversion_gain" in names and "vce_min" in names
