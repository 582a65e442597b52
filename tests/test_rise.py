import pytest

from heron_wake.rise import figures, main
from heron_wake.waveform import WaveformError

LOG = """\
rise_low                =  1.200000e-06 targ=  1.200000e-06 trig=  0.000000e+00
rise_high               =  5.700000e-06 targ=  5.700000e-06 trig=  0.000000e+00
rise_shunt              =  4.200000e-07 at=  5.690000e-06
rise_low_us = 1.200000e+00
rise_high_us = 5.700000e+00
rise_shunt_ua = 4.200000e-01
end_us = 9.000000e+00
"""


# KNOWN ANSWERS

def test_reads_shunt_current_and_rise_time():
    found = figures(LOG)
    assert found["rise_shunt_ua"] == pytest.approx(0.42)
    assert found["rise_time_us"] == pytest.approx(4.5)


def test_last_printed_value_counts():
    found = figures(LOG + "rise_shunt_ua = 2.500000e+00\n")
    assert found["rise_shunt_ua"] == pytest.approx(2.5)


# REFUSALS

def test_crossings_out_of_order_fail():
    swapped = LOG.replace("rise_low_us = 1.2", "rise_low_us = 6.2")
    with pytest.raises(WaveformError, match="not in that order"):
        figures(swapped)


def test_crossing_after_the_run_fails():
    with pytest.raises(WaveformError, match="not in that order"):
        figures(LOG.replace("end_us = 9.0", "end_us = 5.0"))


def test_missing_value_fails():
    with pytest.raises(WaveformError, match="rise_shunt_ua was not printed"):
        figures(LOG.replace("rise_shunt_ua = 4.200000e-01\n", ""))


def test_garbled_value_fails():
    with pytest.raises(WaveformError, match="not a number"):
        figures(LOG.replace("rise_high_us = 5.700000e+00", "rise_high_us = 5.7e+0x"))


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run.log"):
        main([str(tmp_path)])


def test_folder_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "rise_shunt_ua = 0.42" in printed
    assert "rise_time_us = 4.5" in printed
