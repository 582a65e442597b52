"""Rail 2 us after a step of the carrier against its settled value, from the lines that the settle deck prints."""

import math
import sys

from .waveform import read_values, read_log, report

NAMES = ("rail_before", "rail_after", "rail_late_a", "rail_late_b", "rail_late_c", "rail_peak", "shunt_end_ua")
DRIFT_V = 0.5e-3    # the last three windows must agree this well for the last one to count as settled
WINDOW_LOW_V = 1.15    # a rail settled below this is not held by the limiter


def figures(text):
    values = read_values(text, NAMES)
    settled = values["rail_late_c"]
    drift = max(abs(values["rail_late_a"] - settled), abs(values["rail_late_b"] - settled))
    moving = drift > DRIFT_V
    if moving:
        print(f"settle: the rail still moves by {1e3 * drift:.3g} mV over the last microsecond", file=sys.stderr)
    low = settled < WINDOW_LOW_V
    if low:
        print(f"settle: the rail settles at {settled:.4g} V, below the limiter's window", file=sys.stderr)
    found = {
        "settle_mv": math.nan if moving or low else 1e3 * abs(values["rail_after"] - settled),
        "settled_v": settled,
        "step_mv": 1e3 * (settled - values["rail_before"]),
        "overshoot_mv": 1e3 * (values["rail_peak"] - settled),
        "shunt_end_ua": values["shunt_end_ua"],
    }
    return found


def main(arguments):
    report("settle", figures, None, arguments, read=read_log)


if __name__ == "__main__":
    main(sys.argv[1:])
