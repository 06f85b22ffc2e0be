#!/usr/bin/env python3
"""Largest Vce of any conducting npn through a sequence of mode changes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402


def main(argv=None):
    args = downconvert.record_parser(__doc__).parse_args(argv)
    try:
        vectors, devices = downconvert.load(args, "transitions")
        scan = downconvert.vce_scan(vectors, devices, vectors["time"][0], vectors["time"][-1])
    except downconvert.FAULTS as error:
        print(f"transitions: cannot measure: {error}", file=sys.stderr)
        return 1
    for vce, name in scan[:8]:
        print(f"transitions: Vce {vce:.3f} V at {name}")
    print(f"vce_max_v = {scan[0][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
