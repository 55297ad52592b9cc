"""Noise figure referred to a 50 ohm source at 290 K."""

import math

T0 = 290.0


def noise_figure_db(total, from_source, temp_c):
    """Noise figure from .noise output spectra (V/sqrt(Hz)).

    total is the whole output noise and from_source the part that the source
    resistor makes at the circuit's temperature. The added noise is referred
    to the source's noise at 290 K, so the figure does not follow the corner.
    """
    if not (total > 0 and from_source > 0) or from_source > total:
        raise ValueError(f"noise spectra out of order: total {total}, source {from_source}")
    kelvin = temp_c + 273.15
    source_at_t0 = from_source ** 2 * T0 / kelvin
    return 10 * math.log10(1 + (total ** 2 - from_source ** 2) / source_at_t0)
