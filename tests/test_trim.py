import pytest

from pegarx import trim


def test_interpolation_in_db():
    print("14 dB at code 4 and 18 dB at code 12 put 16 dB at code 8")
    assert trim.pick_code(4, 14.0, 12, 18.0, target=16.0) == (8, pytest.approx(0.0))
    code, residual = trim.pick_code(4, 13.1, 12, 17.5, target=16.0)
    # 0.55 dB a code, 16 dB at 9.27, so code 9 with 15.85 dB
    assert code == 9
    assert residual == pytest.approx(13.1 + 0.55 * 5 - 16.0)


def test_codes_given_in_either_order():
    assert trim.pick_code(12, 17.5, 4, 13.1, target=16.0) == trim.pick_code(4, 13.1, 12, 17.5, target=16.0)


def test_clamp_at_both_ends():
    print("gain far above target clamps at 0, far below at 15")
    code, residual = trim.pick_code(4, 19.0, 12, 21.0, target=16.0)
    assert code == 0 and residual == pytest.approx(19.0 - 0.25 * 4 - 16.0)
    code, residual = trim.pick_code(4, 9.0, 12, 11.0, target=16.0)
    assert code == 15 and residual == pytest.approx(9.0 + 0.25 * 11 - 16.0)


def test_gain_that_falls_with_code_fails():
    with pytest.raises(ValueError):
        trim.pick_code(4, 16.0, 12, 15.0, target=16.0)
    with pytest.raises(ValueError):
        trim.pick_code(4, float("nan"), 12, 15.0, target=16.0)
