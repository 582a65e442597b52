"""Figures of the sensitivity bench, from the table of levels that its deck writes."""

import math
import sys

import numpy as np

from .waveform import WaveformError, report

COLUMNS = ("rail_early", "rail", "hold_early", "hold", "pin_early", "pin", "vsin", "vcos", "isin", "icos")
TARGET_V = 1.0
CARRIER_HZ = 900e6
STILL_V = 0.5e-3        # a rail that moved less than this between the windows counts as settled
REACH_V = 0.04          # V, 1.5 times the longest carry of the sign-off runs (26.5 mV); further is not trusted
REACH_STEPS = 4         # other quantities are carried at most this many window steps


def settle(power, rail_early, rail_late, hold_early, hold_late, reach_v=REACH_V):
    """Where each level's rail would settle, and how far past the late window that lies in units of the step
    between the windows (zero where the level's own windows give no line to follow).

    Within a level the drive is fixed, so the current into the hold capacitor falls along a line as the rail
    rises; the rail settles where that line reaches zero current. A level whose own two windows give no
    falling line (its inner nodes still move, or the rail hardly moved) borrows the median slope of the
    levels that do.
    """
    moved = rail_late - rail_early
    fall = hold_late - hold_early
    slopes = np.full(len(rail_late), np.nan)
    for index in range(len(rail_late)):
        if abs(moved[index]) >= STILL_V and fall[index] / moved[index] < 0:
            slopes[index] = fall[index] / moved[index]
    if np.all(np.isnan(slopes)):
        if np.all(np.abs(moved) < STILL_V):
            return rail_late.copy(), np.zeros_like(rail_late)
        raise WaveformError("no level shows its rail settling, so none can be carried to its end")
    slopes_own = slopes.copy()
    slopes[np.isnan(slopes)] = np.median(slopes[~np.isnan(slopes)])
    settled = rail_late - hold_late / slopes
    far = np.abs(settled - rail_late) > reach_v
    if np.any(far):
        raise WaveformError(f"the rail at {power[np.argmax(far)]:g} dBm is still far from settling")
    own = ~np.isnan(slopes_own)
    reach = np.where(own, (settled - rail_late) / np.where(own, moved, 1), 0.0)
    return settled, np.clip(reach, -REACH_STEPS, REACH_STEPS)


def extrapolate(early, late, reach):
    """A quantity taken from both windows, carried to the settled rail."""
    return late + reach * (late - early)


def pin_admittance(table):
    """Fundamental admittance of the pins at each level, from the sine and cosine parts of voltage and current."""
    voltage = table["vsin"] + 1j * table["vcos"]
    current = table["isin"] + 1j * table["icos"]
    if np.any(np.abs(voltage) == 0):
        raise WaveformError("a level has no carrier at the pins")
    return current / voltage


def crossing(power, rail, target=TARGET_V):
    """Available power where the rail first rises through the target, interpolated in dB between two levels."""
    if np.any(np.diff(power) <= 0):
        raise WaveformError("two levels share one power, or the levels are out of order")
    if rail[0] >= target:
        raise WaveformError(f"the rail is {rail[0]:.3f} V at the lowest level, {power[0]:g} dBm; start lower")
    above = np.flatnonzero(rail >= target)
    if above.size == 0:
        raise WaveformError(f"the rail stays below {target} V up to {power[-1]:g} dBm ({rail.max():.3f} V at most)")
    upper = above[0]
    lower = upper - 1
    share = (target - rail[lower]) / (rail[upper] - rail[lower])
    return lower, share, float(power[lower] + share * (power[upper] - power[lower]))


def figures(table):
    order = np.argsort(table["time"])
    table = {name: values[order] for name, values in table.items()}
    power = table["time"]
    rail, reach = settle(power, table["rail_early"], table["rail"], table["hold_early"], table["hold"])
    lower, share, sensitivity = crossing(power, rail)
    admittance = pin_admittance(table)
    at_target = admittance[lower] + share * (admittance[lower + 1] - admittance[lower])
    if at_target.real <= 0:
        raise WaveformError("the pins deliver power at the sensitivity point; check the current's sign")
    pin = extrapolate(table["pin_early"], table["pin"], reach)
    return {
        "sensitivity_dbm": sensitivity,
        "pin_power_uw": 1e6 * (pin[lower] + share * (pin[lower + 1] - pin[lower])),
        "pin_r_kohm": 1e-3 / at_target.real,
        "pin_c_ff": 1e15 * at_target.imag / (2 * math.pi * CARRIER_HZ),
        "settle_mv": 1e3 * float(np.max(np.abs(rail - table["rail"]))),
    }


def main(arguments):
    report("sens", figures, COLUMNS, arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
