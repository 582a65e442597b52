import math
import re
from pathlib import Path

import numpy as np
import pytest

from heron_wake import trim
from heron_wake.trim import Missed, TrimError, check_figures, measure, read_code, threshold
from heron_wake.waveform import WaveformError

CASES = Path(__file__).parent / "cases" / "trim"


# THRESHOLDS

def ramp_columns(pgood):
    time = np.arange(7.0)
    rail = np.array([0.2, 0.3, 0.94, 0.94, 1.0, 0.86, 0.86])
    on = np.full(7, 0.9)
    return {"time": time, "vrail": rail, "pgood": np.asarray(pgood, float),
            "trim3": 0 * on, "trim2": on, "trim1": on, "trim0": on}


def test_threshold_reads_the_rail_at_each_edge():
    rise, fall = threshold(ramp_columns([0, 0, 0, 0.94, 1.0, 0.86, 0]), 0b0111, "case")
    assert rise == pytest.approx(0.94)
    assert fall == pytest.approx(0.86)


def test_threshold_counts_pgood_high_at_half_the_rail():
    # pgood = t - 1 and rail = 0.9 + 0.1 (t - 1) meet pgood = rail / 2 at t - 1 = 0.45 / 0.95.
    columns = {"time": np.array([0.0, 1.0, 2.0]), "vrail": np.array([0.9, 0.9, 1.0]), "pgood": np.array([0.0, 0.0, 1.0]),
               "trim3": np.full(3, 0.9), "trim2": np.zeros(3), "trim1": np.zeros(3), "trim0": np.zeros(3)}
    rise, fall = threshold(columns, 0b1000, "case")
    assert rise == pytest.approx(0.9 + 0.045 / 0.95)
    assert fall is None


def test_threshold_ignores_a_bump_while_the_rail_starts():
    # 0.2 V on a 0.3 V rail is above half the rail but below any gate's threshold.
    rise, _ = threshold(ramp_columns([0, 0.2, 0, 0.94, 1.0, 0.86, 0]), 0b0111, "case")
    assert rise == pytest.approx(0.94)


def test_threshold_refuses_a_code_that_was_not_carried():
    with pytest.raises(TrimError, match="not the code 0110"):
        threshold(ramp_columns([0, 0, 0, 0.94, 1.0, 0.86, 0]), 0b0110, "case")


def test_code_is_read_msb_first():
    columns = {"vrail": np.array([0.95]), "code3": np.array([0.95]), "code2": np.array([0.0]),
               "code1": np.array([0.0]), "code0": np.array([0.95])}
    assert read_code(columns) == 0b1001


# FILES

def test_known_run():
    figures, misses = measure(CASES / "search.txt", CASES / "trimmed.txt", CASES / "untrimmed.txt")
    assert misses == []
    assert figures["code"] == 7
    assert figures["rise_v"] == pytest.approx(0.94)
    assert figures["fall_v"] == pytest.approx(0.86)
    assert figures["hyst_mv"] == pytest.approx(80.0)
    assert figures["rise_untrimmed_v"] == pytest.approx(0.955)


@pytest.mark.parametrize("search, trimmed, untrimmed, error, words", [
    ("search.txt", "trimmed_wrong_code.txt", "untrimmed.txt", TrimError, "trim reads 0011"),
    ("search.txt", "trimmed.txt", "missing.txt", WaveformError, "no such file"),
    ("garbled.txt", "trimmed.txt", "untrimmed.txt", WaveformError, "not a table"),
    ("search.txt", "search.txt", "untrimmed.txt", WaveformError, "columns"),
])
def test_bad_runs_fail(search, trimmed, untrimmed, error, words):
    with pytest.raises(error, match=words):
        measure(CASES / search, CASES / trimmed, CASES / untrimmed)


# MISSES
# The circuit ran but did not do what is measured: the figures resting on it are nan, the others stand.

