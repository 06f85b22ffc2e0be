"""Ring-down measurement against decays with known answers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfile

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "stability.py"


def decay_record(tau_a, tau_b):
    """Node a kicked at 5 ns and node b at 10 ns, each decaying exponentially with its own time constant."""
    time = np.linspace(0, 15e-9, 15001)
    record = {"time": time}
    for node, start, tau in (("a", 5e-9, tau_a), ("b", 10e-9, tau_b)):
        after = time >= start
        kick = np.where(after, 0.02 * np.exp(-(time - start) / tau, where=after, out=np.zeros_like(time)), 0.0)
        record[f"v({node})"] = 1.5 + kick
    return record


def run(tmp_path, record, kicks="a 5n\nb 10n\n"):
    rawfile.write(tmp_path / "stability.raw", record)
    (tmp_path / "kicks.txt").write_text(kicks)
    return subprocess.run([sys.executable, str(SCRIPT), "stability.raw"], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)


@pytest.mark.parametrize("tau_a, tau_b, worst", [(0.5e-9, 0.25e-9, "a"), (0.25e-9, 0.5e-9, "b")])
def test_worst_node_and_known_ringdown_in_either_order(tmp_path, tau_a, tau_b, worst):
    done = run(tmp_path, decay_record(tau_a, tau_b))
    assert done.returncode == 0, done.stderr
    figure = float(done.stdout.split("ringdown_pct = ")[1])
    # an exponential keeps exp(-2 ns / tau) of its first swing, 1.83 % for 0.5 ns
    assert figure == pytest.approx(100 * math.exp(-2 / 0.5), rel=5e-3)
    assert f"worst node {worst}" in done.stdout


def test_missing_and_garbled_inputs_fail(tmp_path):
    record = decay_record(0.3e-9, 0.3e-9)
    assert run(tmp_path, record, kicks="").returncode != 0
    assert run(tmp_path, record, kicks="a five\n").returncode != 0
    assert run(tmp_path, record, kicks="a 5n\nc 10n\n").returncode != 0
    assert run(tmp_path, record, kicks="a 5n\nb 14n\n").returncode != 0
    (tmp_path / "stability.raw").write_text("garbage")
    done = subprocess.run([sys.executable, str(SCRIPT), "stability.raw"], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0


def test_a_kick_that_moves_nothing_fails(tmp_path):
    record = decay_record(0.3e-9, 0.3e-9)
    record["v(b)"] = np.full_like(record["time"], 1.5)
    assert run(tmp_path, record).returncode != 0
