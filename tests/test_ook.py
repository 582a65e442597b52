import io

import numpy as np
import pytest

from heron_wake import ook
from heron_wake.waveform import WaveformError

RAIL = 1.2


def recovered(bits, delay=150e-9, start=ook.START_S, chip=ook.CHIP_S):
    """data as a comparator would give it: the chips, late by delay, at rail levels."""
    time = np.arange(0, ook.pattern_end(bits) + 2e-6, 10e-9)
    levels = np.ones_like(time)
    for index, chip_level in enumerate(ook.chips(bits)):
        inside = (time >= start + index * chip + delay) & (time < start + (index + 1) * chip + delay)
        levels[inside] = chip_level
    return time, RAIL * levels, np.full_like(time, RAIL)


def test_manchester_sends_one_as_on_then_off():
    assert ook.chips([1, 0]) == [1, 0, 0, 1]


def test_chips_refuse_other_symbols():
    with pytest.raises(ValueError):
        ook.chips([1, 2])
    with pytest.raises(ValueError):
        ook.chips([])


def test_envelope_opens_on_an_on_chip_and_ends_off():
    corners = ook.envelope((1, 0))
    assert corners[0] == (0.0, 1.0)
    # 1 0 is on off off on: one gap of two chips from 26 us to 28 us, and the carrier stops at 29 us
    expected = [(26e-6, 1.0), (26e-6 + 20e-9, 0.0), (28e-6, 0.0), (28e-6 + 20e-9, 1.0), (29e-6, 1.0), (29e-6 + 20e-9, 0.0)]
    assert np.allclose(corners[1:], expected, rtol=0, atol=1e-12)


def test_envelope_times_rise():
    times = [time for time, _ in ook.envelope()]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clean_pattern_has_no_errors():
    assert ook.decode(*recovered(ook.PATTERN)) == 0


def test_inverted_data_is_every_bit_wrong():
    time, data, rail = recovered(ook.PATTERN)
    assert ook.decode(time, RAIL - data, rail) == len(ook.PATTERN)


def test_one_flipped_chip_voids_its_run():
    # chips 3 and 4 are both on and read as one window, so flipping chip 4 loses bits 1 and 2
    time, data, rail = recovered(ook.PATTERN)
    moment = ook.START_S + 4.5 * ook.CHIP_S
    data[np.abs(time - moment) < 0.4e-6] = RAIL - data[np.abs(time - moment) < 0.4e-6]
    assert ook.symbols(time, data, rail) == "1xx10010"
    assert ook.decode(time, data, rail) == 2


def test_a_flipped_chip_alone_in_its_run_is_one_error():
    time, data, rail = recovered(ook.PATTERN)
    moment = ook.START_S + 5.5 * ook.CHIP_S
    data[np.abs(time - moment) < 0.3e-6] = RAIL - data[np.abs(time - moment) < 0.3e-6]
    assert ook.symbols(time, data, rail) == "10x10010"
    assert ook.decode(time, data, rail) == 1


def test_symbols_read_back_the_pattern():
    bits = (1, 1, 0, 1, 0, 0, 0, 1)
    assert ook.symbols(*recovered(bits), bits=bits) == "11010001"


def test_runs_of_equal_chips():
    # 1 0 1 is on off, off on, on off
    assert ook.runs((1, 0, 1)) == [(0, 1), (1, 3), (3, 5), (5, 6)]


def test_a_glitch_at_a_boundary_inside_a_run_is_seen():
    # chips 1 and 2 are both off, so no carrier edge lies at their boundary; 350 ns high across it, from
    # 0.95 to 1.3 of chip 1, lay outside every chip's old window of 0.3 to 0.95
    time, data, rail = recovered(ook.PATTERN)
    begin = ook.START_S + 1.95 * ook.CHIP_S
    data[(time > begin) & (time < begin + 350e-9)] = RAIL
    assert ook.symbols(time, data, rail) == "xx110010"
    assert ook.decode(time, data, rail) == 2


