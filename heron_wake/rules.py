"""Latch-up tie distance and wide-metal spacing measured on a GDS, with the klayout module."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# GDS layer and datatype (SG13G2 Layout Rules, section 2, Layer Table)
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0     # LU.b (SG13G2 Layout Rules, section 7.2.2)
CIRCLE_POINTS = 256     # the disc around a tie, inscribed, so a reach reads high by 0.01 % at most
SEARCH_FACTOR = 10      # spacings are looked for out to this many times the rule value

WideRule = namedtuple("WideRule", "name figure layer space width run")

# Wide-line spacing (SG13G2 Layout Rules, sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2)
WIDE_RULES = [
    WideRule("M1.e", "metal1_wide", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "metal1_wide_10um", "Metal1", 0.6, 10.0, 10.0),
]
for level in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{level}.e", f"metal{level}_wide", f"Metal{level}", 0.24, 0.39, 1.0),
        WideRule(f"M{level}.f", f"metal{level}_wide_10um", f"Metal{level}", 0.6, 10.0, 10.0),
    ]
WIDE_RULES.append(WideRule("TM2.bR", "topmetal2_wide", "TopMetal2", 5.0, 5.0, 50.0))


class RulesError(ValueError):
    """A layout that a measurement needs is missing, garbled or lacks a cell or layer."""


# READING

def load(path, cell=None):
    """(layout, top cell) of a GDS file. Without a cell name the file must hold exactly one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise RulesError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable ({str(error).split(', in file')[0]})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RulesError(f"{path}: no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def shapes(layout, top, name, needed=True):
    """Merged flat region of a layer under the top cell. A needed layer with no shapes fails."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if needed and region.is_empty():
        raise RulesError(f"no {name} ({layer}/{datatype}) shapes under {top.name}")
    return region.merged()


# LU.B

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
                       for k in range(CIRCLE_POINTS)])


def tie_distance(layout, top):
    """Largest distance in um from any point of N+ Activ outside NWell to the nearest substrate tie,
    or None where there is no such N+ Activ."""
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    well = shapes(layout, top, "NWell", needed=False) + shapes(layout, top, "PWell:block", needed=False)
    nplus = activ - psd - shapes(layout, top, "nSD:block", needed=False) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RulesError("N+ Activ outside NWell but no substrate tie (P+ Activ outside NWell)")

    # bisect on the tie's reach in database units
    def covered(radius):
        return (nplus - ties.minkowski_sum(circle(radius))).is_empty()

    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return round(high * layout.dbu, 6)


# WIDE-LINE SPACING

def wide_space(layout, top, rule):
    """Smallest space in um between a line wider than rule.width and any line of the same layer facing it
    over a parallel run above rule.run, or None where no pair lies within SEARCH_FACTOR times the rule."""
    dbu = layout.dbu
    metal = shapes(layout, top, rule.layer, needed=False)
    lines = metal - shapes(layout, top, "IND", needed=False) if rule.layer == "TopMetal2" else metal

    # Shrinking by half the width and growing back keeps only parts wider than the width, as the kit's deck
    # derives them. Shielding is off because the wide line's own edges would hide every wide-to-wide pair.
    half = math.ceil(rule.width / dbu / 2 - 1e-6)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round(SEARCH_FACTOR * rule.space / dbu), False, db.Metrics.Euclidian,
                                   None, round(rule.run / dbu) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return round(min(distances) * dbu, 6) if distances else None


# FIGURES

def measure(layout, top):
    """({figure: value}, violations and checks that could not run, notes). A value of None means that no
    shape falls under the rule, and NaN that the check could not run."""
    figures, problems, notes = {}, [], []

    try:
        distance = tie_distance(layout, top)
    except RulesError as error:
        distance = math.nan
        problems.append(f"LU.b: {error}")
    margin = None if distance is None else round(TIE_REACH_UM - distance, 6)
    figures.update(lu_b_max_um=distance, lu_b_margin_um=margin)
    if distance is None:
        notes.append("LU.b: no N+ Activ outside NWell, so no shape falls under the rule")
    elif margin < 0:
        problems.append(f"LU.b: N+ Activ lies {distance:g} um from the nearest substrate tie, above {TIE_REACH_UM:g} um")

    for rule in WIDE_RULES:
        try:
            space = wide_space(layout, top, rule)
        except RulesError as error:
            space = math.nan
            problems.append(f"{rule.name}: {error}")
        margin = None if space is None else round(space - rule.space, 6)
        figures[f"{rule.figure}_space_min_um"] = space
        figures[f"{rule.figure}_space_margin_um"] = margin
        if space is None:
            notes.append(f"{rule.name}: no {rule.layer} shape pair falls under the rule (no line within "
                         f"{SEARCH_FACTOR * rule.space:g} um of a line wider than {rule.width:g} um "
                         f"over a parallel run above {rule.run:g} um)")
        elif margin < 0:
            problems.append(f"{rule.name}: {rule.layer} space {space:g} um beside a line wider than {rule.width:g} um, "
                            f"below {rule.space:g} um")
    return figures, problems, notes


def text(value):
    if value is None:
        return "none"
    return f"{value:.6g}" if math.isfinite(value) else "failed"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m heron_wake.rules",
                                     description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed where the file holds more than one")
    options = parser.parse_args(arguments)
    try:
        layout, top = load(options.gds, options.cell)
    except RulesError as error:
        raise SystemExit(f"rules: {error}") from None

    figures, problems, notes = measure(layout, top)
    for name, value in figures.items():
        print(f"{name} = {text(value)}")
    for line in notes + problems:
        print(f"rules: {line}", file=sys.stderr)
    if problems:
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
