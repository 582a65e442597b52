"""Adds the NWell capacitance of the rectifier's wells to the extracted rectifier_core, since Magic's capacitance
extraction carries no well junction."""

import argparse
import re
import sys
from pathlib import Path

WELL = re.compile(r"^x(well_\w+)\s+(\w+)\s+(\w+)\s+cparasitic\s+(c=\S+)\s*$", re.IGNORECASE)


class WellsError(ValueError):
    """A netlist that the merge needs is missing, garbled or lacks a subcircuit, well or net."""


def subcircuit(text, name):
    """(ports, body lines, index of the .subckt line, index of the .ends line) of one subcircuit."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise WellsError(f"no .subckt {name}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise WellsError(f".subckt {name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end], start, end


def wells(schematic, cell="rectifier"):
    """The well loads (name, net, ground, value) of the schematic's cell."""
    _, body, _, _ = subcircuit(schematic, cell)
    found = []
    for line in body:
        if line.lower().startswith("xwell_"):
            match = WELL.match(line.strip())
            if not match:
                raise WellsError(f"unreadable well load: {line.strip()}")
            found.append(match.groups())
    if not found:
        raise WellsError(f"no well loads (Xwell_) in .subckt {cell}")
    return found


def merge(extracted, loads, top="rectifier_core", instance="xrectifier"):
    """The extracted netlist with one capacitor for each well load inside the top cell, written as the
    extraction writes its own wiring capacitance."""
    ports, body, _, end = subcircuit(extracted, top)
    nets = {token for line in body for token in line.split()[1:]}
    added = []
    for name, net, ground, value in loads:
        if any(line.lower().startswith(f"c{name.lower()} ") for line in body):
            raise WellsError(f"{top} already holds a load named {name}")
        pins = []
        for node in (net, ground):
            flat = node if node in ports else f"{instance}_{node}"
            if flat not in nets and flat not in ports:
                raise WellsError(f"no net {flat} in the extracted {top}")
            pins.append(flat)
        added.append(f"C{name} {pins[0]} {pins[1]} {value.split('=', 1)[1]}")
    lines = extracted.splitlines()
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m heron_wake.wells",
                                     description="Add the rectifier's well loads to the extracted rectifier_core.")
    parser.add_argument("extracted")
    parser.add_argument("schematic", help="the rectifier's netlist from xschem")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    try:
        texts = [Path(path).read_text() for path in (options.extracted, options.schematic)]
        result = merge(texts[0], wells(texts[1]))
    except (OSError, WellsError) as error:
        raise SystemExit(f"wells: {error}") from None
    Path(options.output).write_text(result)


if __name__ == "__main__":
    main(sys.argv[1:])
