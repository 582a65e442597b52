"""Highest rail, gaps and device stress of the clamp bench, from the lines that its deck prints."""

import math
import re
import sys

from .waveform import WaveformError, read_values, read_log, report

# Oxide of every device that the deck must report. The SG13G2 Process Specification (sections 2.1, 2.2, 2.4
# and 2.5) and the kit's corner library headers give the ratings.
DEVICES = {
    "mp_switch_p": "hv", "mn_switch_p": "hv", "mp_switch_n": "hv", "mn_switch_n": "hv",
    "mn_feedback_gp_upper_p": "hv", "mn_feedback_gp_lower_p": "hv", "mn_feedback_gp_upper_n": "hv",
    "mn_feedback_gp_lower_n": "hv", "mn_feedback_gn_upper_p": "hv", "mn_feedback_gn_lower_p": "hv",
    "mn_feedback_gn_upper_n": "hv", "mn_feedback_gn_lower_n": "hv",
    "mp_feedforward_gp_p": "lv", "mp_feedforward_gp_n": "lv", "mp_feedforward_gn_p": "lv", "mp_feedforward_gn_n": "lv",
    "mp_diode": "lv", "mp_mirror": "lv", "mp_gain": "lv", "mn_gain": "lv", "mn_shunt": "lv",
    "mn_clamp_p": "lv", "mn_clamp_n": "lv", "mn_clamp_hp": "lv", "mn_clamp_hn": "lv",
    "mn_env_p": "lv", "mn_env_n": "lv", "mn_half_p": "lv", "mn_half_n": "lv",
}
WELLS = ("xp", "xn", "gn_p", "gn_n")
MODES = ("full", "fast", "held")
END_GUARD_S = 0.5e-6    # a highest rail this close to the end of the run may still be rising


def stress(text):
    """{device: (oxide, |Vgs|, |Vgd|, |Vds|)}. Every device of DEVICES must appear once, with its oxide."""
    found = {}
    for device, oxide, *values in re.findall(r"(?m)^stress\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        if device not in DEVICES:
            raise WaveformError(f"stress line for {device}, which the device table does not hold")
        if oxide != DEVICES[device]:
            raise WaveformError(f"stress line gives {device} as {oxide}, the device table as {DEVICES[device]}")
        if device in found:
            raise WaveformError(f"two stress lines for {device}")
        try:
            numbers = tuple(float(value) for value in values)
        except ValueError:
            raise WaveformError(f"stress line of {device} holds a value that is not a number") from None
        if not all(math.isfinite(number) and number >= 0 for number in numbers):
            raise WaveformError(f"stress line of {device} holds a negative or infinite value")
        found[device] = (oxide, *numbers)
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise WaveformError(f"no stress line for {missing[0]}")
    return found


def wells(text):
    """Largest forward bias of the RF nodes' NWells to the substrate. Every well of WELLS must appear once."""
    rows = re.findall(r"(?m)^well\s+(\S+)\s+(\S+)\s*$", text)
    names = [name for name, _ in rows]
    for well in WELLS:
        if names.count(well) != 1:
            raise WaveformError(f"{names.count(well)} well lines for {well}, not one")
    try:
        return max(float(value) for _, value in rows)
    except ValueError:
        raise WaveformError("a well line holds a value that is not a number") from None


def mode(text):
    modes = re.findall(r"(?m)^clamp_mode\s+(\S+)\s*$", text)
    if len(modes) != 1 or modes[0] not in MODES:
        raise WaveformError(f"the run names no single mode of {', '.join(MODES)}")
    return modes[0]


def peak(text):
    """The highest rail and its time, from the deck's measure line, which gives 'at='."""
    lines = re.findall(r"(?m)^\s*peak_v\s*=\s*(\S+)\s+at=\s*(\S+)", text)
    if len(lines) != 1:
        raise WaveformError("the highest rail was not measured once")
    try:
        level, moment = (float(value) for value in lines[0])
    except ValueError:
        raise WaveformError(f"peak_v = {lines[0][0]} at {lines[0][1]} is not a number") from None
    return level, moment


def stress_figures(text, valid=True):
    """lv_stress_v holds the gate (|Vgs|, |Vgd|) of the thin-oxide devices, lv_vds_v their |Vds|, hv_stress_v all three
    of the thick-oxide ones. With valid False they print as failed."""
    devices = stress(text)
    lv = [levels for oxide, *levels in devices.values() if oxide == "lv"]
    hv = [levels for oxide, *levels in devices.values() if oxide == "hv"]
    found = {
        "lv_stress_v": max(max(gs, gd) for gs, gd, _ in lv),
        "lv_vds_v": max(ds for _, _, ds in lv),
        "lv_vgs_max_v": max(gs for gs, _, _ in lv),
        "lv_vgd_max_v": max(gd for _, gd, _ in lv),
        "hv_stress_v": max(max(levels) for levels in hv) if hv else math.nan,
    }
    if not valid:
        found = dict.fromkeys(found, math.nan)
    found.update({f"stress_{device}_v": max(levels) for device, (_, *levels) in devices.items()})
    return found


def figures(text):
    run = mode(text)
    found = {}
    if run == "held":
        surplus = read_values(text, ("held_surplus_ua",))["held_surplus_ua"]
        # Below zero the rectifier does not hold the rail at that power, so the stress would read low.
        if surplus < 0:
            print(f"clamp: the rectifier falls {-surplus:.3g} uA short of holding the rail", file=sys.stderr)
        found["held_surplus_ua"] = surplus
        found.update(stress_figures(text, valid=surplus >= 0))
    else:
        level, moment = peak(text)
        end = 1e-6 * read_values(text, ("end_us",))["end_us"]
        if moment > end - END_GUARD_S:
            print(f"clamp: the rail peaks at {1e6 * moment:.3f} us, in the run's last 0.5 us", file=sys.stderr)
        found["rail_max_v"] = level if moment <= end - END_GUARD_S else math.nan
        found["rail_max_at_us"] = 1e6 * moment
        if run == "full":
            values = read_values(text, ("cold_max_v", "cold_end_v", "gap_min_v", "gap_mid_min_v"))
            found.update({
                "rail_cold_max_v": values["cold_max_v"],
                "rail_cold_end_v": values["cold_end_v"],
                "gap_min_v": values["gap_min_v"],
                "gap_mid_min_v": values["gap_mid_min_v"],
            })
        found.update(stress_figures(text))
    found["well_forward_v"] = wells(text)
    return found


def main(arguments):
    report("clamp", figures, None, arguments, read=read_log)


if __name__ == "__main__":
    main(sys.argv[1:])
