#!/usr/bin/env python3
"""bhamix model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(ROOT))
import downconvert  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import rawfile  # noqa: E402
import waves  # noqa: E402
from model import bhamix_model  # noqa: E402

FRF = 5.26e9
FLO = 2.62e9
FIF = FRF - 2 * FLO
LO_DBM = -5.0

# RF levels of the transconductor run, dBm available from 100 ohm
GM_LEVELS = (-30.0, -15.0, -12.0, -10.0)
STEP_PERIODS = 16
WINDOW_PERIODS = 10
STEP_START = 0.5e-9
GM_FIT_DBM = -12.0

# per-side spread of the load, two 20 um2 rppd halves in parallel
# The kit's rppd sheet spread is 1.5 % for 1 um2 and falls with the square root of the area.
LOAD_SPREAD = 0.015 / math.sqrt(2 * 3.0 * 6.71)
TEST_CURRENT = 0.25e-3
TEST_LARGE = 1.3e-3
LARGE_START = 100e-12 + 316 / FRF
LARGE_SETTLE = 9.9e-9

NGSPICE_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                            r"interrupted due to error|Timestep too small|no such command|Unable to open input file",
                            re.M)


class BenchError(Exception):
    pass


def emf_of(dbm, ohms=100.0):
    """Peak EMF of a source of the given resistance that makes dbm available."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


# macro with ammeters
def macro_text(cells):
    """The bhamix subcircuit as drawn, a copy model_dut with 0 V ammeters between the transconductor
    and the lower quad, and the stepped RF source of the transconductor run."""
    source = ROOT / "ip" / "bhamix.spice"
    lines = source.read_text().splitlines()[1:]
    includes, body = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if Path(name).stem not in cells:
                includes.append(f'.include "{source.parent / name}"')
        else:
            body.append(line)
    text = "\n".join(body)
    if not re.search(r"(?im)^\.subckt bhamix\b", text):
        raise BenchError(f"{source}: no subcircuit bhamix")

    # rename the transconductor's outputs in the copy
    joined = re.sub(r"\n\+", " ", text)
    card = re.search(r"(?im)^xgm\s.*$", joined)
    if not card:
        raise BenchError(f"{source}: no transconductor instance xgm")
    words = card[0].split()
    if words.count("lq_p") != 1 or words.count("lq_n") != 1:
        raise BenchError(f"{source}: xgm does not drive lq_p and lq_n once each")
    tapped = " ".join({"lq_p": "lq_gm_p", "lq_n": "lq_gm_n"}.get(word, word) for word in words)
    copy = joined.replace(card[0], tapped + "\nvsense_p lq_gm_p lq_p 0\nvsense_n lq_gm_n lq_n 0", 1)
    copy = re.sub(r"(?im)^\.subckt bhamix\b", ".subckt model_dut", copy)
    copy = re.sub(r"(?im)^\.ends bhamix\b", ".ends model_dut", copy)
    return "\n".join(["* bhamix with ammeters, written by benches/model/run.py", *includes, text, copy,
                      stepped_source(), f".param blocks_stop={blocks_stop():.6e}", ""])


def step_length():
    return STEP_PERIODS / FRF


def blocks_stop():
    return STEP_START + len(GM_LEVELS) * step_length()


def stepped_source():
    """100 ohm differential source whose EMF steps through GM_LEVELS. Each step starts a whole
    number of RF periods after the first, so every segment keeps the first one's phase."""
    cards = [".subckt stepped_source rf_p rf_n base_p base_n"]
    chain = {"p": ["base_p"], "n": ["base_n"]}
    previous = 0.0
    for index, dbm in enumerate(GM_LEVELS):
        start = STEP_START + index * step_length()
        rise = emf_of(dbm) / 2 - previous
        previous += rise
        last = index == len(GM_LEVELS) - 1
        for side, phase in (("p", 0), ("n", 180)):
            node = f"src_{side}" if last else f"step_{side}{index}"
            cards.append(f"vstep_{side}{index} {node} {chain[side][-1]} sin(0 {rise:.6e} {FRF:.6e} {start:.6e} 0 {phase})")
            chain[side].append(node)
    cards += ["rsrc_p src_p pad_p 50", "rsrc_n src_n pad_n 50", "xbw_p pad_p rf_p bondwire", "xbw_n pad_n rf_n bondwire",
              ".ends stepped_source"]
    return "\n".join(cards)


