import pytest

from watdsm.trim import CODES, TrimError, parse, trim

TARGET = 333e-9


class FakeTester:
    """IMON readings from a table, with the codes asked for recorded."""

    def __init__(self, readings):
        self.readings = list(readings)
        self.asked = []

    def read(self, code):
        self.asked.append(code)
        value = self.readings[code]
        return value.pop(0) if isinstance(value, list) else value


def linear(unit):
    return FakeTester([unit * (22 + code) / 30 for code in range(CODES)])


def test_search_lands_on_the_known_code():
    tester = linear(TARGET * 30 / 33)
    result = trim(tester, TARGET)
    assert result.code == 11
    assert result.error_pct == pytest.approx(0, abs=1e-9)
    assert tester.asked[:4] == [8, 12, 10, 11]
    assert result.in_range


def test_search_at_each_end_of_the_range():
    assert trim(linear(TARGET * 30 / 22), TARGET).code == 0
    assert trim(linear(TARGET * 30 / 37), TARGET).code == 15


def test_nearer_of_two_lower_wins():
    readings = [TARGET * 2] * CODES
    readings[5] = TARGET * 0.99
    readings[6] = TARGET * 1.02
    for code in range(5):
        readings[code] = TARGET * (0.8 + 0.03 * code)
    result = trim(FakeTester(readings), TARGET)
    assert result.code == 5
    assert result.error_pct == pytest.approx(-1.0)


def test_nearer_of_two_upper_wins():
    readings = [TARGET * 2] * CODES
    readings[5] = TARGET * 0.98
    readings[6] = TARGET * 1.01
    for code in range(5):
        readings[code] = TARGET * (0.8 + 0.03 * code)
    result = trim(FakeTester(readings), TARGET)
    assert result.code == 6
    assert result.error_pct == pytest.approx(1.0)


def test_log_holds_each_reading_and_the_result():
    result = trim(linear(TARGET * 30 / 33), TARGET)
    assert sum(line.startswith("code") for line in result.log) == 6
    assert result.log[-1].startswith("result: code 11")


@pytest.mark.parametrize("raw", ["abc", "", None, "nan", "3.3e-7 a", float("inf")])
def test_garbled_readings_fail(raw):
    with pytest.raises(TrimError):
        trim(FakeTester([raw] * CODES), TARGET)


@pytest.mark.parametrize("raw", [-TARGET, 0.0, 1e-3, TARGET * 100])
def test_out_of_range_readings_fail(raw):
    assert parse(raw) is None
    with pytest.raises(TrimError):
        trim(FakeTester([raw] * CODES), TARGET)


def test_a_single_bad_reading_is_read_again():
    tester = linear(TARGET * 30 / 33)
    tester.readings[8] = ["garbage", tester.readings[8]]
    result = trim(tester, TARGET)
    assert result.code == 11
    assert any("rejected" in line for line in result.log)


def test_out_of_trim_range_is_reported():
    high = trim(linear(TARGET * 30 / 22 * 1.1), TARGET)
    assert high.code == 0 and not high.in_range
    assert "out of trim range" in high.log[-1]
    low = trim(linear(TARGET * 30 / 37 * 0.9), TARGET)
    assert low.code == 15 and not low.in_range
    assert "out of trim range" in low.log[-1]


def test_four_percent_at_an_end_is_still_in_range():
    result = trim(linear(TARGET * 30 / 22 * 1.03), TARGET)
    assert result.code == 0 and result.in_range
