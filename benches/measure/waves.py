"""Waveform measurements over whole periods"""

import numpy as np


class WaveError(Exception):
    pass


def window(time, start, stop):
    if stop <= start or start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return start, stop


def resample(time, values, start, stop, count=8192):
    """Values on a uniform grid of count points over [start, stop), for sums over whole periods."""
    window(time, start, stop)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, stop):
    """The complex amplitude of the component at frequency, over a window of whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise WaveError(f"window of {periods:.4f} periods at {frequency:.6g} Hz is not a whole number")
    grid, sampled = resample(time, values, start, stop, max(8192, int(64 * round(periods))))
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def mean(time, values, start, stop):
    return float(np.mean(resample(time, values, start, stop)[1]))
