import os

import numpy as np
import pytest

from conftest import CASES
from pegarx import sparams, wrdata

# Asymmetric two-port whose mu and S11 follow in closed form:
# S11 = -0.6j, S21 = 2, S12 = 0.1j, S22 = 0.5, so D = S11 S22 - S12 S21 = -0.5j.
# mu = (1 - 0.36) / (|0.5 - (-0.5j)(0.6j)| + 0.2) = 0.64 / 0.4 = 1.6
# With the ports swapped: mu = (1 - 0.25) / (|-0.6j + 0.25j| + 0.2) = 0.75 / 0.55
TWOPORT = np.array([[-0.6j, 0.1j], [2.0, 0.5]])


def test_mu_of_known_two_port():
    print("mu of the closed-form two-port")
    assert sparams.mu(TWOPORT) == pytest.approx(1.6, abs=1e-12)
    assert sparams.db(TWOPORT[0, 0]) == pytest.approx(20 * np.log10(0.6), abs=1e-12)


def test_swapped_ports_change_mu():
    print("mu with the ports swapped")
    swapped = sparams.swap_ports(TWOPORT)
    assert swapped[0, 0] == 0.5 and swapped[1, 0] == 0.1j
    assert sparams.mu(swapped) == pytest.approx(0.75 / 0.55, abs=1e-12)


def test_mu_prime_of_known_two_port():
    print("mu' at the source plane: (1 - |S22|^2) / (|S11 - D conj(S22)| + |S12 S21|)")
    assert sparams.mu_prime(TWOPORT) == pytest.approx(0.75 / 0.55, abs=1e-12)


def test_read_case_file():
    print("reading the two-port from a wrdata file")
    frequency, s = sparams.read(os.path.join(CASES, "twoport.txt"), 1e9, 3e9, 3)
    assert np.allclose(s, TWOPORT)
    assert np.allclose(sparams.mu(s), 1.6)
    assert sparams.at(frequency, s[:, 1, 0], 2e9) == 2.0


def test_truncated_output_fails():
    print("a row cut short must fail")
    with pytest.raises(wrdata.DataError):
        sparams.read(os.path.join(CASES, "twoport_truncated.txt"), 1e9, 3e9, 3)


def test_missing_rows_fail():
    print("fewer sweep points than asked must fail")
    with pytest.raises(wrdata.DataError):
        sparams.read(os.path.join(CASES, "twoport.txt"), 1e9, 4e9, 4)


def test_missing_file_fails():
    with pytest.raises(wrdata.DataError):
        sparams.read(os.path.join(CASES, "no_such_file.txt"), 1e9, 3e9, 3)


def test_worst_pick_in_both_orders():
    print("worst pick with unequal values in both orders")
    assert sparams.worst({3: 1.21, 7: 1.08}) == (7, 1.08)
    assert sparams.worst({7: 1.08, 3: 1.21}) == (7, 1.08)
    assert sparams.worst([("a", -9.0), ("b", -7.5)], lowest=False) == ("b", -7.5)
    assert sparams.worst([("b", -7.5), ("a", -9.0)], lowest=False) == ("b", -7.5)
    with pytest.raises(ValueError):
        sparams.worst({1: float("nan"), 2: 1.0})


def test_ngspice_sparameter_columns(ngspice):
    print("ngspice .sp of a one-way two-port: S11 1/3, S22 -1/3, S21 -2, S12 0")
    _, folder = ngspice("oneway_sp.sp")
    frequency, s = sparams.read(os.path.join(folder, "oneway.txt"), 1e9, 3e9, 3)
    assert np.allclose(s[:, 0, 0], 1 / 3, atol=1e-6)
    assert np.allclose(s[:, 1, 1], -1 / 3, atol=1e-6)
    assert np.allclose(s[:, 1, 0], -2.0, atol=1e-6)
    assert np.allclose(s[:, 0, 1], 0.0, atol=1e-9)


def test_mu_agrees_with_rollett_on_random_two_ports():
    print("mu above 1 exactly where K > 1 and |D| < 1, against scikit-rf's K")
    import skrf

    generator = np.random.default_rng(7)
    s = generator.uniform(0, 0.9, (400, 2, 2)) * np.exp(2j * np.pi * generator.uniform(0, 1, (400, 2, 2)))
    s[:, 1, 0] *= 4
    network = skrf.Network(frequency=skrf.Frequency(1, 400, 400, unit="ghz"), s=s, z0=50)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    rollett = (network.stability > 1) & (abs(delta) < 1)
    assert 50 < rollett.sum() < 350
    assert np.array_equal(sparams.mu(s) > 1, rollett)
