"""Figures of the power conversion efficiency bench, from the table of levels that its deck writes."""

import sys

import numpy as np

from .sens import REACH_STEPS, STILL_V, extrapolate
from .waveform import WaveformError, report

QUANTITIES = ("rail", "hold", "pin", "rect", "load", "blocks", "limiter")
COLUMNS = tuple(name for quantity in QUANTITIES for name in (f"{quantity}_early", quantity))
SHARE = 0.8             # of the peak, for the range
# The 1 dB levels are held 0.7 us and carried up to 43 mV at tt; a level further from settling is not trusted.
REACH_V = 0.1
# Levels below this power set the reference slope; the limiter draws nothing there.
REFERENCE_BELOW_DBM = -14.0
SLOPE_SPAN = (0.5, 2.0)         # a level's own slope against the reference
BLOCKS_MOVE = 0.10              # largest change of the blocks' current between the windows


def slopes(table):
    """Each level's own slope of hold current against rail between its windows (siemens), NaN where the
    windows give no falling line."""
    moved = table["rail"] - table["rail_early"]
    fall = table["hold"] - table["hold_early"]
    own = np.full(len(moved), np.nan)
    line = (np.abs(moved) >= STILL_V) & (fall * moved < 0)
    own[line] = fall[line] / moved[line]
    return own


def refuse(table):
    """Each level's own slope, failing on a level that cannot be carried to its settled rail on its own windows.

    A level whose rail hardly moved is refused too, since the rail can sit still for a window while the
    limiter's slow cell is still unwinding. The limiter's current changes a decade in about 37 mV near its
    knee, so it is not held to a share.
    """
    power = table["time"]
    blocks, blocks_early = table["blocks"], table["blocks_early"]
    for index in range(len(power)):
        moved = abs(blocks[index] - blocks_early[index])
        if moved > BLOCKS_MOVE * min(abs(blocks[index]), abs(blocks_early[index])):
            raise WaveformError(f"the blocks' current at {power[index]:g} dBm moves from "
                                f"{1e6 * blocks_early[index]:.3g} to {1e6 * blocks[index]:.3g} uA between its windows")

    own = slopes(table)
    below = (power < REFERENCE_BELOW_DBM) & ~np.isnan(own)
    if not np.any(below):
        raise WaveformError(f"no level below {REFERENCE_BELOW_DBM:g} dBm has a slope of its own to compare with")
    reference = float(np.median(own[below]))
    for index in range(len(power)):
        if np.isnan(own[index]):
            raise WaveformError(f"the rail at {power[index]:g} dBm gives no falling line of its own between its windows")
        # A current into the hold capacitor must move the rail its own way.
        charge = table["hold_early"][index] + table["hold"][index]
        if charge * (table["rail"][index] - table["rail_early"][index]) <= 0:
            raise WaveformError(f"the rail at {power[index]:g} dBm moves against the current into the hold capacitor")
        ratio = own[index] / reference
        if not SLOPE_SPAN[0] <= ratio <= SLOPE_SPAN[1]:
            raise WaveformError(f"the slope at {power[index]:g} dBm is {1e6 * own[index]:.4g} uS, "
                                f"{ratio:.3g} times the {1e6 * reference:.4g} uS of the levels below "
                                f"{REFERENCE_BELOW_DBM:g} dBm")
    return own


def carry(table):
    """Each level's settled rail on its own line, and how far past the late window that lies in steps between
    the windows."""
    power = table["time"]
    own = refuse(table)
    rail = table["rail"]
    settled = rail - table["hold"] / own
    far = np.abs(settled - rail) > REACH_V
    if np.any(far):
        raise WaveformError(f"the rail at {power[np.argmax(far)]:g} dBm is still far from settling")
    reach = (settled - rail) / (rail - table["rail_early"])
    return settled, np.clip(reach, -REACH_STEPS, REACH_STEPS)


def steps(table):
    """Each level carried to its settled rail: pin power in dBm, both efficiencies and the rail's currents."""
    power = table["time"]
    rail, reach = carry(table)
    settled = {name: extrapolate(table[f"{name}_early"], table[name], reach) for name in ("pin", "blocks", "limiter")}
    # The load is a resistor, and once settled the rectifier feeds exactly the rail's three loads.
    settled["load"] = table["load"] * rail / table["rail"]
    settled["rect"] = settled["load"] + settled["blocks"] + settled["limiter"]
    pin = settled["pin"]
    if np.any(pin <= 0):
        raise WaveformError(f"no power flows into the pins at {power[np.argmax(pin <= 0)]:g} dBm")
    pin_dbm = 10 * np.log10(pin / 1e-3)
    if np.any(np.diff(pin_dbm) <= 0):
        raise WaveformError("pin power does not rise from level to level")
    return {
        "pin_dbm": pin_dbm,
        "pce_pct": 100 * rail * settled["load"] / pin,
        "eff_pct": 100 * rail * settled["rect"] / pin,
        "rail_v": rail,
        "load_ua": 1e6 * settled["load"],
        "blocks_ua": 1e6 * settled["blocks"],
        "limiter_ua": 1e6 * settled["limiter"],
    }


def edge(pin_dbm, pce, threshold, start, direction):
    """Pin power where the efficiency falls through the threshold, walking from the peak in one direction."""
    index = start
    while 0 <= index + direction < len(pce):
        following = index + direction
        if pce[following] < threshold:
            share = (pce[index] - threshold) / (pce[index] - pce[following])
            return float(pin_dbm[index] + share * (pin_dbm[following] - pin_dbm[index])), share, index, following
        index = following
    side = "lowest" if direction < 0 else "highest"
    raise WaveformError(f"PCE is still {pce[index]:.1f}% at the {side} level, above {SHARE:.0%} of its peak; widen the sweep")


def figures(table):
    step = steps(table)
    pce = step["pce_pct"]
    peak = int(np.argmax(pce))
    threshold = SHARE * pce[peak]
    low, low_share, low_from, low_to = edge(step["pin_dbm"], pce, threshold, peak, -1)
    high, high_share, high_from, high_to = edge(step["pin_dbm"], pce, threshold, peak, +1)
    rail = step["rail_v"]
    found = {
        "peak_pct": float(pce[peak]),
        "range_db": high - low,
        "low_pin_dbm": low,
        "high_pin_dbm": high,
        "low_rail_v": float(rail[low_from] + low_share * (rail[low_to] - rail[low_from])),
        "high_rail_v": float(rail[high_from] + high_share * (rail[high_to] - rail[high_from])),
        "peak_eff_pct": float(step["eff_pct"].max()),
    }
    for index in range(len(pce)):
        for name, values in step.items():
            found[f"{name}_{index + 1:02d}"] = float(values[index])
    return found


def main(arguments):
    report("pce", figures, COLUMNS, arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
