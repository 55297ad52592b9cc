"""npn13G2 temperatures with the LO running."""

import numpy as np

# Thermal resistance and capacitance of the kit's npn13G2 model card at Nx 4, and their exponents
RTH_NX4 = 3.26e3
CTH_NX4 = 1.60e-12
RTH_EXPONENT = 0.9
CTH_EXPONENT = 0.95

# Temperature change below which a device keeps its own operating-point temperature
THRESHOLD_K = 0.01


def time_constant(nx):
    """Self-heating time constant rth * cth of one npn13G2 of the given Nx."""
    if not 1 <= nx <= 10:
        raise ValueError(f"Nx {nx} is outside the model's range of 1 to 10")
    rth = RTH_NX4 * (4 / nx) ** RTH_EXPONENT
    cth = CTH_NX4 * (nx / 4) ** CTH_EXPONENT
    return rth * cth


def steady_state(time, rise, tau, fit):
    """Final value of a first-order rise of known time constant, from its last `fit` seconds.

    The rise is fitted as T_final + B exp(-t / tau), which is linear in T_final and B.
    """
    inside = time >= time[-1] - fit
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"only {np.count_nonzero(inside)} samples in the last {fit:g} s")
    decay = np.exp(-(time[inside] - time[-1]) / tau)
    basis = np.column_stack([np.ones_like(decay), decay])
    (final, _), *_ = np.linalg.lstsq(basis, rise[inside], rcond=None)
    return final


def initial_conditions(time, rises, devices, fit):
    """Starting temperature of every device whose temperature the LO moves.

    rises maps each thermal node to its temperature rise over the run, and
    devices lists (node, Nx). Devices that the LO leaves alone keep the
    operating point's own temperature, because theirs may depend on the trim code.
    """
    found = {}
    for node, nx in devices:
        rise = rises[node]
        final = steady_state(time, rise, time_constant(nx), fit)
        if abs(final - rise[0]) > THRESHOLD_K:
            found[node] = final
    return found
