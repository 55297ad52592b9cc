import numpy as np
import pytest

from pegarx import thermal


def test_time_constant_of_the_model_card():
    print("rth 3.26 kK/W and cth 1.6 pF at Nx 4 make 5.2 ns")
    assert thermal.time_constant(4) == pytest.approx(5.216e-9, rel=1e-3)
    assert thermal.time_constant(1) == pytest.approx(5.216e-9 * 0.25 ** 0.05, rel=1e-3)
    with pytest.raises(ValueError):
        thermal.time_constant(12)


def test_final_value_of_a_rise_seen_for_half_a_time_constant():
    print("a 3 K fall towards 4 K, seen only from 2 to 3 ns, gives 4 K")
    tau = 5e-9
    time = np.linspace(0, 3e-9, 301)
    rise = 4 + 3 * np.exp(-time / tau)
    assert thermal.steady_state(time, rise, tau, 1e-9) == pytest.approx(4.0, abs=1e-6)
    # the wrong time constant by a factor of 2 misses by far more than 0.1 K
    assert abs(thermal.steady_state(time, rise, 2 * tau, 1e-9) - 4.0) > 0.5


def test_only_moved_devices_start_warm():
    tau = thermal.time_constant(8)
    time = np.linspace(0, 3e-9, 301)
    rises = {"a.t": 6 - 1.5 * np.exp(-time / tau), "b.t": np.full_like(time, 2.0)}
    starts = thermal.initial_conditions(time, rises, [("a.t", 8), ("b.t", 8)], 1e-9)
    assert list(starts) == ["a.t"]
    assert starts["a.t"] == pytest.approx(6.0, abs=1e-6)


def test_short_record_fails():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(ValueError):
        thermal.steady_state(time, np.ones_like(time), 5e-9, 1e-9)
