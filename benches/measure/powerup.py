#!/usr/bin/env python3
"""Power-up from 0 V"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import downconvert  # noqa: E402
import waves  # noqa: E402

HOLD = "v(xdut.hold_h)"
SUPPLY_SPAN = 20e-9


def vector(vectors, name):
    if name not in vectors:
        raise waves.WaveError(f"the raw file lacks {name}")
    return vectors[name]


def worst_peak(vectors, devices, worst):
    """Time and v(vcc) at the largest on-state Vce of the named device."""
    time = vectors["time"]
    vcc = vector(vectors, "v(vcc)")
    for name, vce, current in downconvert.traces(vectors, devices, time[0], time[-1]):
        if name == worst:
            on = np.flatnonzero(current > downconvert.ON_CURRENT)
            index = on[np.argmax(vce[on])]
            return time[index], vcc[index]
    raise waves.WaveError(f"{worst} is not among the scanned devices")


def hold_release(vectors):
    """Time of the last falling crossing of the LO hold through half of v(vcc)."""
    time = vectors["time"]
    above = vector(vectors, HOLD) - vector(vectors, "v(vcc)") / 2
    high = above > 0
    if not high.any():
        raise waves.WaveError(f"{HOLD} never rose above half of v(vcc), so the record does not show power-down")
    if high[-1]:
        raise waves.WaveError(f"{HOLD} is still high at the end of the record, so the macro never left power-down")

    # Interpolate between the last high point and the low point after it
    last = np.flatnonzero(high)[-1]
    fraction = above[last] / (above[last] - above[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def supply_current(vectors):
    time = vectors["time"]
    supply = -(vector(vectors, "i(v.xsup.vboard_vcc)") + vector(vectors, "i(v.xsup.vboard_vcclo)"))
    current = waves.mean(time, supply, time[-1] - SUPPLY_SPAN, time[-1])
    if not math.isfinite(current):
        raise waves.WaveError("supply current is not finite")
    return current


def main(argv=None):
    args = downconvert.record_parser(__doc__).parse_args(argv)
    try:
        vectors, devices = downconvert.load(args, "powerup")
        time = vectors["time"]
        scan = downconvert.vce_scan(vectors, devices, time[0], time[-1])
        peak_time, peak_vcc = worst_peak(vectors, devices, scan[0][1])
        ready = hold_release(vectors)
        current = supply_current(vectors)
    except downconvert.FAULTS as error:
        print(f"powerup: cannot measure: {error}", file=sys.stderr)
        return 1

    # Report progress
    for vce, name in scan[:8]:
        print(f"powerup: Vce {vce:.3f} V at {name}")
    print(f"powerup: worst device {scan[0][1]} peaks at {peak_time * 1e9:.3f} ns with v(vcc) at {peak_vcc:.3f} V")
    print(f"powerup: LO hold lets go at {ready * 1e9:.3f} ns")

    # Print the figures
    figures = {"vce_max_v": scan[0][0], "ready_ns": 1e9 * ready, "up_supply_ma": 1e3 * current}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
