"""Figures of the whole-circuit wake bench, from the waveforms that its deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

from . import ook
from .waveform import WaveformError, first_edge, logic_level, read_columns, report

COLUMNS = ("vrail", "data", "pgood")
# Highest falling threshold over codes and corners, 92% of the highest trimmed rising one (heron-wake architecture,
# rail during the wake pattern).
FALL_MAX_V = 0.900
# Comparator delay allowed to data after the carrier's last falling edge (heron-wake architecture, budgets)
DATA_DELAY_S = 200e-9


def figures(columns):
    time, rail, data, pgood = columns["time"], columns["vrail"], columns["data"], columns["pgood"]
    start, end = ook.START_S, ook.pattern_end()
    during = (time >= start) & (time <= end)
    if not np.any(during):
        raise WaveformError("no sample lies within the pattern")
    rise = first_edge(time, pgood, logic_level(rail), rising=True)

    # CARRIER OFF
    # data must be low from the comparator's delay after the carrier stops until pgood falls. A run that
    # ends before pgood falls has not shown it, so both figures fail then.
    quiet = end + ook.EDGE_S + DATA_DELAY_S
    fall = first_edge(time, pgood, logic_level(rail), rising=False, after=end)
    if fall is None:
        data_high_us = pgood_off_us = math.nan
    else:
        data_high_us = 1e6 * ook.high_time(time, data, rail, quiet, fall) if fall > quiet else 0.0
        pgood_off_us = 1e6 * (fall - end)

    return {
        "bit_errors": ook.decode(time, data, rail),
        "pg_low_us": 1e6 * ook.low_time(time, pgood, rail, start, end),
        "rail_at_pgood_v": math.nan if rise is None else float(np.interp(rise, time, rail)),
        "pgood_at_us": math.nan if rise is None else 1e6 * rise,
        "rail_min_v": float(rail[during].min()),
        # over the whole run: the cold start's overshoot and each return of the carrier after a gap
        "rail_max_v": float(rail.max()),
        "rail_margin_mv": 1000 * (float(rail[during].min()) - FALL_MAX_V),
        "data_off_high_us": data_high_us,
        "pgood_off_us": pgood_off_us,
    }


def show(folder):
    """The recovered bits and power-good's state, for a person reading a run."""
    try:
        columns = read_columns(Path(folder) / "wake.txt", COLUMNS)
    except WaveformError as error:
        raise SystemExit(f"wake: {error}") from None
    time, rail = columns["time"], columns["vrail"]
    found = figures(columns)
    print(f"sent      {''.join(map(str, ook.PATTERN))}")
    print(f"recovered {ook.symbols(time, columns['data'], rail)}")
    edge = found["pgood_at_us"]
    print("pgood     " + ("never rose" if math.isnan(edge) else
                          f"rose at {edge:.2f} us with the rail at {found['rail_at_pgood_v']:.4f} V, "
                          f"low for {found['pg_low_us']:.3f} us during the pattern"))
    print(f"rail      lowest {found['rail_min_v']:.4f} V during the pattern, highest {found['rail_max_v']:.4f} V in the run")
    print("tail      " + ("pgood never fell after the carrier stopped" if math.isnan(found["pgood_off_us"]) else
                          f"pgood fell {found['pgood_off_us']:.2f} us after the carrier stopped, "
                          f"data high for {found['data_off_high_us']:.3f} us before it"))


def main(arguments):
    if arguments[:1] == ["--show"]:
        if len(arguments) != 2:
            raise SystemExit("wake: --show takes the run folder")
        show(arguments[1])
        return
    report("wake", figures, COLUMNS, arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
