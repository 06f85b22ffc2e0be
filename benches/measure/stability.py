#!/usr/bin/env python3
"""Ring-down of each follower after a current kick"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import waves  # noqa: E402

SETTLE = 2e-9
WATCH = 2.5e-9
BEFORE = 1e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise waves.WaveError(f"cannot read the time {text!r}")
    return float(match[1]) * SUFFIX[match[2]]


def kicks(path):
    """The kicked nodes and kick times, in the order of the file."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise waves.WaveError(f"{path}:{number}: expected 'node time', got {line!r}")
        found.append((words[0].lower(), seconds(words[1])))
    if not found:
        raise waves.WaveError(f"{path}: no kicks listed")
    return found


def ringdown(time, values, start):
    """What is left 2 ns after a kick at start, in percent of the first swing."""
    waves.window(time, start - BEFORE, start + SETTLE + WATCH)
    before = (time >= start - BEFORE) & (time < start)
    baseline = np.mean(values[before])
    deviation = np.abs(values - baseline)
    first = deviation[(time >= start) & (time <= start + SETTLE)].max()
    left = deviation[(time > start + SETTLE) & (time <= start + SETTLE + WATCH)].max()
    if first <= 0:
        raise waves.WaveError(f"the kick at {start:.3g} s moved nothing")
    return 100 * left / first, first


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--kicks", default="kicks.txt", help="node and time of each kick, relative to SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        schedule = kicks(folder / args.kicks)
        vectors = rawfile.read(folder / args.raw)
        found = []
        for node, start in schedule:
            name = f"v({node})"
            if name not in vectors:
                raise waves.WaveError(f"the raw file lacks {name}")
            left, first = ringdown(vectors["time"], vectors[name], start)
            print(f"stability: {node} kicked at {start * 1e9:.3g} ns, first swing {first * 1e3:.3g} mV, {left:.3g} % left after 2 ns")
            found.append((left, node))
    except (OSError, KeyError, rawfile.RawError, waves.WaveError) as error:
        print(f"stability: cannot measure: {error}", file=sys.stderr)
        return 1
    worst = max(found)
    print(f"stability: worst node {worst[1]}")
    print(f"ringdown_pct = {worst[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
