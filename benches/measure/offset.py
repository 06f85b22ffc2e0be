#!/usr/bin/env python3
"""IF offset with the LO off and on, and 2LO at the RF port"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import waves  # noqa: E402

SOURCE_OHMS = 50.0


def measure(vectors, flo, lo_on, lo_dbm, off_span, settle):
    time = vectors["time"]
    if_diff = vectors["v(if_p)"] - vectors["v(if_n)"]
    off = waves.mean(time, if_diff, lo_on - off_span, lo_on)
    periods = math.floor((time[-1] - lo_on - settle) * flo)
    if periods < 10:
        raise waves.WaveError(f"only {periods} whole LO periods after settling")
    start, stop = time[-1] - periods / flo, time[-1]
    on = waves.mean(time, if_diff, start, stop)
    # 2LO power into both 50 ohm halves of the RF source
    power = sum(abs(waves.phasor(time, vectors[name], 2 * flo, start, stop)) ** 2 / (2 * SOURCE_OHMS)
                for name in ("v(xrf.pad_p)", "v(xrf.pad_n)"))
    drive = 1e-3 * 10 ** (lo_dbm / 10)
    return {"vos_mv": 1e3 * on, "vos_off_mv": 1e3 * off, "shift_mv": 1e3 * abs(on - off),
            "lo2_dbc": 10 * math.log10(max(power, 1e-30) / drive)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=2.62e9)
    parser.add_argument("--lo-on", type=float, default=12e-9, help="time the LO source starts (s)")
    parser.add_argument("--lo-dbm", type=float, default=-5.0)
    parser.add_argument("--off-span", type=float, default=8e-9, help="window before the LO starts (s)")
    parser.add_argument("--settle", type=float, default=16e-9, help="wait after the LO starts (s)")
    args = parser.parse_args(argv)
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    try:
        print(f"offset: reading {raw}")
        figures = measure(rawfile.read(raw), args.flo, args.lo_on, args.lo_dbm, args.off_span, args.settle)
    except (OSError, KeyError, rawfile.RawError, waves.WaveError) as error:
        print(f"offset: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
