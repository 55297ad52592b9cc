import math

import pytest

from pegarx import compression


def test_known_p1db():
    print("a curve 1 dB down at exactly -20 dBm, with an expansion bump before it")
    levels = [-40, -30, -25, -20, -15]
    gains = [10.0, 10.2, 9.5, 9.0, 6.0]
    assert compression.p1db(levels, gains) == pytest.approx(-20.0)


def test_crossing_is_interpolated_in_db():
    levels = [-40, -24, -20]
    gains = [12.0, 11.5, 10.5]
    # 11 dB lies half way from -24 to -20 dBm
    assert compression.p1db(levels, gains) == pytest.approx(-22.0)
    assert compression.p1db(list(reversed(levels)), list(reversed(gains))) == pytest.approx(-22.0)


def test_no_compression_fails():
    with pytest.raises(ValueError):
        compression.p1db([-40, -30, -20], [10.0, 9.8, 9.5])
    with pytest.raises(ValueError):
        compression.p1db([-40, -30, -20], [10.0, math.nan, 8.0])


def test_source_voltage():
    print("0 dBm available from 50 ohm is 0.632 V open-circuit peak")
    assert compression.open_circuit_v(0) == pytest.approx(0.6325, rel=1e-3)
    assert compression.open_circuit_v(-40) == pytest.approx(0.006325, rel=1e-3)
