"""Highest rail and device stress of the clamp bench, from the lines that its deck prints."""

import math
import re
import sys

from .waveform import WaveformError, read_values, report

PHASES = ("cold", "settled")
DEVICES = (
    "mp_switch_p", "mn_switch_p", "mp_switch_n", "mn_switch_n",
    "mp_feedforward_gp_p", "mp_feedforward_gp_n", "mp_feedforward_gn_p", "mp_feedforward_gn_n",
    "mp_diode", "mp_mirror", "mp_gain", "mn_gain", "mn_shunt",
)
KINDS = ("vgs", "vgd", "vds")
WELLS = ("xp", "xn", "gn_p", "gn_n")
STILL_MV_US = 0.2   # a settled rail moves less than this over the last 2 us


def stress(text):
    """{device: (|Vgs|, |Vgd|, |Vds|)}, the largest over both phases. Every device must appear in every phase."""
    found = {}
    for phase, device, *values in re.findall(r"(?m)^stress\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        try:
            numbers = tuple(float(value) for value in values)
        except ValueError:
            raise WaveformError(f"stress line of {device} in {phase} holds a value that is not a number") from None
        if not all(math.isfinite(number) and number >= 0 for number in numbers):
            raise WaveformError(f"stress line of {device} in {phase} holds a negative or infinite value")
        found.setdefault(device, {})[phase] = numbers
    for device in DEVICES:
        for phase in PHASES:
            if phase not in found.get(device, {}):
                raise WaveformError(f"no stress line for {device} in the {phase} run")
    return {device: tuple(max(found[device][phase][kind] for phase in PHASES) for kind in range(3))
            for device in DEVICES}


def wells(text):
    """Largest forward bias of the feedforward NWells to the substrate over both phases."""
    rows = {phase: values for phase, *values in re.findall(r"(?m)^well\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)}
    missing = [phase for phase in PHASES if phase not in rows]
    if missing:
        raise WaveformError(f"no well line in the {missing[0]} run")
    try:
        return max(float(value) for phase in PHASES for value in rows[phase])
    except ValueError:
        raise WaveformError("a well line holds a value that is not a number") from None


def figures(text):
    """rail_max_v is the larger of the cold-start overshoot and the settled rail, and failed while the rail moves."""
    values = read_values(text, ("cold_max_v", "cold_end_v", "settled_v", "slope_mv_us"))
    settled = abs(values["slope_mv_us"]) <= STILL_MV_US
    rail_max = max(values["cold_max_v"], values["settled_v"]) if settled else math.nan
    if not settled:
        print(f"clamp: the rail still moves {values['slope_mv_us']:.3g} mV/us at the end of the settled run", file=sys.stderr)
    devices = stress(text)
    worst = {kind: max(levels[index] for levels in devices.values()) for index, kind in enumerate(KINDS)}
    found = {
        "rail_max_v": rail_max,
        "rail_cold_max_v": values["cold_max_v"],
        "rail_cold_end_v": values["cold_end_v"],
        "rail_settled_v": values["settled_v"],
        "rail_slope_mv_us": values["slope_mv_us"],
        "lv_stress_v": max(worst.values()),
    }
    found.update({f"lv_{kind}_max_v": level for kind, level in worst.items()})
    found.update({f"lv_{device}_v": max(levels) for device, levels in devices.items()})
    found["well_forward_v"] = wells(text)
    return found


def read_log(folder):
    """The deck's printed lines, from run.log in the run folder."""
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"no run.log in {folder}")
    return log.read_text(errors="replace")


def main(arguments):
    report("clamp", figures, None, arguments, read=read_log)


if __name__ == "__main__":
    main(sys.argv[1:])
