import numpy as np
import pytest

from heron_wake.rise import figures, main, window_current
from heron_wake.waveform import WaveformError

STEP = 2e-9


def run(plateau_ua=2.0, plateau_at_v=0.9, ringing_ua=50.0, top_v=1.3):
    """Rail ramps from 0 to top_v in 10 us; the shunt carries plateau_ua for 100 ns where the rail passes
    plateau_at_v, under a ringing of +/- ringing_ua from sample to sample that carries no charge."""
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    rail = top_v * time / 10e-6
    current = np.where(np.abs(rail - plateau_at_v) < top_v * 50e-9 / 10e-6, plateau_ua * 1e-6, 0.0)
    current += ringing_ua * 1e-6 * np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * STEP)])
    return {"time": time, "rail": rail, "charge": charge}


# KNOWN ANSWERS

def test_plateau_read_through_ringing():
    found = figures(run())
    assert found["rise_shunt_ua"] == pytest.approx(2.0, rel=0.05)
    assert found["rise_time_us"] == pytest.approx(10 * 0.65 / 1.3, rel=1e-3)


def test_plateau_outside_the_window_is_not_counted():
    assert figures(run(plateau_at_v=1.25))["rise_shunt_ua"] == pytest.approx(0.0, abs=0.01)
    assert figures(run(plateau_at_v=0.3))["rise_shunt_ua"] == pytest.approx(0.0, abs=0.01)


def test_current_into_the_port_is_not_shunt_current():
    assert figures(run(plateau_ua=-2.0))["rise_shunt_ua"] == pytest.approx(0.0, abs=0.01)


def test_window_current_of_a_constant_current():
    time = np.arange(0, 1e-6, STEP)
    starts, current = window_current(time, 3e-6 * time)
    assert len(starts) == len(time) - 5
    assert np.allclose(current, 3e-6)


# REFUSALS

def test_rail_that_stays_low_fails():
    with pytest.raises(WaveformError, match="never rises"):
        figures(run(top_v=1.1))


def test_time_that_does_not_rise_fails():
    columns = run()
    columns["time"][10] = columns["time"][9]
    with pytest.raises(WaveformError, match="must rise"):
        figures(columns)


def test_folder_without_table_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        main([str(tmp_path)])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "rise.txt").write_text("0 0.1 0 0\n2e-9 0.2 2e-9 x\n")
    with pytest.raises(SystemExit, match="not a table of numbers"):
        main([str(tmp_path)])


def test_folder_prints_figures(tmp_path, capsys):
    columns = run()
    table = np.column_stack([columns["time"], columns["rail"], columns["time"], columns["charge"]])
    np.savetxt(tmp_path / "rise.txt", table)
    main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "rise_shunt_ua = 2" in printed
    assert "rise_time_us = 5" in printed
