"""Figures of the power conversion efficiency bench, from the table of levels that its deck writes."""

import sys

import numpy as np

from .sens import extrapolate, settle
from .waveform import WaveformError, report

QUANTITIES = ("rail", "hold", "pin", "rect", "load", "blocks", "limiter")
COLUMNS = tuple(name for quantity in QUANTITIES for name in (f"{quantity}_early", quantity))
SHARE = 0.8             # of the peak, for the range
# The 1 dB levels are held 0.7 us and carried up to 43 mV at tt; a level further from settling is not trusted.
REACH_V = 0.1


def steps(table):
    """Each level carried to its settled rail: pin power in dBm, both efficiencies and the rail's currents."""
    power = table["time"]
    rail, reach = settle(power, table["rail_early"], table["rail"], table["hold_early"], table["hold"], REACH_V)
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
