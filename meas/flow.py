"""Routing violations and worst slack of the calibration logic after the stock flow."""

import argparse
import json
import math
import os
import re
import sys

from meas.common import MeasurementError

CORNERS = ("slow", "fast")
STAGE = os.path.join("orfs", "{kind}", "ihp-sg13g2", "taufbsd_cal", "base")
# Far beyond any real slack of a 7.8 ns clock. OpenSTA reports 1e30 when
# nothing was timed, which must not pass as a met figure.
SLACK_LIMIT_NS = 100.0

VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\s+srcs:.*$")
BOX = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")
SLACK = re.compile(r"^(setup|hold)_slack_ns (\S+)$")


def count_violations(report_path, metrics_path):
    """Violations in the detailed router's last report, checked against its metric."""
    try:
        with open(report_path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as err:
        raise MeasurementError(f"{report_path}: {err}") from err
    violations = boxes = 0
    for number, line in enumerate(lines, 1):
        if VIOLATION.match(line):
            violations += 1
        elif BOX.match(line):
            boxes += 1
        elif not SOURCES.match(line):
            raise MeasurementError(f"{report_path}:{number}: unreadable line '{line}'")
    if boxes != violations:
        raise MeasurementError(f"{report_path}: {violations} violations but {boxes} boxes")

    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as err:
        raise MeasurementError(f"{metrics_path}: {err}") from err
    metric = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise MeasurementError(f"{metrics_path}: no detailedroute__route__drc_errors count")
    if metric != violations:
        raise MeasurementError(f"the router counted {metric} violations, its report holds {violations}")
    return violations


def read_slack(path):
    """Setup and hold slack in ns of one corner, each printed exactly once."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as err:
        raise MeasurementError(f"{path}: {err}") from err
    slack = {}
    for number, line in enumerate(lines, 1):
        match = SLACK.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line}'")
        check, text = match.groups()
        if check in slack:
            raise MeasurementError(f"{path}: {check} slack printed twice")
        try:
            value = float(text)
        except ValueError as err:
            raise MeasurementError(f"{path}:{number}: '{text}' is not a number") from err
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise MeasurementError(f"{path}: {check} slack {text} ns means nothing was timed")
        slack[check] = value
    for check in ("setup", "hold"):
        if check not in slack:
            raise MeasurementError(f"{path}: no {check} slack")
    return slack


def measure(folder):
    """Figures of one run folder of flow/run.sh, and the errors of those that failed."""
    figures, errors = {}, []
    reports = os.path.join(folder, STAGE.format(kind="reports"))
    logs = os.path.join(folder, STAGE.format(kind="logs"))
    try:
        figures["drc_violations"] = count_violations(os.path.join(reports, "5_route_drc.rpt"),
                                                     os.path.join(logs, "5_2_route.json"))
    except MeasurementError as err:
        errors.append(str(err))

    corners = {}
    for corner in CORNERS:
        try:
            corners[corner] = read_slack(os.path.join(folder, f"slack_{corner}.txt"))
        except MeasurementError as err:
            errors.append(str(err))
    if len(corners) == len(CORNERS):
        for check in ("setup", "hold"):
            figures[f"{check}_slack_ns"] = min(slack[check] for slack in corners.values())
    return figures, corners, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of flow/run.sh")
    args = parser.parse_args(argv)
    figures, corners, errors = measure(args.folder)
    for corner, slack in corners.items():
        print(f"flow: {corner} corner, setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns",
              file=sys.stderr)
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    if "drc_violations" in figures:
        print(f"drc_violations = {figures['drc_violations']}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
