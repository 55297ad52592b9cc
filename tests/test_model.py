import cmath
import math

import pytest

from pegarx import compression, model


def test_mismatch_at_minus_10_db_each_side():
    print("|S22| = |gamma| = 0.316: +0.92 dB in phase, -0.83 dB in opposition")
    s21, mixer_db = 10.0, -5.0
    product = 20 * math.log10(s21) + mixer_db
    assert model.conversion_gain_db(s21, 0.316, 0.316, mixer_db) - product == pytest.approx(0.915, abs=0.005)
    assert model.conversion_gain_db(s21, 0.316, -0.316, mixer_db) - product == pytest.approx(-0.827, abs=0.005)


def test_mismatch_uses_the_product_not_its_conjugate():
    print("S22 at +45 deg and gamma at -45 deg are in phase in the product")
    s22 = cmath.rect(0.316, math.radians(45))
    gamma = cmath.rect(0.316, math.radians(-45))
    assert model.mismatch_db(s22, gamma) == pytest.approx(0.915, abs=0.005)
    assert model.mismatch_db(s22, 0) == 0


def test_reflection_from_port_voltage():
    drive = 0.2 + 0.1j
    assert model.reflection(drive / 2, drive) == pytest.approx(0)
    assert model.reflection(drive, drive) == pytest.approx(1)
    assert model.reflection(0, drive) == pytest.approx(-1)
    # 100 ohm on a 50 ohm source: V = 2/3 of the drive, gamma = 1/3
    assert model.reflection(drive * 2 / 3, drive) == pytest.approx(1 / 3)


def test_compression_of_the_second_stage():
    print("LNA flat at 20 dB, mixer 1 dB down at +2 dBm taken: receiver P1dB -18 dBm")
    levels = [-40, -26, -22, -20, -18, -16]
    lna = [20.0] * len(levels)
    taken = [-30, -2, 0, 2, 4]
    mixer = [-5.0, -5.0, -5.5, -6.0, -7.0]
    assert compression.p1db(levels, model.cascade_compression(levels, lna, taken, mixer)) == pytest.approx(-18.0)


def test_compression_of_the_first_stage():
    print("mixer flat, LNA 1 dB down at -15 dBm: receiver P1dB -15 dBm")
    levels = [-40, -20, -15, -10]
    lna = [20.0, 20.0, 19.0, 17.0]
    gains = model.cascade_compression(levels, lna, [-30, 20], [-5.0, -5.0])
    assert compression.p1db(levels, gains) == pytest.approx(-15.0)


def test_compression_past_the_mixer_curve_fails():
    with pytest.raises(ValueError):
        model.cascade_compression([-40, -20, -10], [20.0, 20.0, 20.0], [-30, 5], [-5.0, -6.0])


def test_noise_cascade():
    print("2 dB then 20 dB behind 20 dB of available gain: F = 1.585 + 99 / 100")
    assert model.cascade_noise_db(2.0, 100.0, 20.0) == pytest.approx(10 * math.log10(10 ** 0.2 + 0.99))
    assert model.cascade_noise_db(2.0, 100.0, 20.0) == pytest.approx(4.108, abs=0.001)
    with pytest.raises(ValueError):
        model.cascade_noise_db(-0.5, 100.0, 20.0)


def test_available_gain():
    print("|S21| = 10 and |S22| = 0.5: 100 / 0.75")
    assert model.available_gain(10.0, 0.5j) == pytest.approx(133.33, rel=1e-4)


def test_single_sideband():
    print("equal sideband gains add 3.01 dB, an image 10 dB down adds 0.41 dB")
    assert model.single_sideband_db(5.0, 100.0, 100.0) == pytest.approx(8.010, abs=0.001)
    assert model.single_sideband_db(5.0, 100.0, 10.0) == pytest.approx(5.414, abs=0.001)
