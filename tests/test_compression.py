"""Compression script against records with known answers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import compression
import rawfile
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "compression.py"


def record(emf, if_amplitude):
    """Last 12 ns of a run, RF at 5.26 GHz from the source, IF at 100 MHz on the outputs."""
    time = np.linspace(30e-9, 42e-9, 24001)
    rf = emf / 2 * np.sin(2 * np.pi * 5.26e9 * time)
    tone = if_amplitude / 2 * np.cos(2 * np.pi * 100e6 * time + 0.3)
    return {"time": time, "v(if_p)": 2 + tone, "v(if_n)": 2 - tone, "v(xrf.src_p)": rf, "v(xrf.src_n)": -rf}


def test_gains_and_compression_with_known_answers():
    # 4 x and 3 x the available voltage give 12.04 and 9.54 dB
    small = record(0.02832, 4 * 0.01416)
    large = record(0.1591, 3 * 0.07955)
    figures = compression.measure(small, large, 100e6, 10e-9, 5.26e9)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["gain_m15_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["compression_db"] == pytest.approx(20 * math.log10(4 / 3), abs=0.01)


def test_swapped_records_are_refused():
    with pytest.raises(waves.WaveError):
        compression.measure(record(0.1591, 0.3), record(0.02832, 0.1), 100e6, 10e-9, 5.26e9)


def test_script_prints_the_figures(tmp_path):
    rawfile.write(tmp_path / "compression_small.raw", record(0.02832, 4 * 0.01416))
    rawfile.write(tmp_path / "compression_m15.raw", record(0.1591, 3.5 * 0.07955))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "compression_db = 1.15" in done.stdout


def test_script_fails_on_missing_and_garbled_input(tmp_path):
    command = [sys.executable, str(SCRIPT)]
    rawfile.write(tmp_path / "compression_small.raw", record(0.02832, 0.05))
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    (tmp_path / "compression_m15.raw").write_text("Title: x\nBinary:\n")
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    silent = record(0.1591, 0.3)
    del silent["v(xrf.src_n)"]
    rawfile.write(tmp_path / "compression_m15.raw", silent)
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
