#!/usr/bin/env python3
"""Sequencer through the stock flow"""

import os
import shutil
import signal
import subprocess
import sys
import threading

import report
from report import ReportError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
WORK = os.path.join(ROOT, "build", "flow")
CORES = "2"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 15
TIMING_MINUTES = 5


def flow_environment():
    environment = dict(os.environ)
    flow_home = environment.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise ReportError("FLOW_HOME does not hold the flow's Makefile")

    # Yosys's abc hangs under a long TMPDIR, or where TERM is unset or dumb
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def stop_group(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(command, log_path, minutes, environment):
    """Run a tool, echo its lines behind a bar and keep them in a log."""
    print("running " + " ".join(command), flush=True)
    lines = []
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            process = subprocess.Popen(command, cwd=ROOT, env=environment, text=True,
                                       errors="replace", stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       start_new_session=True)

            # Stop the whole process group at the time limit, because make leaves its tools running
            watchdog = threading.Timer(minutes * 60, stop_group, (process.pid,))
            watchdog.start()
            try:
                for line in process.stdout:
                    log.write(line)
                    lines.append(line)
                    print("| " + line.rstrip("\n"), flush=True)
                code = process.wait()
            finally:
                expired = not watchdog.is_alive()
                watchdog.cancel()
    except OSError as error:
        raise ReportError(f"{command[0]}: {error}") from error
    if expired:
        raise ReportError(f"{command[0]} ran past {minutes} minutes")
    if code != 0:
        raise ReportError(f"{command[0]} exited with {code}, see {os.path.relpath(log_path, ROOT)}")
    return "".join(lines)


def make(targets, log_name, environment, minutes=FLOW_MINUTES):
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]
    return run(command, os.path.join(WORK, log_name), minutes, environment)


def time_corner(corner, liberty, results, environment):
    corner_environment = dict(environment, FLOW_CORNER=corner, FLOW_LIBERTY=liberty,
                              FLOW_RESULTS=results, FLOW_SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", SLACK_SCRIPT]
    return run(command, os.path.join(WORK, f"slack_{corner}.log"), TIMING_MINUTES, corner_environment)


def main():
    try:
        environment = flow_environment()

        # Start from source
        print(f"clearing {os.path.relpath(WORK, ROOT)}", flush=True)
        try:
            if os.path.exists(WORK):
                shutil.rmtree(WORK)
            os.makedirs(WORK)
        except OSError as error:
            raise ReportError(f"cannot clear {WORK}: {error}") from error

        # Run the flow to the routed block
        names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
        printed = make([f"print-{name}" for name in names], "variables.log", environment, minutes=1)
        variables = report.flow_variables(printed, names)
        make(["all"], "flow.log", environment)

        # Count the final route's violations
        print("reading the detailed route", flush=True)
        route_log = report.read_text(os.path.join(variables["LOG_DIR"], "5_2_route.log"))
        drc = report.read_text(os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt"))
        violations = report.route_violations(route_log, drc)

        # Time each corner on the routed parasitics
        outputs = {}
        for corner in CORNERS:
            liberty = variables[f"{corner.upper()}_LIB_FILES"]
            if len(liberty.split()) != 1:
                raise ReportError(f"{corner.upper()}_LIB_FILES must name exactly one Liberty file")
            outputs[corner] = time_corner(corner, liberty, variables["RESULTS_DIR"], environment)
        for corner in CORNERS:
            report.check_annotation(outputs[corner], corner)
            setup, hold = report.corner_slacks(outputs[corner], corner)
            print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
        setup, hold = report.worst_slacks(outputs)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures last, once each
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
