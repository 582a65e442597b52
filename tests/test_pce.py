from pathlib import Path

import numpy as np
import pytest

from heron_wake.pce import COLUMNS, figures, main, steps
from heron_wake.waveform import WaveformError, read_columns

CASES = Path(__file__).parent / "cases" / "pce"


def approach(levels, carry_v=0.01, slope_s=-1e-4):
    """Settled levels turned into windows that climb onto them: the late window carry_v short of the settled
    rail and the early one twice that, on a line of the given slope. The load is a resistor."""
    found = {name: values.copy() for name, values in levels.items()}
    rail = levels["rail"]
    for name, short in (("rail_early", 2 * carry_v), ("rail", carry_v)):
        found[name] = rail - short
        load = name.replace("rail", "load")
        found[load] = levels[load] * found[name] / rail
    found["hold"] = np.full(len(rail), -slope_s * carry_v)
    found["hold_early"] = np.full(len(rail), -2 * slope_s * carry_v)
    return found


def table(pce_pct, pin_dbm=None, rail=None, carry_v=0.01, slope_s=-1e-4):
    """Levels with the given settled efficiencies, 1 dB apart in pin power, seen in windows short of them."""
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
    return approach(found, carry_v, slope_s)


# KNOWN ANSWERS

def test_levels_file_gives_peak_range_and_crossing_rails():
    found = figures(approach(read_columns(CASES / "levels.txt", COLUMNS)))
    assert found["peak_pct"] == pytest.approx(75.0)
    assert found["low_pin_dbm"] == pytest.approx(-18 - 2 / 3)
    assert found["high_pin_dbm"] == pytest.approx(-15.5)
    assert found["range_db"] == pytest.approx(3 + 1 / 6)
    assert found["low_rail_v"] == pytest.approx(0.8 - (2 / 3) * 0.2)
    assert found["high_rail_v"] == pytest.approx(1.225)
    assert found["limiter_ua_06"] == pytest.approx(20.0)
    assert found["blocks_ua_01"] == pytest.approx(1.0)


def test_rectifier_efficiency_counts_blocks_and_limiter_but_pce_does_not():
    step = steps(approach(read_columns(CASES / "levels.txt", COLUMNS)))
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
    step = steps(table([40, 60, 75, 60, 40], carry_v=0.02, slope_s=-2e-4))
    assert step["rail_v"] == pytest.approx(np.linspace(0.5, 1.25, 5))
    assert step["pce_pct"] == pytest.approx([40, 60, 75, 60, 40])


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
    return table([50, 70, 75, 60, 40], carry_v=carry_v)


def test_a_carry_of_60_mv_is_taken_and_one_of_150_mv_fails():
    assert steps(unsettled(0.06))["rail_v"] == pytest.approx(np.linspace(0.5, 1.25, 5))
    with pytest.raises(WaveformError, match="far from settling"):
        steps(unsettled(0.15))


# REFUSED LEVELS

POWERS = np.array([-20.0, -18.0, -16.0, -15.0, -13.0, -12.0, -11.0])


def climbing():
    """Levels at POWERS, each 10 mV short of its settled rail, on a line of -100 uS."""
    levels = table([40, 55, 70, 75, 65, 50, 35])
    levels["time"] = POWERS.copy()
    return levels


def test_levels_on_the_reference_slope_are_carried():
    assert steps(climbing())["rail_v"] == pytest.approx(np.linspace(0.5, 1.25, 7))


def test_a_level_whose_current_rises_is_refused():
    # sens borrows the others' slope for such a level; pce refuses it
    levels = climbing()
    levels["hold_early"][5], levels["hold"][5] = levels["hold"][5], levels["hold_early"][5]
    with pytest.raises(WaveformError, match="-12 dBm gives no falling line"):
        steps(levels)


def test_a_rail_that_falls_while_the_current_grows_is_refused():
    # the slope alone is -159 uS, 1.59 times the reference, and the line would put the rail above both windows
    levels = climbing()
    levels["rail_early"][4] = levels["rail"][4] + 0.0063
    levels["hold_early"][4], levels["hold"][4] = 1e-6, 2e-6
    with pytest.raises(WaveformError, match="-13 dBm moves against the current"):
        steps(levels)


