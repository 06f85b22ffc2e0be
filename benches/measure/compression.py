#!/usr/bin/env python3
"""Gain compression at -15 dBm"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import rawfile  # noqa: E402
import waves  # noqa: E402


def gain(vectors, frequency, span, rf_frequency):
    """Conversion gain over the last span against the available RF voltage read from the source."""
    stop = vectors["time"][-1]
    start = stop - span
    emf = downconvert.source_emf(vectors, rf_frequency, start, stop)
    amplitude = downconvert.if_amplitude(vectors, frequency, start, stop)
    if not amplitude > 0:
        raise waves.WaveError("the IF is silent in the window")
    return 20 * math.log10(amplitude / (emf / 2)), emf


def measure(small, large, frequency, span, rf_frequency):
    gain_small, emf_small = gain(small, frequency, span, rf_frequency)
    gain_large, emf_large = gain(large, frequency, span, rf_frequency)

    # Refuse records swapped or run at one level, because their difference would not be compression.
    if not emf_large > 2 * emf_small:
        raise waves.WaveError(f"the large-signal record has {1e3 * emf_large:.2f} mV of EMF against "
                              f"{1e3 * emf_small:.2f} mV in the small-signal one")
    return {"gain_small_db": gain_small, "gain_m15_db": gain_large, "compression_db": gain_small - gain_large,
            "emf_small_mv": 1e3 * emf_small, "emf_m15_mv": 1e3 * emf_large}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--small", default="compression_small.raw")
    parser.add_argument("--large", default="compression_m15.raw")
    parser.add_argument("--frf", type=float, default=5.26e9)
    parser.add_argument("--fif", type=float, default=100e6)
    parser.add_argument("--span", type=float, default=10e-9)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        records = []
        for name in (args.small, args.large):
            print(f"compression: reading {folder / name}")
            records.append(rawfile.read(folder / name))
        figures = measure(*records, args.fif, args.span, args.frf)
    except (OSError, KeyError, rawfile.RawError, waves.WaveError) as error:
        print(f"compression: cannot measure: {error}", file=sys.stderr)
        return 1
    print(f"compression: RF source EMF {figures['emf_small_mv']:.2f} and {figures['emf_m15_mv']:.2f} mV peak")
    for name in ("gain_small_db", "gain_m15_db", "compression_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
