#!/usr/bin/env python3
"""Double-sideband noise figure estimate from two .noise runs and a measured conversion gain"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import netlist  # noqa: E402
import rawfile  # noqa: E402
import waves  # noqa: E402

BOLTZMANN = 1.380649e-23


def nf_dsb(inoise_rf, if_noise, gain, temp_c, source_ohms):
    """inoise_rf: EMF-referred noise density at RF with the quads frozen (V/rtHz, source included);
    if_noise: IF-side noise density at the output (V^2/Hz); gain: conversion gain against the available voltage."""
    if not inoise_rf > 0 or not if_noise >= 0 or not gain > 0:
        raise ValueError(f"noise {inoise_rf!r}, IF noise {if_noise!r} and gain {gain!r} must be positive")
    source = BOLTZMANN * (temp_c + 273.15) * source_ohms
    # The source and every RF-side part reach the IF from both sidebands with the conversion
    # gain of the signal, so they keep their frozen ratio. The IF side is referred through the gain.
    return 10 * math.log10(inoise_rf ** 2 / (4 * source) + if_noise / (2 * gain ** 2 * source))


def device_shares(text):
    """Each device's own squared output noise density (V^2/Hz) from a 'print all' of a .noise plot
    run with sqrnoise, without the lines that split a device into its mechanisms."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^onoise_(.+?)\s+=\s+(\S+)\s*$", line)
        if match and match[1] != "spectrum":
            found[match[1]] = float(match[2])
    return {name: value for name, value in found.items()
            if not any(name.startswith(other + "_") or name.startswith(other + " ") for other in found if other != name)}


def if_side(shares, patterns):
    """Sum of the squared densities of the devices whose names match any pattern (V^2/Hz)."""
    chosen = {name: value for name, value in shares.items() if any(re.search(pattern, name) for pattern in patterns)}
    if not chosen:
        raise ValueError(f"no device matches {patterns}")
    return sum(chosen.values()), chosen


def core_if_devices(path, first=()):
    """Instance names of the drawn core's IF side, found by their nets so that extracted names
    serve too: load resistors from vcc to out_p or out_n, and followers on ef_col_p or ef_col_n."""
    found, _top = netlist.subcircuits(path, first)
    if "core" not in found:
        raise ValueError(f"{path}: no subcircuit core")
    chosen = []
    for words in found["core"][1]:
        name, nodes, master = netlist.instance(words)
        load = master == "rppd" and set(nodes[:2]) in ({"vcc", "out_p"}, {"vcc", "out_n"})
        follower = master == netlist.NPN and nodes[0] in ("ef_col_p", "ef_col_n")
        if load or follower:
            chosen.append(name)
    if not chosen:
        raise ValueError(f"{path}: no load resistor or follower in the core")
    return chosen


def if_gain(path, emf, frequency, span):
    vectors = rawfile.read(path)
    stop = vectors["time"][-1]
    return downconvert.if_amplitude(vectors, frequency, stop - span, stop) / (emf / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--emf", type=float, required=True, help="peak RF EMF of the gain run (V)")
    parser.add_argument("--if-side", nargs="+", required=True, help="patterns of the IF-side device names outside the core")
    parser.add_argument("--netlist", default="ip/bhamix.spice")
    parser.add_argument("--core", default="xdut.xcore", help="instance path of the drawn core")
    parser.add_argument("--source-ohms", type=float, default=100.0)
    parser.add_argument("--fif", type=float, default=20e6)
    parser.add_argument("--span", type=float, default=50e-9)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        found = re.findall(r"(?m)^inoise_rf\s*=\s*(\S+)", (folder / "noise.txt").read_text())
        if len(found) != 1:
            raise ValueError(f"{len(found)} inoise_rf lines in noise.txt, one expected")
        inoise_rf = float(found[0])
        shares = device_shares((folder / "noise_if.txt").read_text())
        core = core_if_devices(args.netlist, netlist.simulated_cells())
        patterns = [*args.if_side, *(re.escape(f"{args.core}.{name}.") for name in core)]
        if_noise, chosen = if_side(shares, patterns)
        gain = if_gain(folder / "noise_gain.raw", args.emf, args.fif, args.span)
        figure = nf_dsb(inoise_rf, if_noise, gain, temp, args.source_ohms)
    except (OSError, KeyError, ValueError, rawfile.RawError, waves.WaveError) as error:
        print(f"noise: cannot estimate: {error}", file=sys.stderr)
        return 1
    print("noise: estimate from .noise, RF side with the LO frozen at 5.26 GHz, IF side at 20 MHz,")
    print("noise: both referred through the conversion gain of a transient in the same run")
    print(f"noise: {len(chosen)} IF-side devices, largest {max(chosen, key=chosen.get)}")
    print(f"conversion_gain_db = {20 * math.log10(gain):.4g}")
    print(f"inoise_rf_nv = {inoise_rf * 1e9:.4g}")
    print(f"if_noise_nv = {math.sqrt(if_noise) * 1e9:.4g}")
    print(f"nf_dsb_db = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
