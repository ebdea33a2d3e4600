#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_TIMING_TCL = ROOT / "flow" / "corner_timing.tcl"
ROUTE_CHECKS_TCL = ROOT / "flow" / "route_checks.tcl"
FLOW_VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]

# A slack this large means that no path was timed.
NO_PATH_SLACK_NS = 1e6


class FlowError(Exception):
    pass


# REPORT PARSING
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def count_route_drc(text):
    violations = 0
    for line in text.splitlines():
        entry = line.strip()
        if not entry:
            continue
        if entry.startswith("violation type:"):
            violations += 1
        elif not entry.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unexpected line in the route DRC report: {line!r}")
    return violations


def route_drc_metric(text):
    try:
        metrics = json.loads(text)
        value = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no DRC count in the route metrics ({error})") from None
    if not isinstance(value, int):
        raise FlowError(f"DRC count in the route metrics is not an integer: {value!r}")
    return value


def single_match(pattern, text, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"expected one line of {what}, found {len(matches)}")
    return matches[0]


def parse_slack(text, kind):
    value = single_match(rf"^worst slack {kind} (\S+)\s*$", text, f"worst {kind} slack")
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"worst {kind} slack is not a number: {value!r}") from None
    if not math.isfinite(slack) or abs(slack) >= NO_PATH_SLACK_NS:
        raise FlowError(f"worst {kind} slack {value} means that no path was timed")
    return slack


def parse_corner_timing(text):
    section = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, flags=re.MULTILINE | re.DOTALL)
    if section is None:
        raise FlowError("the timing log has no check_setup section")
    if section.group(1).strip():
        raise FlowError("check_setup found unconstrained or unclocked items:\n" + section.group(1).rstrip())
    return {"setup": parse_slack(text, "max"), "hold": parse_slack(text, "min")}


def parse_route_checks(text):
    antenna_nets = single_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna net violations")
    open_nets = single_match(r"^unrouted nets: (\d+)\s*$", text, "unrouted nets")
    return int(antenna_nets) + int(open_nets)


def collect_figures(drc_report, route_metrics, route_checks_log, slow_log, fast_log):
    drc = count_route_drc(read_report(drc_report))
    drc_metric = route_drc_metric(read_report(route_metrics))
    if drc != drc_metric:
        raise FlowError(f"the route DRC report lists {drc} violations and the route metrics {drc_metric}")

    slow = parse_corner_timing(read_report(slow_log))
    fast = parse_corner_timing(read_report(fast_log))
    return {
        "route_violations": drc + parse_route_checks(read_report(route_checks_log)),
        "setup_slack_ns": slow["setup"],
        "hold_slack_ns": fast["hold"],
        "fast_setup_slack_ns": fast["setup"],
        "slow_hold_slack_ns": slow["hold"],
    }


# RUNNING THE FLOW
def flow_environment(work):
    env = dict(os.environ)

    # The outer make's flags would carry its own variables into the flow.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    # KLayout, Qt and Yosys write caches under HOME and the temporary folder,
    # so both are kept inside the work folder.
    for name, folder in (("HOME", "home"), ("TMPDIR", "tmp"), ("XDG_RUNTIME_DIR", "runtime")):
        path = work / folder
        path.mkdir(parents=True, exist_ok=True)
        env[name] = str(path)
    (work / "runtime").chmod(0o700)
    return env


def run_logged(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        returncode = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {returncode}, see {log_path}:\n" + "\n".join(tail))


def make_command(flow_home, work, cores, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def flow_variables(flow_home, work, cores, env):
    command = make_command(flow_home, work, cores, "-s", *(f"print-{name}" for name in FLOW_VARIABLES))
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not print the flow's variables:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise FlowError("the flow left these variables empty: " + " ".join(missing))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer through ORFS on sky130hd and print its figures.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="work folder, emptied first")
    parser.add_argument("--cores", type=int, default=2, help="threads for the flow")
    parser.add_argument("--no-flow", action="store_true", help="time the last run again without rerunning the flow")
    args = parser.parse_args(argv)

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no Makefile in FLOW_HOME ({flow_home})")

        work = args.work.resolve()
        if not args.no_flow and work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True, exist_ok=True)
        env = flow_environment(work)

        # STOCK FLOW
        if not args.no_flow:
            run_logged(make_command(flow_home, work, args.cores), work / "flow.log", work, env)
        variables = flow_variables(flow_home, work, args.cores, env)
        results = Path(variables["RESULTS_DIR"])
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {results / name}")

        # ROUTE CHECKS AND ONE SESSION PER CORNER
        openroad = variables["OPENROAD_EXE"]
        env["FINAL_ODB"] = str(results / "6_final.odb")
        env["FINAL_SPEF"] = str(results / "6_final.spef")
        env["FLOW_SDC"] = str(SDC)
        run_logged([openroad, "-no_init", "-threads", "1", "-exit", str(ROUTE_CHECKS_TCL)],
                   work / "route_checks.log", work, env)
        for corner in ("slow", "fast"):
            env["CORNER_LIB_FILES"] = variables[f"{corner.upper()}_LIB_FILES"]
            run_logged([openroad, "-no_init", "-threads", "1", "-exit", str(CORNER_TIMING_TCL)],
                       work / f"timing_{corner}.log", work, env)

        figures = collect_figures(
            Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
            Path(variables["LOG_DIR"]) / "5_2_route.json",
            work / "route_checks.log",
            work / "timing_slow.log",
            work / "timing_fast.log",
        )
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"other corners: setup slack {figures['fast_setup_slack_ns']:.4f} ns at fast, "
          f"hold slack {figures['slow_hold_slack_ns']:.4f} ns at slow")
    return 0


if __name__ == "__main__":
    sys.exit(main())
