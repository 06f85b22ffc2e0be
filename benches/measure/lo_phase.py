#!/usr/bin/env python3
"""LO quadrature phase at the quad bases"""

import math
import os
import sys

import numpy as np

DATA_NAME = "lo_phase.dat"
PERIODS = 10
POINTS_PER_PERIOD = 64
HARMONICS = 5


class DataError(Exception):
    pass


def read_record(path):
    """Return time, vi, vq and the LO frequency from a wrdata file."""
    if not os.path.isfile(path):
        raise DataError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
    needed = ["time", "vi", "vq", "flo_hz"]
    if any(name not in header for name in needed):
        raise DataError(f"header {header} lacks one of {needed}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DataError(f"unreadable data: {error}") from error
    if table.shape[1] != len(header) or table.shape[0] < 2:
        raise DataError(f"table of shape {table.shape} under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise DataError("data holds non-finite values")
    columns = {name: table[:, header.index(name)] for name in needed}
    flo = float(columns["flo_hz"][-1])
    if flo <= 0:
        raise DataError(f"LO frequency {flo} is not positive")
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise DataError("time is not monotonic")
    return time, columns["vi"], columns["vq"], flo


def fit_fundamental(time, values, flo, start, stop):
    """Least-squares Fourier fit over [start, stop], returning amplitude and phase."""
    count = int(round((stop - start) * flo)) * POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    omega = 2 * math.pi * flo
    phase_axis = omega * (grid - start)

    # Fit offset, drift and the first harmonics together
    basis = [np.ones_like(grid), (grid - start) * flo]
    for harmonic in range(1, HARMONICS + 1):
        basis.append(np.cos(harmonic * phase_axis))
        basis.append(np.sin(harmonic * phase_axis))
    matrix = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    cosine, sine = coefficients[2], coefficients[3]
    amplitude = math.hypot(cosine, sine)
    phase = math.degrees(math.atan2(-sine, cosine))
    return amplitude, phase


def phase_error(phase_i, phase_q):
    """Distance of the I/Q phase difference from 90 degrees."""
    difference = (phase_q - phase_i + 180.0) % 360.0 - 180.0
    return abs(abs(difference) - 90.0), difference


def measure(path, periods=PERIODS):
    time, vi, vq, flo = read_record(path)
    period = 1.0 / flo
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] + period:
        raise DataError(f"record of {stop - time[0]:.3e} s is shorter than {periods + 1} LO periods")
    print(f"lo_phase: fitting {periods} periods at {flo / 1e9:.4f} GHz ending at {stop * 1e9:.3f} ns")
    amp_i, phase_i = fit_fundamental(time, vi, flo, start, stop)
    amp_q, phase_q = fit_fundamental(time, vq, flo, start, stop)
    error, difference = phase_error(phase_i, phase_q)
    return {
        "error_deg": error,
        "iq_phase_deg": difference,
        "i_amp_mv": amp_i * 1e3,
        "q_amp_mv": amp_q * 1e3,
        "flo_ghz": flo / 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lo_phase: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, DATA_NAME)
    print(f"lo_phase: reading {path}")
    try:
        figures = measure(path)
    except DataError as error:
        print(f"lo_phase: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
