"""Figures of the well bench: NWell-substrate diode current and forward bias at the sensitivity point and at +5 dBm."""

import math
import re
import sys

import numpy as np

from .waveform import WaveformError, read_log, report

LEVELS = 5              # four levels on a 1.0 V rail, then +5 dBm on 1.32 V
HELD_V = (1.0, 1.0, 1.0, 1.0, 1.32)
HELD_TOLERANCE_V = 0.005
FIELDS = ("pav", "source", "well", "rail", "low_xp", "low_xn", "low_gn_p", "low_gn_n", "high_xp", "high_xn")


def levels(text):
    """The deck's level lines as a dict of arrays, in the order that the run made them."""
    rows = re.findall(r"(?m)^level\s+(.*)$", text)
    if len(rows) != LEVELS:
        raise WaveformError(f"{len(rows)} level lines, expected {LEVELS}")
    table = []
    for row in rows:
        values = row.split()
        if len(values) != len(FIELDS):
            raise WaveformError(f"a level line holds {len(values)} values, expected {len(FIELDS)}: {row.strip()}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise WaveformError(f"a level line holds a value that is not a number: {row.strip()}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise WaveformError(f"a level line holds a value that is not finite: {row.strip()}")
        table.append(numbers)
    table = np.array(table)
    found = {name: table[:, index] for index, name in enumerate(FIELDS)}
    off = np.abs(found["rail"] - np.array(HELD_V)) > HELD_TOLERANCE_V
    if np.any(off):
        index = int(np.argmax(off))
        raise WaveformError(f"the rail at level {index} is {found['rail'][index]:.4f} V, not held at {HELD_V[index]} V")
    if np.any(np.diff(found["pav"][:4]) >= 0):
        raise WaveformError("the levels on the 1.0 V rail do not step down in power")
    return found


def forward(found):
    """Largest bias of the feedforward diodes' wells below vss, and of the PMOS switch drains above the rail."""
    below = -np.min([found[name] for name in ("low_xp", "low_xn", "low_gn_p", "low_gn_n")], axis=0)
    over = np.max([found["high_xp"], found["high_xn"]], axis=0) - found["rail"]
    return below, over


def figures(text):
    found = levels(text)
    below, over = forward(found)

    # SENSITIVITY POINT
    # The rail source gives current while the rectifier cannot hold 1.0 V alone; the point is its zero crossing.
    source = found["source"][:4]
    crossed = np.flatnonzero((source[:-1] <= 0) & (source[1:] > 0))
    if crossed.size == 0:
        raise WaveformError("the rail source's current does not cross zero between the levels on the 1.0 V rail")
    upper = int(crossed[0])
    share = -source[upper] / (source[upper + 1] - source[upper])

    def at_point(values):
        return float(values[upper] + share * (values[upper + 1] - values[upper]))

    return {
        "point_dbm": at_point(found["pav"]),
        "well_sens_ua": 1e6 * at_point(found["well"]),
        "well_forward_sens_v": max(float(below[upper]), float(below[upper + 1])),
        "drain_over_well_sens_v": max(float(over[upper]), float(over[upper + 1])),
        "well_high_ua": 1e6 * float(found["well"][4]),
        "well_forward_high_v": float(below[4]),
        "drain_over_well_high_v": float(over[4]),
    }


def main(arguments):
    report("well", figures, None, arguments, read=read_log)


if __name__ == "__main__":
    main(sys.argv[1:])
