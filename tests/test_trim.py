import subprocess
import sys
from pathlib import Path

import pytest

from watdsm.trim import (CODES, IMON_PER_IQ, IQ_TARGET, OUT_OF_RANGE, REJECTED, TRIMMED, Tester, TrimError, main,
                         parse, trim)

ROOT = Path(__file__).resolve().parent.parent
TARGET = 333e-9


class FakeTester(Tester):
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


def test_a_tester_must_read():
    with pytest.raises(TypeError):
        Tester()


# command line
IMON_TARGET = IQ_TARGET * IMON_PER_IQ
UNIT = IMON_TARGET * 30 / 33


def sweep_lines(unit=UNIT, codes=range(CODES)):
    return [f"code {code} imon {unit * (22 + code) / 30:.6e}" for code in codes]


def run(tmp_path, lines, *extra):
    readings = tmp_path / "readings.txt"
    readings.write_text("".join(line + "\n" for line in lines))
    log = tmp_path / "station.log"
    return main(["--log", str(log), str(readings), *extra]), log.read_text()


def test_command_line_lands_on_the_known_code(tmp_path, capsys):
    status, log = run(tmp_path, sweep_lines())
    assert status == TRIMMED
    assert "result: code 11 (1011)" in log
    assert "result: code 11" in capsys.readouterr().out


def test_log_file_holds_every_reading(tmp_path):
    status, log = run(tmp_path, sweep_lines())
    taken = [line for line in log.splitlines() if line.startswith("code")]
    assert [int(line.split()[1].rstrip(":")) for line in taken] == [8, 12, 10, 11, 11, 12]
    for line in taken:
        code = int(line.split()[1].rstrip(":"))
        assert f"imon {UNIT * (22 + code) / 30 * 1e9:.2f} na" in line
    assert log.splitlines()[0].startswith("trim run, readings from")


def test_log_file_keeps_each_run(tmp_path):
    run(tmp_path, sweep_lines())
    status, log = run(tmp_path, sweep_lines())
    assert log.count("trim run") == 2


def test_comments_and_blank_lines_are_passed_over(tmp_path):
    status, log = run(tmp_path, ["# station 3, part 17", ""] + [line + "  # ok" for line in sweep_lines()])
    assert status == TRIMMED and "result: code 11" in log


@pytest.mark.parametrize("bad, message", [
    ("code 5 imon 3.3e-7.1", "garbled reading"),
    ("code 5 imon", "garbled line"),
    ("code five imon 3.3e-7", "not a whole number"),
    ("5 3.3e-7", "garbled line"),
    ("code 5 imon 3.3e-7 A", "garbled line"),
    ("code 5 imon nan", "outside"),
])
def test_a_garbled_line_is_rejected(tmp_path, capsys, bad, message):
    lines = sweep_lines()
    lines[5] = bad
    status, log = run(tmp_path, lines)
    assert status == REJECTED
    error = capsys.readouterr().err
    assert message in error and "line 6" in error
    assert "rejected: " in log and message in log
    assert "result" not in log


@pytest.mark.parametrize("value", ["-3.3e-7", "0", "1e-3", "3.3e-5", "1e-8"])
def test_a_reading_out_of_range_is_rejected(tmp_path, capsys, value):
    lines = sweep_lines()
    lines[9] = f"code 9 imon {value}"
    status, log = run(tmp_path, lines)
    assert status == REJECTED
    assert "outside 50 to 2000 na" in capsys.readouterr().err
    assert "rejected: " in log and "result" not in log


@pytest.mark.parametrize("code", ["16", "-1", "99"])
def test_a_code_out_of_range_is_rejected(tmp_path, code):
    status, log = run(tmp_path, sweep_lines() + [f"code {code} imon 3.3e-7"])
    assert status == REJECTED and "is not a whole number from 0 to 15" in log


def test_a_second_reading_for_a_code_is_rejected(tmp_path):
    status, log = run(tmp_path, sweep_lines() + ["code 3 imon 3.3e-7"])
    assert status == REJECTED and "a second reading for code 3" in log


