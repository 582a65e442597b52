"""The trim bench: the tester's search at 25 C, then the power-good thresholds of the same sample at its own temperature."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from heron_wake.waveform import WaveformError, first_edge, logic_level, read_columns

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SEARCH_RAIL = 0.95       # V, forced by the tester
SEARCH_TEMP = 25.0       # C
SEARCH_US = 150          # start at 5 us, then 4 bits of 33 clocks at 1 MHz
FUSE_LEVEL = 0.9         # V
NOMINAL_CODE = 8
BITS = ("code3", "code2", "code1", "code0")
TRIMS = ("trim3", "trim2", "trim1", "trim0")

# Rail after the search: cold start to 0.90 V in 1 us and 40 us there, then ramps of 0.5 mV/us through the
# windows where the thresholds can lie, so that the comparator's delay costs less than 0.2 %.
RAIL_TRIMMED = [(0, 0), (1, 0.90), (41, 0.90), (51, 0.92), (181, 0.985), (206, 1.03), (246, 0.91), (466, 0.80), (476, 0.78)]
RAIL_UNTRIMMED = [(0, 0), (1, 0.90), (41, 0.90), (241, 1.00), (256, 1.03)]
# Forced codes, for the checks only: 0.80 V cold start, then 1 mV/us up to 1.08 V and down to 0.70 V, which holds
# both thresholds of every code.
RAIL_WIDE = [(0, 0), (1, 0.80), (41, 0.80), (321, 1.08), (331, 1.10), (371, 1.00), (671, 0.70)]
CHECK_TEMP = 25.0        # C
CHECK_CODES = (3, 13)
TARGET_V = 0.95
SEARCH_COLUMNS = [*BITS, "done", "vrail"]
THRESHOLD_COLUMNS = ["vrail", "pgood", *TRIMS, "hold"]

# Fuses are held at 0000 through the first evaluation of each analysis, then set. The Verilator shim keeps the
# last outputs of the previous analysis in a static table and sends only changes, so a code equal to the one
# that the search left would never reach the buffers.
FLUSH = "alter @vstart[pwl] = [ 0 0 0.1u 0 0.12u {level} 0.2u {level} 0.22u 0 ]"
FUSE = "alter @vfuse{bit}[pwl] = [ 0 0 0.3u 0 0.32u {level} ]"

DECK = """\
* trim search and power-good threshold
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.include "trim_logic.spice"

* RAIL AND REFERENCE
vrail vrail 0 pwl(0 {search_rail} 1 {search_rail})
vref_source vref_source 0 {{vref}}
rref vref_source vref 10k

* BLOCKS
* The demodulator is ib_demod's own load; the tester has no carrier, so its RF pins are grounded.
xbias vrail 0 ib_pg ib_demod bias
xdemod 0 0 vrail 0 ib_demod data demodulator
xdata_load data_bar data vrail 0 sg13g2_inv_1
xpg vrail 0 vref ib_pg trim3 trim2 trim1 trim0 hold pgood power_good
xlogic vrail 0 clk rst_n start pgood fuse3 fuse2 fuse1 fuse0 trim3 trim2 trim1 trim0 hold code3 code2 code1 code0 done trim_logic

* TEST PINS
* The macro's long-channel pull-downs, as in heron_wake, with the tester's drivers behind 1 kOhm.
xpull_rst_n rst_n vrail 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1
xpull_start start vrail 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1
xpull_clk clk vrail 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1
rclk clk_drive clk 1k
rrst_n rst_n_drive rst_n 1k
rstart start_drive start 1k

* TESTER
* 1 MHz clock with 10 ns edges during the search alone, at the forced rail's level.
vclk clk_drive 0 pwl({clock})
vrst_n rst_n_drive 0 pwl(0 0 3u 0 3.02u {search_rail})
vstart start_drive 0 pwl(0 0 5u 0 5.02u {search_rail} 7u {search_rail} 7.02u 0)
vfuse3 fuse3 0 pwl(0 0 1 0)
vfuse2 fuse2 0 pwl(0 0 1 0)
vfuse1 fuse1 0 pwl(0 0 1 0)
vfuse0 fuse0 0 pwl(0 0 1 0)

