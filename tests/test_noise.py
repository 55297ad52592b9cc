import re

import pytest

from pegarx import noise


def spectra(log):
    values = {}
    for name in ("onoise_spectrum", "onoise_rsource"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        values[name] = float(found[0])
    return values["onoise_spectrum"], values["onoise_rsource"]


def test_pad_at_85c_refers_to_290k(ngspice):
    print("3 dB pad at 85 C: F = 1 + (2 - 1) 358.15 / 290, 3.49 dB")
    log, _ = ngspice("pad_noise.sp")
    total, source = spectra(log)
    assert noise.noise_figure_db(total, source, 85.0) == pytest.approx(3.493, abs=0.005)


def test_pad_at_290k_gives_its_loss():
    print("the same pad read at 290 K gives its loss, 3.01 dB")
    # Output spectra of a loss-2 pad, all resistors at 290 K: source share is half
    assert noise.noise_figure_db(2.0 ** 0.5, 1.0, 16.85) == pytest.approx(3.0103, abs=1e-4)


def test_garbled_spectra_fail():
    with pytest.raises(ValueError):
        noise.noise_figure_db(1.0, 2.0, 27.0)
    with pytest.raises(ValueError):
        noise.noise_figure_db(float("nan"), 1.0, 27.0)
