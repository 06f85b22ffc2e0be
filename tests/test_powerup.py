"""Power-up measurement against records with known answers"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfile

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "powerup.py"

ONE_RELEASE = [(0, 0), (20, 0), (21, 3.3), (150, 3.3), (151, 0), (200, 0)]
TWO_RELEASES = [(0, 0), (20, 0), (21, 3.3), (60, 3.3), (61, 0), (100, 0), (101, 3.3), (150, 3.3), (151, 0), (200, 0)]


def record(left=1.6, right=1.2, hold=ONE_RELEASE):
    """vcc ramps to 3.3 V over 10 ns while the left npn peaks at 4 ns and the right one at 6 ns."""
    time = np.linspace(0, 200e-9, 20001)
    bump = lambda at: np.maximum(0, 1 - abs(time - at) / 2e-9)
    knots, levels = zip(*hold)
    supply = np.where(time < 180e-9, 3.0, 1.0)
    return {"time": time, "v(vcc)": 3.3 * np.clip(time / 10e-9, 0, 1),
            "v(xdut.hold_h)": np.interp(time, np.array(knots) * 1e-9, levels),
            "i(v.xsup.vboard_vcc)": -10e-3 * supply, "i(v.xsup.vboard_vcclo)": -4e-3 * supply,
            "v(xdut.mid)": np.full_like(time, 1.0),
            "v(a)": 1.9 + (left - 0.9) * bump(4e-9), "v(b)": 1.9 + (right - 0.9) * bump(6e-9),
            "@q.xdut.xleft.xq1.qnpn13g2[ic]": np.full_like(time, 1e-3),
            "@q.xdut.xright.xq1.qnpn13g2[ic]": np.full_like(time, 1e-3),
            "@q.xdut.xq3.qnpn13g2[ic]": np.full_like(time, 1e-3)}


def run(folder, vectors=None):
    """The script's output on vectors, or on whatever powerup.raw the folder holds."""
    if vectors is not None:
        rawfile.write(folder / "powerup.raw", vectors)
    command = [sys.executable, str(SCRIPT), "powerup.raw",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    done = subprocess.run(command, cwd=folder, env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def test_early_peak_and_late_release_with_known_answers(tmp_path):
    done, figures = run(tmp_path, record())
    assert done.returncode == 0
    assert figures == pytest.approx({"vce_max_v": 1.6, "ready_ns": 150.5, "up_supply_ma": 14.0}, rel=1e-4)
    assert "worst device xdut.xleft.xq1 peaks at 4.000 ns with v(vcc) at 1.320 V" in done.stdout


@pytest.mark.parametrize("left, right, worst, line", [
    (1.6, 1.2, "xdut.xleft.xq1", "at 4.000 ns with v(vcc) at 1.320 V"),
    (1.2, 1.6, "xdut.xright.xq1", "at 6.000 ns with v(vcc) at 1.980 V")])
def test_worst_device_in_either_order(tmp_path, left, right, worst, line):
    done, figures = run(tmp_path, record(left, right))
    assert figures["vce_max_v"] == pytest.approx(1.6)
    assert f"worst device {worst} peaks {line}" in done.stdout


def test_a_high_vce_below_10_ua_does_not_count(tmp_path):
    vectors = record()
    late = abs(vectors["time"] - 8e-9) < 2e-9
    vectors["v(a)"] = np.where(late, 3.5, vectors["v(a)"])
    vectors["@q.xdut.xleft.xq1.qnpn13g2[ic]"] = np.where(late, 5e-6, 1e-3)
    done, figures = run(tmp_path, vectors)
    assert figures["vce_max_v"] == pytest.approx(1.6)
    assert "worst device xdut.xleft.xq1 peaks at 4.000 ns with v(vcc) at 1.320 V" in done.stdout


def test_ready_is_the_last_release_of_the_hold(tmp_path):
    _done, figures = run(tmp_path, record(hold=TWO_RELEASES))
    assert figures["ready_ns"] == pytest.approx(150.5, rel=1e-4)


@pytest.mark.parametrize("hold, message", [
    ([(0, 0), (200, 0)], "never rose"),
    ([(0, 0), (20, 0), (21, 3.3), (200, 3.3)], "still high"),
    (None, "lacks v(xdut.hold_h)")])
def test_a_record_without_a_power_down_exit_fails(tmp_path, hold, message):
    vectors = record(hold=hold or ONE_RELEASE)
    if hold is None:
        del vectors["v(xdut.hold_h)"]
    done, _figures = run(tmp_path, vectors)
    assert done.returncode != 0 and message in done.stderr


@pytest.mark.parametrize("text", [None, "Title: x\nBinary:\n"])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "powerup.raw").write_text(text)
    done, _figures = run(tmp_path)
    assert done.returncode != 0 and "powerup: cannot measure" in done.stderr
