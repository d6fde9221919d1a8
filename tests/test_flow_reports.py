"""The divider flow's report readers, on excerpts of a trial run's reports under tests/cases/flow.
The route log excerpt closes on the count of the one-marker report beside it."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
import run  # noqa: E402


def case(name):
    return reports.read(CASES / name)


# TIMING

def test_timing_known_answer():
    assert reports.timing(case("timing_slow.rpt"), "slow") == (18.7561, 0.2910)


@pytest.mark.parametrize("name", ["timing_slow_garbled.rpt", "timing_slow_unclocked.rpt", "timing_slow_cut.rpt"])
def test_timing_garbled_fails(name):
    with pytest.raises(reports.ReportError):
        reports.timing(case(name), "slow")


def test_timing_other_corner_fails():
    with pytest.raises(reports.ReportError, match="no '== slack fast"):
        reports.timing(case("timing_slow.rpt"), "fast")


def test_timing_infinite_slack_fails():
    text = case("timing_slow.rpt").replace("worst slack min 0.2910", "worst slack min INF")
    with pytest.raises(reports.ReportError, match="not finite"):
        reports.timing(text, "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.read(tmp_path / "timing_slow.rpt")


# ROUTING

def test_route_known_answer():
    assert reports.route_violations(case("route_drc.rpt"), case("route.log")) == 1
    assert reports.antenna_violations(case("route.log")) == 0


def test_route_clean_report_is_zero():
    log = case("route.log").replace("Number of violations = 1.", "Number of violations = 0.")
    assert reports.route_violations("", log) == 0


def test_route_garbled_fails():
    with pytest.raises(reports.ReportError, match="unknown"):
        reports.route_violations(case("route_drc_garbled.rpt"), case("route.log"))


def test_route_count_disagreement_fails():
    with pytest.raises(reports.ReportError, match="counts"):
        reports.route_violations("", case("route.log"))


def test_route_unfinished_fails():
    log = case("route.log").replace("Complete detail routing", "")
    with pytest.raises(reports.ReportError, match="did not complete"):
        reports.route_violations(case("route_drc.rpt"), log)


def test_antenna_count_missing_fails():
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


# KLAYOUT DRC

def test_drc_known_answer():
    assert reports.drc_violations(case("drc.lyrdb"), case("drc.log")) == 15


def test_drc_cut_fails():
    with pytest.raises(reports.ReportError):
        reports.drc_violations(case("drc_cut.lyrdb"), case("drc.log"))


def test_drc_count_disagreement_fails():
    with pytest.raises(reports.ReportError, match="counts"):
        reports.drc_violations(case("drc.lyrdb"), "Number of DRC errors: 0\n")


# THE SCRIPT

def run_flow(tmp_path, **env):
    full = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    full.update(env)
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(tmp_path)],
                          env=full, capture_output=True, text=True, timeout=60)


def test_run_without_flow_fails(tmp_path):
    result = run_flow(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_run_without_openroad_fails(tmp_path):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        pytest.skip("FLOW_HOME is not set")
    result = run_flow(tmp_path, FLOW_HOME=flow_home, PATH="/usr/bin:/bin")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_run_refuses_the_source_tree():
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(ROOT / "flow")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "source tree" in result.stderr


def test_time_out_fails_and_stops_the_group(tmp_path):
    log = tmp_path / "sleep.log"
    with pytest.raises(SystemExit, match="passed 1 s"):
        run.run(["bash", "-c", "sleep 20 & sleep 20"], log, 1, tmp_path)
    left = subprocess.run(["pgrep", "-f", "^sleep 20$"], capture_output=True, text=True).stdout
    assert not left.strip()


def test_failed_step_fails(tmp_path):
    with pytest.raises(SystemExit, match="exited with 2"):
        run.run(["bash", "-c", "exit 2"], tmp_path / "step.log", 10, tmp_path)
