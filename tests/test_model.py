"""bhamix model equations against known answers"""

import json
import math
import sys
from fractions import Fraction
from math import comb, factorial
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bhamix_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BERNOULLI = [Fraction(1, 6), Fraction(-1, 30), Fraction(1, 42), Fraction(-1, 30), Fraction(5, 66),
             Fraction(-691, 2730), Fraction(7, 6), Fraction(-3617, 510), Fraction(43867, 798), Fraction(-174611, 330)]


def params(**changes):
    values = model.load(CASES / "model_parameters.json")
    values.update(changes)
    return values


def tanh_describing(x):
    """Fundamental of tanh(x cos) over x, from the power series of tanh (converges below pi/2)."""
    total = 0.0
    for n, bernoulli in enumerate(BERNOULLI, start=1):
        coefficient = float(2 ** (2 * n) * (2 ** (2 * n) - 1) * bernoulli) / factorial(2 * n)
        total += coefficient * x ** (2 * n - 1) * comb(2 * n - 1, n) / 2 ** (2 * n - 2)
    return total / x


def one_db_point():
    """x at which tanh(x cos) has lost 1 dB of its fundamental, by bisection on the series."""
    low, high = 0.1, 1.4
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if tanh_describing(middle) > 10 ** (-1 / 20) else (low, middle)
    return (low + high) / 2


def test_ideal_quads_in_quadrature_give_two_over_pi():
    print("model: two ideal quads in quadrature")
    lower = model.switching_harmonics(1.0, 0)
    upper = model.switching_harmonics(1.0, 0, 90.0)
    assert model.commutation(lower, upper) == pytest.approx(2 / math.pi, rel=2e-3)


def test_quads_in_phase_give_no_if():
    lower = model.switching_harmonics(1.0, 0)
    assert model.commutation(lower, model.switching_harmonics(1.0, 0)) < 0.01


def test_efficiency_limits():
    print("model: commutation efficiency at strong and weak LO")
    assert model.efficiency(1.0, 0) == pytest.approx(1.0, abs=2e-3)
    assert model.efficiency(50.0, 1.0) == pytest.approx(1.0, abs=0.01)
    # A linear lower quad a cos theta against an ideal upper quad keeps 2a/3 of 2/pi, from the
    # fundamental meeting the upper quad's first and third harmonics.
    assert model.efficiency(0.01, 1.0) == pytest.approx(2 * 0.01 / 3, rel=0.01)


def test_efficiency_falls_with_lo_amplitude():
    strong, weak = model.efficiency(8.0, 1.0), model.efficiency(3.0, 1.0)
    assert 0.9 < weak < strong < 1.0


def test_tanh_transconductor_one_db_point():
    print("model: 1 dB point of a tanh transconductor")
    x = one_db_point()
    assert 0.6 < x < 0.75
    gm, saturation = 0.02, 2e-3
    volts = x * saturation / gm
    assert model.tanh_fundamental(volts, gm, saturation) / (gm * volts) == pytest.approx(10 ** (-1 / 20), rel=1e-3)

    # the same through the whole compression path, with a stiff sink and no LO common current
    large_volts = model.available_volts(-12.0)
    large_gm = model.tanh_fundamental(large_volts, gm, saturation) / large_volts
    values = params(gm_s=gm, gm_large_s=large_gm, gm_large_dbm=-12.0, sink_a=1.0, lo_common_a=0.0, core_large_ohm=330.0)
    assert model.fit_saturation(gm, large_gm, large_volts) == pytest.approx(saturation, rel=1e-3)
    assert model.p1db_dbm(values) == pytest.approx(model.available_dbm(volts), abs=0.02)


def test_sink_clipping_halves_the_slope():
    print("model: lower quad cut off by its sink")
    sink, amplitude = 1e-3, 2e-3
    values = params(gm_s=1.0, sink_a=sink, lo_common_a=0.0)

    # Above the sink each side cuts off in turn, so the differential current grows at half slope.
    limit = (2 * amplitude / math.pi) * (math.asin(sink / amplitude) + sink / amplitude * math.sqrt(1 - (sink / amplitude) ** 2))
    expected = (amplitude + limit) / 2
    assert model.quad_current(amplitude, values, saturation=1e6) == pytest.approx(expected, rel=2e-3)
    assert model.quad_current(0.5e-3, values, saturation=1e6) == pytest.approx(0.5e-3, rel=1e-3)


def test_lo_common_current_compresses_earlier():
    values = params()
    assert model.compression_db(-15.0, params(lo_common_a=1.5e-3)) > model.compression_db(-15.0, values) + 0.1