def test_a_rail_that_rises_while_current_leaves_the_hold_capacitor_is_refused():
    levels = climbing()
    levels["hold_early"][4], levels["hold"][4] = -1e-6, -2e-6
    with pytest.raises(WaveformError, match="-13 dBm moves against the current"):
        steps(levels)


def test_a_rail_that_falls_with_current_of_its_own_sign_settles_below():
    levels = climbing()
    levels["rail_early"][4] = levels["rail"][4] + 0.01
    levels["hold_early"][4], levels["hold"][4] = -2e-6, -1e-6
    assert steps(levels)["rail_v"][4] == pytest.approx(levels["rail"][4] - 0.01)


def test_a_rail_that_falls_while_current_flows_in_is_refused():
    levels = climbing()
    levels["rail_early"][4] = levels["rail"][4] + 0.0063
    with pytest.raises(WaveformError, match="-13 dBm gives no falling line"):
        steps(levels)


@pytest.mark.parametrize("factor, refused", [(0.4, True), (0.6, False), (1.8, False), (2.5, True), (6.17, True)])
def test_a_slope_far_from_the_reference_is_refused(factor, refused):
    levels = climbing()
    levels["hold"][6] *= factor
    levels["hold_early"][6] = levels["hold"][6] + factor * 1e-4 * 0.01
    if refused:
        with pytest.raises(WaveformError, match=f"-11 dBm is .* {factor:.3g} times"):
            steps(levels)
    else:
        # on its own slope the level still settles where its own line reaches zero current
        assert steps(levels)["rail_v"][6] == pytest.approx(1.25)


def test_the_reference_comes_from_the_levels_below_minus_14_dbm():
    # the three upper levels are steep alike, so only the lower levels make them stand out
    levels = climbing()
    for index in (4, 5, 6):
        levels["hold"][index] *= 3
        levels["hold_early"][index] *= 3
    with pytest.raises(WaveformError, match="-13 dBm is .* 3 times"):
        steps(levels)


@pytest.mark.parametrize("early_ua, late_ua", [(1.09, 4.01), (4.01, 1.09), (1.0, 1.105), (1.105, 1.0)])
def test_a_step_in_the_blocks_current_is_refused_either_way(early_ua, late_ua):
    levels = climbing()
    levels["blocks_early"][4], levels["blocks"][4] = 1e-6 * early_ua, 1e-6 * late_ua
    with pytest.raises(WaveformError, match="blocks' current at -13 dBm"):
        steps(levels)


@pytest.mark.parametrize("early_ua, late_ua, carried_ua", [(1.0, 1.095, 1.19), (1.095, 1.0, 0.905)])
def test_the_blocks_current_may_move_by_less_than_ten_percent_either_way(early_ua, late_ua, carried_ua):
    levels = climbing()
    levels["blocks_early"][4], levels["blocks"][4] = 1e-6 * early_ua, 1e-6 * late_ua
    assert steps(levels)["blocks_ua"][4] == pytest.approx(carried_ua)


def test_the_limiter_current_may_move_by_a_decade():
    levels = climbing()
    levels["limiter_early"][5], levels["limiter"][5] = 2e-6, 20e-6
    # carried one step on, as every other quantity
    assert steps(levels)["limiter_ua"][5] == pytest.approx(38.0)


def test_a_level_at_rest_is_refused():
    # the rail can sit still while the limiter's slow cell unwinds (tt, -12.25 dBm: 4.1 uA against 0.035 uA in DC)
    levels = climbing()
    levels["rail_early"][5] = levels["rail"][5] + 0.25e-3
    levels["hold_early"][5], levels["hold"][5] = -40e-9, 6e-9
    with pytest.raises(WaveformError, match="-12 dBm gives no falling line"):
        steps(levels)


def test_a_still_rail_with_current_into_the_hold_capacitor_is_refused():
    levels = climbing()
    levels["rail_early"][5] = levels["rail"][5] - 0.2e-3
    levels["hold_early"][5], levels["hold"][5] = 0.5e-6, 0.4e-6
    with pytest.raises(WaveformError, match="-12 dBm gives no falling line"):
        steps(levels)


def test_no_reference_below_minus_14_dbm_fails():
    levels = climbing()
    for index in range(4):
        levels["rail_early"][index] = levels["rail"][index]
        levels["hold_early"][index] = levels["hold"][index] = 0.0
    with pytest.raises(WaveformError, match="no level below -14 dBm"):
        steps(levels)
