import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from heron_wake.stab import COLUMNS, FEEDS, OpenLoop, crossings, figures, main, margin
from heron_wake.waveform import WaveformError, read_columns

CASES = Path(__file__).parent / "cases" / "stab"
FREQUENCY = np.logspace(-2, 10, 481)


def loop(gain=1e4, poles=(100.0, 2e6), sign=1.0, peak=None, rail=1.25, sense=None):
    """A loop of real poles, optionally with a resonance of the given quality at 2 MHz, read at an operating
    point with the given rail (sense on the rail unless given)."""
    s = 2j * np.pi * FREQUENCY
    value = sign * gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    if peak:
        w0 = 2 * np.pi * 2e6
        value = value * w0**2 / (s**2 + s * w0 / peak + w0**2)
    return {"time": FREQUENCY, "loop_mag": np.abs(value), "loop_deg": np.degrees(np.unwrap(np.angle(value))),
            "rail_v": rail, "sense_v": rail if sense is None else sense}


def write_run(folder, tables):
    """The files that the deck writes: a loop table and an operating point for each current."""
    for name, feed in FEEDS.items():
        table = tables[name]
        np.savetxt(folder / f"stab_{feed}.txt",
                   np.column_stack([FREQUENCY, table["loop_mag"], FREQUENCY, table["loop_deg"]]))
        np.savetxt(folder / f"op_{feed}.txt",
                   [[table["rail_v"], table["rail_v"], table["rail_v"], table["sense_v"]]])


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
    write_run(tmp_path, {name: loop(sign=-1.0 if name == "full" else 1.0) for name in FEEDS})
    main([str(tmp_path)])
    assert "pm_deg = failed" in capsys.readouterr().out


def test_a_run_at_good_points_prints_its_margin(tmp_path, capsys):
    write_run(tmp_path, {name: loop() for name in FEEDS})
    main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "pm_deg = failed" not in out
    pm = float(out.split("pm_deg = ")[1].split()[0])
    assert pm == pytest.approx(figures({name: loop() for name in FEEDS})["pm_deg"])


# OPERATING POINTS THAT NGSPICE DID NOT FIND

def test_the_point_that_stab_found_at_ss_passive_bcs_is_refused(tmp_path, capsys):
    # rail and sense as ngspice printed them for the knee's current in stab at ss_passive_bcs with 10 pF
    tables = {name: loop() for name in FEEDS}
    tables["knee"] = loop(rail=2.1995686234, sense=0.37951757263)
    write_run(tmp_path, tables)
    main([str(tmp_path)])
    captured = capsys.readouterr()
    assert "pm_deg = failed" in captured.out
    assert "pm_knee_deg = failed" in captured.out
    assert "2.2 V" in captured.err


@pytest.mark.parametrize("rail", [1.05, 1.45])
def test_a_rail_outside_the_limiters_span_is_refused_either_side(rail):
    found = figures({"knee": loop(rail=rail), "mid": loop(), "full": loop()})
    assert math.isnan(found["pm_deg"]) and math.isnan(found["pm_knee_deg"])
    assert found["pm_mid_deg"] == pytest.approx(found["pm_full_deg"])


@pytest.mark.parametrize("sense", [1.245, 1.255])
def test_sense_away_from_the_rail_is_refused_either_side(sense):
    found = figures({"knee": loop(), "mid": loop(sense=sense), "full": loop()})
    assert math.isnan(found["pm_deg"]) and math.isnan(found["pm_mid_deg"])


def test_sense_within_a_millivolt_of_the_rail_is_taken():
    found = figures({"knee": loop(sense=1.2505), "mid": loop(), "full": loop()})
    assert not math.isnan(found["pm_deg"])


# MISSING OR GARBLED INPUT

def test_missing_table_fails(tmp_path):
    write_run(tmp_path, {name: loop() for name in FEEDS})
    (tmp_path / "stab_0.35m.txt").unlink()
    with pytest.raises(SystemExit, match="stab_0.35m.txt"):
        main([str(tmp_path)])


def test_missing_operating_point_fails(tmp_path):
    write_run(tmp_path, {name: loop() for name in FEEDS})
    (tmp_path / "op_1.6m.txt").unlink()
    with pytest.raises(SystemExit, match="op_1.6m.txt"):
        main([str(tmp_path)])


def test_an_operating_point_of_two_rows_fails(tmp_path):
    write_run(tmp_path, {name: loop() for name in FEEDS})
    np.savetxt(tmp_path / "op_22u.txt", [[1.25, 1.25, 1.25, 1.25], [1.26, 1.26, 1.26, 1.26]])
    with pytest.raises(SystemExit, match="op_22u.txt"):
        main([str(tmp_path)])


def test_garbled_operating_point_fails(tmp_path):
    write_run(tmp_path, {name: loop() for name in FEEDS})
    shutil.copy(CASES / "garbled.txt", tmp_path / "op_0.35m.txt")
    with pytest.raises(SystemExit, match="op_0.35m.txt"):
        main([str(tmp_path)])


def test_garbled_table_fails(tmp_path):
    for feed in FEEDS.values():
        shutil.copy(CASES / "garbled.txt", tmp_path / f"stab_{feed}.txt")
    with pytest.raises(SystemExit, match="stab"):
        main([str(tmp_path)])


def test_falling_frequencies_fail():
    with pytest.raises(WaveformError, match="rise"):
        crossings([10.0, 1.0], [2.0, 0.5], [0.0, -90.0])
