"""trim_sar through the stock OpenROAD flow, and its figures from the flow's own reports."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CORES = 2
STAGES = Path("ihp-sg13g2") / "trim_sar" / "base"


def violations(text):
    """Routing violations left by the detailed router: the count of its last iteration."""
    counts = re.findall(r"(?m)^\s*\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text)
    if not counts:
        raise WaveformError("the detailed router's log gives no count of violations")
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", text):
        raise WaveformError("the detailed router's log does not reach the end of routing")
    try:
        return int(counts[-1])
    except ValueError:
        raise WaveformError(f"the detailed router's count of violations, {counts[-1]!r}, is not a number") from None


def worst_slack(text):
    """Worst setup and hold slack in ns over both corners, from the report that the flow's last step adds."""
    if not re.search(r"(?m)^finish report_worst_slack -max -min$", text):
        raise WaveformError("the slack report has no report_worst_slack section")
    found = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        lines = re.findall(rf"(?m)^worst slack {kind} (.*)$", text)
        if len(lines) != 1:
            raise WaveformError(f"the slack report gives {len(lines)} lines of {kind} slack, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise WaveformError(f"worst slack {kind} {lines[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise WaveformError(f"worst slack {kind} {lines[0]!r} is not finite")
        found[name] = value
    return found


def figures(work):
    """The flow's figures from its log and report folders."""
    route_log = Path(work) / "logs" / STAGES / "5_2_route.log"
    slack_report = Path(work) / "reports" / STAGES / "6_worst_slack.rpt"
    for path in (route_log, slack_report):
        if not path.is_file():
            raise WaveformError(f"{path}: no such file")
    slack = worst_slack(slack_report.read_text(errors="replace"))
    return {
        "violations": violations(route_log.read_text(errors="replace")),
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
    }


def run(work=WORK):
    """The flow from RTL to the final report, in a fresh folder."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # Yosys's abc can hang with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise SystemExit(f"flow: the flow stopped with exit code {result.returncode}; see {work / 'flow.log'}")


def main(arguments):
    if arguments[:1] == ["--report"]:
        if len(arguments) != 2:
            raise SystemExit("flow: --report takes the flow's folder")
        work = Path(arguments[1])
    elif arguments:
        raise SystemExit(f"flow: unknown arguments {' '.join(arguments)}")
    else:
        work = WORK
        run(work)
    try:
        found = figures(work)
    except WaveformError as error:
        raise SystemExit(f"flow: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main(sys.argv[1:])
