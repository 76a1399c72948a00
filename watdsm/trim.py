"""Bias trim: set the 4-bit code from the IMON pin so the inverters carry their target current."""

import math

IQ_TARGET = 8e-6
IMON_PER_IQ = 1 / 24
IMON_LOW = 0.05e-6
IMON_HIGH = 2e-6
CODES = 16
LIMIT_PCT = 4.0


class TrimError(RuntimeError):
    pass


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


def trim(tester, target=IQ_TARGET * IMON_PER_IQ):
    """Successive approximation, MSB first, for the largest code at or below the target; then the nearer of it and the next."""
    log = [f"target imon {target * 1e9:.2f} na"]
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
