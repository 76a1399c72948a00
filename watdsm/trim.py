"""Bias trim: set the 4-bit code from the IMON pin so the inverters carry their target current."""

import abc
import argparse
import math
import re
import sys

IQ_TARGET = 8e-6
IMON_PER_IQ = 1 / 24
IMON_LOW = 0.05e-6
IMON_HIGH = 2e-6
CODES = 16
LIMIT_PCT = 4.0

# exit status 1 is left to python itself, for a crash
TRIMMED = 0
REJECTED = 2
OUT_OF_RANGE = 3


class TrimError(RuntimeError):
    pass


class Tester(abc.ABC):
    """What the search needs from a tester."""

    @abc.abstractmethod
    def read(self, code):
        """The IMON current with TRIM set to code: a number in amperes or the text the tester gave."""


class Result:
    def __init__(self, code, reading, target, log):
        self.code = code
        self.reading = reading
        self.error_pct = 100 * (reading - target) / target
        self.in_range = abs(self.error_pct) <= LIMIT_PCT or 0 < code < CODES - 1
        self.log = log


def parse(raw, low=IMON_LOW, high=IMON_HIGH):
    """The reading as a float in amperes, or None when it is missing, garbled or out of range."""
    try:
        value = float(str(raw).strip())
    except ValueError:
        return None
    if not math.isfinite(value) or not low <= value <= high:
        return None
    return value


def read(tester, code, log, attempts=2):
    for attempt in range(attempts):
        raw = tester.read(code)
        value = parse(raw)
        if value is not None:
            log.append(f"code {code:2d}: imon {value * 1e9:.2f} na")
            return value
        log.append(f"code {code:2d}: reading {raw!r} rejected")
    raise TrimError(f"no valid imon reading at code {code} in {attempts} attempts")


def trim(tester, target=IQ_TARGET * IMON_PER_IQ, log=None):
    """Successive approximation, MSB first, for the largest code at or below the target; then the nearer of it and the next.
    Each reading goes to log as it is taken, so a caller's list keeps them when a later reading fails."""
    log = [] if log is None else log
    log.append(f"target imon {target * 1e9:.2f} na")
    code = 0
    for bit in (8, 4, 2, 1):
        if read(tester, code | bit, log) <= target:
            code |= bit
    candidates = [code, code + 1] if code < CODES - 1 else [code]
    readings = {c: read(tester, c, log) for c in candidates}
    best = min(candidates, key=lambda c: abs(readings[c] - target))
    result = Result(best, readings[best], target, log)
    log.append(f"result: code {best} ({best:04b}), imon {result.reading * 1e9:.2f} na, {result.error_pct:+.2f} %")
    if not result.in_range:
        log.append(f"out of trim range: code {best} leaves {result.error_pct:+.2f} %")
    return result


class TableTester(Tester):
    """Readings the tester took before the search, one for each code."""

    def __init__(self, readings):
        self.readings = readings

    def read(self, code):
        if code not in self.readings:
            raise TrimError(f"no reading for code {code}")
        return self.readings[code]


class PromptTester(Tester):
    """Readings typed in at the terminal as the search asks for them."""

    def __init__(self, ask=input):
        self.ask = ask

    def read(self, code):
        try:
            return self.ask(f"imon at code {code} (A): ")
        except EOFError:
            raise TrimError(f"no reading for code {code}: the input ended") from None
        except UnicodeDecodeError:
            raise TrimError(f"garbled reading at code {code}: not text") from None


READING = re.compile(r"code\s+(\S+)\s+imon\s+(\S+)", re.I)


def table(lines, source):
    """A TableTester from reading lines; any line that is not a whole, in-range reading is an error."""
    readings = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{source}, line {number}"
        match = READING.fullmatch(text)
        if not match:
            raise TrimError(f"{where}: garbled line {text!r}, expected 'code N imon AMPERES'")
        if not re.fullmatch(r"\d+", match[1]) or int(match[1]) >= CODES:
            raise TrimError(f"{where}: code {match[1]!r} is not a whole number from 0 to {CODES - 1}")
        code = int(match[1])
        value = parse(match[2])
        if value is None:
            try:
                float(match[2])
            except ValueError:
                raise TrimError(f"{where}: garbled reading {match[2]!r} at code {code}") from None
            raise TrimError(f"{where}: reading {match[2]} A at code {code} is outside "
                            f"{IMON_LOW * 1e9:g} to {IMON_HIGH * 1e9:g} na")
        if code in readings:
            raise TrimError(f"{where}: a second reading for code {code}")
        readings[code] = value
    if not readings:
        raise TrimError(f"{source}: no readings")
    return TableTester(readings)


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m watdsm.trim",
        description="Find the TRIM code that brings the IMON current nearest its target, and log each reading.",
        epilog="A reading line is 'code N imon AMPERES', for instance 'code 5 imon 331.2e-9': the current that "
               "IMON sinks, held at VDD/2, with TRIM set to N (0 to 15). Blank lines and text after # are passed "
               "over. Exit status: 0 trimmed, 2 a reading or the command line rejected, 3 out of trim range.")
    parser.add_argument("readings", nargs="?",
                        help="file of reading lines 'code N imon AMPERES', or - for standard input")
    parser.add_argument("--prompt", action="store_true", help="ask for each reading at the terminal")
    parser.add_argument("--log", required=True, help="log file; each run is added to its end")
    options = parser.parse_args(argv)
    if (options.readings is None) == (not options.prompt):
        parser.error("give a readings file, - or --prompt, and only one of them")
    return options


def tester_for(options, source):
    if options.prompt:
        return PromptTester()
    try:
        if options.readings == "-":
            return table(sys.stdin, source)
        with open(options.readings) as file:
            return table(file, source)
    except OSError as error:
        raise TrimError(f"cannot read {source}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{source}: garbled, not text") from None


def main(argv=None):
    options = arguments(argv)
    source = "the prompt" if options.prompt else "standard input" if options.readings == "-" else options.readings
    try:
        log = open(options.log, "a")
    except OSError as error:
        print(f"rejected: cannot write the log {options.log}: {error.strerror}", file=sys.stderr)
        return REJECTED

    lines = [f"trim run, readings from {source}"]
    try:
        result = trim(tester_for(options, source), log=lines)
        status = TRIMMED if result.in_range else OUT_OF_RANGE
    except TrimError as error:
        lines.append(f"rejected: {error}")
        status = REJECTED

    with log:
        log.write("\n".join(lines) + "\n")
    for line in lines[1:]:
        print(line, file=sys.stderr if line.startswith("rejected:") else sys.stdout)
    return status


if __name__ == "__main__":
    sys.exit(main())
