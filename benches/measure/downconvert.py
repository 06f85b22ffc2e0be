#!/usr/bin/env python3
"""Conversion gain, supply current and Vce scan of a whole-circuit transient"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import rawfile  # noqa: E402
import waves  # noqa: E402

ON_CURRENT = 10e-6
FLOOR_CURRENT = 100e-6
SOURCE = ("v(xrf.src_p)", "v(xrf.src_n)")


def traces(vectors, devices, start, stop):
    """Vce and collector current of each npn over [start, stop]."""
    time = vectors["time"]
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    for device in devices:
        current, collector, emitter = netlist.vector_names(device)
        missing = [name for name in (current, collector, emitter) if name != "0" and name not in vectors]
        if missing:
            raise waves.WaveError(f"{device[0]}: the raw file lacks {', '.join(missing)}")
        # ngspice saves a probe of a device that the netlist does not hold as zeros, without a word.
        if not np.any(vectors[current]):
            raise waves.WaveError(f"{device[0]}: its collector current is zero over the whole record, so the probe missed")
        level = lambda name: np.zeros_like(time) if name == "0" else vectors[name]
        yield device[0], (level(collector) - level(emitter))[keep], vectors[current][keep]


def vce_scan(vectors, devices, start, stop):
    """The largest Vce of each npn while its collector current exceeds 10 uA, worst first; it fails when none does."""
    found = []
    for name, vce, current in traces(vectors, devices, start, stop):
        on = current > ON_CURRENT
        found.append((float(vce[on].max()) if on.any() else -math.inf, name))
    found.sort(reverse=True)
    if not found or found[0][0] == -math.inf:
        raise waves.WaveError("no npn carries current in the window")
    return found


def vce_floor(vectors, devices, start, stop):
    """The smallest Vce of each npn while its collector current exceeds 100 uA, lowest first; it fails when none does."""
    found = []
    for name, vce, current in traces(vectors, devices, start, stop):
        on = current > FLOOR_CURRENT
        found.append((float(vce[on].min()) if on.any() else math.inf, name))
    found.sort()
    if not found or found[0][0] == math.inf:
        raise waves.WaveError(f"no npn carries more than {FLOOR_CURRENT * 1e6:.0f} uA in the window")
    return found


def source_emf(vectors, frequency, start, stop):
    """Peak differential EMF of the RF source over the window, read from its own nodes."""
    missing = [name for name in SOURCE if name not in vectors]
    if missing:
        raise waves.WaveError(f"the raw file lacks {', '.join(missing)}, so the RF level is unknown")

    # Fit the sine on the simulator's own time points, because interpolating a 5.26 GHz
    # wave between 5 ps steps reads its amplitude about 0.2 % low.
    time = vectors["time"]
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if keep.sum() < 8:
        raise waves.WaveError(f"only {keep.sum()} points of the RF source in the window")
    phase = 2 * np.pi * frequency * time[keep]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    values = (vectors[SOURCE[0]] - vectors[SOURCE[1]])[keep]
    (cosine, sine, _offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    emf = math.hypot(cosine, sine)
    if not emf > 0:
        raise waves.WaveError("the RF source is silent in the window")
    return emf


def if_amplitude(vectors, frequency, start, stop):
    """Peak differential IF amplitude at frequency over the window."""
    return abs(waves.phasor(vectors["time"], vectors["v(if_p)"] - vectors["v(if_n)"], frequency, start, stop))


def survey(vectors, devices, emf, frequency, span, rf_frequency=5.26e9):
    """Figures of the last span, the Vce scan worst first and the Vce floor lowest first.

    With emf None the EMF is read from the RF source nodes in the record."""
    time = vectors["time"]
    stop = time[-1]
    start = stop - span
    if emf is None:
        emf = source_emf(vectors, rf_frequency, start, stop)
    amplitude = if_amplitude(vectors, frequency, start, stop)
    supply = -(vectors["i(v.xsup.vboard_vcc)"] + vectors["i(v.xsup.vboard_vcclo)"])
    scan = vce_scan(vectors, devices, start, stop)
    floor = vce_floor(vectors, devices, start, stop)
    figures = {"gain_db": 20 * math.log10(amplitude / (emf / 2)), "idd_ma": 1e3 * waves.mean(time, supply, start, stop),
               "vce_max_v": scan[0][0], "vce_min_v": floor[0][0], "if_amplitude_mv": 1e3 * amplitude,
               "rf_emf_mv": 1e3 * emf}
    return figures, scan, floor


def measure(vectors, devices, emf, frequency, span):
    figures, scan, _floor = survey(vectors, devices, emf, frequency, span)
    return figures, scan


def record_parser(description):
    """Arguments shared by the scripts that scan a whole-circuit record."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", help="raw file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--netlist", default="ip/bhamix.spice")
    parser.add_argument("--top", default="xdut", help="instance name of the macro in the deck")
    parser.add_argument("--master", default="bhamix", help="subcircuit of the macro")
    return parser


def load(args, name):
    """The record and the npn13G2 devices of the macro."""
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    print(f"{name}: reading {raw}")
    vectors = rawfile.read(raw)
    devices = netlist.npns(args.netlist, args.top, args.master, netlist.simulated_cells())
    print(f"{name}: scanning {len(devices)} npn13G2 devices")
    return vectors, devices


FAULTS = (OSError, KeyError, rawfile.RawError, netlist.NetlistError, waves.WaveError)


def main(argv=None):
    parser = record_parser(__doc__)
    parser.add_argument("--emf", type=float, help="peak differential RF source EMF (V); read from the record when left out")
    parser.add_argument("--frf", type=float, default=5.26e9)
    parser.add_argument("--fif", type=float, default=20e6)
    parser.add_argument("--span", type=float, default=50e-9)
    args = parser.parse_args(argv)
    try:
        vectors, devices = load(args, "downconvert")
        figures, scan, floor = survey(vectors, devices, args.emf, args.fif, args.span, args.frf)
    except FAULTS as error:
        print(f"downconvert: cannot measure: {error}", file=sys.stderr)
        return 1
    print(f"downconvert: RF source EMF {figures['rf_emf_mv']:.2f} mV peak")
    for vce, name in scan[:5]:
        print(f"downconvert: Vce {vce:.3f} V at {name}")
    print(f"downconvert: worst device {scan[0][1]}")
    for vce, name in floor[:5]:
        print(f"downconvert: lowest Vce {vce:.3f} V at {name} above {FLOOR_CURRENT * 1e6:.0f} uA")
    print(f"downconvert: lowest device {floor[0][1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
