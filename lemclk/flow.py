"""The flow bench: lemclk_ctrl through the ORFS flow on asap7, then its routed timing with the derate."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lemclk.report import say

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
PLATFORM = "asap7"
DESIGN = "lemclk_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUM_CORES = 2
ORFS_FOLDERS = ("logs", "objects", "reports", "results")

SLACK_LINE = re.compile(r"^lemclk_slack\s+(setup|hold)\s+(slow|fast)\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+ns\s*$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


class FlowError(Exception):
    pass


# report readers

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_slacks(text):
    """Slack in ns by (check, corner) from the lemclk_slack lines of flow/sta.tcl."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("lemclk_slack"):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowError(f"two {key[0]} slacks for the {key[1]} corner")
        slacks[key] = float(match.group(3))
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def _metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise FlowError(f"metric {key} is {value!r}, not a count")
    return kind(value)


def read_metrics(path):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def route_violations(path):
    """The detailed router's final violation count from its metrics (5_2_route.json)."""
    return _metric(read_metrics(path), "detailedroute__route__drc_errors", int)


def layout_figures(path):
    """Cell count (fill excluded), core area in um^2 and utilisation in % from 6_report.json."""
    metrics = read_metrics(path)
    cells = _metric(metrics, "finish__design__instance__count__stdcell", int)
    area = _metric(metrics, "finish__design__core__area")
    utilisation = _metric(metrics, "finish__design__instance__utilization") * 100
    if cells <= 0 or area <= 0 or utilisation <= 0:
        raise FlowError(f"{path}: {cells} cells, {area} um^2, {utilisation} % cannot be a layout")
    return cells, area, utilisation


def read_power(text):
    """Total power in W at each corner from the report_power part of 6_finish.rpt."""
    start = text.rfind("report_power")
    if start < 0:
        raise FlowError("the finish report has no report_power section")
    power, corner = {}, None
    for line in text[start:].splitlines():
        line = line.strip()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif line.startswith("Total") and not line.startswith("Total power"):
            match = POWER_TOTAL.match(line)
            if not match or corner is None:
                raise FlowError(f"unreadable power total: {line!r}")
            if corner in power:
                raise FlowError(f"two power totals for the {corner} corner")
            power[corner] = float(match.group(4))
            corner = None
        elif line.startswith("=====") and power:
            break
    missing = [c for c in CORNERS if c not in power]
    if missing:
        raise FlowError(f"no power total for the {', '.join(missing)} corner")
    if any(value <= 0 for value in power.values()):
        raise FlowError(f"power totals {power} are not positive")
    return power


# the run

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def results_folder(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no ORFS flow")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={Path(work).resolve()}",
            f"NUM_CORES={NUM_CORES}", *targets]


def run_make(command, log):
    try:
        with open(log, "w") as out:
            run = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from error
    if run.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{' '.join(command[3:])} stopped with code {run.returncode}; see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def run_flow(work):
    work = Path(work).resolve()
    root, build = ROOT.resolve(), ROOT.resolve() / "build"
    if root in (work, *work.parents) and build not in (work, *work.parents):
        raise FlowError(f"{work} lies in the tracked tree")
    work.mkdir(parents=True, exist_ok=True)
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    run_make(make_command(work), work / "flow.log")

    sta = run_make(make_command(work, "run", f"RUN_SCRIPT={STA_SCRIPT}", "RUN_LOG_NAME_STEM=lemclk_sta"),
                   work / "sta.log")
    errors = [line for line in sta.splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if errors:
        raise FlowError(f"the timing run failed: {errors[0]}")
    return sta


def main():
    work = work_folder()
    try:
        sta = run_flow(work)
        results = results_folder(work)
        logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
        reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
        slacks = read_slacks(sta)
        violations = route_violations(logs / "5_2_route.json")
        cells, area, utilisation = layout_figures(logs / "6_report.json")
        power = read_power(_text(reports / "6_finish.rpt"))
        if not (results / "6_final.gds").is_file():
            raise FlowError(f"the flow wrote no {results / '6_final.gds'}")
    except FlowError as error:
        print(f"# flow bench failed: {error}", file=sys.stderr)
        return 1

    source = "layout: routed lemclk_ctrl, OpenRCX parasitics, 5 % derate"
    say("setup_slack_ns", worst_slack(slacks, "setup"), f"{source}, worst of slow and fast")
    say("hold_slack_ns", worst_slack(slacks, "hold"))
    for check in CHECKS:
        for corner in CORNERS:
            say(f"{check}_slack_{corner}_ns", slacks[(check, corner)])
    say("route_violations", violations, "detailed router, final count")
    say("cell_count", cells, "layout: standard cells without fill")
    say("core_area_um2", area)
    say("utilisation_pct", utilisation)
    highest = max(CORNERS, key=power.get)
    say("power_mw", power[highest] * 1e3,
        f"flow's power report, OpenSTA's default activity (inputs 0.1 per REF cycle), {highest} corner, "
        "the higher of the two")
    for corner in CORNERS:
        say(f"power_{corner}_mw", power[corner] * 1e3)
    times = os.times()
    print(f"# run flow: {cells} cells, {times.children_user + times.children_system:.1f} CPU s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
