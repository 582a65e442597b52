import math
from pathlib import Path

import numpy as np
import pytest

from heron_wake.sens import COLUMNS, crossing, figures, main, settle
from heron_wake.waveform import WaveformError, read_columns

CASES = Path(__file__).parent / "cases" / "sens"


def table(power, settled, step=0.0, resistance=60e3, capacitance=20e-15, amplitude=1.2, conductance=1e-4):
    """Levels whose rail sits `step` short of `settled` in the late window and twice that in the early one."""
    omega = 2 * math.pi * 900e6
    size = len(power)
    settled = np.asarray(settled, float)
    pin = np.full(size, amplitude**2 / (2 * resistance))
    return {
        "time": np.asarray(power, float),
        "rail_early": settled - 2 * step,
        "rail": settled - step,
        "hold_early": np.full(size, 2 * step * conductance),
        "hold": np.full(size, step * conductance),
        "pin_early": pin - 2e-7 * (step > 0),
        "pin": pin - 1e-7 * (step > 0),
        "vsin": np.full(size, amplitude / 2),
        "vcos": np.zeros(size),
        "isin": np.full(size, amplitude / (2 * resistance)),
        "icos": np.full(size, omega * capacitance * amplitude / 2),
    }


# KNOWN ANSWERS

def test_levels_file_gives_the_crossing_of_the_settled_rail_and_the_pin_load():
    found = figures(read_columns(CASES / "levels.txt", COLUMNS))
    # The late windows alone would put the crossing at -14.6 dBm.
    assert found["sensitivity_dbm"] == pytest.approx(-15 + 1 / 3, abs=1e-9)
    assert found["pin_r_kohm"] == pytest.approx(60.0, rel=1e-6)
    assert found["pin_c_ff"] == pytest.approx(20.0, rel=1e-6)
    assert found["pin_power_uw"] == pytest.approx(12.0, rel=1e-6)
    assert found["settle_mv"] == pytest.approx(10.0, rel=1e-6)


def test_capacitance_and_resistance_keep_their_places():
    found = figures(table([-15, -14], [0.9, 1.1], resistance=30e3, capacitance=80e-15))
    assert found["pin_r_kohm"] == pytest.approx(30.0, rel=1e-6)
    assert found["pin_c_ff"] == pytest.approx(80.0, rel=1e-6)


def test_settling_follows_the_hold_current_to_zero():
    power = np.array([-15.0, -14.0])
    rail, reach = settle(power, np.array([0.90, 1.00]), np.array([0.92, 1.01]), np.array([4e-6, 2e-6]), np.array([2e-6, 1e-6]))
    assert rail == pytest.approx([0.94, 1.02])
    assert reach == pytest.approx([1.0, 1.0])


def test_settling_from_above_comes_down():
    rail, _ = settle(np.array([-15.0]), np.array([1.10]), np.array([1.08]), np.array([-4e-6]), np.array([-2e-6]))
    assert rail == pytest.approx([1.06])


def test_a_rail_at_rest_is_taken_as_it_is():
    rail, reach = settle(np.array([-15.0]), np.array([1.0]), np.array([1.0002]), np.array([1e-9]), np.array([0.0]))
    assert rail == pytest.approx([1.0002])
    assert reach == pytest.approx([0.0])


def test_interpolation_is_in_db_between_the_bracketing_levels():
    assert crossing(np.array([-14.0, -13.0]), np.array([0.96, 1.06]))[2] == pytest.approx(-13.6)
    assert crossing(np.array([-14.0, -12.0]), np.array([0.90, 1.00]))[2] == pytest.approx(-12.0)


def test_first_rise_counts_whichever_comes_first():
    power = np.array([-16.0, -15.0, -14.0, -13.0])
    assert crossing(power, np.array([0.9, 1.1, 0.95, 1.2]))[2] == pytest.approx(-15.5)
    assert crossing(power, np.array([0.9, 0.95, 1.05, 1.2]))[2] == pytest.approx(-14.5)


# BAD INPUT

def test_rail_that_never_reaches_the_target_fails():
    with pytest.raises(WaveformError, match="stays below"):
        figures(table([-16, -15, -14], [0.7, 0.8, 0.9]))


def test_rail_already_above_at_the_lowest_level_fails():
    with pytest.raises(WaveformError, match="lowest level"):
        figures(table([-16, -15], [1.02, 1.2]))


def test_levels_taken_from_the_top_down_give_the_same_answer():
    rising = figures(table([-16, -15, -14, -13], [0.80, 0.95, 1.10, 1.25], step=0.01))
    falling = figures(table([-13, -14, -15, -16], [1.25, 1.10, 0.95, 0.80], step=-0.01))
    assert falling["sensitivity_dbm"] == pytest.approx(rising["sensitivity_dbm"])
    assert rising["sensitivity_dbm"] == pytest.approx(-15 + 1 / 3)


def test_two_levels_at_one_power_fail():
    with pytest.raises(WaveformError, match="share one power"):
        crossing(np.array([-15.0, -15.0, -14.0]), np.array([0.9, 0.95, 1.1]))


def test_current_of_the_wrong_sign_fails():
    levels = table([-15, -14], [0.9, 1.1])
    levels["isin"] = -levels["isin"]
    with pytest.raises(WaveformError, match="sign"):
        figures(levels)


def test_a_level_whose_current_rises_borrows_the_others_slope():
    power = np.array([-15.0, -14.0, -13.0])
    rail, _ = settle(power, np.array([0.90, 1.00, 1.10]), np.array([0.91, 1.01, 1.11]),
                     np.array([2e-6, 1e-6, 2e-6]), np.array([1e-6, 2e-6, 1e-6]))
    assert rail == pytest.approx([0.92, 1.03, 1.12])


def test_levels_that_all_fail_to_settle_fail():
    levels = table([-15, -14], [0.9, 1.1], step=0.01)
    levels["hold_early"], levels["hold"] = levels["hold"], levels["hold_early"]
    with pytest.raises(WaveformError, match="no level"):
        figures(levels)


def test_a_level_far_from_settling_fails():
    levels = table([-15, -14], [0.9, 1.1], step=0.01)
    # The current hardly falls while the rail moves 10 mV: the line reaches zero two volts further on.
    levels["hold_early"] = np.full(2, 2.00e-6)
    levels["hold"] = np.full(2, 1.99e-6)
    with pytest.raises(WaveformError, match="far from settling"):
        figures(levels)


def test_a_carry_of_30_mv_is_taken_and_one_of_50_mv_fails():
    found = figures(table([-15, -14], [0.9, 1.1], step=0.03))
    assert found["settle_mv"] == pytest.approx(30.0, rel=1e-6)
    with pytest.raises(WaveformError, match="far from settling"):
        figures(table([-15, -14], [0.9, 1.1], step=0.05))


def test_garbled_and_missing_files_fail():
    with pytest.raises(WaveformError):
        read_columns(CASES / "garbled.txt", COLUMNS)
    with pytest.raises(WaveformError, match="no such file"):
        read_columns(CASES / "absent.txt", COLUMNS)


def test_main_refuses_a_missing_folder_or_table():
    with pytest.raises(SystemExit):
        main([str(CASES / "absent")])
    with pytest.raises(SystemExit, match="sens.txt"):
        main([str(CASES)])
