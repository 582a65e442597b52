"""Shunt current while the rail rises through 0.5 to 1.15 V after a cold start, from the lines that the rise deck prints."""

import sys

from .waveform import WaveformError, read_values, report

NAMES = ("rise_low_us", "rise_high_us", "rise_shunt_ua", "end_us")


def figures(text):
    values = read_values(text, NAMES)
    low, high, end = values["rise_low_us"], values["rise_high_us"], values["end_us"]
    if not 0 <= low < high <= end:
        raise WaveformError(f"the rail passes 0.5 V at {low:.4g} us and 1.15 V at {high:.4g} us in a run of "
                            f"{end:.4g} us, not in that order")
    return {"rise_shunt_ua": values["rise_shunt_ua"], "rise_time_us": high - low}


def read_log(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"no run.log in {folder}")
    return log.read_text(errors="replace")


def main(arguments):
    report("rise", figures, None, arguments, read=read_log)


if __name__ == "__main__":
    main(sys.argv[1:])
