"""Shunt current while the rail rises through 0.5 to 1.15 V after a cold start, from the rise deck's rail and shunt charge."""

import sys

import numpy as np

from .waveform import WaveformError, first_edge, read_columns, report

NAMES = ("rail", "charge")
LOW_V = 0.5
HIGH_V = 1.15
WINDOW_S = 10e-9    # about nine carrier periods, over which displacement current and integration ringing cancel


def window_current(time, charge, window=WINDOW_S):
    """Mean current over each window that starts at a sample: (charge(t + window) - charge(t)) / window."""
    time, charge = np.asarray(time, float), np.asarray(charge, float)
    steps = np.diff(time)
    if len(time) < 2 or np.any(steps <= 0):
        raise WaveformError("the time column must rise, two points at least")
    span = int(round(window / np.median(steps)))
    if span < 1 or span >= len(time):
        raise WaveformError(f"a {1e9 * window:.3g} ns window does not fit the run's {len(time)} samples")
    return time[:-span], (charge[span:] - charge[:-span]) / (time[span:] - time[:-span])


def figures(columns):
    time, rail, charge = columns["time"], columns["rail"], columns["charge"]
    low = first_edge(time, rail, LOW_V, rising=True)
    high = first_edge(time, rail, HIGH_V, rising=True, after=low or 0.0)
    if low is None or high is None:
        raise WaveformError(f"the rail never rises through {LOW_V} and {HIGH_V} V (highest {rail.max():.4g} V)")
    starts, current = window_current(time, charge)
    inside = (starts >= low) & (starts + WINDOW_S <= high)
    if not inside.any():
        raise WaveformError("the rise is shorter than one averaging window")
    return {
        "rise_shunt_ua": 1e6 * current[inside].max(),
        "rise_time_us": 1e6 * (high - low),
    }


def main(arguments):
    report("rise", figures, NAMES, arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
