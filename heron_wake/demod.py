"""Figures of the demodulator benches, from the waveforms that their decks write."""

import math
import sys

import numpy as np

from . import ook
from .waveform import WaveformError, first_edge, report

COLUMNS = ("vrail", "data", "env", "thr")
STOP_COLUMNS = ("vrail", "data", "carrier", "env", "thr")
IDLE_COLUMNS = ("vrail", "data", "env", "thr")

# data is judged from where a chip starts to be read after the carrier's last edge
STOP_QUIET_S = ook.HOLD_FROM * ook.CHIP_S
# The idle bench's first 10 us let the bias and the detectors settle from the operating point.
IDLE_FROM_S = 10e-6
# thr's mean over the run's last two windows of this length must agree within IDLE_STILL_V, else the
# detectors have not settled and the run gives no figure.
IDLE_WINDOW_S = 5e-6
IDLE_STILL_V = 1e-3


def sampled(time, signal, bits=ook.PATTERN):
    """The signal at each chip's sampling moment, split into on chips and off chips."""
    moments = ook.START_S + (np.arange(2 * len(bits)) + ook.SAMPLE_AT) * ook.CHIP_S
    if time[0] > moments[0] or time[-1] < moments[-1]:
        raise WaveformError(f"the waveform does not span the chips from {moments[0]:g} s to {moments[-1]:g} s")
    values = np.interp(moments, time, signal)
    on = np.array(ook.chips(bits), dtype=bool)
    return values[on], values[~on]


def figures(columns):
    time = columns["time"]
    env_on, env_off = sampled(time, columns["env"])
    thr_on, thr_off = sampled(time, columns["thr"])
    return {
        "bit_errors": ook.decode(time, columns["data"], columns["vrail"]),
        # Worst case over the pattern: the lowest on level against the highest off level.
        "swing_mv": 1e3 * (env_on.min() - env_off.max()),
        "margin_mv": 1e3 * min((env_on - thr_on).min(), (thr_off - env_off).min()),
    }


def stop_figures(columns):
    """The carrier stops with the rail held: data must be high before it and low from a chip's reading moment on."""
    time, rail, data, carrier = columns["time"], columns["vrail"], columns["data"], columns["carrier"]
    stop = first_edge(time, carrier, 0.5, rising=False)
    if stop is None:
        raise WaveformError("the carrier never stops")
    quiet = stop + STOP_QUIET_S
    if time[-1] <= quiet:
        raise WaveformError(f"the run ends at {time[-1]:g} s, before data is judged from {quiet:g} s")
    if stop < ook.CHIP_S:
        raise WaveformError(f"the carrier stops at {stop:g} s, less than a chip after the run starts")
    fall = first_edge(time, data, 0.5 * rail, rising=False, after=stop)
    return {
        "carrier_low_us": 1e6 * ook.low_time(time, data, rail, stop - ook.CHIP_S, stop),
        "stop_fall_ns": math.nan if fall is None else 1e9 * (fall - stop),
        "stop_high_us": 1e6 * ook.high_time(time, data, rail, quiet, time[-1]),
        "stop_thr_min_mv": 1e3 * float(np.min(columns["thr"][time >= stop])),
    }


def window_mean(time, signal, begin, end):
    """Time average of a signal over [begin, end], on every time step."""
    grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
    values = np.interp(grid, time, signal)
    return float(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2) / (end - begin))


def idle_figures(columns):
    """No carrier: data must stay low once the blocks have settled."""
    time, rail, data = columns["time"], columns["vrail"], columns["data"]
    if time[-1] <= IDLE_FROM_S:
        raise WaveformError(f"the run ends at {time[-1]:g} s, before data is judged from {IDLE_FROM_S:g} s")
    if time[-1] - 2 * IDLE_WINDOW_S < IDLE_FROM_S:
        raise WaveformError(f"the run ends at {time[-1]:g} s, too soon for two windows of {IDLE_WINDOW_S:g} s "
                            f"after {IDLE_FROM_S:g} s")
    late = window_mean(time, columns["thr"], time[-1] - IDLE_WINDOW_S, time[-1])
    early = window_mean(time, columns["thr"], time[-1] - 2 * IDLE_WINDOW_S, time[-1] - IDLE_WINDOW_S)
    if abs(late - early) > IDLE_STILL_V:
        raise WaveformError(f"thr still moves from {1e3 * early:.1f} to {1e3 * late:.1f} mV over the last "
                            f"two windows of {1e6 * IDLE_WINDOW_S:g} us")
    settled = time >= IDLE_FROM_S
    return {
        "idle_high_us": 1e6 * ook.high_time(time, data, rail, IDLE_FROM_S, time[-1]),
        # thr less env, before the comparator's lean
        "idle_gap_mv": 1e3 * float(np.min(columns["thr"][settled] - columns["env"][settled])),
    }


BENCHES = {
    "demod": (figures, COLUMNS),
    "demod_stop": (stop_figures, STOP_COLUMNS),
    "demod_idle": (idle_figures, IDLE_COLUMNS),
}


def main(arguments):
    bench = "demod"
    if arguments[:1] == ["--bench"]:
        if len(arguments) < 2 or arguments[1] not in BENCHES:
            raise SystemExit(f"demod: --bench takes one of {', '.join(BENCHES)}")
        bench, arguments = arguments[1], arguments[2:]
    measure, names = BENCHES[bench]
    report(bench, measure, names, arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
