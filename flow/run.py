"""The wake-up divider through the kit's stock ORFS flow, then timed at the slow and at the fast
corner in a session of its own and checked by the flow's KLayout deck. Prints violations,
setup_slack_ns and hold_slack_ns, or exits non-zero."""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import reports

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "kt_divider"
PLATFORM = "ihp-sg13g2"
THREADS = 2
SOURCE = {".ci", ".git", "benches", "doc", "flow", "kuttle_tick", "layout", "rtl", "signoff", "spice", "tests"}
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Within the bench's 30 minutes. Alone the flow takes about 2.5 minutes and each later step
# seconds, but sign-off runs it beside the transistor benches on every core, and in one CI run
# the flow had not ended after 420 s.
FLOW_SECONDS = 1380
STEP_SECONDS = 120


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, seconds, cwd, env=None):
    """One tool run with its output in log; exit on a failure or a time-out."""
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            fail(f"{command[0]} did not start: {error}")
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            # make leaves its OpenROAD runs behind unless the whole group goes.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} passed {seconds} s, see {log}")
    if code != 0:
        fail(f"{command[0]} exited with {code}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    out = (args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()
    if out == ROOT or ROOT in out.parents and out.relative_to(ROOT).parts[0] in SOURCE:
        fail(f"{out} lies in the source tree; give a folder under build/ or outside the project")

    # TOOLS
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        fail("FLOW_HOME does not name an ORFS flow folder")
    platform = flow_home / "platforms" / PLATFORM
    deck = platform / "drc" / "sg13g2_minimal.lydrc"
    for path in [platform / "lib" / name for name in LIBERTY.values()] + [deck]:
        if not path.is_file():
            fail(f"{path} missing")
    for tool in ("make", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # A stale report must never stand in for this run's.
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route_reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in [f"timing_{corner}.rpt" for corner in LIBERTY] + ["flow.log", "drc.log", "drc.lyrdb"]:
        (out / name).unlink(missing_ok=True)

    # ORFS
    # The flow runs from its own work folder, since OpenRCX leaves a file in the current one.
    start = time.time()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"KT_ROOT={ROOT}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}", "finish"],
        out / "flow.log", FLOW_SECONDS, work)

    # TIMING, ONE CORNER A SESSION
    slack = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, KT_CORNER=corner, KT_LIBERTY=str(platform / "lib" / liberty),
                   KT_ODB=str(results / "6_final.odb"), KT_SPEF=str(results / "6_final.spef"),
                   KT_DIVIDER_SDC=str(FLOW / f"{DESIGN}.sdc"))
        report = out / f"timing_{corner}.rpt"
        run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(FLOW / "timing.tcl")],
            report, STEP_SECONDS, work, env)
        slack[corner] = reports.timing(reports.read(report), corner)

    # DRC
    # Density rules are left out: the block has no Activ or GatPoly fill, which the chip's fill adds.
    run(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={out / 'drc.lyrdb'}",
         "-rd", "threads=1", "-rd", "densityRules=false", "-r", str(deck)],
        out / "drc.log", STEP_SECONDS, work)

    # FIGURES
    route_log = reports.read(logs / "5_2_route.log")
    route = reports.route_violations(reports.read(route_reports / "5_route_drc.rpt"), route_log)
    antenna = reports.antenna_violations(route_log)
    drc = reports.drc_violations(reports.read(out / "drc.lyrdb"), reports.read(out / "drc.log"))
    print(f"flow: {route} routing, {antenna} antenna and {drc} DRC violations; "
          f"{time.time() - start:.0f} s; reports in {out}", file=sys.stderr)
    for corner, (setup, hold) in slack.items():
        print(f"flow: {corner} corner setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"violations = {route + antenna + drc}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except reports.ReportError as error:
        fail(str(error))
