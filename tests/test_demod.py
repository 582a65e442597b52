import math
from pathlib import Path

import numpy as np
import pytest

from heron_wake import demod, ook
from heron_wake.waveform import WaveformError, read_columns, read_values

CASES = Path(__file__).parent / "cases"
RAIL = 1.2
ON_V = 0.45
OFF_V = 0.15
THR_V = 0.32


def run(delay=150e-9, tau=100e-9):
    """A demodulator that works: env settles towards its levels, data follows the chips late by delay."""
    time = np.arange(0, ook.pattern_end() + 1e-6, 5e-9)
    level = np.ones_like(time)
    for index, chip in enumerate(ook.chips(ook.PATTERN)):
        begin = ook.START_S + index * ook.CHIP_S
        level[(time >= begin) & (time < begin + ook.CHIP_S)] = chip
    target = OFF_V + (ON_V - OFF_V) * level
    env = np.empty_like(time)
    env[0] = target[0]
    step = time[1] - time[0]
    for index in range(1, time.size):
        env[index] = env[index - 1] + (target[index] - env[index - 1]) * step / tau
    data = RAIL * np.interp(time - delay, time, level)
    return {"time": time, "vrail": np.full_like(time, RAIL), "data": data, "env": env, "thr": np.full_like(time, THR_V)}


def chip_moment(index):
    return ook.START_S + (index + ook.SAMPLE_AT) * ook.CHIP_S


def nudge(columns, name, index, volts):
    near = np.abs(columns["time"] - chip_moment(index)) < 0.1e-6
    columns[name][near] += volts


def test_clean_run():
    found = demod.figures(run())
    assert found["bit_errors"] == 0
    assert found["swing_mv"] == pytest.approx(1e3 * (ON_V - OFF_V), abs=1)
    assert found["margin_mv"] == pytest.approx(1e3 * (ON_V - THR_V), abs=1)


def test_inverted_envelope_has_negative_swing():
    columns = run()
    columns["env"] = ON_V + OFF_V - columns["env"]
    assert demod.figures(columns)["swing_mv"] == pytest.approx(-1e3 * (ON_V - OFF_V), abs=1)


@pytest.mark.parametrize("index", [0, 15])
def test_lowest_on_chip_sets_the_swing(index):
    # chips 0 and 15 are both on, the first and the last of the pattern
    columns = run()
    nudge(columns, "env", index, -0.05)
    assert demod.figures(columns)["swing_mv"] == pytest.approx(1e3 * (ON_V - OFF_V) - 50, abs=1)


@pytest.mark.parametrize("index", [1, 14])
def test_highest_off_chip_sets_the_swing(index):
    columns = run()
    nudge(columns, "env", index, 0.08)
    assert demod.figures(columns)["swing_mv"] == pytest.approx(1e3 * (ON_V - OFF_V) - 80, abs=1)


def test_margin_takes_the_off_side_when_it_is_closer():
    columns = run()
    columns["thr"] = np.full_like(columns["time"], 0.2)
    assert demod.figures(columns)["margin_mv"] == pytest.approx(50, abs=1)


def test_margin_takes_the_on_side_when_it_is_closer():
    columns = run()
    columns["thr"] = np.full_like(columns["time"], 0.4)
    assert demod.figures(columns)["margin_mv"] == pytest.approx(50, abs=1)


def test_late_data_is_counted_as_errors():
    assert demod.figures(run(delay=1e-6))["bit_errors"] > 0


def test_short_waveform_fails():
    columns = run()
    keep = columns["time"] < 38e-6
    with pytest.raises(WaveformError):
        demod.figures({name: values[keep] for name, values in columns.items()})


