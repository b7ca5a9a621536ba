"""The sequencer through ORFS, then its slack at both corners and its routing violations."""

import os
import resource
import subprocess
import sys
import time

from kavnotch.bench import main, run_dir
from kavnotch.flow_reports import metric, route_violations, worst_slacks
from kavnotch.measure import RecordError

CORNERS = ("slow", "fast")

# ORFS folders of the run, set by scripts/flow/config.mk and run.sh
STAGE = os.path.join("ihp-sg13g2", "kavnotch_sequencer", "base")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def run_flow(directory):
    log_path = os.path.join(directory, "flow.log")
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["scripts/flow/run.sh", directory], stdout=log,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU, log in {log_path}",
          file=sys.stderr)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        sys.stderr.writelines(tail)
        raise RecordError(f"flow exited with {result.returncode}")


def measure():
    directory = os.path.abspath(run_dir())
    run_flow(directory)

    reports = os.path.join(directory, "reports", STAGE)
    logs = os.path.join(directory, "logs", STAGE)
    setup, hold = worst_slacks(read(os.path.join(reports, "timing.txt")), CORNERS)
    violations = route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                  read(os.path.join(logs, "5_2_route.json")))
    final = read(os.path.join(logs, "6_report.json"))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        "cells": metric(final, "finish__design__instance__count__stdcell"),
        "die_area_um2": metric(final, "finish__design__die__area"),
    }


if __name__ == "__main__":
    main(measure)
