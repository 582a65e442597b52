from pathlib import Path

import numpy as np
import pytest

from heron_wake.pce import COLUMNS, figures, main, steps
from heron_wake.waveform import WaveformError, read_columns

CASES = Path(__file__).parent / "cases" / "pce"


def table(pce_pct, pin_dbm=None, rail=None):
    """Settled levels with the given efficiencies, 1 dB apart in pin power."""
    pce = np.asarray(pce_pct, float) / 100
    size = len(pce)
    pin_dbm = np.arange(-20.0, -20.0 + size) if pin_dbm is None else np.asarray(pin_dbm, float)
    rail = np.linspace(0.5, 1.25, size) if rail is None else np.asarray(rail, float)
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    load = pce * pin / rail
    blocks = np.full(size, 1e-6)
    limiter = np.zeros(size)
    found = {"time": np.arange(-24.0, -24.0 + size)}
    for name, values in {"rail": rail, "hold": np.zeros(size), "pin": pin, "rect": load + blocks + limiter,
                         "load": load, "blocks": blocks, "limiter": limiter}.items():
        found[f"{name}_early"] = values.copy()
        found[name] = values.copy()
    return found


# KNOWN ANSWERS

def test_levels_file_gives_peak_range_and_crossing_rails():
    found = figures(read_columns(CASES / "levels.txt", COLUMNS))
    assert found["peak_pct"] == pytest.approx(75.0)
    assert found["low_pin_dbm"] == pytest.approx(-18 - 2 / 3)
    assert found["high_pin_dbm"] == pytest.approx(-15.5)
    assert found["range_db"] == pytest.approx(3 + 1 / 6)
    assert found["low_rail_v"] == pytest.approx(0.8 - (2 / 3) * 0.2)
    assert found["high_rail_v"] == pytest.approx(1.225)
    assert found["limiter_ua_06"] == pytest.approx(20.0)
    assert found["blocks_ua_01"] == pytest.approx(1.0)


def test_rectifier_efficiency_counts_blocks_and_limiter_but_pce_does_not():
    step = steps(read_columns(CASES / "levels.txt", COLUMNS))
    pin = 1e-3 * 10 ** (step["pin_dbm"] / 10)
    extra = step["rail_v"] * 1e-6 * (step["blocks_ua"] + step["limiter_ua"]) / pin * 100
    assert step["eff_pct"] == pytest.approx(step["pce_pct"] + extra)
    assert step["pce_pct"][3] == pytest.approx(75.0)


def test_the_higher_of_two_peaks_wins_in_either_order():
    first = figures(table([40, 75, 60, 70, 50]))
    second = figures(table([40, 70, 60, 75, 50]))
    assert first["peak_pct"] == second["peak_pct"] == pytest.approx(75.0)
    assert first["low_pin_dbm"] == pytest.approx(-19 - 3 / 7)
    assert first["high_pin_dbm"] == pytest.approx(-16.5)
    assert second["low_pin_dbm"] == pytest.approx(-19 - 1 / 3)
    assert second["high_pin_dbm"] == pytest.approx(-16.4)


def test_a_level_short_of_its_rail_is_carried_to_it():
    levels = table([40, 60, 75, 60, 40])
    levels["rail_early"] = levels["rail"] - 0.02
    levels["rail"] = levels["rail"] - 0.01
    levels["hold_early"] = np.full(5, 2e-6)
    levels["hold"] = np.full(5, 1e-6)
    assert steps(levels)["rail_v"] == pytest.approx(np.linspace(0.5, 1.25, 5))


# BAD INPUT

def test_a_sweep_that_starts_or_ends_inside_the_range_fails():
    with pytest.raises(WaveformError, match="lowest level"):
        figures(table([70, 75, 60, 40]))
    with pytest.raises(WaveformError, match="highest level"):
        figures(table([40, 60, 75, 70]))


def test_pin_power_that_does_not_rise_fails():
    with pytest.raises(WaveformError, match="does not rise"):
        figures(table([40, 60, 75, 60, 40], pin_dbm=[-20, -19, -19.5, -18, -17]))


def test_garbled_and_missing_files_fail():
    with pytest.raises(WaveformError):
        read_columns(CASES / "garbled.txt", COLUMNS)
    with pytest.raises(WaveformError, match="no such file"):
        read_columns(CASES / "absent.txt", COLUMNS)


def test_main_refuses_a_missing_folder_or_table():
    with pytest.raises(SystemExit):
        main([str(CASES / "absent")])
    with pytest.raises(SystemExit, match="pce.txt"):
        main([str(CASES)])


def unsettled(carry_v):
    """Levels whose late window sits carry_v below the settled rail, and twice that in the early one."""
    levels = table([50, 70, 75, 60, 40])
    levels["rail"] = levels["rail"] - carry_v
    levels["rail_early"] = levels["rail_early"] - 2 * carry_v
    levels["hold"] = np.full(5, carry_v * 1e-4)
    levels["hold_early"] = np.full(5, 2 * carry_v * 1e-4)
    return levels


def test_a_carry_of_60_mv_is_taken_and_one_of_150_mv_fails():
    assert steps(unsettled(0.06))["rail_v"] == pytest.approx(np.linspace(0.5, 1.25, 5))
    with pytest.raises(WaveformError, match="far from settling"):
        steps(unsettled(0.15))
