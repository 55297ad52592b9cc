"""Tone amplitude by a Fourier term over whole periods."""

import numpy as np


def phasor(time, value, frequency, start, periods=1):
    """Complex peak amplitude of the tone at frequency, over whole periods from start.

    The samples may be unevenly spaced, as ngspice writes them. The window must
    lie inside the data.
    """
    stop = start + periods / frequency
    if start < time[0] - 1e-18 or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if len(grid) < 8 * periods:
        raise ValueError(f"only {len(grid)} samples in the window")
    kernel = samples * np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum((kernel[1:] + kernel[:-1]) * np.diff(grid)) / 2
    return 2 * integral / (stop - start)


def amplitude(time, value, frequency, start, periods=1):
    return abs(phasor(time, value, frequency, start, periods))
