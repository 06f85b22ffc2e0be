"""Mode walk measurement against records with known answers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import modes_walk
import netlist
import rawfile
import waves

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure" / "modes_walk.py"
STEP = 0.1e-9

# frames as the deck sends them
FIRST_FRAME = 400e-9
FRAME_STEP = 1.41e-6
WALK_END = FIRST_FRAME + 3 * FRAME_STEP + 160e-9 + 1.25e-6
LOADS = [FIRST_FRAME + k * FRAME_STEP + 160e-9 for k in range(4)]

# levels of each mode: supply (A), IF common mode (V), gm bias (V), readout (A)
LEVELS = {"normal": (15e-3, 1.79, 1.63, 0.0), "lo_only": (15e-3, 1.79, 0.0, 0.0),
          "readout": (15.05e-3, 1.79, 1.63, 84e-6), "pd": (2e-6, 1.85, 0.0, 0.0)}
OBSERVABLES = ("supply", "if_cm", "gm_bias", "readout")


def pulse_train(time, starts, width, level=1.2):
    """Pulses of the given width with 0.2 ns edges."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, level * np.clip(np.minimum((time - start) / 0.2e-9, (start + width - time) / 0.2e-9 + 1), 0, 1))
    return wave


def settling(time, old, new, start, tau):
    after = time > start
    return np.where(after, new + (old - new) * np.exp(-np.where(after, time - start, 0) / tau), old)


def walk_record(taus=None, lines=None, loads=LOADS, end=WALK_END):
    """The walk normal, LO-only, readout, power-down, normal, each observable settling exponentially after its load edge."""
    taus = taus or {}
    time = np.arange(0, end + STEP / 2, STEP)
    clocks = [frame + 20e-9 * bit for frame in (load - 160e-9 for load in loads) for bit in range(9)]
    record = {"time": time, "v(tm_clk)": pulse_train(time, clocks, 10e-9),
              "v(tm_load)": pulse_train(time, [load - 10e-9 for load in loads], 20e-9),
              "v(vddl)": np.full_like(time, 1.2)}
    values = {name: np.full_like(time, level) for name, level in zip(OBSERVABLES, LEVELS["normal"])}
    line_waves = {name: np.zeros_like(time) for name in modes_walk.LINE_NODES}
    for step, (mode, load) in enumerate(zip(modes_walk.WALK[1:], loads), start=1):
        previous = modes_walk.WALK[step - 1]
        for index, name in enumerate(OBSERVABLES):
            tau = taus.get((mode, name), 20e-9)
            values[name] = np.where(time > load, settling(time, LEVELS[previous][index], LEVELS[mode][index], load, tau), values[name])
        high = (lines or {}).get(mode, modes_walk.LINES[mode])
        for node, on in zip(modes_walk.LINE_NODES, high):
            line_waves[node] = np.where(time > load + 1e-9, 1.2 * on, line_waves[node])
    record.update(line_waves)
    record["i(v.xsup.vboard_vcc)"] = -0.7 * values["supply"]
    record["i(v.xsup.vboard_vcclo)"] = -0.3 * values["supply"]
    record["v(if_p)"] = values["if_cm"] + 0.01
    record["v(if_n)"] = values["if_cm"] - 0.01
    record["v(xdut.vgm)"] = values["gm_bias"]
    record["i(vmeter)"] = values["readout"]
    for unit, name in enumerate(modes_walk.TAILS):
        record[name] = np.full_like(time, (0.6 + 0.1 * unit) * 1e-3)
    add_devices(record)
    return record


def add_devices(record):
    """Collector currents and levels of the tiny hierarchy, 1.2 V of Vce at its worst."""
    for path, collector, _base, emitter in netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top"):
        record[f"@q.{path}.qnpn13g2[ic]"] = np.full_like(record["time"], 1e-3)
        for node in (collector, emitter):
            if node != "0":
                record[f"v({node})"] = np.full_like(record["time"], 0.8 if node == "xdut.mid" else 2.0)