.control
set num_threads=1
* ngspice drops trtol to 1 for XSPICE devices, and gear then stalls at the hysteresis edge. The default of 7 is kept.
set xtrtol=7
* Gear stalled at the untrimmed rising edge of one mismatch sample (timestep 1e-18 s), and with maxord=1 ngspice
* aborts on a bad free when set before the search. Trapezoidal integration steps through that edge, and on that
* sample it gave the code and thresholds of a backward Euler run within 0.04 mV.
option method=trap

* SEARCH
option temp={search_temp}
tran 0.2u {search_us}u
wrdata search.txt {search_vectors}
let last = length(time) - 1
let half = v(vrail)[last] / 2
let level3 = {fuse_level} * (v(code3)[last] gt half)
let level2 = {fuse_level} * (v(code2)[last] gt half)
let level1 = {fuse_level} * (v(code1)[last] gt half)
let level0 = {fuse_level} * (v(code0)[last] gt half)

* TRIMMED
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @vrst_n[pwl] = [ 0 0 1 0 ]
{trimmed}
* UNTRIMMED
{untrimmed}{checks}.endc
.end
"""

THRESHOLD = """{fuses}
alter @vrail[pwl] = [ {rail} ]
option temp={temp}
tran 1u {stop_us}u
wrdata {name}.txt {vectors}
"""

# The searched code on the fuses, from the levels that the search left in its plot.
CARRIED = "\n".join(f"alter @vfuse{bit}[pwl] = [ 0 0 0.3u 0 0.32u $&level{bit} ]" for bit in (3, 2, 1, 0))


class TrimError(RuntimeError):
    """The bench could not run, or its waveforms do not hold the measurement."""


class Missed(TrimError):
    """The circuit ran but did not do what is measured, so the figures that rest on it have no value."""


# MEASUREMENT

def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def read_code(columns, names=BITS):
    """The code on four rail-level outputs at the end of a run, MSB first, against half the rail."""
    half = columns["vrail"][-1] / 2
    if half < 0.2:
        raise TrimError(f"the rail ends at {2 * half:.3f} V, too low to read the code")
    code = 0
    for name in names:
        code = 2 * code + int(columns[name][-1] > half)
    return code


def code_at(columns, when, names=TRIMS):
    half = value_at(columns["time"], columns["vrail"], when) / 2
    code = 0
    for name in names:
        code = 2 * code + int(value_at(columns["time"], columns[name], when) > half)
    return code


def threshold(columns, code, what):
    """Rail at the first rising pgood edge and at the next falling one; fall is None where the run ends first."""
    time, rail = columns["time"], columns["vrail"]
    level = logic_level(rail)
    rise = first_edge(time, columns["pgood"], level, rising=True)
    if rise is None:
        raise Missed(f"{what}: pgood never rose (highest rail {rail.max():.3f} V)")
    carried = code_at(columns, rise)
    if carried != code:
        raise TrimError(f"{what}: trim reads {carried:04b} at the pgood edge, not the code {code:04b}")
    fall = first_edge(time, columns["pgood"], level, rising=False, after=rise)
    return value_at(time, rail, rise), None if fall is None else value_at(time, rail, fall)


def measure(search, trimmed, untrimmed):
    """The figures of one run from its three waveform files: the search, then the trimmed and untrimmed ramps.
    A figure that the circuit did not produce is nan, and its reason is in the returned list of misses."""
    figures = dict.fromkeys(("code", "rise_v", "fall_v", "hyst_mv", "rise_untrimmed_v"), math.nan)
    misses = []
    search = read_columns(search, SEARCH_COLUMNS)
    trimmed = read_columns(trimmed, THRESHOLD_COLUMNS)
    untrimmed = read_columns(untrimmed, THRESHOLD_COLUMNS)

    try:
        if search["done"][-1] < search["vrail"][-1] / 2:
            raise Missed("the search did not finish: done is low at the end of the search")
        figures["code"] = read_code(search)
        rise, fall = threshold(trimmed, figures["code"], "trimmed")
        figures["rise_v"] = rise
        if fall is None:
            raise Missed(f"trimmed: pgood rose at {rise:.4f} V and never fell")
        figures["fall_v"], figures["hyst_mv"] = fall, 1000 * (rise - fall)
    except Missed as miss:
        misses.append(str(miss))

    try:
        figures["rise_untrimmed_v"], _ = threshold(untrimmed, NOMINAL_CODE, "untrimmed")
    except Missed as miss:
        misses.append(str(miss))
    return figures, misses


def check_figures(folder, figures):
    """Figures of --checks, from the run's extra waveform files and the figures of measure().
    A figure that the circuit did not produce is nan, and its reason is in the returned list of misses."""
    found = dict.fromkeys(("rise_25c_v", "below_target_mv", "step_mv", "carried_steps", "rise_code0_v", "code0_shift_pct",
                           *(f"{name}_code{code}_{unit}" for code in CHECK_CODES
                             for name, unit in (("rise", "v"), ("fall", "v"), ("hyst", "mv")))), math.nan)
    misses = []
    code = figures["code"]
    carried = read_columns(folder / "carried25.txt", THRESHOLD_COLUMNS)
    forced = {number: read_columns(folder / f"code{number}.txt", THRESHOLD_COLUMNS) for number in (0, *CHECK_CODES)}

    try:
        if math.isnan(code):
            raise Missed("carried25: the search gave no code")
        found["rise_25c_v"], _ = threshold(carried, int(code), "carried25")
        found["below_target_mv"] = 1000 * (TARGET_V - found["rise_25c_v"])
    except Missed as miss:
        misses.append(str(miss))

    try:
        found["rise_code0_v"], _ = threshold(forced[0], 0, "code0")
        found["code0_shift_pct"] = 100 * (found["rise_code0_v"] / figures["rise_v"] - 1)
    except Missed as miss:
        misses.append(str(miss))

    for number in CHECK_CODES:
        try:
            rise, fall = threshold(forced[number], number, f"code{number}")
            found[f"rise_code{number}_v"] = rise
            if fall is None:
                raise Missed(f"code{number}: pgood rose at {rise:.4f} V and never fell")
            found[f"fall_code{number}_v"], found[f"hyst_code{number}_mv"] = fall, 1000 * (rise - fall)
        except Missed as miss:
            misses.append(str(miss))
    low, high = CHECK_CODES
    found["step_mv"] = 1000 * (found[f"rise_code{high}_v"] - found[f"rise_code{low}_v"]) / (high - low)
    # Trimmed at 25 C, the carried code must put the threshold at most one step below the target.
    found["carried_steps"] = found["below_target_mv"] / found["step_mv"]
    return found, misses


# BENCH

def cosim_library(folder):
    """trim_sar built by Verilator for d_cosim, since Icarus will not start a second time in one ngspice process."""
    source = ROOT / "rtl" / "trim_sar.sv"
    built = ROOT / "build" / "rtl" / "trim_sar.so"
    if built.is_file() and built.stat().st_mtime >= source.stat().st_mtime:
        return built
    print(f"note: {built.relative_to(ROOT)} is missing or older than its source, so it is built in the run folder", file=sys.stderr)
    work = folder / "verilator"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    # vlnggen takes the module's name from a .v file.
    shutil.copy(source, work / "trim_sar.v")
    done = subprocess.run(["ngspice", "vlnggen", "trim_sar.v"], cwd=work, capture_output=True, text=True)
    (work / "vlnggen.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (work / "trim_sar.so").is_file():
        raise TrimError(f"Verilator could not build trim_sar; see {work / 'vlnggen.log'}")
    return work / "trim_sar.so"


def logic_deck(library):
    """bench/trim_logic.spice with its Icarus model line turned to the Verilator library."""
    text = (ROOT / "bench" / "trim_logic.spice").read_text()
    model = r'(?m)^\.model\s+trim_sar_cosim\s+d_cosim\b.*$'
    if len(re.findall(model, text)) != 1:
        raise TrimError("bench/trim_logic.spice has no single .model line for trim_sar_cosim")
    return re.sub(model, f'.model trim_sar_cosim d_cosim simulation="{library}"', text)


def clock(level, start_us=2, stop_us=SEARCH_US, edge_us=0.01):
    """PWL points of the tester's 1 MHz clock from start_us until stop_us, low before and after."""
    points = [(0, 0)]
    for period in range(start_us, stop_us - 1):
        points += [(period, 0), (period + edge_us, level), (period + 0.5, level), (period + 0.5 + edge_us, 0)]
    return pwl(points)


