#!/usr/bin/env python3
"""IF offset in normal and LO-only mode with the LO running"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import waves  # noqa: E402

MIN_PERIODS = 20
SETTLED_MV = 0.02


def offset(vectors, flo, start, stop):
    """Mean differential IF in mV over the whole LO periods that end at stop and begin after start."""
    periods = math.floor((stop - start) * flo + 1e-9)
    value = waves.mean(vectors["time"], vectors["v(if_p)"] - vectors["v(if_n)"], stop - periods / flo, stop)
    if not math.isfinite(value):
        raise waves.WaveError("the IF offset is not finite")
    return 1e3 * value


def settled_offset(vectors, flo, start, stop):
    """Offset over a window and the change from its first half to its second; it fails unless the window is settled."""
    periods = math.floor((stop - start) * flo + 1e-9)
    if periods < MIN_PERIODS:
        raise waves.WaveError(f"only {periods} whole LO periods between {start:.4g} and {stop:.4g} s")
    middle = stop - (periods // 2) / flo
    drift = offset(vectors, flo, middle, stop) - offset(vectors, flo, start, middle)

    # A window still moving would read part of the mode change as offset.
    if abs(drift) > SETTLED_MV:
        raise waves.WaveError(f"the offset moves {drift:.4f} mV across the window {start:.4g} to {stop:.4g} s, "
                              "so it has not settled")
    return offset(vectors, flo, start, stop), drift


def measure(vectors, flo, normal, lo_only):
    for name in ("time", "v(if_p)", "v(if_n)"):
        if name not in vectors:
            raise waves.WaveError(f"the raw file lacks {name}")
    normal_mv, normal_drift = settled_offset(vectors, flo, *normal)
    lo_only_mv, lo_only_drift = settled_offset(vectors, flo, *lo_only)
    return {"vos_normal_mv": normal_mv, "vos_lo_only_mv": lo_only_mv, "self_mixing_mv": normal_mv - lo_only_mv,
            "drift_normal_mv": normal_drift, "drift_lo_only_mv": lo_only_drift}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=2.62e9)
    parser.add_argument("--normal", type=float, nargs=2, default=(14e-9, 24e-9), metavar=("START", "STOP"),
                        help="window in normal mode (s)")
    parser.add_argument("--lo-only", type=float, nargs=2, default=(80e-9, 92e-9), metavar=("START", "STOP"),
                        help="window in LO-only mode (s)")
    args = parser.parse_args(argv)
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    try:
        print(f"self_mixing: reading {raw}")
        figures = measure(rawfile.read(raw), args.flo, args.normal, args.lo_only)
    except (OSError, rawfile.RawError, waves.WaveError) as error:
        print(f"self_mixing: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
