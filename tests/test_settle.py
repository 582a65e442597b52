import math

import pytest

from heron_wake.settle import figures, main
from heron_wake.waveform import WaveformError

LOG = """\
rail_before         =  1.240000e+00 from=  3.900000e-06 to=  4.000000e-06
rail_after          =  1.251500e+00 from=  5.970000e-06 to=  6.070000e-06
rail_late_a         =  1.250200e+00 from=  4.900000e-06 to=  5.000000e-06
rail_late_b         =  1.250100e+00 from=  5.400000e-06 to=  5.500000e-06
rail_late_c         =  1.250000e+00 from=  5.900000e-06 to=  6.000000e-06
rail_peak           =  1.262000e+00 at=  2.300000e-06
shunt_end_ua = 3.500000e+02
"""


# KNOWN ANSWERS

def test_reads_distance_from_settled_rail():
    found = figures(LOG)
    assert found["settle_mv"] == pytest.approx(1.5)
    assert found["settled_v"] == pytest.approx(1.25)
    assert found["step_mv"] == pytest.approx(10.0)
    assert found["overshoot_mv"] == pytest.approx(12.0)
    assert found["shunt_end_ua"] == pytest.approx(350)


def test_rail_below_settled_value_reads_positive():
    found = figures(LOG.replace("rail_after          =  1.251500e+00", "rail_after          =  1.247000e+00"))
    assert found["settle_mv"] == pytest.approx(3.0)


# REFUSALS

@pytest.mark.parametrize("window", ["rail_late_a", "rail_late_b"])
@pytest.mark.parametrize("level", ["1.251000e+00", "1.249000e+00"])
def test_moving_rail_gives_no_figure(window, level):
    old = next(line for line in LOG.splitlines() if line.startswith(window))
    new = old.replace(old.split()[2], level)
    found = figures(LOG.replace(old, new))
    assert math.isnan(found["settle_mv"])
    assert found["settled_v"] == pytest.approx(1.25)


def test_rail_held_below_the_window_gives_no_figure():
    held = LOG
    for name in ("rail_after", "rail_late_a", "rail_late_b", "rail_late_c"):
        old = next(line for line in LOG.splitlines() if line.startswith(name))
        held = held.replace(old, old.replace(old.split()[2], "6.180000e-01"))
    found = figures(held)
    assert math.isnan(found["settle_mv"])
    assert found["settled_v"] == pytest.approx(0.618)


def test_missing_value_fails():
    with pytest.raises(WaveformError, match="rail_after was not printed"):
        figures("\n".join(line for line in LOG.splitlines() if not line.startswith("rail_after")))


def test_garbled_value_fails():
    with pytest.raises(WaveformError, match="not a number"):
        figures(LOG.replace("1.262000e+00", "1.26.2e+00"))


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run.log"):
        main([str(tmp_path)])


def test_moving_rail_prints_failed(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG.replace("rail_late_a         =  1.250200e+00", "rail_late_a         =  1.252000e+00"))
    main([str(tmp_path)])
    assert "settle_mv = failed" in capsys.readouterr().out
