import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from heron_wake.stab import COLUMNS, FEEDS, OpenLoop, crossings, figures, main, margin
from heron_wake.waveform import WaveformError, read_columns

CASES = Path(__file__).parent / "cases" / "stab"
FREQUENCY = np.logspace(-2, 10, 481)


def loop(gain=1e4, poles=(100.0, 2e6), sign=1.0, peak=None):
    """A loop of real poles, optionally with a resonance of the given quality at 2 MHz."""
    s = 2j * np.pi * FREQUENCY
    value = sign * gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    if peak:
        w0 = 2 * np.pi * 2e6
        value = value * w0**2 / (s**2 + s * w0 / peak + w0**2)
    return {"time": FREQUENCY, "loop_mag": np.abs(value), "loop_deg": np.degrees(np.unwrap(np.angle(value)))}


# KNOWN ANSWERS

def test_two_pole_loop_gives_its_margin():
    table = read_columns(CASES / "stab_22u.txt", COLUMNS)
    pm, points = margin(table["time"], table["loop_mag"], table["loop_deg"])
    assert pm == pytest.approx(65.54, abs=0.2)
    assert points[0][0] == pytest.approx(910e3, rel=0.01)


def test_worst_current_sets_the_figure_in_either_order():
    good, poor = loop(poles=(100.0, 20e6)), loop(poles=(100.0, 1e6))
    first = figures({"knee": good, "mid": poor, "full": good})
    second = figures({"knee": poor, "mid": good, "full": good})
    assert first["pm_deg"] == pytest.approx(second["pm_deg"])
    assert first["pm_deg"] == pytest.approx(first["pm_mid_deg"])
    assert first["pm_knee_deg"] > first["pm_deg"] + 20


def test_later_crossing_of_a_ringing_loop_is_the_worst():
    # The resonance lifts the gain back above 1 after the first crossing.
    table = loop(gain=3e3, poles=(100.0,), peak=30)
    pm, points = margin(table["time"], table["loop_mag"], table["loop_deg"])
    assert len(points) >= 3
    first = 180 + points[0][1]
    assert first > 80
    assert pm < first - 60


def test_crossings_are_found_in_both_directions():
    magnitude = np.array([3.0, 0.5, 2.0, 0.25])
    found = crossings([1.0, 10.0, 100.0, 1000.0], magnitude, [0.0, -90.0, -180.0, -270.0])
    assert len(found) == 3
    assert found[0][0] == pytest.approx(10 ** (math.log10(3) / math.log10(6)))


# LOOPS THAT DO NOT CLOSE

def test_loop_of_the_wrong_sign_has_no_margin():
    table = loop(sign=-1.0)
    with pytest.raises(OpenLoop, match="sign"):
        margin(table["time"], table["loop_mag"], table["loop_deg"])
    found = figures({"knee": loop(), "mid": table, "full": loop()})
    assert math.isnan(found["pm_deg"])


def test_loop_below_unity_gain_has_no_margin():
    table = loop(gain=0.5)
    with pytest.raises(OpenLoop, match="never closes"):
        margin(table["time"], table["loop_mag"], table["loop_deg"])


def test_failed_margin_prints_as_failed(tmp_path, capsys):
    for name, feed in FEEDS.items():
        table = loop(sign=-1.0 if name == "full" else 1.0)
        np.savetxt(tmp_path / f"stab_{feed}.txt",
                   np.column_stack([FREQUENCY, table["loop_mag"], FREQUENCY, table["loop_deg"]]))
    main([str(tmp_path)])
    assert "pm_deg = failed" in capsys.readouterr().out


# MISSING OR GARBLED INPUT

def test_missing_table_fails(tmp_path):
    shutil.copy(CASES / "stab_22u.txt", tmp_path / "stab_22u.txt")
    with pytest.raises(SystemExit, match="stab_0.35m.txt"):
        main([str(tmp_path)])


def test_garbled_table_fails(tmp_path):
    for feed in FEEDS.values():
        shutil.copy(CASES / "garbled.txt", tmp_path / f"stab_{feed}.txt")
    with pytest.raises(SystemExit, match="stab"):
        main([str(tmp_path)])


def test_falling_frequencies_fail():
    with pytest.raises(WaveformError, match="rise"):
        crossings([10.0, 1.0], [2.0, 0.5], [0.0, -90.0])
