import math

import numpy as np
import pytest

from pegarx import psrr, wrdata


def record(stop=psrr.SETTLE + psrr.WINDOW + 0.5e-9, seed=7):
    """10 mV supply tones, and IF responses 60, 46 and 40 dB below them on -3 mV of offset
    that still settles, with the LO on both outputs."""
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(0.3e-12, 0.8e-12, int(stop / 0.55e-12)))))
    time = time[time <= stop]
    supply = 1.8 + sum(0.01 * np.sin(2 * np.pi * f * time) for f in psrr.TONES)
    response = (10e-6 * np.cos(2 * np.pi * 10e6 * time + 0.4) + 50e-6 * np.cos(2 * np.pi * 50e6 * time - 1.1)
                + 100e-6 * np.cos(2 * np.pi * 200e6 * time + 2.0))
    offset = -3e-3 + 15e-6 * np.exp(-time / psrr.DRIFT_TAU)
    lo = 0.012 * np.sin(2 * np.pi * 60e9 * time)
    signals = {"v(vcc)": supply, "v(if_p)": 1.3 + lo + (offset + response) / 2,
               "v(if_n)": 1.3 - lo - (offset + response) / 2}
    return time, signals


def test_rejection_of_each_tone():
    print("responses of 10, 50 and 100 uV to 10 mV read 60, 46 and 40 dB, offset -3 mV")
    time, signals = record()
    figures = psrr.figures_from(*psrr.fitted(time, signals, psrr.SETTLE), psrr.TONE_V)
    assert figures["psrr_10mhz_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["psrr_50mhz_db"] == pytest.approx(20 * math.log10(200), abs=0.1)
    assert figures["psrr_200mhz_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["dc_offset_mv"] == pytest.approx(-3.0, abs=1e-3)


def test_least_tone_in_either_order():
    print("the least rejection is picked whichever tone holds it")
    figures = psrr.figures_from({f: 0.01 for f in psrr.TONES}, {10e6: 1e-4, 50e6: 1e-5, 200e6: 1e-6}, 0.0, 0.01)
    assert figures["psrr_db"] == pytest.approx(40.0)
    figures = psrr.figures_from({f: 0.01 for f in psrr.TONES}, {10e6: 1e-6, 50e6: 1e-5, 200e6: 1e-4}, 0.0, 0.01)
    assert figures["psrr_db"] == pytest.approx(40.0)


def test_wrong_supply_tone_fails():
    print("a supply tone of 5 mV where 10 mV was asked")
    with pytest.raises(wrdata.DataError):
        psrr.figures_from({f: 0.005 for f in psrr.TONES}, {f: 1e-6 for f in psrr.TONES}, 0.0, 0.01)


def test_short_record_fails():
    print("a record that stops inside the window")
    time, signals = record(stop=psrr.SETTLE + psrr.WINDOW / 2)
    with pytest.raises(ValueError):
        psrr.fitted(time, signals, psrr.SETTLE)
