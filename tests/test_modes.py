"""Power-down measurement against records with known answers"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import netlist
import powerdown
import rawfile
import waves

CASES = Path(__file__).resolve().parent / "cases"
SCRIPTS = Path(__file__).resolve().parents[1] / "benches" / "measure"
FLO = 1e9


def devices():
    return netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")


def record(left_peak, right_peak):
    """20 ns of power-down: xleft.xq1 sees v(b), xright.xq1 sees v(a), both over v(xdut.mid) = 0."""
    time = np.linspace(0, 20e-9, 20001)
    wave = np.sin(2 * np.pi * FLO * time)
    # a spike on v(b) before 10 ns lies outside a window of 10 periods and must not count
    spike = np.where(time < 5e-9, 0.6, 0.0)
    return {"time": time,
            "v(a)": 0.1 + (right_peak - 0.1) * wave,
            "v(b)": np.maximum(0.1 + (left_peak - 0.1) * wave, spike),
            "v(xdut.mid)": np.zeros_like(time),
            "i(v.xsup.vboard_vcc)": -(5e-6 + 40e-6 * wave),
            "i(v.xsup.vboard_vcclo)": np.full_like(time, -2e-6)}


@pytest.mark.parametrize("left, right, worst", [(0.25, 0.18, "xdut.xleft.xq1"), (0.18, 0.25, "xdut.xright.xq1")])
def test_vbe_and_current_with_known_answers(left, right, worst):
    figures, scan = powerdown.measure(record(left, right), devices(), FLO, 10)
    assert figures["vbe_max_v"] == pytest.approx(0.25, abs=1e-3)
    assert scan[0][1] == worst
    # the 40 uA LO ripple averages out over whole periods, leaving 5 + 2 uA
    assert figures["pd_supply_ua"] == pytest.approx(7.0, abs=0.05)


def test_diode_connected_device_reads_zero():
    _figures, scan = powerdown.measure(record(0.25, 0.18), devices(), FLO, 10)
    assert dict((name, vbe) for vbe, name in scan)["xdut.xq3"] == pytest.approx(0.0)


def test_window_counts_the_last_periods_only():
    figures, _scan = powerdown.measure(record(0.25, 0.18), devices(), FLO, 19)
    assert figures["vbe_max_v"] == pytest.approx(0.6)


def test_window_longer_than_the_record_fails():
    with pytest.raises(waves.WaveError):
        powerdown.measure(record(0.25, 0.18), devices(), FLO, 25)
    with pytest.raises(waves.WaveError):
        powerdown.measure(record(0.25, 0.18), devices(), FLO, 0)


def test_missing_base_fails():
    vectors = record(0.25, 0.18)
    del vectors["v(a)"]
    with pytest.raises(waves.WaveError, match="lacks v\\(a\\)"):
        powerdown.measure(vectors, devices(), FLO, 10)


def run_script(tmp_path, raw):
    command = [sys.executable, str(SCRIPTS / "powerdown.py"), raw, "--flo", "1e9", "--periods", "10",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    return subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    rawfile.write(tmp_path / "pd.raw", record(0.25, 0.18))
    done = run_script(tmp_path, "pd.raw")
    assert done.returncode == 0
    assert "vbe_max_v = 0.25" in done.stdout and "pd_supply_ua = 7" in done.stdout
    assert "worst device xdut.xleft.xq1" in done.stdout


def test_script_fails_on_missing_and_garbled_input(tmp_path):
    assert run_script(tmp_path, "none.raw").returncode != 0
    (tmp_path / "bad.raw").write_text("Title: x\nBinary:\n")
    assert run_script(tmp_path, "bad.raw").returncode != 0
    vectors = record(0.25, 0.18)
    del vectors["i(v.xsup.vboard_vcclo)"]
    rawfile.write(tmp_path / "cut.raw", vectors)
    assert run_script(tmp_path, "cut.raw").returncode != 0
