"""Two-port S-parameters, stability and worst-case picks."""

import numpy as np

from . import wrdata

NAMES = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]


def read(path, f_start, f_stop, points):
    """Read a two-port .sp result and check that it spans the sweep it was asked for."""
    frequency, vectors = wrdata.read(path, NAMES, complex_values=True, rows=points)
    if not (np.isclose(frequency[0], f_start) and np.isclose(frequency[-1], f_stop)):
        raise wrdata.DataError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"expected {f_start:g} to {f_stop:g} Hz")
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0] = vectors["S_1_1"]
    matrix[:, 1, 0] = vectors["S_2_1"]
    matrix[:, 0, 1] = vectors["S_1_2"]
    matrix[:, 1, 1] = vectors["S_2_2"]
    return frequency, matrix


def swap_ports(s):
    return s[..., ::-1, ::-1]


def sub_two_port(s, first, second):
    """Two-port seen between two ports of a larger network, the others in z0."""
    index = [first, second]
    return s[..., index, :][..., :, index]


def mu(s):
    """Edwards-Sinsky mu: the distance from the centre of the Smith chart to the
    nearest output-plane value that makes the input unstable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky mu': the same distance at the source plane."""
    return mu(swap_ports(s))


def db(value):
    return 20 * np.log10(np.abs(value))


def at(frequency, values, f):
    """Value at one frequency of the sweep, which must be a sweep point."""
    index = np.flatnonzero(np.isclose(frequency, f, rtol=1e-9, atol=1.0))
    if len(index) != 1:
        raise wrdata.DataError(f"{f:g} Hz is not a point of the sweep")
    return values[index[0]]


def band(frequency, values, f_low, f_high):
    inside = (frequency >= f_low * (1 - 1e-9)) & (frequency <= f_high * (1 + 1e-9))
    if not inside.any():
        raise wrdata.DataError(f"no sweep point from {f_low:g} to {f_high:g} Hz")
    return values[inside]


def worst(results, lowest=True):
    """Pick the worst (key, value) pair: the lowest, or the highest with lowest=False."""
    items = list(results.items()) if isinstance(results, dict) else list(results)
    if not items:
        raise ValueError("nothing to pick from")
    if any(not np.isfinite(value) for _, value in items):
        raise ValueError("a value to pick from is not finite")
    pick = min if lowest else max
    return pick(items, key=lambda item: item[1])
