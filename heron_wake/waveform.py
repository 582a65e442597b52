"""Reading ngspice output that the benches write."""

import math
import os
import re
from pathlib import Path

import numpy as np


LOGIC_FLOOR = 0.25  # V, the least level that counts as high however low the rail


class WaveformError(ValueError):
    """A file that a measurement needs is missing, empty or garbled."""


def read_columns(path, names):
    """Read a wrdata file as {name: array}. ngspice writes a time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    if not path.read_text(errors="replace").strip():
        raise WaveformError(f"{path}: empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from None
    if table.size == 0:
        raise WaveformError(f"{path}: empty")
    if table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    columns = {"time": table[:, 0]}
    columns.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    if np.any(np.diff(columns["time"]) < 0):
        raise WaveformError(f"{path}: the first column does not rise")
    return columns


def read_values(text, names):
    """The last value printed as 'name = number' for each name; a name that is missing or not a number fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise WaveformError(f"{name} was not printed")
        try:
            value = float(matches[-1])
        except ValueError:
            raise WaveformError(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(value):
            raise WaveformError(f"{name} = {matches[-1]} is not finite")
        found[name] = value
    return found


def first_edge(time, signal, reference, rising, after=0.0):
    """Time of the first crossing of signal through reference (a scalar or an array) after the given time."""
    time, difference = np.asarray(time, float), np.asarray(signal, float) - np.asarray(reference, float)
    if time.ndim != 1 or difference.shape != time.shape or len(time) < 2:
        raise WaveformError("an edge needs a time column and a signal of the same length, two points at least")
    above = difference > 0
    crossed = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    crossed &= time[1:] > after
    if not crossed.any():
        return None
    index = int(np.argmax(crossed))
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def logic_level(rail):
    """pgood counts as high above half the rail, but never below LOGIC_FLOOR: while the rail starts no gate reads it."""
    return np.maximum(np.asarray(rail, float) / 2, LOGIC_FLOOR)


def read_log(folder):
    """The deck's printed lines, from run.log in the run folder."""
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"no run.log in {folder}")
    return log.read_text(errors="replace")


def report(bench, figures, names, arguments, read=None):
    """A post script's main: read the run folder (the argument, else SIGNOFF_DIR) and print its figures.
    figures takes what read(folder) returns, by default the columns of BENCH.txt. A figure that the circuit
    did not produce prints as failed, which signoff reads as no value."""
    given = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not given or not Path(given).is_dir():
        raise SystemExit(f"{bench}: give the run folder, or run under signoff with SIGNOFF_DIR set")
    folder = Path(given)
    try:
        found = figures(read(folder) if read else read_columns(folder / f"{bench}.txt", names))
    except WaveformError as error:
        raise SystemExit(f"{bench}: {error}") from None
    for name, value in found.items():
        print(f"{name} = " + (f"{value:.6g}" if math.isfinite(value) else "failed"))
