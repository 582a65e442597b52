"""Phase margin of the limiter loop, from the loop-gain tables that the stab bench writes at each shunt current."""

import math
import sys

import numpy as np

from .waveform import WaveformError, read_columns, report

FEEDS = {"knee": "22u", "mid": "0.35m", "full": "1.6m"}   # the deck's iclamp values, one table each
COLUMNS = ("loop_mag", "loop_deg")
OP_COLUMNS = ("rail_v", "sense_v")
DC_DEG = 30.0                      # a loop of the right sign starts within this of 0 degrees
# At every fed current the limiter holds the rail between its knee and its clamp. A rail outside this span,
# or a sense node away from the rail that the loop's inductor ties it to, is an operating point that ngspice
# did not find, and the loop read there means nothing.
RAIL_SPAN_V = (1.1, 1.4)
TIED_V = 1e-3


def crossings(frequency, magnitude, phase):
    """Frequency and phase at every point where the loop gain passes through 1, interpolated in log frequency."""
    frequency, magnitude, phase = (np.asarray(values, float) for values in (frequency, magnitude, phase))
    if frequency.ndim != 1 or magnitude.shape != frequency.shape or phase.shape != frequency.shape or len(frequency) < 2:
        raise WaveformError("a loop table needs frequency, magnitude and phase of one length, two points at least")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise WaveformError("the frequencies do not rise from above zero")
    if np.any(magnitude <= 0):
        raise WaveformError("the loop gain is zero somewhere, so its decibels are undefined")
    level = np.log10(magnitude)
    found = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        share = level[index] / (level[index] - level[index + 1])
        at = 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
        found.append((at, phase[index] + share * (phase[index + 1] - phase[index])))
    return found


class OpenLoop(ValueError):
    """A loop that does not close with the right sign, so no phase margin can be read from it."""


def check_point(rail, sense):
    """Refuse an operating point where the rail lies outside the limiter's span or sense has left the rail."""
    if not RAIL_SPAN_V[0] <= rail <= RAIL_SPAN_V[1]:
        raise OpenLoop(f"the operating point puts the rail at {rail:.4g} V, outside "
                       f"{RAIL_SPAN_V[0]:g} to {RAIL_SPAN_V[1]:g} V, so ngspice did not find the limiter's point")
    if abs(rail - sense) > TIED_V:
        raise OpenLoop(f"the operating point puts sense at {sense:.4g} V and the rail at {rail:.4g} V, "
                       f"though the loop's inductor ties them, so it did not converge")


def margin(frequency, magnitude, phase):
    """Worst phase margin over every unity crossing, with the phase followed continuously from the lowest
    frequency. A loop that starts below unity gain or away from 0 degrees (the wrong sign) has none."""
    if magnitude[0] <= 1:
        raise OpenLoop(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so the loop never closes")
    start = (phase[0] + 180) % 360 - 180
    if abs(start) > DC_DEG:
        raise OpenLoop(f"the loop starts at {start:.1f} degrees, not near 0, so its sign is wrong")
    found = crossings(frequency, magnitude, np.asarray(phase, float) - (phase[0] - start))
    if not found:
        raise OpenLoop("the loop gain never falls to 1 within the sweep")
    return min(180 + deg for _, deg in found), found


def figures(tables):
    """pm_deg is the worst over the currents, and failed if any current's loop does not close with the right
    sign. Each current's own margin, first crossing and number of crossings are printed too."""
    found = {"pm_deg": math.inf}
    for feed, table in tables.items():
        try:
            check_point(table["rail_v"], table["sense_v"])
            pm, points = margin(table["time"], table["loop_mag"], table["loop_deg"])
        except OpenLoop as error:
            print(f"stab: at {feed}: {error}", file=sys.stderr)
            found.update({"pm_deg": math.nan, f"pm_{feed}_deg": math.nan})
            continue
        if not math.isnan(found["pm_deg"]):
            found["pm_deg"] = min(found["pm_deg"], pm)
        found.update({f"pm_{feed}_deg": pm, f"unity_{feed}_hz": points[0][0], f"crossings_{feed}": len(points)})
    return found


def read_tables(folder):
    """One loop-gain table for each shunt current, with the rail and sense of its operating point, from the
    run folder."""
    tables = {}
    for name, feed in FEEDS.items():
        table = read_columns(folder / f"stab_{feed}.txt", COLUMNS)
        point = read_columns(folder / f"op_{feed}.txt", OP_COLUMNS)
        if len(point["rail_v"]) != 1:
            raise WaveformError(f"op_{feed}.txt: {len(point['rail_v'])} rows, expected the one operating point")
        table.update({column: float(point[column][0]) for column in OP_COLUMNS})
        tables[name] = table
    return tables


def main(arguments):
    report("stab", figures, COLUMNS, arguments, read=read_tables)


if __name__ == "__main__":
    main(sys.argv[1:])
