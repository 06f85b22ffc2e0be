"""LO chain measurement against records with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

import lo_chain
import lo_phase
import netlist
import rawfile
import waves

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DEVICES = CASES / "lo_chain_devices.spice"
FLO = 2.62e9

# stage: I amplitude, I third harmonic, Q amplitude, Q third harmonic, Q - I less 90 degrees
STAGE_TONES = {
    "input": (0.096, 0.009, 0.092, 0.0095, 0.2),
    "pair1": (0.306, 0.072, 0.300, 0.069, 0.4),
    "pair2": (0.453, 0.267, 0.452, 0.269, -0.3),
    "follower": (0.393, 0.172, 0.386, 0.156, 1.0),
    "quad": (0.354, 0.171, 0.346, 0.155, 1.5),
}

LEVELS = {
    "h1_i": 1.856, "h2_i": 2.105, "h1_q": 1.852, "h2_q": 2.101,
    "i_li1": 0.912, "i_li2": 0.971, "i_lq1": 0.909, "i_lq2": 0.968, "lr": 1.674,
}

# the two devices of each group that carry its extremes
CANDIDATES = {
    "first_pairs": ("xdut.xlo.xchan_i.xq1p_a", "xdut.xlo.xchan_q.xq1n_a"),
    "second_pairs": ("xdut.xlo.xchan_q.xq2p_a", "xdut.xlo.xchan_i.xq2n_a"),
    "followers": ("xdut.xlo.xchan_i.xqfn_a", "xdut.xlo.xchan_q.xqfp_a"),
    "tail_sinks": ("xdut.xbias.xq_lq2", "xdut.xbias.xq_li1"),
}
LOW_VCE, HIGH_VCE, MIDDLE_VCE = 0.412, 1.318, 0.8

# devices outside the thresholds, a lower-quad sink and a level diode, none of which may count
DECOYS = {
    "xdut.xlo.xchan_i.xq1n_a": (0.30, 50e-6),
    "xdut.xlo.xchan_q.xq1p_a": (1.45, 5e-6),
    "xdut.xbias.xq_lqp1": (0.1, 1e-3),
    "xdut.xbias.xq_lqd1": (2.0, 1e-3),
}


def harmonic_wave(theta, amplitude, third, phase_deg):
    """A fundamental with a third harmonic aligned to it, so the zero crossings stay put."""
    shifted = theta + math.radians(phase_deg)
    return amplitude * (np.cos(shifted) + third * np.cos(3 * shifted))


def waveforms(quad_error=1.5, periods=16, points=400):
    """Node voltages of the LO chain and the supply currents on uneven time steps."""
    rng = np.random.default_rng(11)
    step = 1.0 / (FLO * points)
    count = periods * points
    time = step * (np.arange(count + 1) + rng.uniform(-0.3, 0.3, count + 1))
    time[0], time[-1] = 0.0, count * step
    theta = 2 * math.pi * FLO * time
    ripple = lambda size, phase: size * np.cos(theta + phase)
    vectors = {"time": time, "flo_hz": np.full_like(time, FLO)}

    # Give every pair a common-mode LO and a reference with a tone of its own
    tones = dict(STAGE_TONES, quad=(*STAGE_TONES["quad"][:4], quad_error))
    for stage, pair_i, pair_q in lo_chain.STAGES:
        amplitude_i, third_i, amplitude_q, third_q, error = tones[stage]
        common = 1.5 + ripple(0.05, 0.3)
        for (positive, negative), difference in (
                (pair_i, harmonic_wave(theta, amplitude_i, third_i, 20.0)),
                (pair_q, harmonic_wave(theta, amplitude_q, third_q, 110.0 + error))):
            if stage == "input":
                vectors[negative] = LEVELS["lr"] + ripple(0.01, 1.1)
                vectors[positive] = vectors[negative] + difference
            else:
                vectors[positive] = common + difference / 2
                vectors[negative] = common - difference / 2

    # Splitter input at -60 dBc and pin at -46.02 dBc, and a return with harmonics of its own
    lr = LEVELS["lr"] + ripple(0.02, 1.0) + 0.002 * np.cos(3 * theta)
    vectors["v(xdut.lr)"] = lr
    vectors["v(xdut.xsplit.x)"] = lr + 0.158 * (np.cos(theta) + 0.001 * np.cos(3 * theta + 0.7))
    vectors["v(lo_in)"] = 0.177 * (np.cos(theta + 0.2) + 0.005 * np.cos(3 * theta + 0.4))

    for name, node in lo_chain.LEVELS:
        if name != "lr":
            vectors[node] = LEVELS[name] + ripple(0.004, 0.5)
    vectors["i(v.xsup.vboard_vcc)"] = -10.2e-3 + ripple(0.3e-3, 0.0)
    vectors["i(v.xsup.vboard_vcclo)"] = -4.9e-3 + ripple(0.2e-3, 0.9)
    return vectors


def add_devices(vectors, swap=False, currents=None):
    """Probes of every device in the case netlist, with the extremes placed per group."""
    time = vectors["time"]
    theta = 2 * math.pi * FLO * time
    table = {}
    for low, high in CANDIDATES.values():
        if swap:
            low, high = high, low
        table[low], table[high] = (LOW_VCE, 1e-3), (HIGH_VCE, 1e-3)
    table.update(DECOYS)

    # Leave the core unprobed, as the extracted core is named otherwise
    for device in netlist.npns(DEVICES, "xdut", "bhamix"):
        path = device[0]
        if ".xcore." in path:
            continue
        vce, current = table.get(path, (MIDDLE_VCE, 1e-3))
        for part, changed in (currents or {}).items():
            if part in path and path not in DECOYS:
                current = changed

        # Swing each Vce from vce - 75 mV to vce + 25 mV and switch the current off above vce,
        # so the largest Vce that counts is vce
        on = np.where(np.cos(theta) < 0.5, current, 1e-7)
        level = vce + 0.05 * np.cos(theta) - 0.025
        current_name, collector, emitter = netlist.vector_names(device)
        vectors[current_name] = on
        if collector in vectors:
            vectors[emitter] = vectors[collector] - level
        else:
            vectors.setdefault(emitter, np.full_like(time, 1.2))
            vectors[collector] = vectors[emitter] + level
    return vectors


def write(folder, vectors):
    ordered = {"time": vectors["time"], **{name: value for name, value in vectors.items() if name != "time"}}
    rawfile.write(Path(folder) / "lo_chain.raw", ordered)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(ROOT)
    code = lo_chain.main(["lo_chain.raw", "--netlist", str(DEVICES)])
    output = capsys.readouterr()
    print(output.out, end="")
    figures = {}
    for line in output.out.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return code, figures, output


@pytest.fixture
def record(tmp_path):
    write(tmp_path, add_devices(waveforms()))
    return tmp_path


def test_stage_amplitudes_and_harmonics(record, monkeypatch, capsys):
    print("checking the fundamental and third harmonic of I and Q at every stage")
    code, figures, output = run(record, monkeypatch, capsys)
    assert code == 0, output.err
    for stage, (amplitude_i, third_i, amplitude_q, third_q, _error) in STAGE_TONES.items():
        assert figures[f"{stage}_i_mv"] == pytest.approx(1e3 * amplitude_i, rel=1e-3)
        assert figures[f"{stage}_q_mv"] == pytest.approx(1e3 * amplitude_q, rel=1e-3)
        assert figures[f"{stage}_i_h3_pct"] == pytest.approx(100 * third_i, rel=2e-3)
        assert figures[f"{stage}_q_h3_pct"] == pytest.approx(100 * third_q, rel=2e-3)


def test_stage_phase_errors(record, monkeypatch, capsys):
    print("checking the distance from quadrature at every stage")
    code, figures, output = run(record, monkeypatch, capsys)
    assert code == 0, output.err
    for stage in ("input", "pair1", "pair2", "follower"):
        assert figures[f"{stage}_error_deg"] == pytest.approx(abs(STAGE_TONES[stage][4]), abs=0.01)
    assert "quad_error_deg" not in figures


@pytest.mark.parametrize("error", [1.5, -1.5])
def test_quad_error_and_skew(tmp_path, monkeypatch, capsys, error):
    print(f"checking Q at {90 + error} degrees from I at the quad bases")
    write(tmp_path, add_devices(waveforms(quad_error=error)))
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    assert figures["error_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["skew_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["i_duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["q_duty_pct"] == pytest.approx(50.0, abs=0.01)


def test_splitter_input_and_pin(record, monkeypatch, capsys):
    print("checking the splitter input against its return and the pin against ground")
    code, figures, output = run(record, monkeypatch, capsys)
    assert code == 0, output.err
    assert figures["split_mv"] == pytest.approx(158.0, rel=1e-3)
    assert figures["split_h3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["pin_mv"] == pytest.approx(177.0, rel=1e-3)
    assert figures["pin_h3_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_levels_and_supply(record, monkeypatch, capsys):
    print("checking the mean levels and the supply current")
    code, figures, output = run(record, monkeypatch, capsys)
    assert code == 0, output.err
    for name, level in LEVELS.items():
        assert figures[f"{name}_v"] == pytest.approx(level, abs=1e-4)
    assert figures["idd_ma"] == pytest.approx(15.1, abs=1e-3)
    assert figures["flo_ghz"] == pytest.approx(2.62, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_device_per_group(tmp_path, monkeypatch, capsys, swap):
    print(f"checking the extremes of each group{' with the devices swapped' if swap else ''}")
    write(tmp_path, add_devices(waveforms(), swap=swap))
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    for group, (low, high) in CANDIDATES.items():
        if swap:
            low, high = high, low
        assert figures[f"vce_{group}_min_v"] == pytest.approx(LOW_VCE - 0.075, abs=2e-3)
        assert figures[f"vce_{group}_max_v"] == pytest.approx(HIGH_VCE, abs=2e-3)
        assert f"lo_chain: {group} lowest {low}, highest {high}" in output.out


def test_groups_of_the_macro():
    print("checking that the groups find the LO chain of ip/bhamix.spice")
    grouped = lo_chain.group_devices(netlist.npns(ROOT / "ip" / "bhamix.spice", "xdut", "bhamix"))
    assert {group: len(members) for group, members in grouped.items()} == {
        "first_pairs": 16, "second_pairs": 8, "followers": 8, "tail_sinks": 4}
    assert sorted(device[0] for device in grouped["tail_sinks"]) == [
        "xdut.xbias.xq_li1", "xdut.xbias.xq_li2", "xdut.xbias.xq_lq1", "xdut.xbias.xq_lq2"]


def test_harmonics_match_the_fundamental_fit():
    print("checking the harmonic fit against lo_phase on a wave with drift")
    time = np.linspace(0.0, 12 / FLO, 12 * 300 + 1)
    theta = 2 * math.pi * FLO * time
    values = 0.2 + 1e6 * time + 0.4 * np.cos(theta + 0.3) + 0.03 * np.sin(2 * theta) + 0.05 * np.cos(3 * theta - 1)
    start, stop = time[-1] - 10 / FLO, time[-1]
    found = lo_chain.harmonics(time, values, FLO, start, stop)
    assert found[1] == pytest.approx(lo_phase.fit_fundamental(time, values, FLO, start, stop)[0], rel=1e-9)
    assert found[1:4] == pytest.approx([0.4, 0.03, 0.05], rel=1e-3)


def test_group_below_floor_current(tmp_path, monkeypatch, capsys):
    print("checking first pairs at 60 uA, which have a largest Vce and no smallest")
    write(tmp_path, add_devices(waveforms(), currents={".xq1": 60e-6}))
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    assert "vce_first_pairs_min_v" not in figures
    assert figures["vce_first_pairs_max_v"] == pytest.approx(HIGH_VCE, abs=2e-3)
    assert "lo_chain: first_pairs lowest none, highest xdut.xlo.xchan_q.xq1n_a" in output.out
    assert figures["vce_second_pairs_min_v"] == pytest.approx(LOW_VCE - 0.075, abs=2e-3)


def test_empty_group_fails():
    print("checking that a netlist without the tail sinks fails")
    devices = [device for device in netlist.npns(DEVICES, "xdut", "bhamix") if ".xbias." not in device[0]]
    with pytest.raises(waves.WaveError, match="tail_sinks"):
        lo_chain.group_devices(devices)


def test_group_without_current_fails(tmp_path, monkeypatch, capsys):
    print("checking that followers below 10 uA fail")
    write(tmp_path, add_devices(waveforms(), currents={".xqf": 5e-6}))
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "followers" in output.err
    assert not figures


@pytest.mark.parametrize("name", ["v(xdut.lo_qr)", "v(xdut.xlo.xchan_q.c2n)", "v(xdut.xsplit.x)", "flo_hz",
                                  "i(v.xsup.vboard_vcclo)", "@q.xdut.xbias.xq_lq1.qnpn13g2[ic]"])
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, name):
    print(f"checking that a record without {name} fails")
    vectors = add_devices(waveforms())
    del vectors[name]
    write(tmp_path, vectors)
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert name in output.err
    assert not figures


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    print("checking that a missing raw file fails")
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cannot measure" in output.err
    assert not figures


@pytest.mark.parametrize("damage", ["text", "cut", "nan"])
def test_garbled_record_fails(record, monkeypatch, capsys, damage):
    print(f"checking that a raw file damaged by {damage} fails")
    path = record / "lo_chain.raw"
    data = path.read_bytes()
    if damage == "text":
        path.write_text("Title: lo_chain\nnot a raw file\n")
    elif damage == "cut":
        path.write_bytes(data[:len(data) // 2])
    else:
        path.write_bytes(data[:-8] + np.array([np.nan]).tobytes())
    code, figures, output = run(record, monkeypatch, capsys)
    assert code == 1
    assert "cannot measure" in output.err
    assert not figures


def test_backward_time_fails(tmp_path, monkeypatch, capsys):
    print("checking that a record whose time runs backwards fails")
    vectors = add_devices(waveforms())
    vectors["time"] = vectors["time"].copy()
    vectors["time"][100], vectors["time"][101] = vectors["time"][101], vectors["time"][100]
    write(tmp_path, vectors)
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "backwards" in output.err


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    print("checking that a record of 8 LO periods fails")
    write(tmp_path, add_devices(waveforms(periods=8)))
    code, figures, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "shorter than 11 LO periods" in output.err
    assert not figures
