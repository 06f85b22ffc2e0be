"""LO phase post-processing checks."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "lo_phase.py")
FLO = 2.62e9


def write_record(folder, phase_i, phase_q, amp_i=0.4, amp_q=0.4, flo=FLO, periods=30):
    """Write a wrdata-style file with two LO tones, harmonics, offset and drift."""
    steps = periods * 97
    time = np.linspace(0.0, periods / flo, steps + 1)
    omega = 2 * math.pi * flo

    # Add a third harmonic, an offset and a slow drift as a real chain would
    def tone(amplitude, phase_deg):
        phase = math.radians(phase_deg)
        return (amplitude * np.cos(omega * time + phase)
                + 0.1 * amplitude * np.cos(3 * omega * time + 3 * phase + 0.7)
                + 0.02 + 1e6 * time)

    table = np.column_stack([time, tone(amp_i, phase_i), tone(amp_q, phase_q),
                             np.full_like(time, flo)])
    path = os.path.join(folder, "lo_phase.dat")
    np.savetxt(path, table, header=" time vi vq flo_hz", comments="", fmt="%.10e")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    return result, figures


def test_known_offset(tmp_path):
    print("checking 92.5 degrees between I and Q")
    write_record(tmp_path, phase_i=10.0, phase_q=102.5)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_deg"] == pytest.approx(2.5, abs=0.02)
    assert figures["iq_phase_deg"] == pytest.approx(92.5, abs=0.02)


def test_swapped_channels(tmp_path):
    print("checking the same pair with I and Q swapped")
    write_record(tmp_path, phase_i=102.5, phase_q=10.0)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_deg"] == pytest.approx(2.5, abs=0.02)
    assert figures["iq_phase_deg"] == pytest.approx(-92.5, abs=0.02)


def test_lag_below_ninety(tmp_path):
    print("checking 87.5 degrees across the wrap at 180")
    write_record(tmp_path, phase_i=150.0, phase_q=-122.5)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_deg"] == pytest.approx(2.5, abs=0.02)


def test_unequal_amplitudes(tmp_path):
    print("checking 0.3 V against 0.45 V at exactly 90 degrees")
    write_record(tmp_path, phase_i=-40.0, phase_q=50.0, amp_i=0.3, amp_q=0.45)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["i_amp_mv"] == pytest.approx(300.0, rel=2e-3)
    assert figures["q_amp_mv"] == pytest.approx(450.0, rel=2e-3)


def test_missing_file(tmp_path):
    print("checking that a missing file fails")
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in figures


def test_garbled_file(tmp_path):
    print("checking that a garbled file fails")
    (tmp_path / "lo_phase.dat").write_text(" time vi vq flo_hz\n0.0 0.1 oops\nnot numbers\n")
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in figures


def test_short_record(tmp_path):
    print("checking that a record shorter than the fit window fails")
    write_record(tmp_path, phase_i=0.0, phase_q=90.0, periods=5)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in figures


def test_unset_folder():
    print("checking that an unset SIGNOFF_DIR fails")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
