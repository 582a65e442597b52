import shutil
from pathlib import Path

import pytest

from heron_wake import flow
from heron_wake.waveform import WaveformError

CASES = Path(__file__).parent / "cases" / "flow"
CLEAN = CASES / "clean"
ROUTE = CLEAN / "logs" / flow.STAGES / "5_2_route.log"
SLACK = CLEAN / "reports" / flow.STAGES / "6_worst_slack.rpt"


# KNOWN REPORTS

def test_clean_run_gives_its_figures():
    assert flow.figures(CLEAN) == {"violations": 0, "setup_slack_ns": 199.076, "hold_slack_ns": 0.116}


def test_the_last_iteration_counts():
    # the clean run's router went through 50, 5 and 5 violations before 0
    text = ROUTE.read_text().replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.violations(text) == 3


def test_setup_and_hold_keep_their_places():
    text = "finish report_worst_slack -max -min\nworst slack max -0.250\nworst slack min 12.5\n"
    assert flow.worst_slack(text) == {"setup": -0.25, "hold": 12.5}
    text = "finish report_worst_slack -max -min\nworst slack max 12.5\nworst slack min -0.250\n"
    assert flow.worst_slack(text) == {"setup": 12.5, "hold": -0.25}


def test_main_prints_the_figures(capsys):
    flow.main(["--report", str(CLEAN)])
    assert capsys.readouterr().out == "violations = 0\nsetup_slack_ns = 199.076\nhold_slack_ns = 0.116\n"


# MISSING SECTIONS

def test_a_router_log_without_a_count_fails():
    text = "\n".join(line for line in ROUTE.read_text().splitlines() if "DRT-0199" not in line)
    with pytest.raises(WaveformError, match="no count"):
        flow.violations(text)


def test_a_router_that_stopped_before_the_end_fails():
    text = ROUTE.read_text().split("[INFO DRT-0198]")[0]
    with pytest.raises(WaveformError, match="does not reach the end"):
        flow.violations(text)


def test_a_slack_report_without_its_section_fails():
    text = SLACK.read_text().replace("finish report_worst_slack -max -min\n", "")
    with pytest.raises(WaveformError, match="no report_worst_slack section"):
        flow.worst_slack(text)


def test_a_slack_report_without_hold_fails():
    text = "".join(line for line in SLACK.read_text().splitlines(True) if "min" not in line.split()[-2:])
    with pytest.raises(WaveformError, match="0 lines of min slack"):
        flow.worst_slack("finish report_worst_slack -max -min\n" + text)


def test_a_missing_report_fails(tmp_path):
    shutil.copytree(CLEAN, tmp_path / "run")
    (tmp_path / "run" / "reports" / flow.STAGES / "6_worst_slack.rpt").unlink()
    with pytest.raises(WaveformError, match="no such file"):
        flow.figures(tmp_path / "run")
    with pytest.raises(SystemExit, match="6_worst_slack.rpt"):
        flow.main(["--report", str(tmp_path / "run")])


# GARBLED NUMBERS

def test_a_garbled_slack_fails():
    with pytest.raises(WaveformError, match="is not a number"):
        flow.worst_slack(SLACK.read_text().replace("worst slack min 0.116", "worst slack min 0.1l6"))
    with pytest.raises(WaveformError, match="not finite"):
        flow.worst_slack(SLACK.read_text().replace("worst slack max 199.076", "worst slack max nan"))


def test_a_garbled_count_fails():
    text = ROUTE.read_text().replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(WaveformError, match="is not a number"):
        flow.violations(text)


def test_unknown_arguments_fail():
    with pytest.raises(SystemExit):
        flow.main(["--reprot", str(CLEAN)])
    with pytest.raises(SystemExit):
        flow.main(["--report"])
