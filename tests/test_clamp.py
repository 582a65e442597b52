import math
import re

import pytest

from heron_wake.clamp import DEVICES, WELLS, figures, main
from heron_wake.waveform import WaveformError

FULL_HEAD = """\
clamp_mode full
cold_max_v          =  1.262000e+00 at=  8.900000e-07
cold_end_v          =  1.248000e+00 from=  2.500000e-06 to=  3.000000e-06
gap_min_v = 1.080000e+00
gap_mid_min_v = 1.120000e+00
peak_v              =  1.281000e+00 at=  1.102000e-05
end_us = 1.350000e+01
"""
FAST_HEAD = """\
clamp_mode fast
peak_v              =  1.296000e+00 at=  6.100000e-07
end_us = 3.000000e+00
"""
HELD_HEAD = """\
clamp_mode held
surplus             =  4.100000e-06 from=  1.000000e-06 to=  1.500000e-06
held_surplus_ua = 4.100000e+00
"""


def stress_lines(order=None):
    """gs rises along the table, mp_feedforward_gn_n has the largest gd, mn_shunt the largest ds, the first hv device 2.1 V."""
    lines = {}
    for index, (device, oxide) in enumerate(DEVICES.items()):
        if oxide == "hv":
            gs, gd, ds = 2.1 - 0.01 * index, 0.0, 2.0
        else:
            gs = 0.5 + 0.005 * index
            gd = 1.7 if device == "mp_feedforward_gn_n" else 0.6
            ds = 1.45 if device == "mn_shunt" else 0.4
        lines[device] = f"stress {device} {oxide} {gs:.4f} {gd:.4f} {ds:.4f}"
    names = order or list(DEVICES)
    wells = [f"well {well} {0.35 if well == 'gn_p' else 0.1:.4f}" for well in WELLS]
    return "\n".join([lines[name] for name in names] + wells) + "\n"


FULL = FULL_HEAD + stress_lines()
FIRST_LV = next(device for device, oxide in DEVICES.items() if oxide == "lv")
LAST_LV = [device for device, oxide in DEVICES.items() if oxide == "lv"][-1]
FIRST_HV = next(device for device, oxide in DEVICES.items() if oxide == "hv")


# KNOWN ANSWERS

def test_full_run_reads_peak_gaps_and_cold_start():
    found = figures(FULL)
    assert found["rail_max_v"] == pytest.approx(1.281)
    assert found["rail_max_at_us"] == pytest.approx(11.02)
    assert found["rail_cold_max_v"] == pytest.approx(1.262)
    assert found["rail_cold_end_v"] == pytest.approx(1.248)
    assert found["gap_min_v"] == pytest.approx(1.08)
    assert found["gap_mid_min_v"] == pytest.approx(1.12)
    assert found["well_forward_v"] == pytest.approx(0.35)


def test_stress_splits_gate_drain_source_and_oxide():
    found = figures(FULL)
    assert found["lv_stress_v"] == pytest.approx(1.7)
    assert found["lv_vgd_max_v"] == pytest.approx(1.7)
    assert found["lv_vds_v"] == pytest.approx(1.45)
    index = list(DEVICES).index(LAST_LV)
    assert found["lv_vgs_max_v"] == pytest.approx(0.5 + 0.005 * index)
    assert found["hv_stress_v"] == pytest.approx(2.1 - 0.01 * list(DEVICES).index(FIRST_HV))
    assert found["stress_mp_feedforward_gn_n_v"] == pytest.approx(1.7)
    assert found["stress_mn_shunt_v"] == pytest.approx(1.45)


def test_thick_oxide_levels_never_reach_the_thin_oxide_figures():
    found = figures(FULL)
    assert found["lv_stress_v"] < 2.0
    assert found["lv_vds_v"] < 2.0


def test_order_of_lines_does_not_matter():
    reordered = FULL_HEAD + stress_lines(list(reversed(DEVICES)))
    assert figures(reordered) == figures(FULL)


