#!/usr/bin/env python3
"""Largest Vce of any conducting npn through a sequence of mode changes"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import netlist  # noqa: E402
import rawfile  # noqa: E402
import waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--netlist", default="ip/bhamix.spice")
    parser.add_argument("--top", default="xdut", help="instance name of the macro in the deck")
    parser.add_argument("--master", default="bhamix", help="subcircuit of the macro")
    args = parser.parse_args(argv)
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    try:
        print(f"transitions: reading {raw}")
        vectors = rawfile.read(raw)
        devices = netlist.npns(args.netlist, args.top, args.master)
        print(f"transitions: scanning {len(devices)} npn13G2 devices over the whole record")
        scan = downconvert.vce_scan(vectors, devices, vectors["time"][0], vectors["time"][-1])
        if not scan or scan[0][0] == -math.inf:
            raise waves.WaveError("no npn carries current in the record")
    except (OSError, KeyError, rawfile.RawError, netlist.NetlistError, waves.WaveError) as error:
        print(f"transitions: cannot measure: {error}", file=sys.stderr)
        return 1
    for vce, name in scan[:8]:
        print(f"transitions: Vce {vce:.3f} V at {name}")
    print(f"vce_max_v = {scan[0][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