def test_main_reads_the_run_folder(tmp_path, capsys):
    columns = run()
    table = np.column_stack([item for name in demod.COLUMNS for item in (columns["time"], columns[name])])
    np.savetxt(tmp_path / "demod.txt", table)
    demod.main([str(tmp_path)])
    printed = read_values(capsys.readouterr().out, ["bit_errors", "swing_mv"])
    assert printed["bit_errors"] == 0
    assert printed["swing_mv"] == pytest.approx(1e3 * (ON_V - OFF_V), abs=1)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SystemExit):
        demod.main([str(tmp_path)])


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "demod.txt").write_text("0 1.2 0 0 0 0.1 0 0.3\n1e-9 1.2 1e-9 nan 1e-9 0.1 1e-9 0.3\n")
    with pytest.raises(WaveformError):
        read_columns(tmp_path / "demod.txt", demod.COLUMNS)
    with pytest.raises(SystemExit):
        demod.main([str(tmp_path)])


# CARRIER STOPS

STOP_S = 6e-6


def stopping(fall=150e-9, relapse=None, rail=RAIL):
    """The carrier stops at STOP_S. data falls after fall, and comes back high from relapse if given."""
    time = np.arange(0, 30e-6, 10e-9)
    carrier = np.interp(time, [0, STOP_S, STOP_S + 20e-9], [1, 1, 0])
    data = np.where(time < STOP_S + fall, rail, 0.0)
    if relapse is not None:
        data[time >= relapse] = rail
    thr = np.interp(time, [0, STOP_S, 25e-6], [0.37, 0.37, 0.15])
    env = np.where(time < STOP_S, 0.6, 0.08)
    return {"time": time, "vrail": np.full_like(time, rail), "data": data, "carrier": carrier, "env": env, "thr": thr}


def test_quiet_stop():
    found = demod.stop_figures(stopping())
    assert found["carrier_low_us"] == 0
    assert found["stop_high_us"] == 0
    # the stop is where the carrier's edge passes half way, 10 ns into it
    assert found["stop_fall_ns"] == pytest.approx(140, abs=6)
    assert found["stop_thr_min_mv"] == pytest.approx(150, abs=1)


def test_data_back_high_after_the_stop_is_counted():
    found = demod.stop_figures(stopping(relapse=20e-6))
    assert found["stop_high_us"] == pytest.approx(10, abs=0.05)


def test_slow_fall_is_counted_beyond_the_reading_moment():
    # falls 0.49 us after the stop, 0.19 us after a chip starts being read
    found = demod.stop_figures(stopping(fall=500e-9))
    assert found["stop_high_us"] == pytest.approx(0.19, abs=0.02)
    assert found["stop_fall_ns"] == pytest.approx(490, abs=6)


def test_data_low_under_the_carrier_is_counted():
    columns = stopping()
    columns["data"][(columns["time"] > 5.5e-6) & (columns["time"] < STOP_S)] = 0.0
    assert demod.stop_figures(columns)["carrier_low_us"] == pytest.approx(0.5, abs=0.02)


def test_data_that_never_falls_fails_the_fall_time():
    found = demod.stop_figures(stopping(fall=1.0))
    assert math.isnan(found["stop_fall_ns"])
    assert found["stop_high_us"] == pytest.approx(30 - 6.01 - 0.3, abs=0.05)


def test_carrier_that_never_stops_fails():
    columns = stopping()
    columns["carrier"] = np.ones_like(columns["time"])
    with pytest.raises(WaveformError):
        demod.stop_figures(columns)


def test_run_ending_before_the_reading_moment_fails():
    columns = stopping()
    keep = columns["time"] < STOP_S + 0.2e-6
    with pytest.raises(WaveformError):
        demod.stop_figures({name: values[keep] for name, values in columns.items()})


def test_stop_case_from_a_run(capsys):
    demod.main(["--bench", "demod_stop", str(CASES / "demod_stop")])
    printed = read_values(capsys.readouterr().out, ["stop_high_us", "carrier_low_us"])
    assert printed["stop_high_us"] == 0
    assert printed["carrier_low_us"] == 0


