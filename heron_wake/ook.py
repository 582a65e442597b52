"""The reader's on-off-keyed Manchester pattern: its envelope for the benches, and its decoding."""

import sys

import numpy as np

from .waveform import WaveformError

# Reader's pattern: it opens on an on chip and holds 1-0 pairs, whose two off chips make the longest gap.
PATTERN = (1, 0, 1, 1, 0, 0, 1, 0)
CHIP_S = 1e-6
START_S = 25e-6
EDGE_S = 20e-9
SAMPLE_AT = 0.75  # share of a chip after its start, late enough for the comparator's delay
# Each run of equal chips is read at every time step from this share of a chip after the carrier edge that
# starts it to the edge that ends it, so that a glitch anywhere in it, chip boundaries included, is seen.
# 0.3 leaves room for the comparator's delay (at most 200 ns) and the envelope's fall.
HOLD_FROM = 0.3


def chips(bits):
    """Manchester chips: a 1 is sent as on then off, a 0 as off then on."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a pattern is a non-empty sequence of 0 and 1, not {bits!r}")
    return [chip for bit in bits for chip in ((1, 0) if bit else (0, 1))]


def envelope(bits=PATTERN, start=START_S, chip=CHIP_S, edge=EDGE_S):
    """(time, level) corners of the carrier's envelope: on from 0, the pattern from start, off after it."""
    levels = [1] + chips(bits) + [0]
    corners = [(0.0, 1.0)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + (index - 1) * chip
            corners += [(boundary, float(levels[index - 1])), (boundary + edge, float(levels[index]))]
    return corners


def pattern_end(bits=PATTERN, start=START_S, chip=CHIP_S):
    return start + 2 * len(bits) * chip


def runs(bits=PATTERN):
    """(first chip, chip after the last) of each run of equal chips in the sent pattern."""
    sent = chips(bits)
    found, first = [], 0
    for index in range(1, len(sent) + 1):
        if index == len(sent) or sent[index] != sent[first]:
            found.append((first, index))
            first = index
    return found


def chip_levels(time, data, rail, bits=PATTERN, start=START_S, chip=CHIP_S, hold_from=HOLD_FROM):
    """Each chip's level against half the rail: 1 or 0 where data holds it at every point of its run's
    window, None for every chip of a run in whose window data crosses half the rail."""
    time, data, rail = (np.asarray(values, dtype=float) for values in (time, data, rail))
    last = pattern_end(bits, start, chip)
    if time.ndim != 1 or data.shape != time.shape or rail.shape != time.shape:
        raise WaveformError("data and the rail need one value at every time point")
    if time.size < 2 or time[0] > start or time[-1] < last:
        raise WaveformError(f"the waveform does not span the pattern from {start:g} s to {last:g} s")
    levels = []
    for first, after in runs(bits):
        begin, end = start + (first + hold_from) * chip, start + after * chip
        moments = np.union1d(time[(time > begin) & (time < end)], [begin, end])
        high = np.interp(moments, time, data) > 0.5 * np.interp(moments, time, rail)
        levels += [1 if high.all() else 0 if not high.any() else None] * (after - first)
    return levels


def symbols(time, data, rail, bits=PATTERN, start=START_S, chip=CHIP_S):
    """The recovered bits, as a string of 0 and 1 with x for a chip pair that is no Manchester symbol."""
    levels = chip_levels(time, data, rail, bits, start, chip)
    names = {(1, 0): "1", (0, 1): "0"}
    return "".join(names.get(pair, "x") for pair in zip(levels[0::2], levels[1::2]))


def decode(time, data, rail, bits=PATTERN, start=START_S, chip=CHIP_S):
    """Bit errors in the recovered pattern, a chip pair that is no symbol counting as one."""
    got = symbols(time, data, rail, bits, start, chip)
    return sum(read != str(bit) for read, bit in zip(got, bits))


def low_time(time, signal, rail, begin, end):
    """Seconds within [begin, end] during which signal lies below half the rail."""
    return _time_on_side(time, signal, rail, begin, end, high=False)


def high_time(time, signal, rail, begin, end):
    """Seconds within [begin, end] during which signal lies above half the rail."""
    return _time_on_side(time, signal, rail, begin, end, high=True)


def _time_on_side(time, signal, rail, begin, end, high):
    time, signal, rail = (np.asarray(values, dtype=float) for values in (time, signal, rail))
    if time.size < 2 or time[0] > begin or time[-1] < end:
        raise WaveformError(f"the waveform does not span {begin:g} s to {end:g} s")
    if end <= begin:
        return 0.0
    grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
    above = np.interp(grid, time, signal) > 0.5 * np.interp(grid, time, rail)
    side = above if high else ~above
    steps = np.diff(grid)
    # A step counts when either end is on the side, so that a glitch of one time step is never lost.
    return float(np.sum(steps * (side[:-1] | side[1:])))


def write_pwl(stream, bits=PATTERN):
    stream.write("* Generated by `python3 -m heron_wake.ook`; do not edit.\n")
    stream.write("* Carrier envelope of the reader's Manchester pattern " + "".join(map(str, bits)) + ".\n")
    stream.write(".param pattern_end=" + f"{pattern_end(bits):.6g}" + "\n")
    points = " ".join(f"{time:.6g} {level:g}" for time, level in envelope(bits))
    stream.write(f"venvelope env 0 pwl({points})\n")


if __name__ == "__main__":
    write_pwl(sys.stdout)