def run(tmp_path, record):
    rawfile.write(tmp_path / "modes.raw", record)
    command = [sys.executable, str(SCRIPT), "measure", "modes.raw", "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    return subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)


def figure(done, name):
    return float(done.stdout.split(f"\n{name} = ")[1].split()[0])


def expected_settle(old, new, band, tau):
    return tau * math.log(abs(old - new) / band)


@pytest.mark.parametrize("pd_tau, readout_tau", [(60e-9, 90e-9), (90e-9, 60e-9)])
def test_slowest_settling_in_either_order(tmp_path, pd_tau, readout_tau):
    taus = {("pd", "supply"): pd_tau, ("readout", "readout"): readout_tau}
    done = run(tmp_path, walk_record(taus))
    assert done.returncode == 0, done.stderr
    pd_settle = expected_settle(15.05e-3, 2e-6, 0.01 * 15e-3, pd_tau)
    readout_settle = expected_settle(0, 84e-6, 0.01 * 84e-6, readout_tau)
    assert figure(done, "settle_max_ns") == pytest.approx(1e9 * max(pd_settle, readout_settle), abs=0.3)
    assert f"supply settles in {1e9 * pd_settle:.1f}"[:-2] in done.stdout
    assert f"readout settles in {1e9 * readout_settle:.1f}"[:-2] in done.stdout


def test_settling_counts_from_the_load_edge():
    # a frame clocked 10 ns later moves every load edge, and the figure must follow it
    taus = {("lo_only", "gm_bias"): 100e-9}
    early, _facts = modes_walk.walk(walk_record(taus))
    late, _facts = modes_walk.walk(walk_record(taus, loads=[load + 10e-9 for load in LOADS]))
    gm_settle = 1e9 * expected_settle(1.63, 0.0, 10e-3, 100e-9)
    assert early["settle_max_ns"] == pytest.approx(gm_settle, abs=0.3)
    assert late["settle_max_ns"] == pytest.approx(gm_settle, abs=0.3)


def test_readout_error_against_tail_over_50(tmp_path):
    done = run(tmp_path, walk_record())
    # the tail units add to 4.0 mA, so 84 uA is 5 % over tail / 50
    assert figure(done, "tail_ma") == pytest.approx(4.0, rel=1e-6)
    assert figure(done, "readout_ua") == pytest.approx(84.0, rel=1e-4)
    assert figure(done, "readout_error_pct") == pytest.approx(5.0, abs=0.01)
    assert figure(done, "wrong_modes") == 0
    assert figure(done, "vce_max_v") == pytest.approx(1.2)


def test_a_readout_that_sources_current_reads_far_off():
    record = walk_record()
    record["i(vmeter)"] = -record["i(vmeter)"]
    figures, _facts = modes_walk.walk(record)
    assert figures["readout_error_pct"] == pytest.approx(205.0, abs=0.01)


def test_wrong_mode_lines_are_counted():
    figures, facts = modes_walk.walk(walk_record(lines={"lo_only": (False, False, True)}))
    assert figures["wrong_modes"] == 1
    assert [reached for _mode, _start, reached, _settles, _level in facts] == [True, False, True, True, True]


def test_missing_or_extra_frames_fail():
    with pytest.raises(waves.WaveError, match="3 load edges"):
        modes_walk.walk(walk_record(loads=LOADS[:3]))
    record = walk_record()
    del record["v(xdut.vgm)"]
    with pytest.raises(waves.WaveError, match="lacks v\\(xdut.vgm\\)"):
        modes_walk.walk(record)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "modes.raw").write_text("garbage")
    command = [sys.executable, str(SCRIPT), "measure", "modes.raw", "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top"]
    done = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot measure" in done.stderr


def absent_record(offsets):
    """vddl absent until 1.2 us and up by 1.3 us, each observable off its normal level by the given offset until then."""
    time = np.arange(0, 2.5e-6 + STEP / 2, STEP)
    absent = time < 1.2e-6
    normal = dict(zip(OBSERVABLES, LEVELS["normal"]))
    values = {name: np.where(absent, normal[name] + offsets.get(name, 0.0), normal[name]) for name in OBSERVABLES}
    record = {"time": time, "v(vddl)": 1.2 * np.clip((time - 1.2e-6) / 0.1e-6, 0, 1),
              "v(tm_clk)": np.zeros_like(time), "v(tm_load)": np.zeros_like(time),
              "i(v.xsup.vboard_vcc)": -values["supply"], "i(v.xsup.vboard_vcclo)": np.zeros_like(time),
              "v(if_p)": values["if_cm"], "v(if_n)": values["if_cm"], "v(xdut.vgm)": values["gm_bias"],
              "i(vmeter)": values["readout"]}
    add_devices(record)
    return record


def test_absent_logic_supply_against_normal(tmp_path):
    done = run(tmp_path, absent_record({"supply": 0.3e-3, "if_cm": -4e-3, "gm_bias": 7e-3, "readout": 2e-6}))
    assert done.returncode == 0, done.stderr
    assert figure(done, "absent_supply_pct") == pytest.approx(2.0, abs=1e-6)
    assert figure(done, "absent_if_cm_mv") == pytest.approx(4.0, abs=1e-6)
    assert figure(done, "absent_gm_bias_mv") == pytest.approx(7.0, abs=1e-6)
    assert figure(done, "absent_readout_ua") == pytest.approx(2.0, abs=1e-6)
    assert "settle_max_ns" not in done.stdout


def test_logic_supply_that_never_comes_up_fails():
    record = absent_record({})
    record["v(vddl)"] = np.zeros_like(record["time"])
    with pytest.raises(waves.WaveError, match="not absent at the start and present at the end"):
        modes_walk.logic_absent(record)


def test_register_compiles_into_the_given_file(tmp_path):
    output = tmp_path / "register.vvp"
    done = subprocess.run([sys.executable, str(SCRIPT), "compile", str(CASES / "modes_register.sv"), str(output)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert output.read_text().startswith("#!")


def test_register_that_does_not_compile_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "compile", str(tmp_path / "absent.sv"), str(tmp_path / "register.vvp")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error: iverilog could not compile" in done.stdout
