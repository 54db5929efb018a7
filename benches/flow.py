#!/usr/bin/env python3
"""Wake-up sequencer through the stock OpenROAD flow."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "wake_sequencer" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "wake_sequencer" / "base"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def run_flow(logs):
    # A fresh tree, so that every figure comes from this build of the RTL and the flow files
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={len(os.sched_getaffinity(0))}",
    ]
    # The flow is a build of its own: a calling make's flags (make check runs -j with
    # --output-sync) would hand it a job server and reorder its steps.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    log = logs / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("flow failed (exit %d), see %s:\n%s" % (result.returncode, log, "\n".join(tail)))
    return seconds


def route_violations():
    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no detailed-route DRC report at {report}")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))


def corner_slack(corner, logs):
    for needed in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / needed).is_file():
            raise FlowError(f"no {needed} in {RESULTS}")
    environment = dict(
        os.environ,
        FINAL_ODB=str(RESULTS / "6_final.odb"),
        FINAL_SPEF=str(RESULTS / "6_final.spef"),
        LIBERTY=str(CORNERS[corner]),
        SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
    )
    log = logs / f"timing_{corner}.log"
    with open(log, "w") as out:
        result = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "timing.tcl")],
            cwd=ROOT, env=environment, stdout=out, stderr=subprocess.STDOUT,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    slack = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side} (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no worst {name} slack in {log}")
        try:
            slack[name] = float(found[0])
        except ValueError:
            slack[name] = math.nan
        if not math.isfinite(slack[name]):
            raise FlowError(f"worst {name} slack '{found[0]}' in {log} is no number: no path was timed")
    return slack


def main():
    logs = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench"))
    logs.mkdir(parents=True, exist_ok=True)
    try:
        seconds = run_flow(logs)
        violations = route_violations()
        slacks = {corner: corner_slack(corner, logs) for corner in CORNERS}
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"flow_seconds = {seconds:.0f}")
    print(f"drc_violations = {violations}")
    for slack in slacks.values():
        print(f"setup_slack_ns = {slack['setup']:.4f}")
        print(f"hold_slack_ns = {slack['hold']:.4f}")
    for corner, slack in slacks.items():
        print(f"setup_slack_ns_{corner} = {slack['setup']:.4f}")
        print(f"hold_slack_ns_{corner} = {slack['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
