#!/usr/bin/env python3
"""Corner bank control through the kit's OpenROAD flow"""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ctrl" / "config.mk"
WORK = ROOT / "build" / "flow" / "ctrl"
LOGS = WORK / "logs" / "ihp-sg13g2" / "ctrl" / "base"
MINUTES = 30

# figure: (report, key), slacks in the report's time unit
SLACKS = {
    "setup_slack_slow_ns": ("6_report.json", "finish__timing__setup__ws__corner:slow"),
    "setup_slack_fast_ns": ("6_report.json", "finish__timing__setup__ws__corner:fast"),
    "hold_slack_slow_ns": ("6_report.json", "finish__timing__hold__ws__corner:slow"),
    "hold_slack_fast_ns": ("6_report.json", "finish__timing__hold__ws__corner:fast"),
}
TIME_UNIT = ("6_report.json", "finish__timing__time_unit_s")
VIOLATIONS = ("5_2_route.json", "detailedroute__route__drc_errors")

# OpenSTA reports a slack of 1e30 where a corner has no timed path.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def log(message):
    """Print a progress line."""
    print(f"ctrl_flow: {message}", file=sys.stderr, flush=True)


def read_number(log_dir, report, key):
    """Return the finite number under key in a JSON report, or raise FlowError."""
    path = Path(log_dir) / report
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} = {value!r} is not a number")
    return value


def read_figures(log_dir):
    """Return the flow's figures, slacks in ns, from the JSON reports in log_dir."""
    unit_s = read_number(log_dir, *TIME_UNIT)
    if unit_s <= 0:
        raise FlowError(f"time unit {unit_s} s is not positive")

    # convert the slacks to ns
    figures = {}
    for name, (report, key) in SLACKS.items():
        slack_ns = read_number(log_dir, report, key) * unit_s / 1e-9
        if abs(slack_ns) >= LARGEST_SLACK_NS:
            raise FlowError(f"{key} = {slack_ns:g} ns: no path was timed")
        figures[name] = slack_ns

    # count the violations left after detailed routing
    count = read_number(log_dir, *VIOLATIONS)
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{VIOLATIONS[1]} = {count!r} is not a count")
    figures["drc_violations"] = count
    return figures


def step_name(line):
    """Return the flow step that a line of make's output starts, or None."""
    match = re.search(r"scripts/flow\.sh (\S+)", line)
    if match:
        return match.group(1)
    match = re.search(r"scripts/synth\.sh \S+ (\S+)\.log", line)
    if match:
        return Path(match.group(1)).name
    return None


def run_flow(flow_home, work):
    """Run the flow in an emptied work folder, with make's output in its flow.log."""
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # Start from an empty work folder, because ORFS does not rerun a step when config.mk changes.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    log_path = work / "flow.log"
    log(" ".join(command))
    log(f"log in {log_path}")

    # Keep make's output off stdout, where each 'name = number' line would be read as a figure.
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except OSError as error:
        raise FlowError(f"cannot start make: {error.strerror}")
    timer = threading.Timer(MINUTES * 60, os.killpg, (process.pid, signal.SIGKILL))
    timer.start()
    try:
        with open(log_path, "w") as log_file:
            for line in process.stdout:
                log_file.write(line)
                step = step_name(line)
                if step:
                    log(f"{step} at {time.monotonic() - start:.0f} s")
        code = process.wait()
    finally:
        timer.cancel()

    elapsed = time.monotonic() - start
    if code < 0:
        raise FlowError(f"make was stopped after {elapsed:.0f} s (limit {MINUTES} min), see {log_path}")
    if code != 0:
        raise FlowError(f"make failed with exit code {code} after {elapsed:.0f} s, see {log_path}")
    log(f"flow done in {elapsed:.0f} s")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        run_flow(flow_home, WORK)
        log(f"reading {LOGS}")
        figures = read_figures(LOGS)
    except FlowError as error:
        print(f"ERROR: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
