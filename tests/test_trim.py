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


def test_verify_keeps_a_code_within_half_a_step():
    print("0.4 dB a code: a measured residual of 0.2 dB or less keeps the code")
    assert trim.verify(7, 16.19, 0.4, target=16.0) == 7
    assert trim.verify(7, 15.81, 0.4, target=16.0) == 7


def test_verify_steps_in_each_direction():
    print("too much gain steps down a code, too little steps up")
    assert trim.verify(7, 16.3, 0.4, target=16.0) == 6
    assert trim.verify(7, 15.7, 0.4, target=16.0) == 8


def test_verify_stays_in_range():
    assert trim.verify(0, 16.5, 0.4, target=16.0) == 0
    assert trim.verify(15, 15.0, 0.4, target=16.0) == 15


class Gains:
    """Conversion gain of each code, in place of the transient."""

    def __init__(self, gains):
        self.gains = gains
        self.codes = []

    def __call__(self, run, code, tag, temp=None, vdd=None):
        self.codes.append(code)
        return {"gain_db": self.gains[code], "temp_c": temp, "vcc_v": vdd}


def straight(**measured):
    """14 dB at code 0 and 0.25 dB a code, with the gains given as code7=16.05 put in, all
    written for a 16 dB target and moved with the trim's own target."""
    shift = trim.TARGET_DB - 16.0
    table = {code: 14.0 + shift + 0.25 * code for code in range(16)}
    table.update({int(name[4:]): gain + shift for name, gain in measured.items()})
    return table


@pytest.fixture
def gains(monkeypatch):
    from pegarx import conversion

    def install(table):
        fake = Gains(table)
        monkeypatch.setattr(conversion, "simulate", fake)
        return fake
    return install


def test_search_verifies_the_picked_code(gains):
    print("a straight line through the target: code 8 is measured once more and kept")
    fake = gains(straight())
    result = trim.search(None)
    assert fake.codes == [4, 12, 8]
    assert (result.code, result.stepped) == (8, False)
    assert result.measured_db == pytest.approx(0.0)
    assert (result.temp_c, result.vdd_v) == (trim.TEMP_C, trim.VDD_V)


def test_search_steps_down_when_the_picked_code_is_high(gains):
    print("code 8 measures 0.3 dB high against a 0.25 dB step, code 7 is 0.05 dB high")
    fake = gains(straight(code7=16.05, code8=16.3))
    result = trim.search(None)
    assert fake.codes == [4, 12, 8, 7]
    assert (result.code, result.stepped) == (7, True)
    assert result.measured_db == pytest.approx(0.05)
    assert result.interpolated_db == pytest.approx(-0.25)


def test_search_steps_up_when_the_picked_code_is_low(gains):
    fake = gains(straight(code8=15.7, code9=15.95))
    result = trim.search(None)
    assert fake.codes == [4, 12, 8, 9]
    assert (result.code, result.stepped) == (9, True)
    assert result.measured_db == pytest.approx(-0.05)


def test_search_keeps_the_picked_code_when_the_step_is_worse(gains):
    print("code 8 measures 0.3 dB high, code 7 0.4 dB low: code 8 stays")
    fake = gains(straight(code7=15.6, code8=16.3))
    result = trim.search(None)
    assert fake.codes == [4, 12, 8, 7]
    assert (result.code, result.stepped) == (8, False)
    assert result.measured_db == pytest.approx(0.3)


class Point:
    """A bench point's folder, header and netlist, as signoff lays them out."""

    def __init__(self, root, name, header):
        self.folder = root / "spec" / "conversion" / name
        self.folder.mkdir(parents=True)
        self.header = str(self.folder / "header.spice")
        (self.folder / "header.spice").write_text(header)

    def netlist_text(self):
        return "* cells\n"


HEADER = "* {name}\n.lib models.lib {process}\n.temp {temp}\n.param vdd={vdd}\n"


def test_points_at_one_process_share_the_trim(gains, tmp_path):
    print("slow_cold, slow_hot and slow_cold at 1.89 V trim once, fast_cold again")
    fake = gains(straight())
    cold = Point(tmp_path, "slow_cold", HEADER.format(name="slow_cold", process="ss", temp=-20, vdd=1.71))
    hot = Point(tmp_path, "slow_hot", HEADER.format(name="slow_hot", process="ss", temp=85, vdd=1.71))
    high = Point(tmp_path, "slow_cold_vdd_1.89", HEADER.format(name="slow_cold", process="ss", temp=-20, vdd=1.89))
    fast = Point(tmp_path, "fast_cold", HEADER.format(name="fast_cold", process="ff", temp=-20, vdd=1.89))
    first = trim.search(cold)
    assert trim.search(hot) == first
    assert trim.search(high) == first
    assert fake.codes == [4, 12, 8]
    trim.search(fast)
    assert fake.codes == [4, 12, 8, 4, 12, 8]
    assert trim.shared_path(cold) == trim.shared_path(hot) != trim.shared_path(fast)