# decks and runs
def write_deck(template, folder, names):
    """The template with its includes resolved: $NAME from names or the environment, relative paths from its folder."""
    out = []
    for line in (HERE / template).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1]
            name = re.sub(r"\$(\w+)", lambda match: names.get(match[1]) or setting(match[1]), name)
            path = Path(name) if Path(name).is_absolute() else (HERE / name).resolve()
            if not path.is_file():
                raise BenchError(f"{template}: no file {path}")
            line = f'.include "{path}"'
        out.append(line)
    deck = folder / template
    deck.write_text("\n".join(out) + "\n")
    return deck


def ngspice_all(runs):
    """Run decks side by side, each in its folder on one thread, and return their logs in order;
    any error, a missing raw file or a non-zero exit fails."""
    start_wall, start_cpu = time.time(), os.times()
    started = []
    try:
        for deck, label in runs:
            print(f"model: {label} ({deck.name})", flush=True)
            log = deck.with_suffix(".log")
            with open(log, "w") as handle:
                started.append((deck, label, log, subprocess.Popen(
                    ["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)))
        codes = [process.wait() for *_, process in started]
    finally:
        for *_, process in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    texts, failures = [], []
    for (deck, label, log, _process), code in zip(started, codes):
        text = log.read_text(errors="replace")
        found = NGSPICE_ERRORS.search(text)
        if code or found:
            why = found[0].strip() if found else f"exit code {code}"
            failures.append(f"ngspice failed on {deck.name}: {why}; see {log}")
        else:
            print(f"model: {label} ran to its end", flush=True)
        texts.append(text)
    end_cpu = os.times()
    cpu = (end_cpu.children_user - start_cpu.children_user) + (end_cpu.children_system - start_cpu.children_system)
    print(f"model: {len(runs)} runs took {time.time() - start_wall:.0f} s, {cpu:.0f} s of CPU", flush=True)
    if failures:
        raise BenchError("; ".join(failures))
    return texts


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = value' in the log, one expected")
    return float(found[0])


# block figures
def block_figures(folder, text):
    """Bias currents, transconductance at each RF level, and the load and follower gain."""
    vectors = rawfile.read(folder / "blocks_tran.raw")
    time_axis = vectors["time"]
    early = time_axis < STEP_START
    if early.sum() < 2:
        raise BenchError("the blocks run kept nothing before the RF started")

    def current(names):
        return float(sum(np.mean(vectors[f"@q.xdut.xbias.{name}.qnpn13g2[ic]"][early]) for name in names))

    figures = {"tail_a": current([f"xq_tail{unit}" for unit in range(1, 6)]),
               "sink_a": min(current(["xq_lqp1", "xq_lqp2"]), current(["xq_lqn1", "xq_lqn2"]))}

    # transconductance over the last whole periods of each step
    differential = (vectors["i(v.xdut.vsense_p)"] - vectors["i(v.xdut.vsense_n)"]) / 2
    levels = []
    for index, dbm in enumerate(GM_LEVELS):
        stop = STEP_START + (index + 1) * step_length()
        start = stop - WINDOW_PERIODS / FRF
        emf = downconvert.source_emf(vectors, FRF, start, stop)
        levels.append((dbm, abs(waves.phasor(time_axis, differential, FRF, start, stop)) / (emf / 2)))
    for dbm, gm in levels:
        print(f"model: transconductance {1e3 * gm:.3f} mS at {dbm:g} dBm")
    figures["gm_s"] = levels[0][1]
    figures["gm_large_dbm"], figures["gm_large_s"] = levels[GM_LEVELS.index(GM_FIT_DBM)]
    figures["load_ohm"] = printed(text, "load_ohm")
    figures["follower_gain"] = printed(text, "follower_gain")
    figures["band_hz"], figures["band_gm_s"] = band_sweep(folder / "blocks_gm_band.dat")
    return figures


def band_sweep(path):
    """Frequencies and transconductance magnitudes from a wrdata file of one complex vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected rows of frequency, real and imaginary part, found shape {table.shape}")
    return table[:, 0].tolist(), np.hypot(table[:, 1], table[:, 2]).tolist()


def switching_figures(folder):
    """LO at the quad bases, the LO-driven common current into the lower-quad emitters and the 2 LO at
    the RF pads over the small-signal IF period, and the IF at the loads per RF current into the quads
    over that period and over the large-signal one at the end of the record."""
    vectors = rawfile.read(folder / "switching.raw")
    time_axis = vectors["time"]
    if time_axis[-1] - 1 / FIF < LARGE_START + LARGE_SETTLE:
        raise BenchError(f"the switching record ends at {1e9 * time_axis[-1]:.1f} ns, before a settled IF period at the large level")

    def phasor(values, frequency, stop):
        return waves.phasor(time_axis, values, frequency, stop - 1 / FIF, stop)

    lo_i = phasor(vectors["v(xdut.lo_ip)"] - vectors["v(xdut.lo_im)"], FLO, LARGE_START)
    lo_q = phasor(vectors["v(xdut.lo_qp)"] - vectors["v(xdut.lo_qn)"], FLO, LARGE_START)
    common = (vectors["i(v.xdut.vsense_p)"] + vectors["i(v.xdut.vsense_n)"]) / 2
    pads = [abs(phasor(vectors[f"v(xrf.pad_{side})"], 2 * FLO, LARGE_START)) for side in "pn"]

    # the test current less what returns into the transconductor side
    def sine(amplitude, start):
        return np.where(time_axis > start, amplitude * np.sin(2 * np.pi * FRF * (time_axis - start)), 0.0)

    test = sine(TEST_CURRENT, 100e-12) + sine(TEST_LARGE - TEST_CURRENT, LARGE_START)
    into_quads = test + (vectors["i(v.xdut.vsense_p)"] - vectors["i(v.xdut.vsense_n)"]) / 2
    if_load = vectors["v(xdut.out_p)"] - vectors["v(xdut.out_n)"]
    levels = []
    for stop in (LARGE_START, time_axis[-1]):
        rf = abs(phasor(into_quads, FRF, stop))
        if_out = abs(phasor(if_load, FIF, stop))
        print(f"model: {1e3 * rf:.4f} mA of RF into the quads gives {1e3 * if_out:.3f} mV of IF at the loads")
        levels.append((rf, if_out / rf))
    return {"lo_i_v": abs(lo_i), "lo_q_v": abs(lo_q), "iq_phase_deg": math.degrees(np.angle(lo_q / lo_i)),
            "lo_common_a": abs(phasor(common, 2 * FLO, LARGE_START)), "core_ohm": levels[0][1],
            "core_large_ohm": levels[1][1], "core_large_a": levels[1][0],
            "pad_2lo_common_v": math.sqrt((pads[0] ** 2 + pads[1] ** 2) / 2)}


def core_devices(cells):
    """Instance names of the drawn core by their nets, so that extracted names serve too: the
    transconductor pair on the base nets, and the quads with the upper quad's emitter resistors."""
    found, _top = netlist.subcircuits(cells)
    if "core" not in found:
        raise BenchError(f"{cells}: no subcircuit core")
    groups = {"transconductor": [], "switching": []}
    for words in found["core"][1]:
        name, nodes, master = netlist.instance(words)
        if master == netlist.NPN and nodes[1] in ("base_p", "base_n"):
            groups["transconductor"].append(name)
        elif master == netlist.NPN and (nodes[2] in ("lq_p", "lq_n") or nodes[0] in ("out_p", "out_n")):
            groups["switching"].append(name)
        elif master == "rppd" and any(node.startswith("mid_") for node in nodes[:2]):
            groups["switching"].append(name)
    if not all(groups.values()):
        raise BenchError(f"{cells}: the core shows no {' or '.join(name for name, names in groups.items() if not names)} devices")
    return groups


def noise_figures(folder, cells):
    """EMF-referred RF-side density with the quads frozen and the shares of its parts, and the IF-side density."""
    found = re.findall(r"(?m)^inoise_rf\s*=\s*(\S+)", (folder / "noise_input.txt").read_text())
    if len(found) != 1:
        raise BenchError(f"{len(found)} inoise_rf lines in noise_input.txt, one expected")
    shares = noise.device_shares((folder / "noise_rf.txt").read_text())
    total = sum(shares.values())
    if not shares or not total > 0:
        raise BenchError("the RF noise run lists no device share")
    core = core_devices(cells)

    def share(patterns):
        return noise.if_side(shares, patterns)[0] / total

    figures = {"noise_rf_v2": float(found[0]),
               "noise_source_share": share([r"^rsrc_"]),
               "noise_gm_share": share([r"xdut\.xgm\.", r"xdut\.xle_", r"xbw_[pn]\.",
                                        *(re.escape(f"xdut.xcore.{name}.") for name in core["transconductor"])]),
               "noise_switching_share": share([r"xdut\.xlo\.", r"xdut\.xsplit\.",
                                               *(re.escape(f"xdut.xcore.{name}.") for name in core["switching"])])}
    if_shares = noise.device_shares((folder / "noise_if.txt").read_text())
    patterns = [r"xdut\.xif_out\.", *(re.escape(f"xdut.xcore.{name}.") for name in noise.core_if_devices(cells))]
    figures["noise_if_v2"] = noise.if_side(if_shares, patterns)[0]
    return figures


def transistor_gain(folder):
    vectors = rawfile.read(folder / "downconvert.raw")
    stop = vectors["time"][-1]
    start = stop - 1 / FIF
    emf = downconvert.source_emf(vectors, FRF, start, stop)
    return 20 * math.log10(downconvert.if_amplitude(vectors, FIF, start, stop) / (emf / 2))


def parameters(folder, blocks, switching, noise_parts):
    """The model's parameter file, each value with the bench that produced it."""
    values = {"temp_c": (float(setting("SIGNOFF_TEMP")), "corner"), "frf_hz": (FRF, "plan"), "flo_hz": (FLO, "plan"),
              "lo_dbm": (LO_DBM, "plan"), "upper_units": (8, "plan"), "follower_units": (4, "plan"),
              "load_spread": (LOAD_SPREAD, "plan")}
    for name in ("tail_a", "sink_a"):
        values[name] = (blocks[name], "bias")
    for name in ("gm_s", "gm_large_s", "gm_large_dbm", "band_hz", "band_gm_s"):
        values[name] = (blocks[name], "transconductor")
    for name in ("load_ohm", "follower_gain"):
        values[name] = (blocks[name], "load")
    for name, value in switching.items():
        values[name] = (value, "switching")
    for name, value in noise_parts.items():
        values[name] = (value, "noise")
    path = folder / "model_parameters.json"
    bhamix_model.save(path, values)
    return path


def report(params, measured):
    """Print the model's figures beside the transistors' gain."""
    model = bhamix_model
    lower, upper = model.quad_efficiencies(params)
    gain = model.gain_db(params)
    sigma, parts = model.offset_sigma(params)
    nf, nf_parts = model.nf_dsb_db(params)
    figures = {
        "gm_ms": 1e3 * params["gm_s"], "lo_i_mv": 1e3 * params["lo_i_v"], "lo_q_mv": 1e3 * params["lo_q_v"],
        "lower_efficiency": lower, "upper_efficiency": upper, "core_transfer": model.core_transfer(params),
        "load_ohm": params["load_ohm"], "follower_gain": params["follower_gain"],
        "compression_m15_db": model.compression_db(-15.0, params), "p1db_dbm": model.p1db_dbm(params),
        "vos_sigma_mv": 1e3 * sigma, **{f"vos_{name}_mv": 1e3 * value for name, value in parts.items()},
        "lo2_dbc": model.lo2_dbc(params), "self_mixing_mv": 1e3 * model.self_mixing_v(params),
        "nf_dsb_db": nf, **{f"nf_{name}_db": 10 * math.log10(value) if value > 0 else -99.0 for name, value in nf_parts.items()},
        "gain_model_db": gain}
    if measured is not None:
        figures["gain_transistors_db"] = measured
        figures["gain_error_db"] = abs(gain - measured)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip-check", action="store_true", help="leave out the whole-circuit transient")
    args = parser.parse_args(argv)
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        netlist_path = setting("SIGNOFF_NETLIST")
        cells = re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist_path).read_text())
        macro = folder / "model_macro.spice"
        macro.write_text(macro_text([cell.lower() for cell in cells]))
        names = {"MODEL_MACRO": str(macro)}

        # The block benches and the whole-circuit check share no results, so they run side by side,
        # one thread each: the bench then takes as long as its longest run, the switching core.
        runs = [(write_deck("blocks.sp", folder, names), "bias, transconductor and load blocks, LO silent"),
                (write_deck("switching.sp", folder, names), "switching core with the LO running"),
                (write_deck("noise.sp", folder, names), "noise with the quads frozen")]
        if not args.skip_check:
            runs.append((write_deck("downconvert.sp", folder, names), "whole circuit at -30 dBm"))
        texts = ngspice_all(runs)
        blocks = block_figures(folder, texts[0])
        switching = switching_figures(folder)
        noise_parts = noise_figures(folder, netlist_path)
        params = bhamix_model.load(parameters(folder, blocks, switching, noise_parts))
        measured = None if args.skip_check else transistor_gain(folder)
        report(params, measured)
    except (BenchError, OSError, KeyError, ValueError, bhamix_model.ParameterError, rawfile.RawError,
            waves.WaveError, netlist.NetlistError) as error:
        print(f"model: cannot run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
