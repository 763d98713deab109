"""sar_ctrl through the stock OpenROAD flow, then timed and measured on the routed block."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_ctrl.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"
LIBRARY = "sky130_fd_sc_hd"
STAGE = Path("sky130hd") / "sar_ctrl" / "base"

SETUP_CORNER = "ss_n40C_1v60"
HOLD_CORNER = "ff_n40C_1v95"
POWER_CORNER = "tt_025C_1v80"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or garbled."""


def number(text, what):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


def route_violations(log, report):
    """Violations left by the detailed router, from its DRC report, checked against its log.

    The report is empty for a clean route, so we only trust it when the router's last
    iteration in the log counts the same markers.
    """
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise FlowError("the detailed-route log has no 'Number of violations' line")
    if "Complete detail routing" not in log:
        raise FlowError("the detailed-route log does not reach 'Complete detail routing'")
    if not counts[-1].isdigit():
        raise FlowError(f"violations in the detailed-route log: '{counts[-1]}' is not a number")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if logged != listed:
        raise FlowError(f"the detailed-route log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def worst_slack(text, check):
    """Worst slack in ns from report_worst_slack, check 'max' (setup) or 'min' (hold)."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {check}' lines in the timing report, 1 expected")
    return number(found[0], f"worst slack {check}")


def total_power_uw(text):
    """Total power in uW from the Total row of report_power (in W)."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M)
    if not header:
        raise FlowError("no report_power table in the power report")
    rows = re.findall(r"^Total\s+(.*)$", text[header.end():], re.M)
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} Total rows in the power report, 1 expected")
    fields = rows[0].split()
    if len(fields) < 4:
        raise FlowError(f"short Total row in the power report: '{rows[0].strip()}'")
    watts = number(fields[3], "total power")
    if watts <= 0:
        raise FlowError(f"total power of {fields[3]} W")
    return watts * 1e6


def read(path, what):
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def tail(path, lines=30):
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    # abc hangs in yosys when TMPDIR is a long path
    env = dict(os.environ, WORK_HOME=str(orfs), TMPDIR="/tmp")
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(
            ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
            cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode} ({log}):\n{tail(log)}")
    return orfs


def run_corner(orfs, corner, work):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = kit / "sky130A" / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    if not liberty.is_file():
        raise FlowError(f"no Liberty for {corner} at {liberty}")
    env = dict(os.environ, CORNER_LIBERTY=str(liberty), FLOW_RESULTS=str(orfs / "results" / STAGE),
               FLOW_SDC=str(SDC))
    log = work / f"{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_SCRIPT)],
            cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"openroad at {corner} stopped with exit code {done.returncode} ({log}):\n{tail(log)}")
    return log.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    print(f"flow: running in {work}", file=sys.stderr)
    orfs = run_flow(work)
    violations = route_violations(
        read(orfs / "logs" / STAGE / "5_2_route.log", "detailed-route log"),
        read(orfs / "reports" / STAGE / "5_route_drc.rpt", "detailed-route DRC report"))
    setup = worst_slack(run_corner(orfs, SETUP_CORNER, work), "max")
    hold = worst_slack(run_corner(orfs, HOLD_CORNER, work), "min")
    power = total_power_uw(run_corner(orfs, POWER_CORNER, work))

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        raise SystemExit(f"flow: {error}")
