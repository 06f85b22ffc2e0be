#!/usr/bin/env python3
"""Supply current and largest npn Vbe in power-down with the LO running"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import waves  # noqa: E402


def level(vectors, node):
    """A node voltage as saved by name or by v(name); ground is zero."""
    if node == "0":
        return np.zeros_like(vectors["time"])
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise waves.WaveError(f"the raw file lacks v({node})")


def vbe_scan(vectors, devices, start, stop):
    """The largest Vbe of each npn over the window, worst first."""
    time = vectors["time"]
    waves.window(time, start, stop)
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    found = [(float((level(vectors, base) - level(vectors, emitter))[keep].max()), name)
             for name, _collector, base, emitter in devices]
    if not found:
        raise waves.WaveError("no npn to scan")
    found.sort(reverse=True)
    return found


def measure(vectors, devices, frequency, periods):
    """Figures over the last whole LO periods of the record."""
    if periods < 1:
        raise waves.WaveError("the window needs at least one LO period")
    time = vectors["time"]
    stop = time[-1]
    start = stop - periods / frequency
    scan = vbe_scan(vectors, devices, start, stop)
    supply = -(vectors["i(v.xsup.vboard_vcc)"] + vectors["i(v.xsup.vboard_vcclo)"])
    current = waves.mean(time, supply, start, stop)
    if not math.isfinite(current):
        raise waves.WaveError("supply current is not finite")
    return {"pd_supply_ua": 1e6 * current, "vbe_max_v": scan[0][0]}, scan


def main(argv=None):
    parser = downconvert.record_parser(__doc__)
    parser.add_argument("--flo", type=float, default=2.62e9)
    parser.add_argument("--periods", type=int, default=26)
    args = parser.parse_args(argv)
    try:
        vectors, devices = downconvert.load(args, "powerdown")
        print(f"powerdown: window of {args.periods} LO periods at the end of the record")
        figures, scan = measure(vectors, devices, args.flo, args.periods)
    except downconvert.FAULTS as error:
        print(f"powerdown: cannot measure: {error}", file=sys.stderr)
        return 1
    for vbe, name in scan[:5]:
        print(f"powerdown: Vbe {vbe:.3f} V at {name}")
    print(f"powerdown: worst device {scan[0][1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
