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


def write_table(folder, time, vi, vq, flo=FLO):
    table = np.column_stack([time, vi, vq, np.full_like(time, flo)])
    path = os.path.join(folder, "lo_phase.dat")
    np.savetxt(path, table, header=" time vi vq flo_hz", comments="", fmt="%.10e")
    return path


def write_waves(folder, wave_i, wave_q, flo=FLO, periods=30, points=76):
    """Write two waveforms, given as functions of the LO phase in radians, on uneven time steps."""
    step = 1.0 / (flo * points)
    count = periods * points
    rng = np.random.default_rng(7)
    time = step * (np.arange(count + 1) + rng.uniform(-0.3, 0.3, count + 1))
    time[0], time[-1] = 0.0, count * step
    phase = 2 * math.pi * flo * time
    return write_table(folder, time, wave_i(phase), wave_q(phase), flo)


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

    return write_table(folder, time, tone(amp_i, phase_i), tone(amp_q, phase_q), flo)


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


def sine(amplitude=0.4, phase_deg=0.0, offset=0.0):
    return lambda phase: amplitude * np.cos(phase + math.radians(phase_deg)) + offset


def offset_shift_deg(offset, amplitude=0.4):
    """Move of each zero crossing of a sine by a DC offset, in degrees."""
    return math.degrees(math.asin(offset / amplitude))


def test_exact_quadrature_skew(tmp_path):
    print("checking that sines in exact quadrature give no skew")
    write_waves(tmp_path, sine(phase_deg=20.0), sine(phase_deg=110.0))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["skew_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["i_duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["q_duty_pct"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_quadrature_shift_skew(tmp_path, shift):
    print(f"checking Q moved by {shift} degrees")
    write_waves(tmp_path, sine(phase_deg=-30.0), sine(phase_deg=60.0 + shift))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["skew_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["error_deg"] == pytest.approx(2.0, abs=0.05)


def test_third_harmonic_skew(tmp_path):
    print("checking 10% third harmonic on I with the fundamentals in quadrature")

    # Solve sin(x) = 0.1 cos(3x) for the delay of both I crossings
    delay = 0.0
    for _ in range(50):
        delay = math.asin(0.1 * math.cos(3 * delay))

    # Sample 400 points a period, because the chord across a curved crossing reads 0.02 deg
    # short at the 76 points of the bench's 5 ps step.
    write_waves(tmp_path, lambda phase: 0.4 * (np.cos(phase) + 0.1 * np.cos(3 * phase + math.pi / 2)),
                sine(phase_deg=-90.0), points=400)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["skew_deg"] == pytest.approx(math.degrees(delay), abs=0.01)
    assert figures["error_deg"] == pytest.approx(0.0, abs=0.01)


def test_duty_error_skew(tmp_path):
    print("checking a DC offset of 20 mV on vi")
    write_waves(tmp_path, sine(phase_deg=45.0, offset=0.02), sine(phase_deg=135.0))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    shift = offset_shift_deg(0.02)
    assert figures["skew_deg"] == pytest.approx(shift, abs=0.01)
    assert figures["i_duty_pct"] == pytest.approx(50.0 + shift / 1.8, abs=0.01)
    assert figures["q_duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["error_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("delay", [0.5, -0.5])
@pytest.mark.parametrize("offset_i, offset_q", [(0.02, 0.008), (0.008, 0.02), (0.02, -0.008), (-0.008, 0.02)])
def test_worst_gap_kind(tmp_path, delay, offset_i, offset_q):
    print(f"checking offsets {offset_i} and {offset_q} V with Q late by {delay} degrees")

    # The four kinds of gap differ in every case, and the largest lands on each kind with
    # either sign across the cases.
    write_waves(tmp_path, sine(offset=offset_i), sine(phase_deg=-90.0 - delay, offset=offset_q))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = abs(offset_shift_deg(offset_i)) + abs(offset_shift_deg(offset_q)) + abs(delay)
    assert figures["skew_deg"] == pytest.approx(expected, abs=0.01)
    assert figures["i_duty_pct"] == pytest.approx(50.0 + offset_shift_deg(offset_i) / 1.8, abs=0.01)
    assert figures["q_duty_pct"] == pytest.approx(50.0 + offset_shift_deg(offset_q) / 1.8, abs=0.01)


def test_crossings_not_alternating(tmp_path):
    print("checking that Q at twice the LO frequency fails")
    write_waves(tmp_path, sine(), lambda phase: 0.4 * np.sin(2 * phase + 0.35))
    result, figures = run_script(tmp_path)
    assert result.returncode == 1
    assert "do not alternate" in result.stderr
    assert "skew_deg" not in figures


def test_never_crossing(tmp_path):
    print("checking that a vi held above zero fails")
    write_waves(tmp_path, sine(offset=0.5), sine(phase_deg=90.0))
    result, figures = run_script(tmp_path)
    assert result.returncode == 1
    assert "vi never crosses zero" in result.stderr
    assert "skew_deg" not in figures and "error_deg" not in figures


def test_few_crossings(tmp_path):
    print("checking that Q at a quarter of the LO frequency fails")
    write_waves(tmp_path, sine(), lambda phase: 0.4 * np.sin(phase / 4))
    result, figures = run_script(tmp_path)
    assert result.returncode == 1
    assert "fewer than 8" in result.stderr
    assert "skew_deg" not in figures


def test_truncated_file(tmp_path):
    print("checking that a file cut off inside a line fails")
    write_waves(tmp_path, sine(), sine(phase_deg=90.0))
    path = tmp_path / "lo_phase.dat"
    text = path.read_text()
    path.write_text(text[:text.index("\n", len(text) // 2) + 20])
    result, figures = run_script(tmp_path)
    assert result.returncode == 1
    assert "skew_deg" not in figures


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
