from pathlib import Path

import pytest

from heron_wake.waveform import WaveformError
from heron_wake.well import figures, main

CASES = Path(__file__).parent / "cases" / "well"


def text(name):
    return (CASES / name).read_text()


def lines(rows):
    return "\n".join("level " + " ".join(str(value) for value in row) for row in rows) + "\n"


HIGH = (5, 2e-3, 45e-6, 1.32, -0.45, -0.40, -0.70, -0.72, 2.10, 2.15)


def rows(source, well=(1e-7, 2e-7, 5e-7, 8e-7), low_gn_p=(-0.1, -0.15, -0.25, -0.05), high_xn=(1.16, 1.12, 1.09, 1.05)):
    power = (-12.5, -13.25, -14.0, -14.75)
    return [(power[k], source[k], well[k], 1.0, -0.05, -0.06, low_gn_p[k], -0.12, 1.15, high_xn[k]) for k in range(4)]


# KNOWN ANSWERS

def test_case_file_gives_the_point_where_the_source_current_crosses_zero():
    found = figures(text("run.log"))
    # -0.5 uA at -13.25 dBm and +1 uA at -14 dBm: a third of the way down.
    assert found["point_dbm"] == pytest.approx(-13.5, abs=1e-9)
    assert found["well_sens_ua"] == pytest.approx(0.3, abs=1e-9)
    assert found["well_forward_sens_v"] == pytest.approx(0.25, abs=1e-9)
    assert found["drain_over_well_sens_v"] == pytest.approx(0.14, abs=1e-9)
    assert found["well_high_ua"] == pytest.approx(45.0, rel=1e-9)
    assert found["well_forward_high_v"] == pytest.approx(0.72, abs=1e-9)
    assert found["drain_over_well_high_v"] == pytest.approx(2.15 - 1.3201, abs=1e-9)


def test_crossing_moves_with_the_source_current():
    found = figures(lines(rows((-3e-6, -2e-6, -1e-6, 1e-6)) + [HIGH]))
    assert found["point_dbm"] == pytest.approx(-14.375, abs=1e-9)
    assert found["well_sens_ua"] == pytest.approx(0.65, abs=1e-9)


def test_worst_well_is_taken_in_either_order():
    first = figures(lines(rows((-2e-6, -5e-7, 1e-6, 3e-6), low_gn_p=(-0.1, -0.31, -0.2, -0.05)) + [HIGH]))
    second = figures(lines(rows((-2e-6, -5e-7, 1e-6, 3e-6), low_gn_p=(-0.1, -0.2, -0.31, -0.05)) + [HIGH]))
    assert first["well_forward_sens_v"] == pytest.approx(0.31)
    assert second["well_forward_sens_v"] == pytest.approx(0.31)


def test_drain_above_the_rail_counts_and_below_does_not():
    found = figures(lines(rows((-2e-6, -5e-7, 1e-6, 3e-6), high_xn=(0.9, 0.95, 0.97, 0.9)) + [HIGH]))
    assert found["drain_over_well_sens_v"] == pytest.approx(0.15, abs=1e-9)


def test_main_prints_the_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(text("run.log"))
    main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "point_dbm = -13.5" in printed
    assert "well_high_ua = 45" in printed


def test_main_without_a_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run.log"):
        main([str(tmp_path)])


# BAD INPUTS

def test_garbled_line_fails():
    with pytest.raises(WaveformError, match="not a number"):
        figures(text("garbled.log"))


def test_missing_level_fails():
    with pytest.raises(WaveformError, match="4 level lines"):
        figures(text("short.log"))


def test_rail_not_held_fails():
    with pytest.raises(WaveformError, match="not held"):
        figures(text("unheld.log"))


def test_no_crossing_fails():
    with pytest.raises(WaveformError, match="does not cross zero"):
        figures(lines(rows((-4e-6, -3e-6, -2e-6, -1e-6)) + [HIGH]))


def test_levels_out_of_order_fail():
    swapped = rows((-2e-6, -5e-7, 1e-6, 3e-6))
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(WaveformError, match="step down"):
        figures(lines(swapped + [HIGH]))
