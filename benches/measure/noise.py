#!/usr/bin/env python3
"""Double-sideband noise figure estimate from a frozen-LO .noise run"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
# square-wave commutation puts (2/pi)^2 of the frozen gain into each of the two sidebands
COMMUTATION = 2 * (2 / math.pi) ** 2


def nf_dsb(inoise, temp_c, source_ohms):
    """inoise is the input-referred noise density (V/rtHz) of the frozen circuit at RF."""
    if not inoise > 0:
        raise ValueError(f"input noise {inoise!r} is not a positive density")
    frozen = inoise ** 2 / (4 * BOLTZMANN * (temp_c + 273.15) * source_ohms)
    return 10 * math.log10(frozen / COMMUTATION)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="file with an 'inoise_rf = value' line, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--source-ohms", type=float, default=100.0)
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.log
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        found = re.findall(r"(?m)^inoise_rf\s*=\s*(\S+)", path.read_text())
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} inoise_rf lines, one expected")
        figure = nf_dsb(float(found[0]), temp, args.source_ohms)
    except (OSError, KeyError, ValueError) as error:
        print(f"noise: cannot estimate: {error}", file=sys.stderr)
        return 1
    print("noise: estimate from .noise with the LO frozen in one switching state, corrected for commutation")
    print(f"nf_dsb_db = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
