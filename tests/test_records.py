"""Level and self-mixing scripts and their reports against known answers"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import levels
import levels_report
import netlist
import rawfile
import self_mixing
import self_mixing_report
import waves

CASES = Path(__file__).resolve().parent / "cases"
SCRIPTS = Path(__file__).resolve().parents[1] / "benches" / "measure"
FLO = 2.62e9


def tiny_devices():
    return netlist.npns(CASES / "tiny_hierarchy.spice", "xdut", "top")


def levels_record():
    """Every key node at 1.5 V except vlq, which rises 2 mV over the record, and three npns of known Vce:
    xleft.xq1 0.7 V, xright.xq1 1.0 V, xq3 1.0 V, the last carrying 5 uA only."""
    time = np.linspace(0, 20e-9, 21)
    flat = lambda value: np.full_like(time, value)
    vectors = {"time": time, **{f"v({node})": flat(1.5) for _name, _block, node in levels.NODES}}
    vectors["v(xdut.vlq)"] = 1.5 + 1e-4 * time / 1e-9
    vectors.update({"i(v.xsup.vboard_vcc)": flat(-9e-3), "i(v.xsup.vboard_vcclo)": flat(-4e-3),
                    "i(v.xsup.vboard_vddl)": flat(-2e-9)})
    vectors.update({"v(a)": flat(1.7), "v(b)": flat(2.0), "v(xdut.mid)": flat(1.0),
                    "@q.xdut.xleft.xq1.qnpn13g2[ic]": flat(1e-3), "@q.xdut.xright.xq1.qnpn13g2[ic]": flat(2e-3),
                    "@q.xdut.xq3.qnpn13g2[ic]": flat(5e-6)})
    return vectors


def test_groups_follow_block_name_and_collector():
    assert levels.group_of(("xdut.xcore.x82", "xdut.gm_col_n", "xdut.base_n", "xdut.le_n")) == "gm_pair"
    assert levels.group_of(("xdut.xcore.x89", "xdut.xcore.mid_a", "xdut.lo_im", "xdut.lq_n")) == "lower_quad"
    assert levels.group_of(("xdut.xcore.xupper_ap2", "xdut.out_p", "xdut.lo_qp", "xdut.xcore.e_ap2")) == "upper_quad"
    assert levels.group_of(("xdut.xlo.xqfn", "xdut.xlo.f", "xdut.xlo.tn", "xdut.lo_n")) == "lo_followers"
    assert levels.group_of(("xdut.xlo.xqcp", "xdut.xlo.tp", "xdut.xlo.g", "xdut.xlo.kp")) == "lo_cascodes"
    assert levels.group_of(("xdut.xlo.xqp", "xdut.xlo.kp", "xdut.xlo.bp", "xdut.xlo.dp")) == "lo_pair"
    assert levels.group_of(("xdut.xbias.xq_tail3", "xdut.tail", "xdut.xbias.mirror", "e")) == "sinks"
    assert levels.group_of(("xdut.xbias.xq_ref", "m", "m", "e")) == "bias"
    assert levels.group_of(("xdut.xgm.xdump_p1", "xdut.gm_col_p", "xdut.vdump", "xdut.tail")) == "dump"
    assert levels.group_of(("xdut.xleft.xq1", "a", "b", "xdut.mid")) == "xleft"


def test_levels_with_known_answers():
    figures, conducting, (largest, smallest), drift = levels.measure(levels_record(), tiny_devices(), "xdut.xq3")
    assert figures["vlq_v"] == pytest.approx(1.502)
    assert figures["vcc_v"] == pytest.approx(1.5)
    assert figures["i_vcc_ma"] == pytest.approx(9.0)
    assert figures["i_vddl_ua"] == pytest.approx(0.002)
    assert drift[1] == "vlq" and figures["drift_mv"] == pytest.approx(2.0)
    # xq3 carries 5 uA, under the 10 uA that counts
    assert len(conducting) == 2
    assert figures["vce_max_v"] == pytest.approx(1.0) and figures["vce_min_v"] == pytest.approx(0.7)
    assert largest["xright"][1] == pytest.approx(1.0) and smallest["xleft"][1] == pytest.approx(0.7)
    assert figures["vbe_ref_v"] == pytest.approx(1.0) and figures["ic_ref_ua"] == pytest.approx(5.0)


def test_levels_fail_on_a_missing_node_or_device():
    vectors = levels_record()
    del vectors["v(xdut.vuq)"]
    with pytest.raises(waves.WaveError, match="lacks v\\(xdut.vuq\\)"):
        levels.measure(vectors, tiny_devices(), "xdut.xq3")
    with pytest.raises(netlist.NetlistError):
        levels.measure(levels_record(), tiny_devices(), "xdut.xq9")


def test_levels_script_fails_on_a_missing_record(tmp_path):
    command = [sys.executable, str(SCRIPTS / "levels.py"), "none.raw",
               "--netlist", str(CASES / "tiny_hierarchy.spice"), "--master", "top", "--reference", "xdut.xq3"]
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    rawfile.write(tmp_path / "levels.raw", levels_record())
    done = subprocess.run([*command[:2], "levels.raw", *command[3:]], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0 and "vce_max_v = 1" in done.stdout


def mixing_record(normal_mv, lo_only_mv, tail_mv=0.0, stop=92e-9):
    """The IF offset steps from normal_mv to lo_only_mv at 24 ns under a 2LO ripple; tail_mv decays
    from 80 ns with a 4 ns time constant."""
    time = np.arange(12e-9, stop + 1e-15, 5e-12)
    level = np.where(time < 24e-9, normal_mv, lo_only_mv) + tail_mv * np.exp(-np.maximum(time - 80e-9, 0) / 4e-9)
    ripple = 0.05 * np.cos(2 * np.pi * 2 * FLO * time)
    return {"time": time, "v(if_p)": 2 + 0.5e-3 * level + ripple, "v(if_n)": 2 - 0.5e-3 * level + ripple}


@pytest.mark.parametrize("normal_mv, lo_only_mv", [(2.7, 2.4), (-0.2, 0.5)])
def test_self_mixing_with_known_answers(normal_mv, lo_only_mv):
    figures = self_mixing.measure(mixing_record(normal_mv, lo_only_mv), FLO, (14e-9, 24e-9), (80e-9, 92e-9))
    assert figures["vos_normal_mv"] == pytest.approx(normal_mv, abs=1e-3)
    assert figures["vos_lo_only_mv"] == pytest.approx(lo_only_mv, abs=1e-3)
    assert figures["self_mixing_mv"] == pytest.approx(normal_mv - lo_only_mv, abs=1e-3)
    assert abs(figures["drift_lo_only_mv"]) < 1e-3


def test_self_mixing_refuses_an_unsettled_or_short_window():
    with pytest.raises(waves.WaveError, match="not settled"):
        self_mixing.measure(mixing_record(2.7, 2.4, tail_mv=0.5), FLO, (14e-9, 24e-9), (80e-9, 92e-9))
    with pytest.raises(waves.WaveError, match="whole LO periods"):
        self_mixing.measure(mixing_record(2.7, 2.4), FLO, (14e-9, 24e-9), (88e-9, 92e-9))
    with pytest.raises(waves.WaveError):
        self_mixing.measure(mixing_record(2.7, 2.4, stop=86e-9), FLO, (14e-9, 24e-9), (80e-9, 92e-9))


def test_self_mixing_script_fails_on_missing_input(tmp_path):
    command = [sys.executable, str(SCRIPTS / "self_mixing.py"), "none.raw"]
    assert subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}).returncode != 0
    vectors = mixing_record(2.7, 2.4)
    del vectors["v(if_n)"]
    rawfile.write(tmp_path / "cut.raw", vectors)
    done = subprocess.run([*command[:2], "cut.raw"], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "lacks v(if_n)" in done.stderr


def levels_post(vcc):
    """A post.log of the levels script with every node at vcc - 1 V and one group at each extreme."""
    lines = ["levels: largest gm_pair Vce 0.9000 V Ic 0.5000 mA at xdut.xcore.x82 (gm_col_n base_n le_n)",
             "levels: smallest sinks Vce 0.5000 V Ic 0.7600 mA at xdut.xbias.xq_ilo1 (i_lo mirror ilo_e1)"]
    lines += [f"{name}_v = {vcc - 1}" for name, *_rest in levels_report.NODES]
    lines += ["i_vcc_ma = 9", "i_vcclo_ma = 4", "i_vddl_ua = 0.001", "vce_max_v = 0.9", "vbe_ref_v = 0.8"]
    return "\n".join(lines) + "\n"


def test_levels_report_names_each_run_and_its_failures(tmp_path):
    post = tmp_path / "tt" / "spec" / "levels" / "tt"
    post.mkdir(parents=True)
    (post / "post.log").write_text(levels_post(3.3))
    (tmp_path / "tt.log").write_text("signoff sim benches/levels.toml levels --corner tt --out x/tt -j 1\n")
    (tmp_path / "tt_cold_lv.log").write_text("signoff sim benches/levels.toml levels --corner tt_cold_lv\n"
                                             "levels tt_cold_lv: ngspice: Error: timestep too small\n")
    text, failed = levels_report.report(tmp_path, ["tt", "tt_cold_lv"])
    assert failed == ["tt_cold_lv"]
    assert "`signoff sim benches/levels.toml levels --corner tt --out x/tt -j 1`" in text
    assert "| transconductor | gm_col_p | vcc - 1.6 s | 2.300 (1.700) | no run |" in text
    assert "| tt_cold_lv | ngspice: Error: timestep too small |" in text
    assert levels_report.scale(3.0, -40) == pytest.approx(0.727, abs=1e-3)
    with pytest.raises(levels_report.ReportError):
        levels_report.report(tmp_path, ["nowhere"])


def test_self_mixing_report_sums_the_seeds_and_lists_failures(tmp_path):
    runs = tmp_path / "tt" / "spec" / "self_mixing"
    for seed, share in ((1, 0.1), (2, 0.3)):
        (runs / f"tt_sample_{seed}").mkdir(parents=True)
        (runs / f"tt_sample_{seed}" / "post.log").write_text(
            f"vos_normal_mv = {1 + share}\nvos_lo_only_mv = 1\nself_mixing_mv = {share}\n"
            "drift_normal_mv = 0.001\ndrift_lo_only_mv = -0.002\n")
    (runs / "tt_sample_3").mkdir()
    (runs / "tt_sample_3" / "post.log").write_text("self_mixing: cannot measure: the offset moves 0.1 mV\n")
    (tmp_path / "tt.log").write_text("signoff sim signoff/bhamix.toml self_mixing --corner tt --samples 4 --out x\n")
    text, failed = self_mixing_report.report(tmp_path, ["tt"])
    assert [seed for _corner, seed, _reason in failed] == [3, 4]
    assert "| tt | 2 of 4 |" in text
    assert "| tt | self-mixing share, normal less LO-only | 0.200 | 0.141 | 0.300 (seed 2) |" in text
    assert "the offset moves 0.1 mV" in text
    (tmp_path / "tt.log").write_text("no command\n")
    with pytest.raises(self_mixing_report.ReportError):
        self_mixing_report.report(tmp_path, ["tt"])