def test_gain_is_the_product_of_its_blocks():
    print("model: conversion gain from its blocks")
    values = params(gm_s=0.01, core_ohm=400.0, follower_gain=0.5)
    assert model.conversion_gain(values) == pytest.approx(0.01 * 400.0 * 0.5, rel=1e-9)
    lower, upper = model.quad_efficiencies(values)
    assert 0.9 < lower < 1 and 0.9 < upper < 1


def test_upper_quad_offset_falls_with_lo():
    low = model.offset_sigma(params(lo_q_v=0.2))[1]["upper_quad"]
    high = model.offset_sigma(params(lo_q_v=0.4))[1]["upper_quad"]
    assert low == pytest.approx(2 * high, rel=1e-9)


def test_lo2_leakage_of_a_known_pad_voltage():
    # 10 mV at each pad into 50 ohm is 2 uW, 28.0 dB below -5 dBm
    values = params(pad_2lo_common_v=0.01, lo_dbm=-5.0)
    assert model.lo2_dbc(values) == pytest.approx(10 * math.log10(2e-6 / 10 ** (-0.5) / 1e-3), abs=1e-6)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ParameterError):
        model.load(CASES / "model_garbled.json")


@pytest.mark.parametrize("change", [
    lambda table: table.pop("gm_s"),
    lambda table: table["gm_s"].update(value="fast"),
    lambda table: table["gm_s"].update(value=float("nan")),
    lambda table: table["gm_s"].update(bench="downconvert"),
    lambda table: table["load_ohm"].update(unit="kohm"),
    lambda table: table.update(spare={"value": 1, "unit": "", "bench": "plan"}),
])
def test_bad_parameter_fails(tmp_path, change):
    table = json.loads((CASES / "model_parameters.json").read_text())
    change(table)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_band_follows_the_transconductance():
    values = params()
    gains = model.gain_across_band(values, np.array([5.26e9, 5.775e9]))
    assert gains[0] - gains[1] == pytest.approx(20 * math.log10(np.interp(5.26e9, values["band_hz"], values["band_gm_s"]) / 0.0150),
                                                abs=1e-9)


def test_band_list_must_pair(tmp_path):
    table = json.loads((CASES / "model_parameters.json").read_text())
    table["band_gm_s"]["value"] = [0.0166, 0.0160]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_noise_figure_of_a_noiseless_mixer_is_the_source_alone():
    print("model: noise factor split")
    temp = 27.0
    source = model.BOLTZMANN * (temp + 273.15) * 100.0
    values = params(temp_c=temp, noise_rf_v2=4 * source, noise_source_share=1.0, noise_gm_share=0.0,
                    noise_switching_share=0.0, noise_if_v2=0.0)
    figure, parts = model.nf_dsb_db(values)
    assert figure == pytest.approx(0.0, abs=1e-9)

    # an RF side twice the source doubles the factor, and the IF side adds if / (2 G^2 k T R)
    gain = model.conversion_gain(values)
    values.update(noise_rf_v2=8 * source, noise_source_share=0.5, noise_gm_share=0.5, noise_if_v2=2 * gain ** 2 * source)
    figure, parts = model.nf_dsb_db(values)
    assert parts["transconductor"] == pytest.approx(1.0) and parts["if_side"] == pytest.approx(1.0)
    assert figure == pytest.approx(10 * math.log10(3.0), abs=1e-9)


def test_noise_shares_above_one_fail():
    with pytest.raises(model.ParameterError):
        model.nf_dsb_db(params(noise_source_share=0.7, noise_gm_share=0.5))


def test_core_limit_adds_its_own_compression():
    print("model: switching core compression")
    # A stiff transconductor and sink leave the core's tanh alone, so the compression at the
    # core's test current is exactly its measured loss.
    values = params(gm_s=1.0, gm_large_s=1.0, sink_a=1.0, lo_common_a=0.0, core_ohm=330.0, core_large_ohm=300.0,
                    core_large_a=1.3e-3)
    _gm, core = model.limits(values)
    assert model.quad_current(1.3e-3, values, math.inf, core) / 1.3e-3 == pytest.approx(300.0 / 330.0, rel=1e-3)
    assert model.compression_db(model.available_dbm(1.3e-3), values) == pytest.approx(20 * math.log10(330 / 300), abs=0.01)


# bench scripts
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import rawfile  # noqa: E402
import run as bench  # noqa: E402


