import math
import os
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from heron_wake.rules import LAYERS, load, main, measure

CASES = Path(__file__).parent / "cases" / "rules"

# Typed again from the kit's layer table, so that a wrong number in the module shows
KIT = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def case(name, layer=None):
    """Boxes per layer of a case file. Layer renames the Metal2 of a Metal(n) case."""
    boxes = tomllib.loads((CASES / f"{name}.toml").read_text())
    return {layer if layer and key == "Metal2" else key: value for key, value in boxes.items()}


def build(path, *layouts, mirror=False, cell="rectifier_core"):
    """Write the layouts into one cell, each 1 mm above the last. A mirror flips x and the order of the boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for index, boxes in enumerate(layouts):
        for name, rows in boxes.items():
            target = top.shapes(layout.layer(*KIT[name]))
            for x1, y1, x2, y2 in (reversed(rows) if mirror else rows):
                if mirror:
                    x1, x2 = -x2, -x1
                target.insert(db.DBox(x1, y1 + 1000 * index, x2, y2 + 1000 * index))
    layout.write(str(path))
    return path


def measured(tmp_path, *layouts, **options):
    return measure(*load(build(tmp_path / "case.gds", *layouts, **options)))


def broken(problems, rule):
    return any(problem.startswith(f"{rule}:") for problem in problems)


# LU.B

@pytest.mark.parametrize("name, distance", [("lu_b_inside", math.hypot(12, 15.98)), ("lu_b_outside", math.hypot(12, 16.02))])
def test_tie_distance_is_euclidean_and_ignores_the_wells(tmp_path, name, distance):
    figures, problems, notes = measured(tmp_path, case(name))
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.003)
    assert figures["lu_b_margin_um"] == pytest.approx(20 - distance, abs=0.003)
    assert broken(problems, "LU.b") == (distance > 20)


def test_tie_distance_with_no_tie_fails(tmp_path):
    figures, problems, notes = measured(tmp_path, {"Activ": [[0, 0, 5, 5], [20, 20, 21, 21]], "pSD": [[30, 30, 31, 31]]})
    assert math.isnan(figures["lu_b_max_um"])
    assert broken(problems, "LU.b")
    assert any("no substrate tie" in problem for problem in problems)


def test_tie_distance_with_no_nplus_is_said(tmp_path):
    figures, problems, notes = measured(tmp_path, {"Activ": [[0, 0, 1, 1]], "pSD": [[-0.2, -0.2, 1.2, 1.2]]})
    assert figures["lu_b_max_um"] is None
    assert not broken(problems, "LU.b")
    assert any(note.startswith("LU.b: no N+ Activ") for note in notes)


# WIDE-LINE SPACING

SPACING = [
    ("metal1_wide", "Metal1", "M1.e", "metal1_wide", 0.23, 0.21, "metal1_wide_10um", None),
    ("metal1_wide_10um", "Metal1", "M1.f", "metal1_wide_10um", 0.61, 0.59, "metal1_wide", 0.4),
    *[("metaln_wide", f"Metal{level}", f"M{level}.e", f"metal{level}_wide", 0.25, 0.23,
       f"metal{level}_wide_10um", None) for level in range(2, 6)],
    *[("metaln_wide_10um", f"Metal{level}", f"M{level}.f", f"metal{level}_wide_10um", 0.61, 0.59,
       f"metal{level}_wide", 0.4) for level in range(2, 6)],
    ("topmetal2_wide", "TopMetal2", "TM2.bR", "topmetal2_wide", 5.1, 4.9, None, None),
]


@pytest.mark.parametrize("side", ["inside", "outside"])
@pytest.mark.parametrize("name, layer, rule, figure, inside, outside, other, other_space", SPACING)
def test_wide_space_known_answer(tmp_path, side, name, layer, rule, figure, inside, outside, other, other_space):
    figures, problems, notes = measured(tmp_path, case(f"{name}_{side}", layer))
    space = inside if side == "inside" else outside
    limit = (inside + outside) / 2  # the cases sit either side of the rule by the same step
    assert figures[f"{figure}_space_min_um"] == pytest.approx(space, abs=1e-6)
    assert figures[f"{figure}_space_margin_um"] == pytest.approx(space - limit, abs=1e-6)
    assert broken(problems, rule) == (side == "outside")
    if other:
        expected = None if other_space is None else pytest.approx(other_space, abs=1e-6)
        assert figures[f"{other}_space_min_um"] == expected


@pytest.mark.parametrize("mirror", [False, True])
def test_facing_wide_lines_take_the_rule_of_the_wider(tmp_path, mirror):
    figures, problems, notes = measured(tmp_path, case("facing"), mirror=mirror)
    assert figures["metal1_wide_10um_space_min_um"] == pytest.approx(0.4, abs=1e-6)
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.4, abs=1e-6)
    assert figures["metal2_wide_space_min_um"] == pytest.approx(0.235, abs=1e-6)
    assert figures["metal2_wide_10um_space_min_um"] is None
    assert broken(problems, "M1.f") and broken(problems, "M2.e")
    assert not broken(problems, "M1.e") and not broken(problems, "M2.f")


# COMMAND LINE

def test_clean_layout_passes_and_says_where_no_pair_falls(tmp_path, capsys):
    main([str(build(tmp_path / "clean.gds", case("clean")))])
    out, err = capsys.readouterr()
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", out))
    assert len(printed) == 2 + 2 * 11
    assert float(printed["lu_b_max_um"]) == pytest.approx(5, abs=0.003)
    assert float(printed["metal3_wide_space_min_um"]) == pytest.approx(1, abs=1e-6)
    assert float(printed["metal1_wide_space_margin_um"]) == pytest.approx(0.78, abs=1e-6)
    assert printed["topmetal2_wide_space_min_um"] == "none"
    assert "failed" not in printed.values()
    assert "TM2.bR: no TopMetal2 shape pair falls under the rule" in err


def test_violation_exits_non_zero(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main([str(build(tmp_path / "case.gds", case("clean"), case("metaln_wide_outside", "Metal4")))])
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert "metal4_wide_space_min_um = 0.23" in out
    assert "M4.e: Metal4 space 0.23 um" in err


def test_missing_tie_layer_fails(tmp_path, capsys):
    layout = {name: boxes for name, boxes in case("clean").items() if name != "pSD"}
    with pytest.raises(SystemExit) as stop:
        main([str(build(tmp_path / "case.gds", layout))])
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert "lu_b_max_um = failed" in out
    assert "no pSD (14/0) shapes" in err


def test_absent_metal_layer_has_no_pair(tmp_path, capsys):
    layout = {name: boxes for name, boxes in case("clean").items() if name != "TopMetal2"}
    main([str(build(tmp_path / "case.gds", layout))])
    out, err = capsys.readouterr()
    assert "topmetal2_wide_space_min_um = none" in out
    assert "TM2.bR: no TopMetal2 shape pair" in err


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        main([str(tmp_path / "rectifier_core.gds")])


@pytest.mark.parametrize("garble", [lambda data: data[:len(data) // 2], lambda data: b"rectifier_core\n" * 8])
def test_garbled_gds_fails(tmp_path, garble):
    path = build(tmp_path / "case.gds", case("clean"))
    path.write_bytes(garble(path.read_bytes()))
    with pytest.raises(SystemExit, match="unreadable|not a GDS"):
        main([str(path)])


def test_missing_cell_fails(tmp_path):
    path = build(tmp_path / "case.gds", case("clean"), cell="rectifier_top")
    with pytest.raises(SystemExit, match="no cell rectifier_core"):
        main([str(path), "--cell", "rectifier_core"])


def test_named_cell_is_measured(tmp_path, capsys):
    main([str(build(tmp_path / "case.gds", case("clean"))), "--cell", "rectifier_core"])
    assert "lu_b_max_um = 5" in capsys.readouterr().out


# LAYER NUMBERS

def test_layers_match_the_kit():
    for name, numbers in KIT.items():
        assert LAYERS[name] == numbers
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert properties.is_file(), f"{properties}: the kit's layer properties are needed"
    sources = dict(re.findall(r"<name>(\S+)</name>\s*<source>(\d+/\d+)</source>", properties.read_text()))
    for name, (layer, datatype) in LAYERS.items():
        key = name.replace(":", ".") if ":" in name else f"{name}.drawing"
        assert sources[key] == f"{layer}/{datatype}", name
