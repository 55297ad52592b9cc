"""Tone amplitude and phase from transient records."""

import numpy as np
from scipy import interpolate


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


def period_means(time, value, start, period, count):
    """Mean of value over each of count consecutive periods from start.

    The samples are joined by a cubic spline. Straight lines would leave a few uV of a
    17 mV LO in each period's mean at steps of 0.2 to 0.8 ps, which is as large as the
    smallest supply responses. Every period must hold at least four samples of its own,
    so a sparse or truncated record fails.
    """
    bounds = start + period * np.arange(count + 1)
    if start < time[0] - 1e-18 or bounds[-1] > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} to {bounds[-1]:g} s is outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = time[(time > start) & (time < bounds[-1])]
    held = np.bincount(np.searchsorted(bounds, inside) - 1, minlength=count)
    if np.min(held) < 4:
        raise ValueError(f"a period of {period:g} s holds only {np.min(held)} samples")
    area = interpolate.CubicSpline(time, value).antiderivative()(bounds)
    return np.diff(area) / period


def fit(time, value, frequencies, start, stop, f_lo, time_constants=()):
    """DC level and complex peak amplitude of each tone, by one least-squares fit.

    The record is first averaged over each period of f_lo, which removes the LO and
    its harmonics, so the window from start to stop must hold whole LO periods. It
    need not hold whole periods of the tones. Each time constant adds a decaying
    term exp(-(t - start) / tau) that the fit removes. Returns (dc, {frequency: phasor}),
    each phasor with the convention of phasor().
    """
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise ValueError("the record holds a value that is not finite, or its time does not increase")
    period = 1 / f_lo
    count = round((stop - start) / period)
    if count < 1 or abs((stop - start) / period - count) > 1e-6:
        raise ValueError(f"window {start:g} to {stop:g} s is not a whole number of LO periods")
    means = period_means(time, value, start, period, count)

    # Each column is its function's mean over the same LO periods
    centre = start + period * (np.arange(count) + 0.5)
    columns = [np.ones(count)]
    for frequency in frequencies:
        half = np.pi * frequency * period
        shrink = np.sin(half) / half
        columns += [shrink * np.cos(2 * np.pi * frequency * centre), shrink * np.sin(2 * np.pi * frequency * centre)]
    for tau in time_constants:
        half = period / (2 * tau)
        columns.append(np.sinh(half) / half * np.exp(-(centre - start) / tau))
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, means, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError(f"the fit's {basis.shape[1]} terms are not independent over the window")
    phasors = {frequency: complex(solution[1 + 2 * index], -solution[2 + 2 * index])
               for index, frequency in enumerate(frequencies)}
    return float(solution[0]), phasors