def test_worst_device_is_found_wherever_it_stands():
    first, last = FIRST_LV, LAST_LV
    early, late = (FULL_HEAD + "\n".join(
        f"stress {device} lv 0.1000 1.9000 0.1000" if line.startswith(f"stress {device} ") else line
        for line in stress_lines().splitlines()) + "\n" for device in (first, last))
    assert figures(early)["lv_stress_v"] == pytest.approx(1.9)
    assert figures(late)["lv_stress_v"] == pytest.approx(1.9)


def test_peak_in_the_last_half_microsecond_is_refused():
    rising = FULL.replace("at=  1.102000e-05", "at=  1.310000e-05")
    found = figures(rising)
    assert math.isnan(found["rail_max_v"])
    assert found["rail_max_at_us"] == pytest.approx(13.1)


def test_peak_just_before_the_guard_counts():
    found = figures(FULL.replace("at=  1.102000e-05", "at=  1.290000e-05"))
    assert found["rail_max_v"] == pytest.approx(1.281)


def test_fast_run_gives_its_peak_and_no_gaps():
    found = figures(FAST_HEAD + stress_lines())
    assert found["rail_max_v"] == pytest.approx(1.296)
    assert "gap_min_v" not in found
    assert math.isnan(figures(FAST_HEAD.replace("6.100000e-07", "2.700000e-06") + stress_lines())["rail_max_v"])


def test_held_run_gives_stress_only_when_the_power_holds_the_rail():
    held = figures(HELD_HEAD + stress_lines())
    assert held["lv_stress_v"] == pytest.approx(1.7)
    assert held["held_surplus_ua"] == pytest.approx(4.1)
    assert "rail_max_v" not in held
    short = figures(HELD_HEAD.replace("held_surplus_ua = 4.1", "held_surplus_ua = -4.1") + stress_lines())
    assert math.isnan(short["lv_stress_v"])
    assert math.isnan(short["lv_vds_v"])


# MISSING OR GARBLED INPUT

def test_missing_device_fails():
    text = "\n".join(line for line in FULL.splitlines() if not line.startswith("stress mn_shunt "))
    with pytest.raises(WaveformError, match="no stress line for mn_shunt"):
        figures(text)


def test_unknown_device_fails():
    with pytest.raises(WaveformError, match="mn_extra"):
        figures(FULL + "stress mn_extra lv 0.1 0.1 0.1\n")


def test_wrong_oxide_fails():
    with pytest.raises(WaveformError, match="mp_switch_p as lv"):
        figures(FULL.replace("stress mp_switch_p hv", "stress mp_switch_p lv"))
    with pytest.raises(WaveformError, match="mn_shunt as hv"):
        figures(FULL.replace("stress mn_shunt lv", "stress mn_shunt hv"))


def test_duplicate_device_fails():
    with pytest.raises(WaveformError, match="two stress lines"):
        figures(FULL + "stress mp_switch_p hv 0.1 0.1 0.1\n")


def test_garbled_stress_fails():
    with pytest.raises(WaveformError, match="mn_shunt"):
        figures(re.sub(r"stress mn_shunt lv \S+", "stress mn_shunt lv nan", FULL))


def test_missing_well_fails():
    with pytest.raises(WaveformError, match="gn_p"):
        figures("\n".join(line for line in FULL.splitlines() if not line.startswith("well gn_p")))


def test_missing_or_double_mode_fails():
    with pytest.raises(WaveformError, match="mode"):
        figures(FULL.replace("clamp_mode full\n", ""))
    with pytest.raises(WaveformError, match="mode"):
        figures("clamp_mode fast\n" + FULL)


def test_missing_peak_fails():
    with pytest.raises(WaveformError, match="highest rail"):
        figures(FULL.replace("peak_v ", "other_v "))


def test_missing_gap_fails():
    with pytest.raises(WaveformError, match="gap_min_v"):
        figures(FULL.replace("gap_min_v = 1.080000e+00\n", ""))


def test_missing_surplus_fails():
    with pytest.raises(WaveformError, match="held_surplus_ua"):
        figures(HELD_HEAD.replace("held_surplus_ua = 4.100000e+00\n", "") + stress_lines())


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="run.log"):
        main([str(tmp_path)])


def test_run_folder_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(FULL.replace("at=  1.102000e-05", "at=  1.310000e-05"))
    main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "rail_max_v = failed" in printed
    assert "lv_stress_v = 1.7" in printed
