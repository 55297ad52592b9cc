"""Receiver model: gain, noise and compression against trim code."""

import math

import numpy as np


def db10(ratio):
    return 10 * math.log10(ratio)


def reflection(voltage, drive):
    """Input reflection of a port driven through 50 ohm, from the port's voltage phasor
    and the open-circuit drive's phasor at the same frequency."""
    return 2 * voltage / drive - 1


def mismatch_db(s22, gamma_load):
    """Gain of the LNA into gamma_load over its gain into 50 ohm, as 1 / |1 - S22 gamma|^2.

    With a 50 ohm source the transducer gain is |S21|^2 (1 - |gamma|^2) / |1 - S22 gamma|^2,
    and the mixer turns the power it takes into IF power at its own rate.
    """
    return -20 * math.log10(abs(1 - s22 * gamma_load))


def conversion_gain_db(s21, s22, gamma_mixer, mixer_gain_db):
    """Receiver conversion gain from the LNA's S21 and S22, the mixer's input reflection
    and the mixer and buffer gain from a 50 ohm source."""
    return 20 * math.log10(abs(s21)) + mismatch_db(s22, gamma_mixer) + mixer_gain_db


def available_gain(s21, s22):
    """Available gain of the LNA from a 50 ohm source."""
    return abs(s21) ** 2 / (1 - abs(s22) ** 2)


def cascade_noise_db(first_nf_db, first_gain, second_nf_db):
    """Friis: F = F1 + (F2 - 1) / G1, with G1 the first stage's available gain (a ratio)."""
    first = 10 ** (first_nf_db / 10)
    second = 10 ** (second_nf_db / 10)
    if first < 1 or second < 1 or first_gain <= 0:
        raise ValueError("a noise factor below 1 or a gain not above 0")
    return db10(first + (second - 1) / first_gain)


def single_sideband_db(dsb_db, signal_gain, image_gain):
    """Single-sideband figure from the double-sideband one. The double-sideband reference
    holds the source noise of both bands, which reach the IF through signal_gain and
    image_gain, and the single-sideband reference only the signal band's."""
    return dsb_db + db10((signal_gain + image_gain) / signal_gain)


def cascade_compression(levels_dbm, first_gain_db, second_levels_dbm, second_gain_db):
    """Receiver gain at each input level from the blocks' compression curves.

    first_gain_db is the LNA's gain, input available power to the power that its next
    stage takes, at levels_dbm. second_gain_db is the mixer and buffer's gain, power taken
    at its input to IF power, at the input powers second_levels_dbm. The second curve is
    read at the power that the first delivers, by linear interpolation in dB, and holds its
    lowest level's gain below it.
    """
    order = np.argsort(second_levels_dbm)
    taken = np.asarray(second_levels_dbm, dtype=float)[order]
    rate = np.asarray(second_gain_db, dtype=float)[order]
    gains = []
    for level, gain in zip(levels_dbm, first_gain_db):
        delivered = level + gain
        if delivered > taken[-1]:
            raise ValueError(f"the LNA delivers {delivered:.1f} dBm, past the mixer curve's "
                             f"{taken[-1]:.1f} dBm")
        gains.append(gain + float(np.interp(delivered, taken, rate)))
    return gains