def test_a_missing_code_is_rejected_after_the_readings_taken(tmp_path, capsys):
    status, log = run(tmp_path, sweep_lines(codes=[8, 12, 10]))
    assert status == REJECTED
    assert "no reading for code 11" in capsys.readouterr().err
    assert "code  8: imon" in log and "code 10: imon" in log
    assert log.splitlines()[-1] == "rejected: no reading for code 11"


@pytest.mark.parametrize("lines", [[], ["", "# nothing measured", "   "]])
def test_an_empty_input_is_rejected(tmp_path, capsys, lines):
    status, log = run(tmp_path, lines)
    assert status == REJECTED
    assert "no readings" in capsys.readouterr().err and "no readings" in log


def test_a_file_that_is_not_text_is_rejected(tmp_path, capsys):
    readings = tmp_path / "readings.txt"
    readings.write_bytes(b"code 8 imon 3.3e-7\n\xff\xfe\x00\x81\n")
    assert main(["--log", str(tmp_path / "station.log"), str(readings)]) == REJECTED
    assert "garbled, not text" in capsys.readouterr().err


def test_a_missing_readings_file_is_rejected(tmp_path, capsys):
    status = main(["--log", str(tmp_path / "station.log"), str(tmp_path / "absent.txt")])
    assert status == REJECTED
    assert "cannot read" in capsys.readouterr().err


def test_an_unwritable_log_is_rejected(tmp_path, capsys):
    readings = tmp_path / "readings.txt"
    readings.write_text("\n".join(sweep_lines()))
    assert main(["--log", str(tmp_path / "absent" / "station.log"), str(readings)]) == REJECTED
    assert "cannot write the log" in capsys.readouterr().err


def test_out_of_trim_range_exits_with_its_own_status(tmp_path, capsys):
    status, log = run(tmp_path, sweep_lines(IMON_TARGET * 30 / 22 * 1.1))
    assert status == OUT_OF_RANGE
    assert "out of trim range: code 0" in log
    assert "out of trim range" in capsys.readouterr().out


def command(tmp_path, *arguments, text=""):
    return subprocess.run([sys.executable, "-m", "watdsm.trim", "--log", str(tmp_path / "station.log"), *arguments],
                          cwd=ROOT, input=text, capture_output=True, text=True, timeout=60)


def test_module_reads_standard_input(tmp_path):
    done = command(tmp_path, "-", text="\n".join(sweep_lines()) + "\n")
    assert done.returncode == TRIMMED
    assert "result: code 11" in done.stdout
    assert "readings from standard input" in (tmp_path / "station.log").read_text()


def test_module_rejects_a_garbled_line_on_standard_input(tmp_path):
    done = command(tmp_path, "-", text="code 8 imon 3.3e-7\ncode 4 imon ??\n")
    assert done.returncode == REJECTED
    assert "standard input, line 2: garbled reading '??' at code 4" in done.stderr


def test_module_rejects_an_empty_standard_input(tmp_path):
    done = command(tmp_path, "-")
    assert done.returncode == REJECTED and "no readings" in done.stderr


def test_module_prompts_for_each_reading(tmp_path):
    answers = {code: f"{UNIT * (22 + code) / 30:.6e}" for code in range(CODES)}
    order = [8, 12, 10, 11, 11, 12]
    done = command(tmp_path, "--prompt", text="".join(answers[code] + "\n" for code in order))
    assert done.returncode == TRIMMED
    assert done.stdout.count("imon at code") == 6
    assert "result: code 11" in done.stdout


def test_module_prompt_reads_a_garbled_answer_again_then_gives_up(tmp_path):
    done = command(tmp_path, "--prompt", text="3.3e-7x\n3.3e-7\n")
    assert done.returncode == REJECTED
    log = (tmp_path / "station.log").read_text()
    assert "code  8: reading '3.3e-7x' rejected" in log
    assert "code  8: imon 330.00 na" in log
    assert log.splitlines()[-1] == "rejected: no reading for code 12: the input ended"


def test_module_exit_status_tells_a_crash_from_a_result():
    assert 1 not in (TRIMMED, REJECTED, OUT_OF_RANGE)


def test_module_needs_one_source(tmp_path):
    assert command(tmp_path).returncode == REJECTED
    assert command(tmp_path, "-", "--prompt").returncode == REJECTED