def pwl(points):
    return " ".join(f"{time:g}u {volts:g}" for time, volts in points)


def fuses(code):
    """Fuse inputs set to a code at the start of an analysis, after the flush that the shim needs."""
    lines = [FLUSH.format(level=FUSE_LEVEL)]
    lines += [FUSE.format(bit=3 - index, level=FUSE_LEVEL * int(bit == "1")) for index, bit in enumerate(f"{code:04b}")]
    return "\n".join(lines)


def analysis(name, fuse_lines, rail, temp):
    """One threshold analysis: fuses set, the rail ramped, its waveforms written to name.txt."""
    return THRESHOLD.format(fuses=fuse_lines, rail=pwl(rail), temp=temp, stop_us=rail[-1][0], name=name,
                            vectors=" ".join(f"v({column})" for column in THRESHOLD_COLUMNS))


def write_deck(folder, header, netlist, temp, checks=False):
    library = folder / "trim_sar.so"
    library.unlink(missing_ok=True)
    library.symlink_to(cosim_library(folder))
    (folder / "trim_logic.spice").write_text(logic_deck("./trim_sar.so"))
    carried = FLUSH.format(level=FUSE_LEVEL) + "\n" + CARRIED
    extra = ""
    if checks:
        # The carried code again at 25 C, code 0000 at the run's temperature, and two codes near the ends at 25 C.
        # setplot: the levels live in the search's plot.
        extra = "\n* CARRIED CODE AT 25 C\nsetplot tran1\n" + analysis("carried25", carried, RAIL_TRIMMED, CHECK_TEMP)
        for code, at in ((0, temp), *((code, CHECK_TEMP) for code in CHECK_CODES)):
            extra += f"\n* CODE {code:04b} AT {at:g} C\n" + analysis(f"code{code}", fuses(code), RAIL_WIDE, at)
    deck = DECK.format(
        header=header, netlist=netlist, stdcells=Path(os.environ["PDK_ROOT"]) / STDCELLS, search_rail=SEARCH_RAIL,
        clock=clock(SEARCH_RAIL), search_temp=SEARCH_TEMP, search_us=SEARCH_US, fuse_level=FUSE_LEVEL,
        search_vectors=" ".join(f"v({name})" for name in SEARCH_COLUMNS),
        trimmed=analysis("trimmed", carried, RAIL_TRIMMED, temp),
        untrimmed=analysis("untrimmed", fuses(NOMINAL_CODE), RAIL_UNTRIMMED, temp), checks=extra)
    (folder / "trim.sp").write_text(deck)


