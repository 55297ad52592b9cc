"""Input 1 dB compression of the receiver."""

import math

from . import conversion

# Available RF power of each run, in dBm
LEVELS_DBM = (-40, -30, -26, -23, -21, -19, -17, -15, -13, -11)


def open_circuit_v(level_dbm):
    """Open-circuit peak voltage of a 50 ohm source of that available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def p1db(levels_dbm, gains_db):
    """Input power where gain first falls 1 dB below the gain at the lowest level.

    The crossing is interpolated linearly in dB between the two levels around it.
    """
    pairs = sorted(zip(levels_dbm, gains_db))
    if len(pairs) < 3:
        raise ValueError("a compression curve needs three levels or more")
    if not all(math.isfinite(gain) for _, gain in pairs):
        raise ValueError("a gain of the curve is not finite")
    target = pairs[0][1] - 1
    for (low, gain_low), (high, gain_high) in zip(pairs, pairs[1:]):
        if gain_high <= target < gain_low:
            return low + (gain_low - target) / (gain_low - gain_high) * (high - low)
    raise ValueError(f"gain stays within 1 dB of {pairs[0][1]:.2f} dB up to {pairs[-1][0]:g} dBm")


def measure(run, code):
    """Conversion gain at each level at one code, and the input P1dB."""
    gains = []
    for level in LEVELS_DBM:
        result = conversion.simulate(run, code, f"level{level:+d}dbm", rf_open_v=open_circuit_v(level))
        print(f"compression: {level:+d} dBm, gain {result['gain_db']:.2f} dB", flush=True)
        gains.append(result["gain_db"])
    return {"gain_small_db": gains[0], "p1db_in_dbm": p1db(LEVELS_DBM, gains)}
