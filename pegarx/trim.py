"""Production trim of the LNA current."""

import math

from . import spice

TARGET_DB = 16.0
CODES = (4, 12)
TEMP_C = 27.0
VDD_V = 1.8


def pick_code(code_a, gain_a, code_b, gain_b, target=TARGET_DB):
    """Interpolate gain in dB between two codes and pick the code nearest target.

    Returns the code, clamped to 0..15, and its residual: the interpolated
    gain at that code less the target.
    """
    if code_a == code_b:
        raise ValueError("the two trim codes must differ")
    if not all(math.isfinite(value) for value in (gain_a, gain_b)):
        raise ValueError("a trim gain is not finite")
    slope = (gain_b - gain_a) / (code_b - code_a)
    if slope <= 0:
        raise ValueError(f"gain does not rise with code ({gain_a:.2f} dB at {code_a}, "
                         f"{gain_b:.2f} dB at {code_b})")
    ideal = code_a + (target - gain_a) / slope
    code = int(min(15, max(0, math.floor(ideal + 0.5))))
    residual = gain_a + slope * (code - code_a) - target
    return code, residual


def search(run):
    """Measure conversion gain at two codes at the corner's process, 27 C and 1.8 V."""
    from . import conversion

    gains = []
    for code in CODES:
        result = conversion.simulate(run, code, f"trim_code{code}", temp=TEMP_C, vdd=VDD_V)
        print(f"trim: code {code} ran at {result['temp_c']:.2f} C and {result['vcc_v']:.3f} V, "
              f"gain {result['gain_db']:.2f} dB", flush=True)
        if abs(result["temp_c"] - TEMP_C) > 0.01 or abs(result["vcc_v"] - VDD_V) > 1e-3:
            raise spice.SimulationError("the trim run did not hold 27 C and 1.8 V")
        gains.append(result["gain_db"])
    code, residual = pick_code(CODES[0], gains[0], CODES[1], gains[1])
    print(f"trim: code {code}, residual {residual:+.2f} dB against {TARGET_DB:.1f} dB", flush=True)
    return code, residual
