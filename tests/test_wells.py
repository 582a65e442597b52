import pytest

from heron_wake.wells import WellsError, main, merge, wells

SCHEMATIC = """** sch_path: rectifier.sch
.subckt rectifier rf_p rf_n vrail vss
Xmn_switch_p xp gn_p vss vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1
Xw_xp xp vss cparasitic C=2f
Xwell_xp xp vss cparasitic C=14.9f
Xwell_gn_p gn_p vss cparasitic C=12f
.ends
"""

EXTRACTED = """* extracted
.subckt rectifier_core rf_p rf_n vrail sense shunt vss
X0 xrectifier_xp xrectifier_gn_p vss vss sg13_hv_nmos w=4u l=0.6u
C0 xrectifier_xp vss 8.1f
.ends rectifier_core
"""


def test_wells_read_with_their_values():
    assert wells(SCHEMATIC) == [("well_xp", "xp", "vss", "C=14.9f"), ("well_gn_p", "gn_p", "vss", "C=12f")]


def test_loads_land_inside_the_core_on_flat_nets():
    lines = merge(EXTRACTED, wells(SCHEMATIC)).splitlines()
    end = lines.index(".ends rectifier_core")
    assert lines[end - 2:end] == ["Cwell_xp xrectifier_xp vss 14.9f", "Cwell_gn_p xrectifier_gn_p vss 12f"]
    assert lines[:end - 2] == EXTRACTED.splitlines()[:end - 2]


def test_net_missing_from_the_extraction_fails():
    with pytest.raises(WellsError, match="xrectifier_gn_n"):
        merge(EXTRACTED, [("well_gn_n", "gn_n", "vss", "C=14.9f")])


def test_no_wells_fails():
    with pytest.raises(WellsError, match="no well loads"):
        wells(SCHEMATIC.replace("Xwell_", "Xw2_"))


def test_garbled_well_fails():
    with pytest.raises(WellsError, match="unreadable"):
        wells(SCHEMATIC.replace("Xwell_xp xp vss cparasitic C=14.9f", "Xwell_xp xp vss"))


def test_missing_core_fails():
    with pytest.raises(WellsError, match="no .subckt rectifier_core"):
        merge(EXTRACTED.replace("rectifier_core", "other"), wells(SCHEMATIC))


def test_loads_added_twice_fail():
    once = merge(EXTRACTED, wells(SCHEMATIC))
    with pytest.raises(WellsError, match="already"):
        merge(once, wells(SCHEMATIC))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="wells:"):
        main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
