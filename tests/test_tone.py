import numpy as np
import pytest

from pegarx import tone


def samples(seed=3):
    # Uneven time steps, as ngspice writes them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 0.6e-12, 20000)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_tone_of_known_amplitude_and_phase():
    print("0.3 V at 500 MHz and 40 degrees, beside an offset and a third harmonic")
    time = samples()
    f = 0.5e9
    value = 0.3 * np.cos(2 * np.pi * f * time + np.radians(40)) + 0.1 + 0.05 * np.cos(2 * np.pi * 3 * f * time)
    result = tone.phasor(time, value, f, start=3e-9)
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert np.degrees(np.angle(result)) == pytest.approx(40.0, abs=0.05)


def test_neighbouring_tone_is_rejected():
    print("a 1 GHz tone reads zero at 500 MHz")
    time = samples()
    value = 0.2 * np.sin(2 * np.pi * 1e9 * time)
    assert tone.amplitude(time, value, 0.5e9, start=3e-9) < 1e-4


def test_window_outside_data_fails():
    time = samples()
    with pytest.raises(ValueError):
        tone.amplitude(time, np.zeros_like(time), 0.5e9, start=8e-9)