def test_a_pair_of_equal_chips_is_no_symbol():
    time, data, rail = recovered(ook.PATTERN)
    # bit 2 is a 1, sent on then off; its off chip is forced on
    moment = ook.START_S + 5.5 * ook.CHIP_S
    data[np.abs(time - moment) < 0.4e-6] = RAIL
    assert ook.symbols(time, data, rail) == "10x10010"
    assert ook.decode(time, data, rail) == 1


def test_data_late_by_a_chip_fails():
    assert ook.decode(*recovered(ook.PATTERN, delay=1e-6)) > 0


def test_data_late_within_the_hold_window_passes():
    assert ook.decode(*recovered(ook.PATTERN, delay=280e-9)) == 0


def test_data_late_beyond_the_hold_window_fails():
    assert ook.symbols(*recovered(ook.PATTERN, delay=320e-9)) == "xxxxxxxx"


def test_chatter_inside_every_off_chip_is_every_bit_wrong():
    # Read at one instant a chip, this pattern decodes clean; every bit holds one off chip.
    time, data, rail = recovered(ook.PATTERN)
    for index, chip in enumerate(ook.chips(ook.PATTERN)):
        begin = ook.START_S + (index + 0.4) * ook.CHIP_S
        if chip == 0:
            data[(time >= begin) & (time < begin + 300e-9)] = RAIL
    assert ook.symbols(time, data, rail) == "xxxxxxxx"
    assert ook.decode(time, data, rail) == len(ook.PATTERN)


def test_one_step_glitch_on_an_uneven_grid_is_seen():
    time, data, rail = recovered(ook.PATTERN)
    # a single sample high, 70 ps wide, in the off chip of the first bit
    moment = ook.START_S + 1.6 * ook.CHIP_S
    time = np.sort(np.concatenate([time, [moment - 70e-12, moment, moment + 70e-12]]))
    data = np.interp(time, *recovered(ook.PATTERN)[:2])
    data[time == moment] = RAIL
    rail = np.full_like(time, RAIL)
    # chips 1 and 2 are both off and read as one window, so the glitch loses bits 0 and 1
    assert ook.symbols(time, data, rail) == "xx110010"


def test_decode_refuses_a_short_waveform():
    time, data, rail = recovered(ook.PATTERN)
    keep = time < 35e-6
    with pytest.raises(WaveformError):
        ook.decode(time[keep], data[keep], rail[keep])


def test_low_time_counts_a_known_dip():
    time = np.linspace(0, 50e-6, 5001)
    signal = np.where((time > 30e-6) & (time < 32e-6), 0.0, RAIL)
    assert ook.low_time(time, signal, np.full_like(time, RAIL), 25e-6, 41e-6) == pytest.approx(2e-6, abs=0.03e-6)
    assert ook.low_time(time, signal, np.full_like(time, RAIL), 33e-6, 41e-6) == 0


def test_low_time_refuses_a_window_outside_the_run():
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(WaveformError):
        ook.low_time(time, time, time, 25e-6, 41e-6)


def test_high_time_counts_a_known_pulse_and_not_its_complement():
    time = np.linspace(0, 50e-6, 5001)
    rail = np.full_like(time, RAIL)
    signal = np.where((time > 42e-6) & (time < 43.5e-6), RAIL, 0.0)
    assert ook.high_time(time, signal, rail, 41e-6, 47e-6) == pytest.approx(1.5e-6, abs=0.03e-6)
    assert ook.low_time(time, signal, rail, 41e-6, 47e-6) == pytest.approx(4.5e-6, abs=0.03e-6)
    assert ook.high_time(time, RAIL - signal, rail, 41e-6, 47e-6) == pytest.approx(4.5e-6, abs=0.03e-6)


def test_high_time_of_an_empty_window_is_zero():
    time = np.linspace(0, 50e-6, 11)
    assert ook.high_time(time, np.full_like(time, RAIL), np.full_like(time, RAIL), 45e-6, 44e-6) == 0


def test_committed_pattern_is_the_generator_output():
    text = io.StringIO()
    ook.write_pwl(text)
    with open("bench/pattern.spice") as committed:
        assert committed.read() == text.getvalue()
