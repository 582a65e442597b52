import math

import pytest

from heron_wake.network import NetworkError, delivered, design, main

OMEGA = 2 * math.pi * 900e6


# KNOWN ANSWERS

def test_lossless_match_of_a_known_load():
    # 10 kOhm from 100 Ohm: Qm = sqrt(99), X = 100 Qm, B = Qm / 10 kOhm, of which the pins give 20 fF.
    found = design(10e3, 20e-15, quality=math.inf)
    assert found["lseries_h"] == pytest.approx(175.952e-9, rel=1e-4)
    assert found["cshunt_f"] == pytest.approx(155.952e-15, rel=1e-4)
    assert found["efficiency"] == pytest.approx(1.0, abs=1e-9)


def test_detuned_network_loses_the_reflected_fraction():
    # The lossless network above with 10 fF more at the pins: the source sees Zin, and 1 - |G|^2 arrives.
    lseries, cshunt = 175.952e-9, 155.952e-15
    zin = 1j * OMEGA * lseries + 1 / complex(1e-4, OMEGA * (cshunt + 30e-15))
    reflected = abs((zin - 100) / (zin + 100)) ** 2
    assert delivered(lseries, cshunt, 10e3, 30e-15, quality=math.inf) == pytest.approx(1 - reflected, rel=1e-9)
    assert delivered(lseries, cshunt, 10e3, 30e-15, quality=math.inf) == pytest.approx(0.92597, abs=1e-4)


def test_lossy_inductors_at_the_first_cut_pins():
    # 64.8 kOhm parallel 22.3 fF with Q = 20 was matched with 448 nH and 46.9 fF on a grid.
    found = design(64.8e3, 22.3e-15)
    assert found["lseries_h"] == pytest.approx(448e-9, rel=0.01)
    assert found["cshunt_f"] == pytest.approx(46.9e-15, rel=0.01)
    assert found["efficiency"] == pytest.approx(0.3746, abs=1e-3)


def test_series_loss_follows_q():
    # Twice the loss of the inductors at the same network delivers less.
    half_q = delivered(448e-9, 46.9e-15, 64.8e3, 22.3e-15, quality=10)
    assert half_q < delivered(448e-9, 46.9e-15, 64.8e3, 22.3e-15) - 0.05


def test_design_beats_every_nearby_network():
    found = design(40e3, 60e-15)
    for lseries, cshunt in [(1.02, 0), (0.98, 0), (1, 1e-15), (1, -1e-15)]:
        other = delivered(found["lseries_h"] * lseries, found["cshunt_f"] + cshunt, 40e3, 60e-15)
        assert other < found["efficiency"]


def test_too_much_pin_capacitance_leaves_no_board_capacitor():
    found = design(64.8e3, 200e-15)
    assert found["cshunt_f"] == pytest.approx(0.0, abs=1e-18)
    assert found["efficiency"] < design(64.8e3, 22.3e-15)["efficiency"]


def test_main_prints_the_network(capsys):
    assert main(["--pin-r-kohm", "64.8", "--pin-c-ff", "22.3"]) == 0
    printed = capsys.readouterr().out
    assert "lseries = 447.4 nH" in printed
    assert "cshunt = 47.05 fF" in printed


# BAD INPUTS

@pytest.mark.parametrize("resistance, capacitance", [(-1e3, 20e-15), (0.0, 20e-15), (math.nan, 20e-15),
                                                     (50e3, -1e-15), (50e3, math.inf), (80.0, 20e-15)])
def test_bad_load_fails(resistance, capacitance):
    with pytest.raises(NetworkError):
        design(resistance, capacitance)


def test_bad_quality_or_network_fails():
    with pytest.raises(NetworkError):
        design(50e3, 20e-15, quality=0)
    with pytest.raises(NetworkError):
        delivered(-448e-9, 46.9e-15, 50e3, 20e-15)
    with pytest.raises(NetworkError):
        delivered(448e-9, "47f", 50e3, 20e-15)


def test_main_refuses_a_bad_load(capsys):
    assert main(["--pin-r-kohm", "-5", "--pin-c-ff", "22.3"]) == 1
    assert "pin resistance" in capsys.readouterr().err
