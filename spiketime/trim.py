"""Trim search on the signed crossing error."""

import math


class TrimError(RuntimeError):
    pass


class CachedReader:
    """Reads each code once and keeps every reading."""

    def __init__(self, read, codes):
        self._read = read
        self.codes = codes
        self.readings = {}

    def __call__(self, code):
        if not 0 <= code < self.codes:
            raise TrimError(f"code {code} is outside 0..{self.codes - 1}")
        if code not in self.readings:
            self.readings[code] = self._read(code)
        return self.readings[code]


def _best(reader, candidates):
    readings = [(abs(reader(code).signed), code) for code in candidates]
    return min(readings)[1]


def bisect(read, bits):
    """Find the code whose crossing error is nearest zero.

    The error must fall as the code rises. A clipped reading counts as late
    (no trip) or early (trip at arm) and the search goes on; the trim fails
    only if the chosen code itself reads at a window edge.
    """
    reader = CachedReader(read, 1 << bits)
    code = 0

    # Approximate from the top bit down
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if reader(trial).signed > 0:
            code = trial

    # Settle between the last late code and the next one
    candidates = [code] + ([code + 1] if code + 1 < reader.codes else [])
    code = _best(reader, candidates)
    if reader(code).clipped:
        raise TrimError(f"code {code} still reads {reader(code).kind} at the edge of its range")
    return code, reader.readings


def refine(read, code, bits):
    """Walk from a code to the neighbour that brackets zero error."""
    reader = CachedReader(read, 1 << bits)
    start = reader(code).signed
    if start == 0:
        return code, reader.readings
    step = 1 if start > 0 else -1
    current = code
    while 0 <= current + step < reader.codes:
        following = current + step
        if math.copysign(1, reader(following).signed) != math.copysign(1, start):
            current = _best(reader, [current, following])
            break
        current = following
    if reader(current).clipped:
        raise TrimError(f"code {current} still reads {reader(current).kind} at the edge of its range")
    return current, reader.readings


def trim_die(read_offset, read_slope, offset_bits=4, slope_bits=6):
    """Offset at the low end, slope at the high end, then both again locally.

    read_offset(offset, slope) and read_slope(offset, slope) return Readings.
    Returns the codes and a log of every reading.
    """
    log = []

    def logged(stage, read):
        def reading(code):
            result = read(code)
            log.append((stage, code, result))
            return result
        return reading

    offset, _ = bisect(logged("offset", lambda code: read_offset(code, 1 << (slope_bits - 1))), offset_bits)
    slope, _ = bisect(logged("slope", lambda code: read_slope(offset, code)), slope_bits)
    # A slope step moves the ramp at t0, so the offset is found once more.
    offset, _ = refine(logged("offset_again", lambda code: read_offset(code, slope)), offset, offset_bits)
    # The offset step moves the 1.2 V crossing by up to a code, so the slope is checked once more.
    slope, _ = refine(logged("slope_again", lambda code: read_slope(offset, code)), slope, slope_bits)
    return offset, slope, log
