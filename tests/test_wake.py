import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from heron_wake import ook, wake
from heron_wake.waveform import WaveformError, read_columns

RAIL = 1.2
CASES = Path(__file__).parent / "cases" / "wake"
CARRIER_OFF = ook.pattern_end()


def run(pgood_rise=12e-6, dip=None, data_delay=150e-9, pgood_fall=CARRIER_OFF + 5e-6, data_fall=150e-9):
    time = np.arange(0, CARRIER_OFF + 8e-6, 10e-9)
    rail = np.minimum(time / 10e-6, 1.0) * RAIL
    pgood = np.where((time >= pgood_rise) & (time < pgood_fall), rail, 0.0)
    if dip:
        pgood[(time > dip[0]) & (time < dip[1])] = 0.0
    levels = np.ones_like(time)
    for index, chip in enumerate(ook.chips(ook.PATTERN)):
        begin = ook.START_S + index * ook.CHIP_S + data_delay
        levels[(time >= begin) & (time < begin + ook.CHIP_S)] = chip
    levels[time >= CARRIER_OFF + data_fall] = 0.0
    rail_dipped = rail - 0.1 * ((time > 30e-6) & (time < 32e-6))
    return {"time": time, "vrail": rail_dipped, "data": levels * rail, "pgood": pgood}


def case(name):
    return wake.figures(read_columns(CASES / f"{name}.txt", wake.COLUMNS))


def test_clean_wake():
    found = wake.figures(run())
    assert found["bit_errors"] == 0
    assert found["pg_low_us"] == 0
    assert found["pgood_at_us"] == pytest.approx(12, abs=0.02)
    assert found["rail_at_pgood_v"] == pytest.approx(RAIL, abs=0.01)
    assert found["rail_min_v"] == pytest.approx(RAIL - 0.1, abs=1e-9)
    assert found["rail_margin_mv"] == pytest.approx(1000 * (RAIL - 0.1 - 0.900), abs=1e-6)


def test_highest_rail_is_taken_over_the_whole_run():
    assert wake.figures(run())["rail_max_v"] == pytest.approx(RAIL)
    for moment, height in ((11e-6, 0.11), (37.3e-6, 0.115)):
        bumped = run()
        spike = (bumped["time"] > moment) & (bumped["time"] < moment + 50e-9)
        bumped["vrail"] = bumped["vrail"] + height * spike
        assert wake.figures(bumped)["rail_max_v"] == pytest.approx(RAIL + height)


def test_pgood_rising_on_the_ramp_reads_the_rail_there():
    found = wake.figures(run(pgood_rise=8e-6))
    assert found["rail_at_pgood_v"] == pytest.approx(0.8 * RAIL, abs=0.01)


def test_pgood_dip_during_the_pattern_is_timed():
    assert wake.figures(run(dip=(33e-6, 36e-6)))["pg_low_us"] == pytest.approx(3, abs=0.05)


def test_pgood_dip_before_the_pattern_is_not_counted():
    assert wake.figures(run(dip=(20e-6, 22e-6)))["pg_low_us"] == 0


def test_pgood_that_never_rises():
    columns = run()
    columns["pgood"] = np.zeros_like(columns["time"])
    found = wake.figures(columns)
    assert math.isnan(found["rail_at_pgood_v"])
    assert found["pg_low_us"] == pytest.approx(16, abs=0.05)


def test_pgood_following_a_starting_rail_is_no_edge():
    columns = run()
    starting = columns["vrail"] < 0.2
    columns["pgood"][starting] = columns["vrail"][starting]
    assert wake.figures(columns)["pgood_at_us"] == pytest.approx(12, abs=0.02)


# CARRIER OFF

def test_data_falling_within_the_delay_is_clean():
    found = wake.figures(run(data_fall=180e-9))
    assert found["data_off_high_us"] == 0
    assert found["pgood_off_us"] == pytest.approx(5, abs=0.02)


def test_data_high_after_the_carrier_is_timed_until_pgood_falls():
    found = wake.figures(run(data_fall=3.22e-6))
    assert found["data_off_high_us"] == pytest.approx(3.0, abs=0.02)
    # data high past pgood's fall is not counted
    found = wake.figures(run(data_fall=7e-6, pgood_fall=CARRIER_OFF + 2.22e-6))
    assert found["data_off_high_us"] == pytest.approx(2.0, abs=0.02)


def test_pgood_fall_is_the_first_after_the_pattern_in_either_order():
    early = wake.figures(run(dip=(33e-6, 34e-6), pgood_fall=CARRIER_OFF + 4e-6))
    assert early["pgood_off_us"] == pytest.approx(4, abs=0.02)
    assert early["pg_low_us"] == pytest.approx(1, abs=0.05)
    late = wake.figures(run(dip=(CARRIER_OFF + 1e-6, CARRIER_OFF + 2e-6), pgood_fall=CARRIER_OFF + 6e-6))
    assert late["pgood_off_us"] == pytest.approx(1, abs=0.02)
    assert late["pg_low_us"] == 0


def test_pgood_that_never_falls_leaves_the_tail_unjudged():
    found = wake.figures(run(pgood_fall=math.inf))
    assert math.isnan(found["data_off_high_us"]) and math.isnan(found["pgood_off_us"])


# CASES

def test_case_clean():
    found = case("clean")
    assert (found["bit_errors"], found["pg_low_us"], found["data_off_high_us"]) == (0, 0, 0)
    assert found["pgood_off_us"] == pytest.approx(5.0, abs=0.01)


def test_case_data_chatter_in_every_off_chip():
    assert case("data_chatter")["bit_errors"] == len(ook.PATTERN)


def test_case_pgood_drop_of_6_ns():
    assert case("pgood_drop")["pg_low_us"] == pytest.approx(0.007, abs=0.002)


def test_case_data_high_after_the_carrier():
    assert case("data_after_carrier")["data_off_high_us"] == pytest.approx(1.48, abs=0.01)


def test_case_pgood_stays_high_prints_failed(tmp_path, capsys):
    shutil.copy(CASES / "pgood_stays_high.txt", tmp_path / "wake.txt")
    wake.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "data_off_high_us = failed\n" in printed and "bit_errors = 0\n" in printed


# FILES

def test_main_reads_the_run_folder(tmp_path, capsys):
    columns = run()
    table = np.column_stack([item for name in wake.COLUMNS for item in (columns["time"], columns[name])])
    np.savetxt(tmp_path / "wake.txt", table)
    wake.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "bit_errors = 0\n" in printed and "pg_low_us = 0\n" in printed


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SystemExit):
        wake.main([str(tmp_path)])


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("0 1 0 1\n1e-9 garbage 1e-9 1\n")
    with pytest.raises(WaveformError):
        read_columns(tmp_path / "wake.txt", wake.COLUMNS)
