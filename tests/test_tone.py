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


TONES = (10e6, 50e6, 200e6)


def supply_record(seed=5, stop=24e-9):
    """Three tones on a DC level with a 60 GHz LO and its second harmonic on top, unevenly sampled."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 0.8e-12, int(stop / 0.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    value = (-2.5e-3 + 4e-6 * np.cos(2 * np.pi * 10e6 * time + np.radians(120))
             + 9e-6 * np.cos(2 * np.pi * 50e6 * time - np.radians(35))
             + 6e-6 * np.cos(2 * np.pi * 200e6 * time + np.radians(75))
             + 17e-3 * np.sin(2 * np.pi * 60e9 * time) + 3e-3 * np.cos(2 * np.pi * 120e9 * time + 1))
    return time, value


def test_fit_of_three_tones_over_a_fifth_of_the_slowest_period():
    print("4, 9 and 6 uV at 10, 50 and 200 MHz and -2.5 mV of DC under 17 mV of LO, over 20 ns")
    time, value = supply_record()
    dc, phasors = tone.fit(time, value, TONES, 3e-9, 23e-9, 60e9)
    assert dc == pytest.approx(-2.5e-3, abs=1e-7)
    for frequency, amplitude, degrees in ((10e6, 4e-6, 120), (50e6, 9e-6, -35), (200e6, 6e-6, 75)):
        assert abs(phasors[frequency]) == pytest.approx(amplitude, rel=0.02)
        assert np.degrees(np.angle(phasors[frequency])) == pytest.approx(degrees, abs=1.5)


def test_fit_removes_a_decay_of_known_time_constant():
    print("a 20 uV decay with a 5.2 ns time constant from 3 ns, removed by the fit")
    time, value = supply_record()
    tau = 5.2e-9
    tail = value + 20e-6 * np.exp(-time / tau)
    _, plain = tone.fit(time, tail, TONES, 3e-9, 23e-9, 60e9)
    dc, phasors = tone.fit(time, tail, TONES, 3e-9, 23e-9, 60e9, (tau,))
    assert abs(abs(plain[10e6]) - 4e-6) > 1e-6
    assert dc == pytest.approx(-2.5e-3, abs=1e-7)
    assert abs(phasors[10e6]) == pytest.approx(4e-6, rel=0.02)
    assert abs(phasors[50e6]) == pytest.approx(9e-6, rel=0.02)


def test_fit_over_whole_periods_of_every_tone():
    print("the same tones over 100 ns, which holds whole periods of each")
    time, value = supply_record(stop=104e-9)
    _, phasors = tone.fit(time, value, TONES, 3e-9, 103e-9, 60e9)
    for frequency, amplitude, degrees in ((10e6, 4e-6, 120), (50e6, 9e-6, -35), (200e6, 6e-6, 75)):
        assert abs(phasors[frequency]) == pytest.approx(amplitude, rel=2e-3)
        assert np.degrees(np.angle(phasors[frequency])) == pytest.approx(degrees, abs=0.2)


def test_fit_of_a_short_or_garbled_record_fails():
    time, value = supply_record()
    print("a window past the record's end")
    with pytest.raises(ValueError):
        tone.fit(time, value, TONES, 5e-9, 25e-9, 60e9)
    print("a window of a fractional number of LO periods")
    with pytest.raises(ValueError):
        tone.fit(time, value, TONES, 3e-9, 3e-9 + 1000.5 / 60e9, 60e9)
    print("a value that is not a number")
    garbled = value.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        tone.fit(time, garbled, TONES, 3e-9, 23e-9, 60e9)
    print("samples out of order")
    with pytest.raises(ValueError):
        tone.fit(time[::-1], value, TONES, 3e-9, 23e-9, 60e9)
    print("too few samples in an LO period")
    with pytest.raises(ValueError):
        tone.fit(time[::40], value[::40], TONES, 3e-9, 23e-9, 60e9)
