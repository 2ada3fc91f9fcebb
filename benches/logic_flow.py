#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.logic import parse_flow_report, route_violations, timing_derates  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
INPUTS = [CONFIG] + [os.path.join(ROOT, "flow", name) for name in (
    "nisref_search.sdc", "nisref_pre_cts.tcl", "final_reports.tcl")] + [
    os.path.join(ROOT, "rtl", name) for name in (
    "nisref_search.sv", "nisref_clock_gate.sv", "nisref_ripple_divider.sv")]
TOOLS = ("make", "yosys", "openroad")
STAGE = "sky130hd/nisref_search/base"
THREADS = 2
TIME_LIMIT_S = 3600
DERATE = (0.95, 1.05)
CLOCK_GATES = 2             # the search's and the divider's
INTERVAL_PERIODS = 2 ** 15  # recal_sel 0, about 1 s
TRIAL_PERIODS = 6 + 3       # wake-up and trial, then settling, with the search clock running


class FlowError(RuntimeError):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    for path in INPUTS + [os.path.join(flow_home, "Makefile")]:
        if not os.path.isfile(path):
            raise FlowError(f"missing input {path}")
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"missing tool {tool}")

    # A fresh folder, so that no report of an earlier run can be read
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # The closing report's log is the target, which leaves out the GDS merge
    target = os.path.join(work, "logs", STAGE, "6_report.log")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
               target]
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    started = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                    timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIME_LIMIT_S} s")
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit {result.returncode}, see {log.name}")
    return time.monotonic() - started


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_flow"), "orfs")
    elapsed = run_flow(work)

    violations = route_violations(read(os.path.join(work, "logs", STAGE, "5_2_route.json")))
    early, late = timing_derates(read(os.path.join(work, "results", STAGE, "6_1_fill.sdc")))
    if not (math.isclose(early, DERATE[0]) and math.isclose(late, DERATE[1])):
        raise FlowError(f"the closing constraints derate by {early} and {late}")
    report = parse_flow_report(read(os.path.join(work, "reports", STAGE, "6_nisref.rpt")))
    if report["clock_gates"] != CLOCK_GATES:
        raise FlowError(f"the netlist holds {report['clock_gates']} dlclkp cells instead of {CLOCK_GATES}")

    # The divider stops during a trial, so an interval is its time in DONE plus one trial
    tracking = (INTERVAL_PERIODS * report["recal_power_w"] + TRIAL_PERIODS * report["search_power_w"]) / (
        INTERVAL_PERIODS + TRIAL_PERIODS)

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {report['slack'][corner, 'max']:.4f}")
        print(f"hold_slack_{corner}_ns = {report['slack'][corner, 'min']:.4f}")
    print(f"logic_power_nw = {report['power_w'] * 1e9:.3f}")
    print(f"logic_recal_power_nw = {tracking * 1e9:.3f}")
    print(f"logic_search_power_nw = {report['search_power_w'] * 1e9:.3f}")
    print(f"logic_leakage_nw = {report['leakage_w'] * 1e9:.4f}")
    print(f"flow_wall_s = {elapsed:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError) as failure:
        print(f"logic_flow failed: {failure}", file=sys.stderr)
        sys.exit(1)
