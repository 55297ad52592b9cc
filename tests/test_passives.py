import os

import numpy as np
import pytest

from pegarx import wrdata


def test_coil_and_winding_q(ngspice):
    print("coil Q 15 and balun winding Q 10 at 60 GHz, coil near its DC resistance at 1 GHz")
    _, folder = ngspice("coil_q.sp")
    frequency, z = wrdata.read(os.path.join(folder, "coil_q.txt"), ["zc", "zp"], complex_values=True, rows=3)
    coil, primary = z["zc"], z["zp"]
    q60 = coil[-1].imag / coil[-1].real
    assert q60 == pytest.approx(15, abs=0.5)
    assert coil[-1].imag / (2 * np.pi * 60e9) == pytest.approx(100e-12, rel=0.05)
    assert coil[0].real == pytest.approx(0.23, rel=0.1)
    assert primary[-1].imag / primary[-1].real == pytest.approx(10, abs=0.5)


def test_balun_halves_in_antiphase(ngspice):
    print("balun secondary halves: equal and opposite")
    _, folder = ngspice("balun_phase.sp")
    _, ratio = wrdata.read(os.path.join(folder, "balun_phase.txt"), ["ratio"], complex_values=True, rows=3)
    assert ratio["ratio"][-1] == pytest.approx(-1.0, abs=0.02)
