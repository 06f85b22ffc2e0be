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
MIN_CROSSINGS = 8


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


def zero_crossings(time, values):
    """Times of the sign changes by linear interpolation, and whether each one rises."""
    positive = values > 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    before, after = values[index], values[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    return times, positive[index + 1]


def window_crossings(name, time, values, start, stop):
    times, rising = zero_crossings(time, values)
    if times.size == 0:
        raise DataError(f"{name} never crosses zero")
    inside = (times >= start) & (times <= stop)
    count = int(np.count_nonzero(inside))
    if count < MIN_CROSSINGS:
        raise DataError(f"{name} crosses zero {count} times in the window, fewer than {MIN_CROSSINGS}")
    return times[inside], rising[inside]


def positive_pct(times, rising, start, stop):
    edges = np.concatenate([[start], times, [stop]])
    high = np.concatenate([[not rising[0]], rising]).astype(bool)
    return 100.0 * float(np.sum(np.diff(edges)[high])) / (stop - start)


def crossing_skew(i_times, i_rising, q_times, q_rising, flo):
    """Largest distance from a quarter period, in degrees of the LO period, of the mean gap
    between successive I and Q crossings, with the gaps grouped by the crossing that opens them
    (I rising, Q rising, I falling or Q falling)."""
    # Merge both channels in time order
    times = np.concatenate([i_times, q_times])
    is_q = np.concatenate([np.zeros(i_times.size, bool), np.ones(q_times.size, bool)])
    rising = np.concatenate([i_rising, q_rising])
    order = np.argsort(times, kind="stable")
    times, is_q, rising = times[order], is_q[order], rising[order]

    # Require I, Q, I, Q throughout
    repeats = np.nonzero(is_q[1:] == is_q[:-1])[0]
    if repeats.size:
        channel = "Q" if is_q[repeats[0]] else "I"
        raise DataError(f"two {channel} crossings in a row at {times[repeats[0]] * 1e9:.4f} ns, "
                        "I and Q do not alternate")

    # Average each kind of gap
    gaps = np.diff(times)
    kinds = 2 * is_q[:-1] + rising[:-1]
    worst = 0.0
    for kind in range(4):
        chosen = kinds == kind
        if not np.any(chosen):
            raise DataError("the window lacks a kind of I/Q gap")
        deviation = 360.0 * (float(np.mean(gaps[chosen])) * flo - 0.25)
        worst = max(worst, abs(deviation))
    return worst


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

    # Find the zero crossings in the same window
    i_times, i_rising = window_crossings("vi", time, vi, start, stop)
    q_times, q_rising = window_crossings("vq", time, vq, start, stop)
    print(f"lo_phase: {i_times.size} I and {q_times.size} Q zero crossings")
    skew = crossing_skew(i_times, i_rising, q_times, q_rising, flo)
    return {
        "error_deg": error,
        "iq_phase_deg": difference,
        "i_amp_mv": amp_i * 1e3,
        "q_amp_mv": amp_q * 1e3,
        "flo_ghz": flo / 1e9,
        "skew_deg": skew,
        "i_duty_pct": positive_pct(i_times, i_rising, start, stop),
        "q_duty_pct": positive_pct(q_times, q_rising, start, stop),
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