@pytest.mark.parametrize("search, trimmed, untrimmed, lost, words", [
    ("search_unfinished.txt", "trimmed.txt", "untrimmed.txt", ("code", "rise_v", "fall_v", "hyst_mv"), "did not finish"),
    ("search.txt", "trimmed_no_fall.txt", "untrimmed.txt", ("fall_v", "hyst_mv"), "never fell"),
    ("search.txt", "trimmed.txt", "untrimmed_never.txt", ("rise_untrimmed_v",), "never rose"),
])
def test_missed_figures_are_nan(search, trimmed, untrimmed, lost, words):
    figures, misses = measure(CASES / search, CASES / trimmed, CASES / untrimmed)
    assert len(misses) == 1 and words in misses[0]
    assert {name for name, value in figures.items() if math.isnan(value)} == set(lost)


def test_pgood_that_never_rises_is_a_miss():
    time = np.linspace(0, 1e-4, 101)
    columns = {"time": time, "vrail": np.full_like(time, 1.0), "pgood": np.zeros_like(time)}
    with pytest.raises(Missed, match="never rose"):
        threshold(columns, 8, "trimmed")


# CHECKS

def write_ramp(path, code, rise, fall, top=1.05, bottom=0.75, rises=True):
    """A threshold run as the deck writes it: the rail up through rise to top and down through fall to bottom,
    pgood high between the two edges unless it never rises, trim at the code and hold low."""
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-4
    rail = np.array([0.8, rise, rise, top, fall, fall, bottom])
    pgood = np.where(np.arange(7) >= 2, rail, 0.0) * (np.arange(7) <= 4) * rises
    bits = [np.full(7, 0.9 * ((code >> shift) & 1)) for shift in (3, 2, 1, 0)]
    columns = [rail, pgood, *bits, np.zeros(7)]
    rows = [" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns) for row in range(7)]
    path.write_text("\n".join(rows) + "\n")


def write_checks(folder, carried=(7, 0.945, 0.87), code3=(3, 0.91, 0.84), code13=(13, 1.01, 0.93), rises=True):
    write_ramp(folder / "carried25.txt", *carried, rises=rises)
    write_ramp(folder / "code0.txt", 0, 0.865, 0.80)
    write_ramp(folder / "code3.txt", *code3)
    write_ramp(folder / "code13.txt", *code13)


def known_figures():
    figures, _ = measure(CASES / "search.txt", CASES / "trimmed.txt", CASES / "untrimmed.txt")
    return figures


def test_checks_known_run(tmp_path):
    write_checks(tmp_path)
    found, misses = check_figures(tmp_path, known_figures())
    assert misses == []
    assert found["rise_25c_v"] == pytest.approx(0.945)
    assert found["below_target_mv"] == pytest.approx(5.0)
    assert found["code0_shift_pct"] == pytest.approx(100 * (0.865 / 0.94 - 1))
    assert found["hyst_code3_mv"] == pytest.approx(70.0)
    assert found["fall_code13_v"] == pytest.approx(0.93)
    assert found["step_mv"] == pytest.approx(10.0)
    assert found["carried_steps"] == pytest.approx(0.5)


def test_checks_step_has_the_sign_of_the_codes(tmp_path):
    # A string wired backwards: code 13 below code 3.
    write_checks(tmp_path, code3=(3, 1.01, 0.93), code13=(13, 0.91, 0.84))
    found, _ = check_figures(tmp_path, known_figures())
    assert found["step_mv"] == pytest.approx(-10.0)


def test_checks_refuse_a_forced_code_that_was_not_carried(tmp_path):
    write_checks(tmp_path, code3=(4, 0.91, 0.84))
    with pytest.raises(TrimError, match="not the code 0011"):
        check_figures(tmp_path, known_figures())


def test_checks_need_every_file(tmp_path):
    write_checks(tmp_path)
    (tmp_path / "code13.txt").unlink()
    with pytest.raises(WaveformError, match="no such file"):
        check_figures(tmp_path, known_figures())


def test_checks_carried_code_that_never_rises_is_a_miss(tmp_path):
    write_checks(tmp_path, rises=False)
    found, misses = check_figures(tmp_path, known_figures())
    assert len(misses) == 1 and "carried25" in misses[0]
    assert math.isnan(found["rise_25c_v"]) and math.isnan(found["below_target_mv"])
    assert found["step_mv"] == pytest.approx(10.0)


# DECK

def written_deck(tmp_path, monkeypatch, temp, checks=False):
    library = tmp_path / "built.so"
    library.write_text("")
    monkeypatch.setattr(trim, "cosim_library", lambda folder: library)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    folder = tmp_path / "run"
    folder.mkdir()
    trim.write_deck(folder, "header.spice", "cells.spice", temp, checks)
    return (folder / "trim.sp").read_text(), (folder / "trim_logic.spice").read_text()


def analyses(deck):
    """The temperature of each transient analysis, by the file that it writes."""
    found, temp, running = {}, None, False
    for line in deck.splitlines():
        if match := re.match(r"option temp=(\S+)$", line):
            temp = float(match.group(1))
        elif line.startswith("tran "):
            running = True
        elif (match := re.match(r"wrdata (\w+)\.txt", line)) and running:
            found[match.group(1)] = temp
            running = False
    return found


@pytest.mark.parametrize("temp", [-40.0, 85.0])
def test_search_runs_at_25_c_and_the_thresholds_at_the_run_temperature(tmp_path, monkeypatch, temp):
    deck, _ = written_deck(tmp_path, monkeypatch, temp)
    assert analyses(deck) == {"search": 25.0, "trimmed": temp, "untrimmed": temp}


def test_checks_measure_the_carried_code_at_25_c_and_code_0_at_the_run_temperature(tmp_path, monkeypatch):
    deck, _ = written_deck(tmp_path, monkeypatch, 85.0, checks=True)
    assert analyses(deck) == {"search": 25.0, "trimmed": 85.0, "untrimmed": 85.0, "carried25": 25.0,
                              "code0": 85.0, "code3": 25.0, "code13": 25.0}


def test_search_code_reaches_the_fuse_of_its_own_bit(tmp_path, monkeypatch):
    deck, _ = written_deck(tmp_path, monkeypatch, 25.0)
    for bit in range(4):
        assert re.search(rf"^let level{bit} = .*v\(code{bit}\)\[last\]", deck, re.M)
        assert re.search(rf"^alter @vfuse{bit}\[pwl\] = .*\$&level{bit} \]$", deck, re.M)


def test_forced_codes_set_the_fuses_msb_first():
    def levels(code):
        return [float(re.search(rf"@vfuse{bit}\[pwl\] = \[ .* (\S+) \]", trim.fuses(code)).group(1)) for bit in (3, 2, 1, 0)]
    high = trim.FUSE_LEVEL
    assert levels(13) == [high, high, 0, high]
    assert levels(3) == [0, 0, high, high]


def test_fuse_pins_meet_the_logic_in_order(tmp_path, monkeypatch):
    deck, logic = written_deck(tmp_path, monkeypatch, 25.0)
    ports = re.search(r"^\.subckt trim_logic (.*)$", logic, re.M).group(1).split()
    nodes = re.search(r"^xlogic (.*) trim_logic$", deck, re.M).group(1).split()
    assert len(ports) == len(nodes)
    wiring = dict(zip(ports, nodes))
    assert [wiring[f"fuse{bit}"] for bit in (3, 2, 1, 0)] == ["fuse3", "fuse2", "fuse1", "fuse0"]
    assert [wiring[name] for name in ("clk", "rst_n", "start", "above")] == ["clk", "rst_n", "start", "pgood"]


def test_the_clock_runs_only_through_the_search():
    points = [float(value.rstrip("u")) for value in trim.clock(0.95).split()]
    times, levels = points[0::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    rising = [times[index] for index in range(1, len(levels)) if levels[index] > levels[index - 1]]
    assert rising[0] == pytest.approx(2.01) and rising[1] - rising[0] == pytest.approx(1.0)
    assert times[-1] < trim.SEARCH_US and levels[-1] == 0