def simulate(folder):
    for name in ("search.txt", "trimmed.txt", "untrimmed.txt", "carried25.txt", *(f"code{code}.txt" for code in (0, *CHECK_CODES))):
        (folder / name).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|can not be reused", line)]
    if done.returncode != 0 or errors:
        raise TrimError(f"ngspice failed ({errors[0] if errors else f'exit code {done.returncode}'}); see {folder / 'trim.log'}")


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise TrimError(f"SIGNOFF_{name} is not set; the trim bench runs under signoff")
    return value


def main(arguments):
    if arguments not in ([], ["--checks"]):
        print("trim bench: the only option is --checks", file=sys.stderr)
        return 2
    checks = arguments == ["--checks"]
    try:
        folder = Path(environment("DIR"))
        temp = float(environment("TEMP"))
        if "PDK_ROOT" not in os.environ:
            raise TrimError("PDK_ROOT is not set")
        write_deck(folder, environment("HEADER"), environment("NETLIST"), temp, checks)
        simulate(folder)
        figures, misses = measure(folder / "search.txt", folder / "trimmed.txt", folder / "untrimmed.txt")
        if checks:
            found, more = check_figures(folder, figures)
            figures.update(found)
            misses += more
    except (TrimError, WaveformError, OSError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"trim bench: {miss}")
    for name, value in figures.items():
        digits = 0 if name == "code" else 2 if name.endswith(("_mv", "_pct")) else 5
        print(f"{name} = " + ("failed" if math.isnan(value) else f"{value:.{digits}f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
