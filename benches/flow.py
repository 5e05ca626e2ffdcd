#!/usr/bin/env python3
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
SHARED_RUN = ROOT / "build" / "flow_shared"
CORNERS = ("slow", "fast")

# Violations are the detailed router's DRC errors after its last iteration, the nets that the
# router's own antenna check still flags, and the max slew, capacitance and fanout violators of
# the final report. Timing misses are left to the slack figures.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


class BenchError(Exception):
    pass


# REPORT FILES

def find_report(folder, name):
    """The one file called name anywhere under folder."""
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise BenchError(f"expected one {name} under {folder}, found {len(found)}")
    return found[0]


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, source):
    value = metrics.get(key)
    if value is None:
        raise BenchError(f"{source} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source}: {key} = {value!r} is not a finite number")
    return float(value)


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise BenchError(f"{source}: {key} = {value} is not a count")
    return int(value)


# FIGURES

def violations(route, finish):
    return (sum(count(route, key, "the route metrics") for key in ROUTE_COUNTS)
            + sum(count(finish, key, "the finish metrics") for key in FINISH_COUNTS))


def corner_slacks(finish):
    """Worst setup and hold slack of each corner, checked against the flow's own worst of both."""
    slacks = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            slack = number(finish, f"finish__timing__{check}__ws__corner:{corner}", "the finish metrics")
            # an unconstrained corner reports a huge slack
            if abs(slack) > 1e6:
                raise BenchError(f"{check} slack at the {corner} corner is {slack} ns: no path was timed")
            slacks[check, corner] = slack
        worst = number(finish, f"finish__timing__{check}__ws", "the finish metrics")
        if abs(min(slacks[check, corner] for corner in CORNERS) - worst) > 1e-3:
            raise BenchError(f"the corners' {check} slacks do not give the flow's worst {check} slack {worst} ns")
    return slacks


def synthesised_cells(text):
    """Cell count of Yosys' stat table, as written by the flow's synthesis."""
    counts = re.findall(r"^\s*(\S+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"expected one cell count line in the synthesis statistics, found {len(counts)}")
    if not counts[0].isdigit():
        raise BenchError(f"cell count '{counts[0]}' is not a number")
    return int(counts[0])


def figures(folder):
    route = read_metrics(find_report(folder, "5_2_route.json"))
    finish = read_metrics(find_report(folder, "6_report.json"))
    try:
        statistics = find_report(folder, "synth_stat.txt").read_text()
    except OSError as error:
        raise BenchError(f"can't read the synthesis statistics: {error}") from error

    slacks = corner_slacks(finish)
    return {
        "violations": violations(route, finish),
        "setup_slack_slow_ns": slacks["setup", "slow"],
        "setup_slack_fast_ns": slacks["setup", "fast"],
        "hold_slack_slow_ns": slacks["hold", "slow"],
        "hold_slack_fast_ns": slacks["hold", "fast"],
        "cells": synthesised_cells(statistics),
    }


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="read this finished run instead of running the flow")
    parser.add_argument("--shared", action="store_true", help="run the shared column's sequencer")
    arguments = parser.parse_args()

    if arguments.folder is None:
        command = [sys.executable, str(ROOT / "flow" / "run.py")] + (["--shared"] if arguments.shared else [])
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            print(f"error: the flow script failed with exit code {result.returncode}", file=sys.stderr)
            return 1
        folder = SHARED_RUN if arguments.shared else RUN
    else:
        folder = Path(arguments.folder)
        if not folder.is_dir():
            print(f"error: no folder {folder}", file=sys.stderr)
            return 1

    try:
        values = figures(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
