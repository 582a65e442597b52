import math
from pathlib import Path

import pytest

from heron_wake.clamp import figures, main
from heron_wake.waveform import WaveformError

CASES = Path(__file__).parent / "cases" / "clamp"
TEXT = (CASES / "run.log").read_text()


def replaced(old, new):
    assert old in TEXT
    return TEXT.replace(old, new)


# KNOWN ANSWERS

def test_settled_rail_above_the_overshoot_sets_the_figure():
    found = figures(TEXT)
    assert found["rail_max_v"] == pytest.approx(1.271)
    assert found["rail_cold_max_v"] == pytest.approx(1.262)
    assert found["rail_slope_mv_us"] == pytest.approx(0.1)
    assert found["rail_cold_end_v"] == pytest.approx(1.248)


def test_rail_held_low_at_the_end_of_the_cold_start_is_reported():
    found = figures(replaced("cold_end_v          =  1.248000e+00", "cold_end_v          =  7.420000e-01"))
    assert found["rail_cold_end_v"] == pytest.approx(0.742)
    assert found["rail_max_v"] == pytest.approx(1.271)


def test_overshoot_above_the_settled_rail_sets_the_figure():
    found = figures(replaced("cold_max_v          =  1.262000e+00", "cold_max_v          =  1.301000e+00"))
    assert found["rail_max_v"] == pytest.approx(1.301)


def test_moving_rail_fails_either_way():
    rising = figures(replaced("slope_mv_us = 1.00000e-01", "slope_mv_us = 3.00000e-01"))
    falling = figures(replaced("slope_mv_us = 1.00000e-01", "slope_mv_us = -3.00000e-01"))
    assert math.isnan(rising["rail_max_v"])
    assert math.isnan(falling["rail_max_v"])
    assert rising["rail_settled_v"] == pytest.approx(1.271)


def test_stress_takes_each_device_and_kind_at_its_worst_phase():
    found = figures(TEXT)
    assert found["lv_vgd_max_v"] == pytest.approx(1.7)
    assert found["lv_stress_v"] == pytest.approx(1.7)
    assert found["lv_mn_switch_n_v"] == pytest.approx(1.7)
    # gs peaks in the cold run (0.62 for the last device), ds in the settled one (0.47)
    assert found["lv_vgs_max_v"] == pytest.approx(0.62)
    assert found["lv_vds_max_v"] == pytest.approx(0.47)
    assert found["lv_mp_switch_p_v"] == pytest.approx(0.6)
    assert found["well_forward_v"] == pytest.approx(0.35)


def test_stress_order_of_phases_does_not_matter():
    lines = TEXT.splitlines()
    cold = [line for line in lines if line.startswith(("stress cold", "well cold"))]
    rest = [line for line in lines if line not in cold]
    assert figures("\n".join(rest + cold) + "\n") == figures(TEXT)


# MISSING OR GARBLED INPUT

def test_missing_device_fails():
    with pytest.raises(WaveformError, match="mn_shunt in the settled run"):
        figures("\n".join(line for line in TEXT.splitlines() if not line.startswith("stress settled mn_shunt")))


def test_garbled_stress_fails():
    with pytest.raises(WaveformError, match="mp_gain"):
        figures(replaced("stress cold mp_gain 0.6000", "stress cold mp_gain nan"))


def test_missing_settled_rail_fails():
    with pytest.raises(WaveformError, match="settled_v"):
        figures(replaced("settled_v = 1.271000e+00", ""))


def test_missing_cold_end_fails():
    with pytest.raises(WaveformError, match="cold_end_v"):
        figures(replaced("cold_end_v          =  1.248000e+00", ""))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="run.log"):
        main([str(tmp_path)])
