#!/usr/bin/env python3
"""Mode walk through the test-mode register"""

import argparse
import os
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import waves  # noqa: E402

WALK = ("normal", "lo_only", "readout", "pd", "normal")
LINES = {"normal": (False, False, False), "lo_only": (False, True, False),
         "readout": (False, False, True), "pd": (True, False, False)}
LINE_NODES = ("v(pd)", "v(lo_only)", "v(readout)")
TAILS = tuple(f"@q.xdut.xbias.xq_tail{unit}.qnpn13g2[ic]" for unit in range(1, 6))

# final-value windows
WINDOW = 100e-9
GUARD = 20e-9

# settling bands
SUPPLY_BAND = 0.01
READOUT_BAND = 0.01
VOLTAGE_BAND = 10e-3

# a logic supply below this is absent
ABSENT_V = 0.1


def vector(vectors, name):
    if name not in vectors:
        raise waves.WaveError(f"the raw file lacks {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise waves.WaveError(f"{name} holds values that are not finite")
    return values


def observables(vectors):
    """The four settled observables: supply current (A), IF common mode (V), transconductor bias (V), readout current (A)."""
    supply = -(vector(vectors, "i(v.xsup.vboard_vcc)") + vector(vectors, "i(v.xsup.vboard_vcclo)"))
    common = (vector(vectors, "v(if_p)") + vector(vectors, "v(if_n)")) / 2
    return {"supply": supply, "if_cm": common, "gm_bias": vector(vectors, "v(xdut.vgm)"),
            "readout": vector(vectors, "i(vmeter)")}


def rising(time, values, threshold, enabled=None):
    """Times at which values rise through threshold, interpolated, where enabled holds at the crossing."""
    above = values > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if enabled is not None:
        found = found[enabled[found + 1]]
    fraction = (threshold[found] - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def clock_edges(vectors):
    """Every rising tm_clk edge and the load edges among them, at half the logic supply."""
    time, logic = vectors["time"], vector(vectors, "v(vddl)")
    half = logic / 2
    powered = logic > 0.5
    clock = rising(time, vector(vectors, "v(tm_clk)"), half, powered)
    loading = powered & (vector(vectors, "v(tm_load)") > half)
    return clock, rising(time, vector(vectors, "v(tm_clk)"), half, loading)


def schedule(vectors):
    """Each step of the walk as (mode, start, window start, window stop), the window ending before the next frame."""
    time = vectors["time"]
    clock, loads = clock_edges(vectors)
    if len(loads) != len(WALK) - 1:
        raise waves.WaveError(f"found {len(loads)} load edges, and the walk takes {len(WALK) - 1}")
    steps = []
    for mode, start in zip(WALK, (time[0], *loads)):
        later = clock[clock > start + 1e-12]
        stop = (later[0] if len(later) else time[-1]) - GUARD
        waves.window(time, stop - WINDOW, stop)
        steps.append((mode, start, stop - WINDOW, stop))
    return steps


def lines_high(vectors, start, stop):
    time = vectors["time"]
    half = waves.mean(time, vector(vectors, "v(vddl)"), start, stop) / 2
    return tuple(waves.mean(time, vector(vectors, name), start, stop) > half for name in LINE_NODES)


def settle_time(time, values, start, stop, final, band):
    """Time from start to the first point after the last one outside final +- band, up to stop."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise waves.WaveError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    inside_time = time[keep]
    outside = np.nonzero(np.abs(values[keep] - final) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    return inside_time[min(last + 1, len(inside_time) - 1)] - start


def finals(vectors, signals, start, stop):
    return {name: waves.mean(vectors["time"], values, start, stop) for name, values in signals.items()}


def walk(vectors):
    """Figures of the walk and one row of facts a step."""
    time = vectors["time"]
    signals = observables(vectors)
    steps = schedule(vectors)
    levels = [finals(vectors, signals, window_start, window_stop) for _mode, _start, window_start, window_stop in steps]
    readout_step = WALK.index("readout")
    if not levels[0]["supply"] > 0:
        raise waves.WaveError("the supply current in normal mode is not positive")
    bands = {"supply": SUPPLY_BAND * levels[0]["supply"], "if_cm": VOLTAGE_BAND, "gm_bias": VOLTAGE_BAND,
             "readout": READOUT_BAND * abs(levels[readout_step]["readout"])}

    # time each observable after every load edge
    facts, wrong = [], 0
    for (mode, start, window_start, window_stop), level in zip(steps, levels):
        reached = lines_high(vectors, window_start, window_stop) == LINES[mode]
        wrong += not reached
        settles = {name: settle_time(time, signals[name], start, window_stop, level[name], bands[name])
                   for name in signals} if start > time[0] else {}
        facts.append((mode, start, reached, settles, level))
    settled = [max(settles.values()) for _mode, _start, _reached, settles, _level in facts[1:]]

    # compare the readout with the tail, summed as the readout bench does
    _mode, _start, window_start, window_stop = steps[readout_step]
    tail = sum(waves.mean(time, vector(vectors, name), window_start, window_stop) for name in TAILS)
    readout = levels[readout_step]["readout"]
    if not tail > 0:
        raise waves.WaveError("the tail current in readout mode is not positive")
    figures = {"settle_max_ns": 1e9 * max(settled), "readout_error_pct": 100 * abs(readout / (tail / 50) - 1),
               "tail_ma": 1e3 * tail, "readout_ua": 1e6 * readout, "wrong_modes": wrong}
    return figures, facts


def logic_absent(vectors):
    """Figures of a record whose logic supply comes up partway, against normal mode at its end."""
    time = vectors["time"]
    logic = vector(vectors, "v(vddl)")
    rise = np.nonzero(logic > ABSENT_V)[0]
    if not len(rise) or logic[-1] < 0.5 or rise[0] == 0:
        raise waves.WaveError("the logic supply is not absent at the start and present at the end")
    signals = observables(vectors)
    stop = time[rise[0]] - GUARD
    absent = finals(vectors, signals, stop - WINDOW, stop)
    normal = finals(vectors, signals, time[-1] - WINDOW, time[-1])
    if not normal["supply"] > 0:
        raise waves.WaveError("the supply current in normal mode is not positive")
    figures = {"absent_supply_pct": 100 * abs(absent["supply"] / normal["supply"] - 1),
               "absent_if_cm_mv": 1e3 * abs(absent["if_cm"] - normal["if_cm"]),
               "absent_gm_bias_mv": 1e3 * abs(absent["gm_bias"] - normal["gm_bias"]),
               "absent_readout_ua": 1e6 * abs(absent["readout"] - normal["readout"])}
    return figures, absent, normal


def is_absent_record(vectors):
    time = vectors["time"]
    early = time <= time[0] + WINDOW
    return float(np.mean(vector(vectors, "v(vddl)")[early])) < ABSENT_V


def show(level):
    return (f"{1e3 * level['supply']:.4f} mA, IF common mode {level['if_cm']:.4f} V, "
            f"gm bias {level['gm_bias']:.4f} V, readout {1e6 * level['readout']:.3f} uA")


def measure(args):
    try:
        vectors, devices = downconvert.load(args, "modes")
        if is_absent_record(vectors):
            print("modes: logic supply absent at the start, comparing with normal mode at the end")
            figures, absent, normal = logic_absent(vectors)
            print(f"modes: vddl absent {show(absent)}")
            print(f"modes: normal      {show(normal)}")
        else:
            figures, facts = walk(vectors)
            for mode, start, reached, settles, level in facts:
                print(f"modes: {mode:8s} from {1e9 * start:7.1f} ns, lines {'as expected' if reached else 'WRONG'}, {show(level)}")
                for name, value in settles.items():
                    print(f"modes:   {name} settles in {1e9 * value:.1f} ns")
            scan = downconvert.vce_scan(vectors, devices, vectors["time"][0], vectors["time"][-1])
            print(f"modes: largest Vce {scan[0][0]:.3f} V at {scan[0][1]}")
            figures["vce_max_v"] = scan[0][0]
    except downconvert.FAULTS as error:
        print(f"modes: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def compile_register(args):
    """Compile the register for d_cosim, and stop the calling ngspice when that fails."""
    print(f"modes: compiling {args.source} into {args.output}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", args.output, args.source])
    if done.returncode == 0:
        return 0
    print(f"Error: iverilog could not compile {args.source}", flush=True)

    # ngspice waits for ever on a register file that Icarus cannot load, so end the ngspice
    # that started this script, found by walking up the parent processes.
    process = os.getppid()
    while process > 1:
        if Path(f"/proc/{process}/comm").read_text().strip() == "ngspice":
            os.kill(process, signal.SIGTERM)
            break
        process = int(Path(f"/proc/{process}/stat").read_text().rsplit(")", 1)[1].split()[1])
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("compile", help="compile the register for d_cosim")
    build.add_argument("source")
    build.add_argument("output")
    scan = commands.add_parser("measure", help="measure a record of the walk")
    scan.add_argument("raw", help="raw file, relative to SIGNOFF_DIR when that is set")
    scan.add_argument("--netlist", default="ip/bhamix.spice")
    scan.add_argument("--top", default="xdut")
    scan.add_argument("--master", default="bhamix")
    args = parser.parse_args(argv)
    return compile_register(args) if args.command == "compile" else measure(args)


if __name__ == "__main__":
    sys.exit(main())
