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


def search(read, bits, lsb_mv, start=None):
    """Find the code whose crossing error is nearest zero.

    The error must fall as the code rises, by about lsb_mv a code. Each reading
    moves the next trial by its error over the code step, as measured between
    the last two in-range readings, and every trial stays strictly between the
    highest code known to read late and the lowest known to read early. A
    clipped reading counts as late (no trip) or early (trip at arm), and the
    next trial then halves the remaining bracket. The trim fails only if the
    chosen code itself reads at a window edge.
    """
    reader = CachedReader(read, 1 << bits)
    late, early = -1, reader.codes
    code = reader.codes // 2 if start is None else start
    sensitivity = lsb_mv
    previous = None

    while True:
        reading = reader(code)
        if reading.signed > 0:
            late = code
        elif reading.signed < 0:
            early = code
        else:
            return code, reader.readings
        if early - late <= 1:
            break

        # Step by the measured error, else halve the bracket
        if reading.clipped:
            trial = (late + early) // 2
        else:
            if previous is not None and previous[0] != code:
                measured = (previous[1] - reading.signed) / (code - previous[0])
                if measured > 0:
                    sensitivity = measured
            previous = (code, reading.signed)
            trial = code + round(reading.signed / sensitivity)
        code = min(max(trial, late + 1), early - 1)

    candidates = [c for c in (late, early) if 0 <= c < reader.codes]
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


def trim_die(read_offset, read_slope, offset_bits=4, slope_bits=6, offset_lsb_mv=2.0, slope_lsb_mv=1.0):
    """Offset at the low end, slope at the high end, then both again locally.

    read_offset(offset, slope) and read_slope(offset, slope) return Readings.
    Returns the codes and a log of every reading.
    """
    log = []
    known = {}

    # Keep every reading, because the second passes often revisit codes of the first
    def remembered(kind, read):
        def reading(offset, slope):
            if (kind, offset, slope) not in known:
                known[(kind, offset, slope)] = read(offset, slope)
            return known[(kind, offset, slope)]
        return reading

    read_offset = remembered("offset", read_offset)
    read_slope = remembered("slope", read_slope)

    def logged(stage, read):
        def reading(code):
            result = read(code)
            log.append((stage, code, result))
            return result
        return reading

    offset, _ = search(logged("offset", lambda code: read_offset(code, 1 << (slope_bits - 1))), offset_bits,
                       offset_lsb_mv)
    slope, _ = search(logged("slope", lambda code: read_slope(offset, code)), slope_bits, slope_lsb_mv)
    # A slope step moves the ramp at t0, so the offset is found once more.
    offset, _ = refine(logged("offset_again", lambda code: read_offset(code, slope)), offset, offset_bits)
    # The offset step moves the 1.2 V crossing by up to a code, so the slope is checked once more.
    slope, _ = refine(logged("slope_again", lambda code: read_slope(offset, code)), slope, slope_bits)
    return offset, slope, log
