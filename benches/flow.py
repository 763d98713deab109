"""sar_ctrl through the stock OpenROAD flow, then timed and measured on the routed block.

The power figure is measured: the routed netlist, simulated in Icarus with the kit's cell models
over 32 conversions of a slow ramp, writes a VCD that OpenROAD reads into its power report at tt.
The figure from an assumed input activity of 0.5 is printed beside it."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_ctrl.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"

# The activity bench: the routed netlist converts a slow ramp around the behavioural analog model
ACTIVITY_BENCH = ["benches/logic/sar_ctrl_activity_tb.sv", "benches/logic/sar_analog_model.sv"]
ACTIVITY_SCOPE = "sar_ctrl_activity_tb/controller"
ACTIVITY_FIELDS = ["frames", "codes", "unknown", "out_of_order"]
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Total")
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


def power_groups_uw(text):
    """Sequential, Combinational, Clock and Total power in uW from report_power's table (in W)."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M)
    if not header:
        raise FlowError("no report_power table in the power report")
    groups = {}
    for group in POWER_GROUPS:
        rows = re.findall(rf"^{group}\s+(.*)$", text[header.end():], re.M)
        if len(rows) != 1:
            raise FlowError(f"{len(rows)} {group} rows in the power report, 1 expected")
        fields = rows[0].split()
        if len(fields) < 4:
            raise FlowError(f"short {group} row in the power report: '{rows[0].strip()}'")
        groups[group] = number(fields[3], f"{group.lower()} power") * 1e6
    if groups["Total"] <= 0:
        raise FlowError(f"total power of {groups['Total']} uW")
    parts = sum(groups[group] for group in POWER_GROUPS[:-1])
    if parts > groups["Total"] * 1.001 + 1e-6:
        raise FlowError(f"the groups add up to {parts:.4f} uW, more than the total {groups['Total']:.4f} uW")
    return groups


def total_power_uw(text):
    """Total power in uW from the Total row of report_power (in W)."""
    return power_groups_uw(text)["Total"]


def annotated_pins(text):
    """Pins annotated from the VCD, which must be every pin of the netlist that has an activity."""
    annotated = re.findall(r"^Annotated (\d+) pin activities\.\s*$", text, re.M)
    if len(annotated) != 1:
        raise FlowError(f"{len(annotated)} 'Annotated N pin activities' lines in the power log, 1 expected")
    unannotated = re.findall(r"^unannotated\s+(\S+)\s*$", text, re.M)
    if len(unannotated) != 1 or not unannotated[0].isdigit():
        raise FlowError("the power log has no readable 'unannotated' count")
    if int(annotated[0]) == 0:
        raise FlowError("the VCD annotated no pin")
    if int(unannotated[0]) != 0:
        raise FlowError(f"{unannotated[0]} pins have no activity from the VCD")
    return int(annotated[0])


def activity_summary(text):
    """The activity bench's counts, which must show a whole window of known, rising codes."""
    try:
        counts = logic.parse_summary(text, "sar_ctrl_activity", ACTIVITY_FIELDS)
    except logic.BenchError as error:
        raise FlowError(f"activity bench: {error}")
    if counts["frames"] == 0 or counts["codes"] != counts["frames"]:
        raise FlowError(f"{counts['codes']} codes in a window of {counts['frames']} frames")
    if counts["unknown"]:
        raise FlowError(f"{counts['unknown']} codes of the routed netlist were unknown")
    if counts["out_of_order"]:
        raise FlowError(f"{counts['out_of_order']} codes of the routed netlist did not rise with the ramp")
    return counts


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


def run_corner(orfs, corner, work, script=CORNER_SCRIPT, name=None, extra=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = kit / "sky130A" / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    if not liberty.is_file():
        raise FlowError(f"no Liberty for {corner} at {liberty}")
    env = dict(os.environ, CORNER_LIBERTY=str(liberty), FLOW_RESULTS=str(orfs / "results" / STAGE),
               FLOW_SDC=str(SDC), **(extra or {}))
    log = work / f"{name or corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"openroad at {corner} stopped with exit code {done.returncode} ({log}):\n{tail(log)}")
    return log.read_text(errors="replace")


def run_activity(orfs, work):
    """Simulates the routed netlist with the kit's cell models and returns its VCD."""
    folder = work / "activity"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = orfs / "results" / STAGE / "6_final.v"
    read(netlist, "routed netlist")
    try:
        output = logic.run_bench("sar_ctrl_activity", folder, sources=[*ACTIVITY_BENCH, netlist])
    except logic.BenchError as error:
        raise FlowError(f"activity bench: {error}")
    activity_summary(output)
    vcd = folder / "sar_ctrl_activity.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the activity bench wrote no VCD at {vcd}")
    return vcd


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    print(f"flow: running in {work}", file=sys.stderr)
    orfs = run_flow(work)
    violations = route_violations(
        read(orfs / "logs" / STAGE / "5_2_route.log", "detailed-route log"),
        read(orfs / "reports" / STAGE / "5_route_drc.rpt", "detailed-route DRC report"))
    setup = worst_slack(run_corner(orfs, SETUP_CORNER, work), "max")
    hold = worst_slack(run_corner(orfs, HOLD_CORNER, work), "min")
    assumed = total_power_uw(run_corner(orfs, POWER_CORNER, work))

    vcd = run_activity(orfs, work)
    measured_log = run_corner(orfs, POWER_CORNER, work, script=POWER_SCRIPT, name="power_measured",
                              extra={"ACTIVITY_VCD": str(vcd), "ACTIVITY_SCOPE": ACTIVITY_SCOPE})
    pins = annotated_pins(measured_log)
    measured = power_groups_uw(measured_log)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {measured['Total']:.2f}")
    print(f"power_sequential_uw = {measured['Sequential']:.2f}")
    print(f"power_combinational_uw = {measured['Combinational']:.2f}")
    print(f"power_clock_uw = {measured['Clock']:.2f}")
    print(f"power_assumed_uw = {assumed:.2f}")
    print(f"annotated_pins = {pins}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        raise SystemExit(f"flow: {error}")