def test_stop_case_of_the_drifting_slicer(capsys):
    # The slicing level of the first cut, anchored to off by a long carrier: data comes back high.
    demod.main(["--bench", "demod_stop", str(CASES / "demod_stop_drifted")])
    printed = read_values(capsys.readouterr().out, ["stop_high_us"])
    assert printed["stop_high_us"] > 10


# NO CARRIER

def idle(gap=0.08, high_from=None):
    time = np.arange(0, 40e-6, 20e-9)
    env = np.full_like(time, 0.08)
    data = np.zeros_like(time)
    if high_from is not None:
        data[time >= high_from] = RAIL
    return {"time": time, "vrail": np.full_like(time, RAIL), "data": data, "env": env, "thr": env + gap}


def test_quiet_idle():
    found = demod.idle_figures(idle())
    assert found["idle_high_us"] == 0
    assert found["idle_gap_mv"] == pytest.approx(80, abs=0.01)


def test_idle_gap_takes_the_closest_approach():
    columns = idle()
    columns["thr"][(columns["time"] > 20e-6) & (columns["time"] < 21e-6)] -= 0.03
    assert demod.idle_figures(columns)["idle_gap_mv"] == pytest.approx(50, abs=0.01)


def test_idle_gap_before_settling_is_ignored():
    columns = idle()
    columns["thr"][columns["time"] < 5e-6] -= 0.2
    assert demod.idle_figures(columns)["idle_gap_mv"] == pytest.approx(80, abs=0.01)


def test_idle_gap_below_env_is_negative():
    assert demod.idle_figures(idle(gap=-0.03))["idle_gap_mv"] == pytest.approx(-30, abs=0.01)


def test_data_high_without_carrier_is_counted():
    assert demod.idle_figures(idle(high_from=30e-6))["idle_high_us"] == pytest.approx(10, abs=0.05)


def test_short_idle_run_fails():
    columns = idle()
    keep = columns["time"] < 9e-6
    with pytest.raises(WaveformError):
        demod.idle_figures({name: values[keep] for name, values in columns.items()})


def drifting(total_v):
    """thr rising by total_v over the whole 40 us run, as at ss_cold from a transient start."""
    columns = idle()
    columns["thr"] = columns["thr"] + total_v * columns["time"] / 40e-6
    return columns


def test_thr_rising_12_mv_in_40_us_gives_no_figure():
    with pytest.raises(WaveformError, match="thr still moves from 169.8 to 171.2 mV"):
        demod.idle_figures(drifting(0.012))


def test_thr_falling_gives_no_figure_either():
    with pytest.raises(WaveformError, match="still moves"):
        demod.idle_figures(drifting(-0.012))


def test_thr_moving_less_than_a_millivolt_between_windows_is_settled():
    # 0.9 mV between the means of the last two 5 us windows
    assert demod.idle_figures(drifting(0.0072))["idle_gap_mv"] == pytest.approx(80 + 7.2 / 4, abs=0.05)


def test_a_step_of_thr_in_the_last_window_gives_no_figure():
    columns = idle()
    columns["thr"][columns["time"] > 37e-6] += 0.005
    with pytest.raises(WaveformError, match="still moves"):
        demod.idle_figures(columns)


def test_idle_run_too_short_for_two_windows_fails():
    columns = idle()
    keep = columns["time"] < 19e-6
    with pytest.raises(WaveformError, match="too soon"):
        demod.idle_figures({name: values[keep] for name, values in columns.items()})


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(SystemExit):
        demod.main(["--bench", "demod_nothing", str(tmp_path)])


def test_missing_idle_waveform_fails(tmp_path):
    with pytest.raises(SystemExit):
        demod.main(["--bench", "demod_idle", str(tmp_path)])


def test_garbled_stop_case_fails():
    with pytest.raises(SystemExit):
        demod.main(["--bench", "demod_stop", str(CASES / "demod_stop_garbled")])