def switching_record(small_ohm, large_ohm):
    """A switching run with no current back into the transconductor: LO I as a cosine and LO Q a quarter
    period ahead, and an IF at the loads of small_ohm and then large_ohm times the test current."""
    time = np.arange(10e-9, 120.2e-9 + 1e-15, 2.5e-12)
    lo = 2 * np.pi * bench.FLO * time
    big = time > bench.LARGE_START
    if_amplitude = np.where(big, large_ohm * bench.TEST_LARGE, small_ohm * bench.TEST_CURRENT)
    half = if_amplitude / 2 * np.cos(2 * np.pi * bench.FIF * time)
    zero = np.zeros_like(time)
    return {"time": time, "v(xdut.lo_ip)": 0.175 * np.cos(lo), "v(xdut.lo_im)": -0.175 * np.cos(lo),
            "v(xdut.lo_qp)": -0.195 * np.sin(lo), "v(xdut.lo_qn)": 0.195 * np.sin(lo),
            "i(v.xdut.vsense_p)": zero, "i(v.xdut.vsense_n)": zero, "v(xrf.pad_p)": zero + 1e-9, "v(xrf.pad_n)": zero,
            "v(xdut.out_p)": 2.5 + half, "v(xdut.out_n)": 2.5 - half}


def test_switching_figures_of_a_known_record(tmp_path):
    print("model: switching bench figures from a known record")
    rawfile.write(tmp_path / "switching.raw", switching_record(210.0, 190.0))
    figures = bench.switching_figures(tmp_path)
    assert figures["lo_i_v"] == pytest.approx(0.35, rel=1e-3)
    assert figures["lo_q_v"] == pytest.approx(0.39, rel=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["core_ohm"] == pytest.approx(210.0, rel=2e-3)
    assert figures["core_large_ohm"] == pytest.approx(190.0, rel=2e-3)
    assert figures["core_large_a"] == pytest.approx(bench.TEST_LARGE, rel=2e-3)


def test_switching_record_cut_short_fails(tmp_path):
    vectors = switching_record(210.0, 190.0)
    keep = vectors["time"] < 100e-9
    rawfile.write(tmp_path / "switching.raw", {name: values[keep] for name, values in vectors.items()})
    with pytest.raises(bench.BenchError):
        bench.switching_figures(tmp_path)


def test_band_sweep_reads_magnitudes(tmp_path):
    path = tmp_path / "band.dat"
    path.write_text(" 5.25e9 3e-3 4e-3\n 5.5e9 6e-3 8e-3\n")
    frequencies, magnitudes = bench.band_sweep(path)
    assert frequencies == [5.25e9, 5.5e9]
    assert magnitudes == pytest.approx([5e-3, 10e-3])
    path.write_text(" 5.25e9 3e-3\n 5.5e9 nan\n")
    with pytest.raises(bench.BenchError):
        bench.band_sweep(path)


def test_macro_copy_taps_the_transconductor():
    text = bench.macro_text(["core", "lo_buffer", "rc_cr", "bias"])
    copy = text.split(".subckt model_dut", 1)[1]
    assert "vsense_p lq_gm_p lq_p 0" in copy and "vsense_n lq_gm_n lq_n 0" in copy
    assert " lq_gm_p lq_gm_n " in copy.split("xgm", 1)[1].split("\n", 1)[0]
    assert ".include" not in text.split(".subckt bhamix", 1)[1]
    assert not any(f"{cell}.spice" in text for cell in ("core", "lo_buffer", "rc_cr", "bias"))


import records  # noqa: E402

LOG = """model: whole circuit at -30 dBm took 173 s, 173 s of CPU
gain_model_db = 10.04
gain_transistors_db = 10.06
gain_error_db = 0.02
p1db_dbm = -14.2
compression_m15_db = 0.6
vos_sigma_mv = 3.2
lo2_dbc = -44.2
nf_dsb_db = 7.7
"""


def records_folder(tmp_path, log=LOG):
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text((CASES / "model_parameters.json").read_text())
    (folder / "command.log").write_text(log)
    return tmp_path


def test_records_write_both_sweeps(tmp_path):
    print("model: records sweeps")
    figures = records.sweep(records_folder(tmp_path), "tt")
    assert figures["p1db_dbm"] == -14.2
    power = (tmp_path / "gain_vs_power_tt.csv").read_text().splitlines()
    band = (tmp_path / "gain_vs_frequency_tt.csv").read_text().splitlines()
    assert power[0] == "pin_dbm,gain_db,compression_db" and power[1].startswith("-40.0,")
    assert band[0] == "frf_ghz,flo_ghz,gain_db" and band[1].startswith("5.2500,2.6150,")
    gains = [float(line.split(",")[1]) for line in power[1:]]
    assert gains[0] > gains[-1]


def test_records_refuse_a_missing_run_or_garbled_log(tmp_path):
    with pytest.raises(records.RecordError):
        records.sweep(tmp_path, "tt")
    with pytest.raises(records.RecordError):
        records.sweep(records_folder(tmp_path, LOG.replace("p1db_dbm = -14.2", "p1db_dbm = failed")), "tt")
