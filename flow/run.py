import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
POWER_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
STA_FIGURES = {
    "setup_slack_ns": re.compile(r"^worst slack max (\S+)$", re.M),
    "hold_slack_ns": re.compile(r"^worst slack min (\S+)$", re.M),
    "endpoints": re.compile(r"^endpoints (\S+)$", re.M),
}


class FlowError(Exception):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n" + "\n".join(tail))


def count_route_violations(drc_report, metrics):
    # The detailed router rewrites its report after the last iteration and
    # leaves it empty when no violation is left. Its count in the stage's
    # metrics must agree.
    if not drc_report.is_file():
        raise FlowError(f"there is no detailed-route report {drc_report}")
    text = drc_report.read_text(errors="replace")
    entries = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not entries:
        raise FlowError(f"{drc_report} holds text but no violation entry that can be read")
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"{metrics} gives no final count of route violations ({error})") from None
    if counted != entries:
        raise FlowError(f"{drc_report} lists {entries} violations but {metrics} counts {counted}")
    return entries


def read_sta_figures(text, source):
    figures = {}
    for name, pattern in STA_FIGURES.items():
        values = pattern.findall(text)
        if len(values) != 1:
            raise FlowError(f"{source} gives {len(values)} lines for {name}, not one")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise FlowError(f"{source} gives {name} as {values[0]!r}, not a number") from None
        # OpenSTA prints INF where no path reaches a check
        if not math.isfinite(figures[name]):
            raise FlowError(f"{source} gives {name} as {values[0]!r}")
    if figures["endpoints"] < 1:
        raise FlowError(f"{source} finds no timing endpoint")
    return figures


def read_power(text, source):
    """Total power in watts from the one Total line of report_power."""
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if len(totals) != 1:
        raise FlowError(f"{source} gives {len(totals)} Total lines of power, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"{source} gives a Total line of power that is not four numbers") from None
    if not (math.isfinite(total) and total > 0.0) or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"{source} gives a total power of {total} W that does not add up")
    return total


def worst_slack(slack):
    return {name: min(figures[name] for figures in slack.values()) for name in ("setup_slack_ns", "hold_slack_ns")}


def main():
    parser = argparse.ArgumentParser(description="Lock controller through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    if args.out is None:
        raise FlowError("give --out or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    flow_home = Path(os.environ["FLOW_HOME"])
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    work = args.out.resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)

    # STOCK FLOW
    start = time.monotonic()
    cpu_start = child_cpu_seconds()
    run_logged(
        ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={args.cores}", "finish"],
        work / "flow.log", env)
    flow_seconds = time.monotonic() - start
    flow_cpu = child_cpu_seconds() - cpu_start

    results = work / "results/sky130hd/dll_lock_ctrl/base"
    reports = work / "reports/sky130hd/dll_lock_ctrl/base"
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    logs = work / "logs/sky130hd/dll_lock_ctrl/base"
    route_violations = count_route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    # SIGN-OFF TIMING, ONE CORNER A SESSION
    slack = {}
    for corner, lib in CORNER_LIBS.items():
        env_sta = dict(env, CTRL_LIB=str(lib_dir / lib), CTRL_ODB=str(results / "6_final.odb"),
                       CTRL_SPEF=str(results / "6_final.spef"), CTRL_SDC=str(FLOW / "dll_lock_ctrl.sdc"))
        log = work / f"sta_{corner}.log"
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, env_sta)
        slack[corner] = read_sta_figures(log.read_text(errors="replace"), log)

    # POWER AT TYPICAL, LOCKED
    env_power = dict(env, CTRL_LIB=str(lib_dir / POWER_LIB), CTRL_ODB=str(results / "6_final.odb"),
                     CTRL_SPEF=str(results / "6_final.spef"), CTRL_SDC=str(FLOW / "dll_lock_ctrl.sdc"))
    log = work / "power_typical.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")], log, env_power)
    power = read_power(log.read_text(errors="replace"), log)

    for corner, figures in slack.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"flow_wall_s = {flow_seconds:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"power_tt_uw = {power * 1e6:.2f}")
    print(f"route_violations = {route_violations}")
    worst = worst_slack(slack)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
